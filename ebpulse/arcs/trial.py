from ebpulse.simulation.decks import Edge

NS = 1e-9
SAMPLE_AFTER = 2.0 * NS
FAR_AHEAD = 2.0 * NS
RAIL_BAND = 0.1
STEP = 10e-12
CAPACITANCE_SLEW = 0.05 * NS
CAPACITANCE_SETTLE = 1.0 * NS
PREPARE_SLEW = 0.01 * NS
PREPARE_STEP = 1.0 * NS


def judged(measures, vdd, outputs, whole):
    """Whether every output ends within the rail band of its level, and, where whole is set, stays there."""
    band = RAIL_BAND * vdd
    names = ("final", "highest", "lowest") if whole else ("final",)
    for position, (_, level) in enumerate(outputs):
        target = vdd if level else 0.0
        suffix = measure_suffix(position)
        if any(abs(measures[name + suffix] - target) >= band for name in names):
            return False
    return True


def held(measures, vdd, outputs):
    """Whether every output ends within the rail band of its level and, once there, never leaves it.

    The output starts at the other level, so it leaves the band only by crossing the band's inner
    edge back (the leave measure) or by passing beyond the rail by more than the band."""
    if not judged(measures, vdd, outputs, whole=False):
        return False
    band = RAIL_BAND * vdd
    for position, (_, level) in enumerate(outputs):
        suffix = measure_suffix(position)
        far = measures[("highest" if level else "lowest") + suffix]
        if measures["leave" + suffix] is not None or abs(far - (vdd if level else 0.0)) >= band:
            return False
    return True


def band_edge(level, vdd):
    """The inner edge of the rail band of a level, and the sense in which the output leaves the band there."""
    return (vdd * (1 - RAIL_BAND), "fall") if level else (vdd * RAIL_BAND, "rise")


def measure_suffix(position):
    return "" if position == 0 else f"_{position + 1}"


def shifted_edges(edges, waveforms):
    """The edges moved together so that the earliest starts 0.3 ns into the transient."""
    earliest = min(waveforms.start(edge) for edge in edges.values())
    shift = 0.3 * NS - earliest
    return {pin: Edge(edge.middle + shift, edge.rising, edge.slew) for pin, edge in edges.items()}


def two_edge_trial(arc, swept, related_slew, constrained_slew, waveforms, cause):
    """One trial of an arc that times one edge against another, with the delay taken from the cause's edge."""
    edges = arc.edges(swept, related_slew, constrained_slew, waveforms)
    sample = max(waveforms.end(edge) for edge_list in edges.values() for edge in edge_list) + SAMPLE_AFTER
    outputs = arc.outputs()
    return {
        "levels": arc.initial_levels(),
        "edges": edges,
        "sample": sample,
        "stop": sample + 0.05 * NS,
        "hold_from": 0.2 * NS,
        "output": arc.function.output,
        "output_rising": outputs[0]["level"],
        "outputs": outputs,
        "cause_middle": edges[cause][0].middle,
        "expected": outputs[0]["level"],
    }


def outputs_pass(arc, measures, vdd, whole):
    return judged(measures, vdd, [(line["pin"], line["level"]) for line in arc.outputs()], whole)


def output_lines(levels, senses):
    return [{"pin": pin, "level": level, "rising": rising} for (pin, level), (_, rising) in zip(levels, senses)]


def placed_edge(start, rising, slew, waveforms):
    ramp = waveforms.ramp(Edge(0.0, rising, slew))
    return Edge(start + ramp * waveforms.crossing_fraction(rising), rising, slew)
