# ----------------------------------------------------------------------------
# dacorner/kit/cells.py
# Cell pins, devices and area from kit files
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dacorner import ROOT, DacornerError
from dacorner.kit import stdcell_file
from dacorner.kit.liberty import cell_functions

SUPPLIES    = ("VDD", "VSS")
CELLS_TOML  = ROOT / "cells" / "cells.toml"
ADDED_UNITS = {"slews_added": "ns", "loads_added": "pF"}


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    area: float
    devices: int
    control: list = field(default_factory=list)
    kit_functions: dict = field(default_factory=dict)


def _subckt(cell, spice):
    path = spice or stdcell_file("spice", "sg13g2_stdcell.spice")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not match:
        raise DacornerError(f"{path}: no subcircuit {cell}")
    return match[1].split(), match[2]


def subckt_ports(cell, spice=None):
    """Port order of the kit's SPICE subcircuit."""
    return _subckt(cell, spice)[0]


def subckt_devices(cell, spice=None):
    """Count of transistors and other instances in the kit's subcircuit."""
    return len(re.findall(r"^\s*[xm]\S*\s", _subckt(cell, spice)[1], re.M | re.I))


def lef_area(cell, lef=None):
    """Area in square micrometres from the LEF SIZE of the cell."""
    path = lef or stdcell_file("lef", "sg13g2_stdcell.lef")
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}", path.read_text(), re.M | re.S)
    size = match and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match[1])
    if not size:
        raise DacornerError(f"{path}: no SIZE for macro {cell}")
    return round(float(size[1]) * float(size[2]), 6)


def cell_entries(path=None):
    """Every cell's entry of cells.toml, each value checked; a garbled file is named with the line of its fault."""
    path = Path(path or CELLS_TOML)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DacornerError(f"{path} is missing") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        # tomllib names no line for a fault that only the end of the file shows
        last = f"(at line {len(text.splitlines())}, the end of the file)"
        raise DacornerError(f"{path} is not valid TOML: {str(error).replace('(at end of document)', last)}") from None

    for cell, entry in table.items():
        if not isinstance(entry, dict):
            raise DacornerError(f"{path}: {cell} = {entry!r} is not a cell; each entry must be a [cell] table")
        for key, value in entry.items():
            if key == "control":
                if not isinstance(value, list) or not all(isinstance(pin, str) for pin in value):
                    raise DacornerError(f"{path}: control of {cell} must be a list of input names, not {value!r}")
            elif key in ADDED_UNITS:
                added_points(path, cell, key, value)
            else:
                raise DacornerError(f"{path}: key {key} of {cell} is unknown; the keys are control, slews_added "
                                    f"and loads_added")
    return table


def added_points(path, cell, key, value):
    """Refuse added grid points that are not distinct finite numbers above zero."""
    unit = ADDED_UNITS[key]
    if not isinstance(value, list):
        raise DacornerError(f"{path}: {key} of {cell} must be a list of numbers in {unit}, not {value!r}")
    for index, point in enumerate(value):
        number = isinstance(point, (int, float)) and not isinstance(point, bool)
        if not (number and math.isfinite(point) and point > 0):
            raise DacornerError(f"{path}: {key} of {cell} holds {point!r}, which is not a number above zero in {unit}")
        if point in value[:index]:
            raise DacornerError(f"{path}: {key} of {cell} holds {point!r} twice")


def control_inputs(cell, path=None):
    path = Path(path or CELLS_TOML)
    table = cell_entries(path)
    if cell not in table:
        raise DacornerError(f"{path}: cell {cell} is not declared")
    return table[cell].get("control", [])


def load_cell(name, kit_lib, cells_toml=None):
    """A cell of the kit, its pins split by direction against the kit's Liberty."""
    cells_toml = Path(cells_toml or CELLS_TOML)
    ports = subckt_ports(name)
    signals = [port for port in ports if port not in SUPPLIES]
    functions, directions = cell_functions(kit_lib, name)
    if sorted(signals) != sorted(directions):
        raise DacornerError(f"cell {name}: subcircuit pins {signals} differ from Liberty pins {sorted(directions)}")
    outputs = [pin for pin in signals if directions[pin] == "output"]
    inputs = [pin for pin in signals if directions[pin] == "input"]
    control = control_inputs(name, cells_toml)
    unknown = [pin for pin in control if pin not in inputs]
    if unknown:
        raise DacornerError(f"{cells_toml}: control input {', '.join(unknown)} of {name} is not an input of the cell "
                            f"({', '.join(inputs)})")
    return Cell(name, ports, inputs, outputs, lef_area(name), subckt_devices(name), control, functions)
