# ----------------------------------------------------------------------------
# dacorner/kit/cells.py
# Cell pins, devices and area from kit files
# ----------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dacorner import ROOT, DacornerError
from dacorner.kit import stdcell_file
from dacorner.kit.liberty import cell_functions

SUPPLIES = ("VDD", "VSS")
CELLS_TOML = ROOT / "cells" / "cells.toml"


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


def cell_entries(path=CELLS_TOML):
    """Every cell's entry of cells.toml; a garbled file is named with the line of its fault."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DacornerError(f"{path} is missing") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        # tomllib names no line for a fault that only the end of the file shows
        last = f"(at line {len(text.splitlines())}, the end of the file)"
        raise DacornerError(f"{path} is not valid TOML: {str(error).replace('(at end of document)', last)}") from None


def control_inputs(cell, path=CELLS_TOML):
    table = cell_entries(path)
    if cell not in table:
        raise DacornerError(f"{path}: cell {cell} is not declared")
    control = table[cell].get("control", [])
    if not isinstance(control, list) or not all(isinstance(pin, str) for pin in control):
        raise DacornerError(f"{path}: control of {cell} must be a list of input names")
    return control


def load_cell(name, kit_lib, cells_toml=CELLS_TOML):
    """A cell of the kit, its pins split by direction against the kit's Liberty."""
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
