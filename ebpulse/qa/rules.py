import math

from ebpulse import kit
from ebpulse.arcs import structure
from ebpulse.arcs.function import ArcError
from ebpulse.characterise import tables
from ebpulse.qa import comparison
from ebpulse.simulation.decks import full_ramp

PS = 1e-12
TOLERANCE_FLOOR_PS = 2.0
TOLERANCE_FRACTION = 0.05
PERCENT_FROM_PS = 40.0
WIDEN_LIMIT_PS = 20.0
RAMP_FLOOR_PS = 1.0

AVOID = "avoid the cell"
RECHARACTERISE = "re-characterise"
WIDEN = "widen the margin"
PESSIMISTIC = "re-characterise (pessimistic)"
NONE = "none"
ACTION_RANK = {AVOID: 0, RECHARACTERISE: 1, WIDEN: 2, PESSIMISTIC: 3, NONE: 4}
RULES = ("value", "agrees", "missing arc", "wrong arc", "not monotonic", "header corner", "ramp floor", "unstable")
SEVERITIES = ("high", "medium", "low", "none")

# arc classes of the histograms, named as their files are
CLASSES = tuple(name.replace(" ", "_").replace("-", "_") for name in comparison.CLASSES)

COLUMNS = (
    "corner",
    "netlist",
    "cell",
    "pin",
    "timing_type",
    "related_pin",
    "table",
    "index_1",
    "index_2",
    "related_slew_ps",
    "constrained_slew_ps",
    "load_ff",
    "shipped_ps",
    "measured_ps",
    "criterion",
    "error_ps",
    "error_pct",
    "tolerance_ps",
    "rule",
    "action",
    "margin_ps",
    "severity",
    "extrapolated",
    "detail",
)


class QaError(Exception):
    pass


# the value rule

def tolerance_ps(measured_ps):
    return max(TOLERANCE_FLOOR_PS, TOLERANCE_FRACTION * abs(measured_ps))


def percent(error_ps, measured_ps):
    if abs(measured_ps) < PERCENT_FROM_PS:
        return None
    return 100.0 * error_ps / abs(measured_ps)


def femtoseconds(value_ps):
    # every limit is judged on values rounded to a femtosecond, so that the float noise of a unit
    # conversion cannot move an entry that sits on a limit across it
    return round(value_ps, 3)


def round_up_ps(value_ps):
    return float(math.ceil(femtoseconds(value_ps)))


def value_verdict(error_ps, measured_ps):
    """rule, action, margin and severity of one entry; a positive error is an optimistic shipped entry."""
    tolerance = femtoseconds(tolerance_ps(measured_ps))
    error = femtoseconds(error_ps)
    if error > tolerance:
        if error <= WIDEN_LIMIT_PS:
            return "value", WIDEN, round_up_ps(error_ps), "medium"
        return "value", RECHARACTERISE, None, "high"
    if error < -tolerance:
        return "value", PESSIMISTIC, None, "low"
    return "agrees", NONE, None, "none"


def arc_class(timing_type, table):
    try:
        name = comparison.arc_class(timing_type, table)
    except comparison.ReportError as error:
        raise QaError(str(error)) from None
    return CLASSES[comparison.CLASSES.index(name)]


# tables that turn along the constrained-pin slew

def turn(values):
    """The size of a row's turn and the position furthest from its envelope.

    A row that rises overall is held to its running maximum and one that falls to its running
    minimum; the turn is the larger shortfall of the envelope that costs less."""
    below = [max(values[: position + 1]) - value for position, value in enumerate(values)]
    above = [value - min(values[: position + 1]) for position, value in enumerate(values)]
    drop, climb = max(below), max(above)
    if drop <= climb:
        return drop, below.index(drop)
    return climb, above.index(climb)


def ramp_ps(slew_ps, rising, library):
    return full_ramp(slew_ps * PS, library["thresholds"], library["slew_derate_from_library"], rising) / PS


# one corner and netlist

def blank(**fields):
    row = dict.fromkeys(COLUMNS)
    row.update(fields)
    return row


def of_arc(cell, arc):
    return {"cell": cell, **{name: arc[name] for name in ("pin", "timing_type", "related_pin", "table")}}


def header_findings(conventions):
    """The header's operating conditions against the deck's corner and the corner in the file name."""
    conditions = conventions["library"]["operating_conditions"]
    deck = kit.parse_corner(conventions["corner"])
    file_name = conventions["liberty"]["file"]
    stem = file_name[: -len(".lib")] if file_name.endswith(".lib") else None
    prefix = f"{kit.LIBRARY}__"
    if stem is None or not stem.startswith(prefix):
        raise QaError(f"shipped file {file_name} is not named {prefix}CORNER.lib, so its corner cannot be read")
    try:
        named = kit.parse_corner(stem[len(prefix) :])
    except kit.KitError as error:
        raise QaError(f"shipped file {file_name}: {error}") from None
    differences = []
    for label, corner in (("the deck's corner", deck), ("the file name", named)):
        if conditions["name"] != corner.name:
            differences.append(f"operating_conditions {conditions['name']} against {corner.name} of {label}")
        if not math.isclose(conditions["voltage"], corner.voltage, rel_tol=0.0, abs_tol=1e-9):
            differences.append(f"voltage {conditions['voltage']:g} V against {corner.voltage:g} V of {label}")
        if not math.isclose(conditions["temperature"], corner.temperature, rel_tol=0.0, abs_tol=1e-9):
            differences.append(f"temperature {conditions['temperature']:g} C against {corner.temperature:g} C of {label}")
    if not differences:
        return []
    return [
        blank(
            cell=conventions["library"]["name"],
            rule="header corner",
            action=RECHARACTERISE,
            severity="high",
            detail="the library is mislabelled: " + "; ".join(differences),
        )
    ]


def check_results(conventions, results, netlist, source):
    for key in ("cell", "corner", "netlist", "arcs"):
        if key not in results:
            raise QaError(f"{source}: no {key}")
    if results["corner"] != conventions["corner"] or results["netlist"] != netlist:
        raise QaError(
            f"{source} holds {results['corner']} {results['netlist']}, not {conventions['corner']} {netlist}"
        )
    if results["cell"] not in conventions["cells"]:
        raise QaError(f"{source}: {results['cell']} is not in the conventions of {conventions['corner']}")


def arc_key(item):
    return (item["pin"], item["related_pin"], item["timing_type"], item["table"])


def structure_findings(conventions, results, source):
    """Missing and wrong arcs, and what the written cell carries for each."""
    cell = results["cell"]
    shape = dict(conventions["cells"][cell], name=cell)
    # a combinational cell has no sequential function to hold its groups to
    if not shape.get("sequential"):
        return [], []
    try:
        _, differences = structure.compare_constraints(shape)
        others = structure.other_differences(shape)
    except (structure.StructureError, ArcError) as error:
        raise QaError(f"{cell}: {error}") from None
    measured = {arc_key(arc): arc for arc in results["arcs"]}
    unmeasured = results.get("without", [])
    if not isinstance(unmeasured, list) or any(item not in structure.DATA_FAMILIES for item in unmeasured):
        raise QaError(f"{source}: without {unmeasured!r} is not a list of setup and hold")
    findings, listed = [], []

    def add(item, rule, reason, written, shipped_label):
        findings.append(
            blank(
                cell=cell,
                pin=item.pin,
                timing_type=item.timing_type,
                related_pin=item.related_pin,
                table=item.table,
                rule=rule,
                action=RECHARACTERISE,
                severity="high",
                detail=f"{reason}; {written}",
            )
        )
        listed.append((cell, shipped_label, rule, reason, written))

    for difference in differences:
        wanted, shipped = difference.replacement, difference.shipped
        arc = None
        if wanted is not None:
            arc = measured.get((wanted.pin, wanted.related_pin, wanted.timing_type, wanted.table))
            if arc is None and wanted.family[1] in unmeasured:
                add(shipped or wanted, difference.rule, difference.reason,
                    f"{wanted.label()} not measured in this build, which leaves out the {wanted.family[1]} tables",
                    "" if shipped is None else shipped.label())
                continue
            if arc is None or arc.get("origin") != "implied":
                raise QaError(f"{source}: no measured {wanted.label()}, which the function calls for; characterise {cell} again")
            if difference.rule == "missing arc" and arc["status"] == "unconstrained":
                continue
        add(shipped or wanted, difference.rule, difference.reason, _written(arc, wanted), "" if shipped is None else shipped.label())
    for difference in others:
        shipped = difference.shipped
        if set(shipped.table.split(",")) <= set(comparison.DELAY_CLASSES):
            written = "left out of the written cell; no table replaces a wrong delay group yet"
        else:
            written = "not written"
        add(shipped, "wrong arc", difference.reason, written, shipped.label())
    # senses of the pulse widths that the shipped cell lacks
    for arc in results["arcs"]:
        if arc.get("origin") != "implied" or arc["timing_type"] != structure.PULSE_TYPE or arc["status"] == "unconstrained":
            continue
        wanted = structure.Expected(arc["pin"], arc["related_pin"], arc["timing_type"], arc["table"], "pulse")
        reason = f"the shipped cell has no min_pulse_width {arc['table']} of {arc['pin']}"
        add(wanted, "missing arc", reason, _written(arc, wanted), "")
    return findings, listed


def _written(arc, wanted):
    if arc is None:
        return "dropped from the written cell, since the function calls for no such table"
    if arc["status"] == "measured":
        return f"written as {wanted.label()}"
    return f"{wanted.label()} not written, {arc['status']}: {arc.get('reason')}"


def value_findings(conventions, results, source):
    library = conventions["library"]
    try:
        rows = comparison.compare(conventions, results)
    except (comparison.ReportError, KeyError, TypeError, IndexError) as error:
        raise QaError(f"{source}: {error}") from None
    findings, skipped = [], []
    for row in rows:
        common = dict(
            **of_arc(row["cell"], row),
            index_1=row["index_1_position"],
            index_2=row["index_2_position"],
            related_slew_ps=row["related_slew_ps"],
            constrained_slew_ps=row["constrained_slew_ps"],
            load_ff=row["load_ff"],
            shipped_ps=row["kit_ps"],
            criterion=row["criterion"],
        )
        if row["own_ps"] is None:
            skipped.append((row["cell"], _arc_text(row), _point_text(row), f"no measured value, status {row['status']}"))
            continue
        measured = row["own_ps"]
        error = measured - row["kit_ps"]
        rule, action, margin, severity = value_verdict(error, measured)
        entry = dict(
            common,
            measured_ps=measured,
            error_ps=error,
            error_pct=percent(error, measured),
            tolerance_ps=tolerance_ps(measured),
        )
        findings.append(blank(**entry, rule=rule, action=action, margin_ps=margin, severity=severity))
        if row["timing_type"] == structure.PULSE_TYPE and rule == "value" and error > 0:
            floor = ramp_ps(row["related_slew_ps"], row["table"] == "rise_constraint", library)
            if femtoseconds(abs(row["kit_ps"] - floor)) <= RAMP_FLOOR_PS:
                findings.append(
                    blank(
                        **entry,
                        rule="ramp floor",
                        action=RECHARACTERISE,
                        severity=severity,
                        detail=f"the shipped width is the full-ramp width {floor:.1f} ps of its slew, and the cell needs more",
                    )
                )
    return findings, skipped


def _arc_text(row):
    return f"{row['pin']} {row['timing_type']} {row['table']} against {row['related_pin']}"


def _point_text(row):
    text = f"{row['related_slew_ps']:.1f} ps"
    if row.get("constrained_slew_ps") is not None:
        text += f", {row['constrained_slew_ps']:.1f} ps"
    if row.get("load_ff") is not None:
        text += f", {row['load_ff']:.2f} fF"
    return text


def _find(index, value):
    for position, point in enumerate(index):
        if abs(point - value) <= 1e-15:
            return position
    return None


def monotonic_findings(conventions, results):
    cell = results["cell"]
    unit = conventions["library"]["time_unit_seconds"]
    findings = []
    for arc in results["arcs"]:
        if comparison.is_delay(arc) or arc.get("origin") != "shipped" or arc["index_2_seconds"] is None:
            continue
        shipped = comparison.shipped_table(conventions, cell, arc["pin"], arc["related_pin"], arc["timing_type"], arc["table"])
        measured_rows = arc["values_seconds"]
        tables = [
            (
                "shipped",
                [value * unit for value in shipped["index_1"]],
                [value * unit for value in shipped["index_2"]],
                [[value * unit for value in row] for row in shipped["values"]],
            )
        ]
        if arc["status"] in ("measured", "excluded"):
            tables.append(("measured", arc["index_1_seconds"], arc["index_2_seconds"], measured_rows))
        for source, index_1, index_2, rows in tables:
            for row_position, row in enumerate(rows):
                if row is None or any(value is None for value in row) or len(row) < 3:
                    continue
                size, position = turn([value / PS for value in row])
                measured = _measured_at(arc, index_1[row_position], index_2[position])
                magnitude = measured if measured is not None else row[position] / PS
                tolerance = tolerance_ps(magnitude)
                if femtoseconds(size) <= femtoseconds(tolerance):
                    continue
                shipped_value = _shipped_at(shipped, unit, index_1[row_position], index_2[position])
                findings.append(
                    blank(
                        **of_arc(cell, arc),
                        index_1=row_position,
                        index_2=position,
                        related_slew_ps=index_1[row_position] / PS,
                        constrained_slew_ps=index_2[position] / PS,
                        shipped_ps=shipped_value,
                        measured_ps=measured,
                        criterion=arc["criterion"],
                        error_ps=None if measured is None or shipped_value is None else measured - shipped_value,
                        tolerance_ps=tolerance,
                        rule="not monotonic",
                        action=WIDEN,
                        margin_ps=round_up_ps(size),
                        severity="medium",
                        detail=f"the {source} table turns by {size:.1f} ps along the constrained-pin slew"
                        + ("" if measured is not None else "; no measured value there, so the tolerance is taken on the shipped one"),
                    )
                )
    return findings


def _measured_at(arc, x, y):
    if arc["status"] not in ("measured", "excluded"):
        return None
    row, column = _find(arc["index_1_seconds"], x), _find(arc["index_2_seconds"], y)
    if row is None or column is None or arc["values_seconds"][row][column] is None:
        return None
    return arc["values_seconds"][row][column] / PS


def _shipped_at(shipped, unit, x, y):
    row = _find([value * unit for value in shipped["index_1"]], x)
    column = _find([value * unit for value in shipped["index_2"]], y)
    if row is None or column is None:
        return None
    return shipped["values"][row][column] * unit / PS


def _ps(seconds):
    return f"{seconds / PS:.1f} ps"


def _changes_text(changes):
    return ", ".join(
        f"to {'pass' if passed else 'fail'} between {_ps(low)} and {_ps(high)}" for low, high, passed in changes
    )


def _passfail_changes(state, source):
    """The verdict changes of a state whose pass-fail window is not monotonic, or None."""
    passfail = state.get("passfail")
    if passfail is None or passfail.get("status") != "non_monotonic":
        return None
    changes = passfail.get("changes")
    if not _window_changes(changes):
        raise QaError(f"{source}: {_state_name(state)} has a pass-fail window that is not monotonic but no verdict "
                      "changes that such a window gives")
    return changes


def _state_name(state):
    # a data arc of a flop without other data pins has one state, with an empty label
    label = state.get("state")
    return "the single state" if label == "" else f"state {label}"


def _window_changes(changes):
    """Whether changes are those of a window that is not monotonic: ordered, alternating, and more
    than one or a single one from pass to fail."""
    if not isinstance(changes, list) or not changes:
        return False
    for change in changes:
        if not isinstance(change, list) or len(change) != 3 or not isinstance(change[2], bool):
            return False
        if not all(isinstance(time, (int, float)) and not isinstance(time, bool) and math.isfinite(time) for time in change[:2]):
            return False
        if not change[0] < change[1]:
            return False
    for before, after in zip(changes, changes[1:]):
        if before[2] == after[2] or not before[1] <= after[0]:
            return False
    return len(changes) > 1 or changes[0][2] is False


def unstable_findings(results, source):
    """Points where the pass-fail verdict of a state changes more than once along the swept time."""
    cell = results["cell"]
    findings = []
    for arc in results["arcs"]:
        # a delay point has no pass-fail verdict
        if comparison.is_delay(arc):
            continue
        index_1 = arc["index_1_seconds"]
        index_2 = arc["index_2_seconds"]
        for point in arc["points"]:
            reasons = []
            marked = [state for state in point["states"] if state["status"] == "non_monotonic"]
            if point["status"] == "non_monotonic" and not marked:
                raise QaError(f"{source}: a point of {arc['pin']} {arc['timing_type']} is marked not monotonic, but none of its states is")
            for state in marked:
                changes = _passfail_changes(state, source)
                if changes is None:
                    if (state.get("pushout") or {}).get("status") != "non_monotonic":
                        raise QaError(f"{source}: {_state_name(state)} is marked not monotonic, but neither of its searches is")
                    continue
                # a single change from pass to fail is a wrong sense, not a cell that fails between two passes
                if len(changes) > 1:
                    reasons.append(f"the pass-fail verdict of {_state_name(state)} changes {len(changes)} times, "
                                   + _changes_text(changes))
            if not reasons:
                continue
            findings.append(
                blank(
                    **of_arc(cell, arc),
                    index_1=_find(index_1, point["x"]),
                    index_2=None if point.get("y") is None or index_2 is None else _find(index_2, point["y"]),
                    related_slew_ps=point["x"] / PS,
                    constrained_slew_ps=None if point.get("y") is None else point["y"] / PS,
                    criterion="passfail",
                    rule="unstable",
                    action=AVOID,
                    severity="high",
                    detail="; ".join(reasons),
                )
            )
    return findings


# a shipped table that carries another arc's values

SWAP_MAJORITY = 0.5
SWAP_CLOSER = 0.5


def _measured_on(arc, x, y):
    """The measured value of an arc at a point, interpolated between its grid points, or None."""
    if arc["status"] not in ("measured", "excluded") or arc["values_seconds"] is None:
        return None
    try:
        return tables.interpolate(arc["index_1_seconds"], arc["index_2_seconds"], arc["values_seconds"], x, y)
    except tables.TableError:
        return None


def exchange_verdict(shipped_ps, own_ps, other_ps):
    """Whether a shipped table agrees with another arc's measurement rather than with its own.

    Each list holds the values at the same points. The table is taken for the other arc where it
    agrees with it within the value rule's tolerance at more than half of the points, agrees with
    its own at fewer points, and lies at most half as far from it at the median."""
    count = len(shipped_ps)
    if count == 0 or len(own_ps) != count or len(other_ps) != count:
        raise QaError("an exchange check needs the shipped, own and other values at the same points")
    own_errors = [abs(kit - own) for kit, own in zip(shipped_ps, own_ps)]
    other_errors = [abs(kit - other) for kit, other in zip(shipped_ps, other_ps)]
    own_agree = sum(1 for error, own in zip(own_errors, own_ps) if femtoseconds(error) <= femtoseconds(tolerance_ps(own)))
    other_agree = sum(
        1 for error, other in zip(other_errors, other_ps) if femtoseconds(error) <= femtoseconds(tolerance_ps(other))
    )
    own_median, other_median = _median(own_errors), _median(other_errors)
    exchanged = (
        other_agree > SWAP_MAJORITY * count
        and own_agree < other_agree
        and femtoseconds(other_median) <= femtoseconds(SWAP_CLOSER * own_median)
    )
    return exchanged, own_agree, other_agree, own_median, other_median


def _median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def exchange_findings(conventions, results, source):
    """Shipped constraint tables whose values belong to another measured arc of the same pins."""
    try:
        rows = comparison.compare(conventions, results)
    except (comparison.ReportError, KeyError, TypeError, IndexError) as error:
        raise QaError(f"{source}: {error}") from None
    measured = [arc for arc in results["arcs"] if arc["status"] in ("measured", "excluded") and not comparison.is_delay(arc)]
    findings = []
    shipped_arcs = {}
    for row in rows:
        if row["timing_type"] == structure.PULSE_TYPE or comparison.is_delay(row) or row["own_ps"] is None:
            continue
        shipped_arcs.setdefault((row["pin"], row["related_pin"], row["timing_type"], row["table"]), []).append(row)
    for (pin, related_pin, timing_type, table), points in shipped_arcs.items():
        for other in measured:
            if (other["pin"], other["related_pin"], other["table"]) != (pin, related_pin, table):
                continue
            if other["timing_type"] == timing_type or other["timing_type"] == structure.PULSE_TYPE:
                continue
            values = [_measured_on(other, row["related_slew_ps"] * PS, None if row["constrained_slew_ps"] is None
                                   else row["constrained_slew_ps"] * PS) for row in points]
            kept = [(row, value / PS) for row, value in zip(points, values) if value is not None]
            if not kept:
                continue
            exchanged, own_agree, other_agree, own_median, other_median = exchange_verdict(
                [row["kit_ps"] for row, _ in kept], [row["own_ps"] for row, _ in kept], [value for _, value in kept]
            )
            if not exchanged:
                continue
            findings.append(
                blank(
                    cell=results["cell"],
                    pin=pin,
                    timing_type=timing_type,
                    related_pin=related_pin,
                    table=table,
                    rule="wrong arc",
                    action=RECHARACTERISE,
                    severity="high",
                    detail=f"the shipped {timing_type} table agrees with the measured {other['timing_type']} at "
                    f"{other_agree} of {len(kept)} points (median error {other_median:.1f} ps) and with its own "
                    f"measurement at {own_agree} (median error {own_median:.1f} ps), so it carries the values of "
                    f"{other['timing_type']}; the written cell carries the measured {timing_type}",
                )
            )
    return findings
