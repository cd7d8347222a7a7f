import os
import re
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
KIT = "sky130A"
MODEL_SECTIONS = {"tt", "ss", "ff", "sf", "fs"}
QUALIFIED_TEMPERATURE = (-40.0, 125.0)


class KitError(Exception):
    """A kit file or corner that the run cannot use."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float

    @property
    def extrapolated(self):
        low, high = QUALIFIED_TEMPERATURE
        return not (low <= self.temperature <= high)


CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$")


def parse_corner(name):
    match = CORNER_NAME.match(name)
    if not match:
        raise KitError(f"corner {name!r} is not of the form PROCESS_TEMPC_VvMM (tt_025C_1v80)")
    process, negative, degrees, volts, hundredths = match.groups()
    temperature = float(degrees) * (-1.0 if negative else 1.0)
    return Corner(name, process, temperature, int(volts) + int(hundredths) / 100.0)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the kit")
    return Path(root)


def shown(path):
    """A path as a committed file gives it, with the kit's folder written as $PDK_ROOT."""
    text = str(path)
    root = os.environ.get("PDK_ROOT", "").rstrip("/")
    if root and text.startswith(root + "/"):
        return "$PDK_ROOT" + text[len(root):]
    return text


def require(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"missing kit file: {path}")
    return path


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"missing kit: {path}")
    return path


def liberty_path(corner, kit=KIT):
    return require(kit_dir(kit) / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib")


def spice_path(kit=KIT):
    return require(kit_dir(kit) / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice")


def lef_path(kit=KIT):
    return require(kit_dir(kit) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef")


def layout_path(cell, kit=KIT):
    return require(kit_dir(kit) / "libs.ref" / LIBRARY / "mag" / f"{full_name(cell)}.mag")


def models_path(kit=KIT):
    return require(kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice")


def spinit_path(kit=KIT):
    return require(kit_dir(kit) / "libs.tech" / "combined" / "spinit")


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


def short_name(cell):
    return cell.split("__", 1)[1] if "__" in cell else cell
