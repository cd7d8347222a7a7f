from pathlib import Path


class NetlistError(Exception):
    pass


def subckt_text(spice_file, cell):
    lines = Path(spice_file).read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if start is not None:
                raise NetlistError(f"{spice_file}: {cell} is defined twice")
            start = number
    if start is None:
        raise NetlistError(f"{spice_file}: no .subckt {cell}")
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[start:end + 1]) + "\n"
        if words and words[0].lower() == ".subckt":
            break
    raise NetlistError(f"{spice_file}: .subckt {cell} has no .ends")


def ports(text):
    words = None
    for line in text.splitlines():
        stripped = line.strip()
        if words is None:
            if stripped.split() and stripped.split()[0].lower() == ".subckt":
                words = stripped.split()[2:]
        elif stripped.startswith("+"):
            words.extend(stripped[1:].split())
        elif stripped and not stripped.startswith("*"):
            break
    if words is None:
        raise NetlistError("no .subckt line")
    return [word for word in words if "=" not in word]
