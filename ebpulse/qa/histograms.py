import csv
import math

from ebpulse.qa.rules import CLASSES, arc_class, femtoseconds

BIN_WIDTHS_PS = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0)
BIN_LIMIT = 40


# histograms

def bin_width(errors):
    low, high = min(errors), max(errors)
    for width in BIN_WIDTHS_PS:
        if math.floor(high / width) - math.floor(low / width) + 1 <= BIN_LIMIT:
            return width
    return BIN_WIDTHS_PS[-1]


def histogram(errors):
    """Bins of a fixed width on multiples of it; a bin holds low <= error < high."""
    if not errors:
        return []
    width = bin_width(errors)
    first = math.floor(min(errors) / width)
    last = math.floor(max(errors) / width)
    counts = [0] * (last - first + 1)
    for error in errors:
        counts[math.floor(error / width) - first] += 1
    return [((first + position) * width, (first + position + 1) * width, count) for position, count in enumerate(counts)]


def class_errors(findings):
    errors = {name: [] for name in CLASSES}
    for finding in findings:
        if finding["rule"] in ("value", "agrees"):
            # binned as judged and as findings.csv holds it, so that an error of -30 ps less float noise
            # counts in the bin from -30 ps
            errors[arc_class(finding["timing_type"], finding["table"])].append(femtoseconds(finding["error_ps"]))
    return errors


def write_histograms(findings, folder, corner, netlist):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    for name, errors in class_errors(findings).items():
        if not errors:
            written.append((name, 0, None))
            continue
        bins = histogram(errors)
        with open(folder / f"hist_{name}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(("low_ps", "high_ps", "entries"))
            for low, high, count in bins:
                writer.writerow((f"{low:g}", f"{high:g}", count))
        figure, axes = pyplot.subplots(figsize=(6.0, 3.5))
        axes.bar([low for low, _, _ in bins], [count for _, _, count in bins], width=bins[0][1] - bins[0][0], align="edge",
                 color="#4a7ab0", edgecolor="black", linewidth=0.5)
        axes.axvline(0.0, color="black", linewidth=0.8)
        axes.set_xlabel("measured minus shipped (ps), positive is optimistic")
        axes.set_ylabel("entries")
        axes.set_title(f"{name.replace('_', ' ')}, {corner}, {netlist} netlist, {len(errors)} entries")
        figure.tight_layout()
        path = folder / f"hist_{name}.png"
        figure.savefig(path, dpi=100, metadata={"Software": None})
        pyplot.close(figure)
        written.append((name, len(errors), path.name))
    return written
