# ----------------------------------------------------------------------------
# dacorner/kit/corners.py
# Corner table from kit headers and locked list
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass

from dacorner import ROOT, DacornerError
from dacorner.kit import kit_root
from dacorner.kit.liberty import read_header

LIMITS = ROOT / "signoff" / "dacorner.limits.toml"
MODEL_RANGE_C = (-40.0, 125.0)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    shipped: bool

    @property
    def extrapolated(self):
        return not MODEL_RANGE_C[0] <= self.temp <= MODEL_RANGE_C[1]


def shipped_headers(kit="ihp-sg13g2"):
    """The headers of the kit's sg13g2_stdcell Liberty files, by corner name."""
    folder = kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / "lib"
    headers = [read_header(path) for path in sorted(folder.glob("sg13g2_stdcell_*.lib"))]
    if not headers:
        raise DacornerError(f"no sg13g2_stdcell Liberty files in {folder}")
    return {header.corner: header for header in headers}


def common_header(headers):
    """Units and thresholds, which every shipped header must give alike."""
    first = next(iter(headers.values()))
    for header in headers.values():
        if header.units != first.units or header.thresholds != first.thresholds:
            raise DacornerError(f"{header.path}: units or thresholds differ from {first.path}")
    return first


def corner_table(limits=LIMITS, kit="ihp-sg13g2"):
    """Every corner of the locked list, with PVT from the kit where it ships one."""
    try:
        listed = tomllib.loads(limits.read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DacornerError(f"{limits}: no corner list ({error})") from None
    headers = shipped_headers(kit)
    table = {}
    for entry in listed:
        name = entry["name"]
        header = headers.get(name)
        if header is None:
            table[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), False)
            continue
        corner = Corner(name, header.process, header.voltage, header.temperature, True)
        if (corner.process, corner.vdd, corner.temp) != (entry["process"], float(entry["vdd"]), float(entry["temp"])):
            raise DacornerError(f"corner {name}: the locked list and the kit header {header.path} disagree")
        table[name] = corner
    return table


def arc_bound(limits=LIMITS):
    """The arc bound of the specification, in percent and ns."""
    try:
        entry = tomllib.loads(limits.read_text())["limits"]
        return float(entry["arc_error_pct"]), float(entry["arc_error_ps"]) / 1000
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise DacornerError(f"{limits}: no arc bound ({error})") from None


def corner(name, limits=LIMITS, kit="ihp-sg13g2"):
    table = corner_table(limits, kit)
    if name not in table:
        raise DacornerError(f"corner {name!r} is not in the locked list {limits}")
    return table[name]
