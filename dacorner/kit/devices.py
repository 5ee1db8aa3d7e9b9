# ----------------------------------------------------------------------------
# dacorner/kit/devices.py
# Transistor instances of the kit's cell netlists
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

from dacorner import DacornerError
from dacorner.kit.cells import _subckt

KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


@dataclass(frozen=True)
class Geometry:
    kind: str
    w: float
    l: float
    ng: int

    @property
    def label(self):
        return f"{self.kind} w={self.w * 1e6:.4g}u l={self.l * 1e6:.4g}u ng={self.ng}"


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    geometry: Geometry
    ad: float
    as_: float
    pd: float
    ps: float
    m: int


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise DacornerError(f"cannot read the SPICE number {text!r}")
    return float(match[1]) * (1e6 if match[2] == "meg" else UNITS[match[2]])


def instance(cell, line):
    """One transistor line of a kit subcircuit, with its geometry and junction sizes."""
    words = line.split()
    if len(words) < 6 or words[5] not in KINDS:
        raise DacornerError(f"{cell}: instance {line.strip()!r} is not a transistor of {', '.join(KINDS)}")
    parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    try:
        geometry = Geometry(words[5], value(parameters["w"]), value(parameters["l"]),
                            int(value(parameters.get("ng", "1"))))
        return Instance(words[0], tuple(words[1:5]), geometry, value(parameters["ad"]), value(parameters["as"]),
                        value(parameters["pd"]), value(parameters["ps"]), int(value(parameters.get("m", "1"))))
    except KeyError as error:
        raise DacornerError(f"{cell}: instance {words[0]} gives no {error.args[0]}") from None


def instances(cell, spice=None):
    """The transistors of a kit subcircuit, each with its geometry and junction sizes."""
    return [instance(cell, line) for line in _subckt(cell, spice)[1].strip().splitlines()
            if line.split() and not line.split()[0].startswith("*")]


def geometries(cells, spice=None):
    """Every geometry of the cells, with the first instance that has it, in a fixed order."""
    first = {}
    for cell in cells:
        for instance in instances(cell, spice):
            first.setdefault(instance.geometry, instance)
    return dict(sorted(first.items(), key=lambda item: (item[0].kind, item[0].l, item[0].ng, item[0].w)))
