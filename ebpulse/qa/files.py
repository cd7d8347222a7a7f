import csv
import math
from pathlib import Path

from ebpulse.qa.gaps import GAP_COLUMNS, GAP_NUMBERS
from ebpulse.qa.rules import ACTION_RANK, COLUMNS, RULES, SEVERITIES, QaError

NUMBERS = ("related_slew_ps", "constrained_slew_ps", "load_ff", "shipped_ps", "measured_ps", "error_ps", "error_pct", "tolerance_ps",
           "margin_ps")
POSITIONS = ("index_1", "index_2")


# files

def format_value(name, value, numbers=NUMBERS):
    if value is None:
        return ""
    if name in numbers:
        return f"{value:.3f}"
    return str(value)


def write_rows(rows, path, columns=COLUMNS, numbers=NUMBERS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([format_value(name, row[name], numbers) for name in columns])


def write_csv(findings, path):
    write_rows(findings, path)


def read_rows(path, what, columns, numbers):
    path = Path(path)
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise QaError(f"missing {what} file: {path}") from None
    except OSError as error:
        raise QaError(f"cannot read {what} file {path}: {error}") from None
    rows = []
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != columns:
            raise QaError(f"{path}: the first line is not the {what} header")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(columns):
                raise QaError(f"{path}, line {number}: {len(line)} fields, not {len(columns)}")
            rows.append((number, {name: _parsed(name, text, path, number, numbers) for name, text in zip(columns, line)}))
    return rows


def read_gaps(path):
    gaps = []
    for number, gap in read_rows(path, "criterion gap", GAP_COLUMNS, GAP_NUMBERS):
        for name in ("corner", "netlist", "cell", "pin", "timing_type", "table", "pushout_ps", "passfail_ps", "gap_ps", "written"):
            if gap[name] is None:
                raise QaError(f"{path}, line {number}: no {name}")
        gaps.append(gap)
    return gaps


def gaps_beside(findings_path):
    return Path(findings_path).parent / "criterion_gaps.csv"


def read_csv(path):
    findings = []
    for number, finding in read_rows(path, "findings", COLUMNS, NUMBERS):
        if finding["rule"] not in RULES:
            raise QaError(f"{path}, line {number}: rule {finding['rule']!r} is not one of {', '.join(RULES)}")
        if finding["action"] not in ACTION_RANK:
            raise QaError(f"{path}, line {number}: action {finding['action']!r} is not one of {', '.join(ACTION_RANK)}")
        if finding["severity"] not in SEVERITIES:
            raise QaError(f"{path}, line {number}: severity {finding['severity']!r} is not one of {', '.join(SEVERITIES)}")
        findings.append(finding)
    return findings


def _parsed(name, text, path, number, numbers=NUMBERS):
    if text == "":
        return None
    try:
        if name in numbers:
            value = float(text)
            if not math.isfinite(value):
                raise ValueError(text)
            return value
        if name in POSITIONS:
            return int(text)
    except ValueError:
        raise QaError(f"{path}, line {number}: {name} {text!r} is not a number") from None
    return text
