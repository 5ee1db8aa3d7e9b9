# ----------------------------------------------------------------------------
# dacorner/fit/files.py
# Fitted parameter files and the SPICE models made from them
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from dacorner import ROOT, DacornerError
from dacorner.fit.fit import Fit
from dacorner.fit.model import PARAMETERS, SIGN
from dacorner.kit.devices import KINDS, instances

FITTED    = ROOT / "models" / "fitted"
GENERATOR = "python -m dacorner fit"
MODEL     = {"sg13_lv_nmos": "dacorner_nmos", "sg13_lv_pmos": "dacorner_pmos"}


def write_fits(path, fits):
    """One corner's fits of both device types, with a first line that names the generator."""
    corner = {fit.corner for fit in fits}
    if len(corner) != 1:
        raise DacornerError("a fit file holds one corner")
    lines = [f"# written by {GENERATOR} from its own ngspice sweeps of the kit's PSP models; do not edit",
             f'corner      = "{corner.pop()}"', f"temperature = {fits[0].temperature:g}", ""]
    for fit in sorted(fits, key=lambda fit: fit.kind):
        lines.append(f"[{fit.kind}]")
        lines.append("geometries = [" + ", ".join(f"[{w:.6g}, {l:.6g}, {ng}]" for w, l, ng in fit.geometries) + "]")
        lines.append(f"held_out   = [{fit.held_out[0]:.6g}, {fit.held_out[1]:.6g}, {fit.held_out[2]}]")
        for name in PARAMETERS:
            lines.append(f"{name:<10} = {fit.parameters[name]:.9g}")
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def read_fits(path):
    """The fits of one corner by device type; a missing or garbled file stops with its name."""
    path = Path(path)
    if not path.is_file():
        raise DacornerError(f"fit file {path} is missing; run make fit")
    try:
        table = tomllib.loads(path.read_text())
        fits = {}
        for kind in KINDS:
            entry = table[kind]
            parameters = {name: float(entry[name]) for name in PARAMETERS}
            if not all(math.isfinite(value) for value in parameters.values()):
                raise ValueError("a parameter is not a number")
            geometries = [(float(w), float(l), int(ng)) for w, l, ng in entry["geometries"]]
            fits[kind] = Fit(kind, str(table["corner"]), float(table["temperature"]), parameters, geometries,
                             tuple(entry["held_out"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise DacornerError(f"fit file {path} is garbled ({error})") from None
    return fits


def covers(fit, geometry):
    """Whether the fit holds the geometry; W and L to a part in a million."""
    return any(math.isclose(geometry.w, w, rel_tol=1e-6) and math.isclose(geometry.l, l, rel_tol=1e-6)
               and geometry.ng == ng for w, l, ng in fit.geometries)


def refuse_outside(fits, geometries):
    """Stop on any device kind or geometry that the fits do not hold; no model is extrapolated."""
    for geometry in geometries:
        fit = fits.get(geometry.kind)
        if fit is None:
            missing = (f"the fit of {next(iter(fits.values())).corner} holds no {geometry.kind}" if fits else
                       f"no fit is given for {geometry.kind}")
            raise DacornerError(f"{geometry.label}: {missing}")
        if not covers(fit, geometry):
            raise DacornerError(f"{geometry.label}: the fit of {fit.corner} does not hold this geometry, "
                                "and it is not extrapolated")


def fitted_setup(corner, netlist, cell_name, library, fitted, osdi):
    """The deck lines and OSDI models that put the corner's fitted models under the kit's cell netlist.

    Every geometry of the cell must be held by the fits, and the model
    library is written to the path given.
    """
    fits = read_fits(Path(fitted) / f"{corner.name}.toml")
    refuse_outside(fits, [instance.geometry for instance in instances(cell_name, Path(netlist))])
    if not Path(osdi).is_file():
        raise DacornerError(f"{osdi} is missing; make build/models/ekv_fit.osdi compiles models/ekv_fit.va")
    library = Path(library)
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(spice_models(fits, corner.process))
    return f".lib {library} mos_{corner.process}\n.include {netlist}", (osdi,)


def spice_models(fits, process):
    """A model library with one section for the process, whose subcircuits stand in for the kit's devices."""
    lines = [f"* fitted models of {next(iter(fits.values())).corner}, written from {GENERATOR}",
             f".lib mos_{process}"]
    for kind, fit in sorted(fits.items()):
        values = " ".join(f"{name}={fit.parameters[name]:.9g}" for name in PARAMETERS)
        lines += [f".model {MODEL[kind]} ekv_fit type={int(SIGN[kind])} {values}",
                  f".subckt {kind} d g s b w=1e-6 l=1.3e-7 ng=1 ad=0 as=0 pd=0 ps=0 m=1",
                  f"n1 d g s b {MODEL[kind]} w={{w}} l={{l}} ng={{ng}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}} "
                  f"mult={{m}}",
                  f".ends {kind}"]
    lines += [f".endl mos_{process}", ""]
    return "\n".join(lines)

