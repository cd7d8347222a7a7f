from dataclasses import dataclass
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent.parent.parent / "decks"

# the pg_type of a supply pin names the net that feeds it
SUPPLY_NETS = {"primary_power": "vpwr", "primary_ground": "vgnd", "nwell": "vpwr", "pwell": "vgnd"}

SETTLE_SECONDS = 0.3e-9
PAD_SECONDS = 1e-9
TOUCHING = 1e-15


class DeckError(Exception):
    pass


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(DECKS)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def template_text(name):
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"missing deck template: {path}")
    return path.read_text()


def full_ramp(slew, thresholds, derate, rising):
    sense = "rise" if rising else "fall"
    lower = thresholds[f"slew_lower_threshold_pct_{sense}"]
    upper = thresholds[f"slew_upper_threshold_pct_{sense}"]
    if not upper > lower:
        raise DeckError(f"slew thresholds {lower} and {upper} % leave no ramp")
    return slew * derate / ((upper - lower) / 100.0)


@dataclass(frozen=True)
class Edge:
    middle: float
    rising: bool
    slew: float


@dataclass(frozen=True)
class Waveforms:
    vdd: float
    thresholds: dict
    derate: float

    def ramp(self, edge):
        return full_ramp(edge.slew, self.thresholds, self.derate, edge.rising)

    def crossing_fraction(self, rising):
        # a falling ramp crosses its threshold after (100 - pct) % of its length
        pct = self.thresholds["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"]
        return pct / 100.0 if rising else 1.0 - pct / 100.0

    def start(self, edge):
        return edge.middle - self.ramp(edge) * self.crossing_fraction(edge.rising)

    def end(self, edge):
        return self.start(edge) + self.ramp(edge)

    def points(self, initial_high, edges, stop):
        level = self.vdd if initial_high else 0.0
        points = [(0.0, level)]
        for edge in sorted(edges, key=lambda item: item.middle):
            if edge.rising == (level > 0.0):
                raise DeckError(f"edge at {edge.middle:.4g} s does not change the level")
            begin = self.start(edge)
            if begin < points[-1][0] - TOUCHING:
                raise DeckError(f"edge at {edge.middle:.4g} s starts before the previous one ends")
            level = self.vdd if edge.rising else 0.0
            # a pulse at its full-ramp width turns round at the rail, so its second ramp starts where the first ends
            if begin > points[-1][0] + TOUCHING:
                points.append((begin, points[-1][1]))
            points.append((max(begin, points[-1][0]) + self.ramp(edge), level))
        points.append((max(stop, points[-1][0]) + PAD_SECONDS, level))
        return points


def pwl_text(points):
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


@dataclass(frozen=True)
class Cell:
    name: str
    subckt: str
    ports: list
    inputs: list
    outputs: list
    supplies: dict

    def node(self, port):
        if port in self.supplies:
            return self.supplies[port]
        return port.lower()


def cell_from_structure(name, subckt, ports, structure):
    pins = {pin["name"]: pin for pin in structure["pins"]}
    supplies = {}
    for pg_pin in structure["pg_pins"]:
        pg_type = pg_pin["attributes"].get("pg_type")
        if pg_type not in SUPPLY_NETS:
            raise DeckError(f"{name}: supply pin {pg_pin['name']} has pg_type {pg_type!r}")
        supplies[pg_pin["name"]] = SUPPLY_NETS[pg_type]
    for port in ports:
        if port not in pins and port not in supplies:
            raise DeckError(f"{name}: port {port} of the netlist is not a pin of the Liberty cell")
    for pin in list(pins) + list(supplies):
        if pin not in ports:
            raise DeckError(f"{name}: Liberty pin {pin} is not a port of the netlist")
    inputs = [port for port in ports if port in pins and pins[port]["attributes"].get("direction") == "input"]
    outputs = [port for port in ports if port in pins and pins[port]["attributes"].get("direction") == "output"]
    return Cell(name, subckt, list(ports), inputs, outputs, supplies)


def render_session(cell, models, section, temperature, vdd, load, initial_levels):
    stop = SETTLE_SECONDS
    sources = []
    for pin in cell.inputs:
        level = vdd if initial_levels[pin] else 0.0
        sources.append({"pin": pin.lower(), "points": pwl_text([(0.0, level), (stop, level)])})
    saves = [cell.node(pin) for pin in cell.outputs] + [f"v{pin.lower()}#branch" for pin in cell.inputs]
    return environment().get_template("session.sp").render(
        cell=cell,
        nodes=[cell.node(port) for port in cell.ports],
        models=models,
        section=section,
        temperature=temperature,
        vdd=vdd,
        load=load,
        sources=sources,
        saves=saves,
    )


def trial_template(kind):
    template = environment().get_template(f"{kind}.sp")
    module = template.module
    return module, template_text(f"{kind}.sp")
