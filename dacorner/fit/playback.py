# ----------------------------------------------------------------------------
# dacorner/fit/playback.py
# Cell arcs with the kit's PSP models and the fitted model
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dacorner import ROOT, DacornerError
from dacorner.cells.arcs import NS, ArcJob, settle
from dacorner.cells.midpoints import excess
from dacorner.fit.files import FITTED, fitted_setup
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import arc_bound
from dacorner.kit.liberty import read_templates
from dacorner.logic import side_states, table_of

OSDI       = ROOT / "build" / "models" / "ekv_fit.osdi"
LIBRARIES  = ROOT / "lib"

# ----------------------------------------------------------------------------
# Points: slew in ns, and load in pF or as a share of the cell's largest load
# ----------------------------------------------------------------------------

# Light loads are absolute, since there the cell's own capacitance weighs most.
LIGHT  = ((0.031, 0.0043), (0.23,  0.0071))
SHARES = ((0.42,  0.09),   (1.1,   0.17),   (0.075, 0.4),   (1.7,   0.57))


@dataclass(frozen=True)
class Comparison:
    arc: str
    quantity: str
    slew: float
    load: float
    fitted: float
    reference: float

    @property
    def excess(self):
        """Error as a share of the arc bound, 5 % or 2 ps, whichever is larger; above 1 misses."""
        return excess(self.fitted, self.reference, *arc_bound())


def worst(comparisons, quantity):
    """The comparison of a quantity with the largest excess."""
    chosen = [comparison for comparison in comparisons if comparison.quantity == quantity]
    if not chosen:
        raise DacornerError(f"no {quantity} was compared")
    return max(chosen, key=lambda comparison: comparison.excess)


def points(cell, corner_name, libraries=LIBRARIES, light=LIGHT, shares=SHARES):
    """The cell's bench points at the corner, each off its written grid and inside it."""
    template = read_templates(Path(libraries) / f"dacorner_{corner_name}.lib").get(f"delay_{cell}")
    if template is None:
        raise DacornerError(f"{cell} has no written grid at {corner_name}")
    slews, loads = (np.array(axis) for axis in template["indexes"])
    chosen = list(light) + [(slew, float(f"{share * loads[-1]:.4g}")) for slew, share in shares]
    for slew, load in chosen:
        if np.any(np.isclose(slews, slew, rtol=1e-9, atol=0)) or np.any(np.isclose(loads, load, rtol=1e-9, atol=0)):
            raise DacornerError(f"bench point ({slew} ns, {load} pF) is an index of the grid of {cell}")
        if not (slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]):
            raise DacornerError(f"bench point ({slew} ns, {load} pF) lies outside the grid of {cell}")
    return tuple(chosen)


def arcs(cell):
    """One side state per input, output and sense: the first in input order."""
    chosen = []
    for output in cell.outputs:
        table = table_of(cell.kit_functions[output], cell.inputs)
        for pin in cell.inputs:
            seen = set()
            for state, sense in side_states(table, cell.inputs, pin):
                if sense not in seen:
                    seen.add(sense)
                    chosen.append((pin, output, state, sense))
    return chosen


def compare(cell, corner, thresholds, header, netlist, folder, points, fitted=FITTED, osdi=OSDI):
    """Every chosen arc of the cell at every point, once with PSP and once with the fitted model."""
    folder = Path(folder)
    setups = {"psp": (f".include {header}\n.include {netlist}", ()),
              "fitted": fitted_setup(corner, netlist, cell.name, folder / "fitted.lib", fitted, osdi)}
    comparisons = []
    for pin, output, state, sense in arcs(cell):
        found = {}
        for name, (setup, loaded) in setups.items():
            job = ArcJob(cell, corner, thresholds, pin, output, state, sense, tuple(s for s, _ in points),
                         tuple(l for _, l in points), folder / name, setup=setup, osdi=tuple(loaded))
            found[name], _ = settle(job, list(points), "playback")
        label = f"{pin} to {output} " + ("&".join(f"{key}={value}" for key, value in state.items()) or "alone")
        for point in points:
            for edge, direction in ((0, "rise"), (1, "fall")):
                for column, quantity in ((0, "delay"), (1, "slew")):
                    comparisons.append(Comparison(f"{label} input {direction}", quantity, *point,
                                                  found["fitted"][point][edge][column] / NS,
                                                  found["psp"][point][edge][column] / NS))
    return comparisons


def environment():
    """Corner name, model header, netlist and work folder that signoff gives a bench command."""
    try:
        return tuple(os.environ[key] for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                 "SIGNOFF_DIR"))
    except KeyError as error:
        raise DacornerError(f"the bench runs under signoff, which sets {error.args[0]}") from None


def bench(cell_name, setting):
    """The bench that signoff runs: figures of one cell at the corner that its environment names.

    setting(corner name) gives the corner, the kit's headers, their common
    header and the kit Liberty, as the lib command takes them.
    """
    corner_name, header, netlist, folder = environment()
    corner, _, kit_header, kit_lib = setting(corner_name)
    comparisons = compare(load_cell(cell_name, kit_lib), corner, kit_header.thresholds, header, netlist, folder,
                          points(cell_name, corner_name))
    lines = []
    for quantity in ("delay", "slew"):
        row = worst(comparisons, quantity)
        lines.append(f"worst {quantity}: {row.arc} at {row.slew:g} ns and {row.load:g} pF, fitted "
                     f"{row.fitted * 1e3:.2f} ps against {row.reference * 1e3:.2f} ps")
    lines += [f"{quantity}_excess = {worst(comparisons, quantity).excess:.4f}" for quantity in ("delay", "slew")]
    return "\n".join(lines)
