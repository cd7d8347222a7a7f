from ebpulse.characterise.plan import CAPACITANCE_GROUP, CharacteriseError, family, groups, plan


def session_summary(version, sessions):
    return {
        "ngspice": version,
        "sessions": sessions,
        "simulations": sum(item["simulations"] for item in sessions),
        "wall_seconds": round(sum(item["wall_seconds"] for item in sessions), 1),
        "load_seconds": max((item["load_seconds"] for item in sessions), default=0.0),
        "peak_memory_kilobytes": max((item["peak_memory_kilobytes"] for item in sessions), default=0),
        "from_cache": bool(sessions) and all(item["from_cache"] for item in sessions),
    }


def arc_identity(item):
    return (item["kind"], item["pin"], item["related_pin"], item["timing_type"], item["table"], item["when"])


def merge(conventions, cell_name, parts):
    """The results of a cell from the results of each of its session groups, in plan order."""
    planned = plan(conventions, cell_name)
    wanted = groups(conventions, cell_name, planned)
    by_group = {}
    for source, part in parts:
        for key, expected in (("cell", cell_name), ("corner", conventions["corner"])):
            if part.get(key) != expected:
                raise CharacteriseError(f"{source}: {key} {part.get(key)!r}, not {expected}")
        group = part.get("group")
        if group not in wanted:
            raise CharacteriseError(f"{source}: {group!r} is not a session group of {cell_name}")
        if group in by_group:
            raise CharacteriseError(f"{source}: group {group} is given twice")
        by_group[group] = (source, part)
    missing = [group for group in wanted if group not in by_group]
    if missing:
        raise CharacteriseError(f"{cell_name}: no results of the groups {', '.join(missing)}")
    ordered = [by_group[group] for group in wanted]
    first_source, first = ordered[0]
    for source, part in ordered[1:]:
        for key in ("netlist", "conditions", "without", "scanned"):
            if part.get(key) != first.get(key):
                raise CharacteriseError(f"{source}: {key} differs from that of {first_source}")
        if part["session"]["ngspice"] != first["session"]["ngspice"]:
            raise CharacteriseError(f"{source}: ngspice differs from that of {first_source}")
    order = [arc_identity(spec) for spec in planned if family(spec) not in first["without"]]
    found = {}
    for source, part in ordered:
        for item in part["arcs"]:
            identity = arc_identity(item)
            if identity not in order or identity in found:
                raise CharacteriseError(f"{source}: table {' '.join(map(str, identity))} is not one of the plan's or comes twice")
            found[identity] = item
    absent = [" ".join(map(str, identity)) for identity in order if identity not in found]
    if absent:
        raise CharacteriseError(f"{cell_name}: no group measured {'; '.join(absent)}")
    sessions = [
        dict(record, name=f"{group}/{record['name']}")
        for group, (_, part) in zip(wanted, ordered)
        for record in part["session"]["sessions"]
    ]
    return {
        "cell": cell_name,
        "corner": conventions["corner"],
        "netlist": first["netlist"],
        "conditions": first["conditions"],
        "capacitance": by_group[CAPACITANCE_GROUP][1]["capacitance"],
        "arcs": [found[identity] for identity in order],
        "without": first["without"],
        "scanned": first.get("scanned", []),
        "session": session_summary(first["session"]["ngspice"], sessions),
    }
