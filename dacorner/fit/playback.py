# ----------------------------------------------------------------------------
# dacorner/fit/playback.py
# Cell arcs with the kit's PSP models and the fitted model
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from dacorner import ROOT, DacornerError
from dacorner.cells.arcs import NS, SETTLE_SLEWS, ArcJob, GridWindow, run_arc, settle, window_from
from dacorner.cells.characterise import arc_jobs, window_probes
from dacorner.cells.library import grid, setting
from dacorner.cells.midpoints import excess
from dacorner.fit.files import FITTED, fitted_setup
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import arc_bound
from dacorner.kit.liberty import read_cell, read_templates
from dacorner.logic import side_states, table_of
from dacorner.modes.written import written_groups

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


def written_grid(cell, corner_name, libraries=LIBRARIES):
    """The slews and loads of the cell's written grid at the corner, or None where its library lacks the cell."""
    template = read_templates(Path(libraries) / f"dacorner_{corner_name}.lib").get(f"delay_{cell}")
    return None if template is None else tuple(np.array(axis) for axis in template["indexes"])


def bench_grid(cell, corner_name, libraries=LIBRARIES):
    """The cell's written grid, or the build's starting grid where the corner's library lacks the cell."""
    written = written_grid(cell, corner_name, libraries)
    if written is not None:
        return written
    corner, headers, _, _ = setting(corner_name)
    return grid(cell, corner, headers)


def refuse_index(cell, slews, loads, slew, load):
    if np.any(np.isclose(slews, slew, rtol=1e-9, atol=0)) or np.any(np.isclose(loads, load, rtol=1e-9, atol=0)):
        raise DacornerError(f"bench point ({slew} ns, {load} pF) is an index of the grid of {cell}")


def inside_grid(cell, slews, loads, chosen):
    """The chosen points, each refused on an index of the grid or outside it."""
    for slew, load in chosen:
        refuse_index(cell, slews, loads, slew, load)
        if not (slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]):
            raise DacornerError(f"bench point ({slew} ns, {load} pF) lies outside the grid of {cell}")
    return tuple(chosen)


def points(cell, corner_name, libraries=LIBRARIES, light=LIGHT, shares=SHARES):
    """The cell's bench points at the corner, each off its grid and inside it."""
    slews, loads = bench_grid(cell, corner_name, libraries)
    return inside_grid(cell, slews, loads, list(light) + [(slew, float(f"{share * loads[-1]:.4g}"))
                                                          for slew, share in shares])


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

# A bench point lies between grid points, so it ends at twice the settling
# time of the grid point above it. No bench deck of signoff's spec check was
# rerun with it, against 339 with the first window.
WINDOW_SCALE  = 2

# ngspice takes its first time step from a hundredth of the end time and the
# step after its first breakpoint from a fiftieth, so an end under 1 ns
# changes the steps of the edge itself. Such ends moved numerics figures by up
# to 0.065 of their bound, so no bench window is shorter than 1 ns.
SHORTEST_S    = 1e-9


def written_window(cell, corner_name, edge, libraries=LIBRARIES):
    """The window of each point from the cell's written tables at the grid point above it, and one edge in s.

    The settling time is the delay plus four output slews of the slower
    output edge over every timing group, doubled.
    """
    path = Path(libraries) / f"dacorner_{corner_name}.lib"
    slews, loads = written_grid(cell, corner_name, libraries)
    tables = [group["tables"] for group in written_groups(read_cell(path, cell))]
    if not tables:
        raise DacornerError(f"{path}: {cell} has no timing group")
    if any(table.shape != (len(slews), len(loads)) for found in tables for table in found.values()):
        raise DacornerError(f"{path}: a table of {cell} does not fit its grid")
    rise = [found["cell_rise"] + SETTLE_SLEWS * found["rise_transition"] for found in tables]
    fall = [found["cell_fall"] + SETTLE_SLEWS * found["fall_transition"] for found in tables]
    times = WINDOW_SCALE * np.max(rise + fall, axis=0) * NS
    return GridWindow(cell, corner_name, tuple(slews.tolist()), tuple(loads.tolist()),
                      tuple(map(tuple, times.tolist())), edge)


def bench_window(cell, corner, thresholds, folder, points, libraries=LIBRARIES):
    """The window of the cell's bench points at the corner.

    Where the corner's library lacks the cell, every mode is probed on the
    build's starting grid, as the characterisation sizes its window.
    """
    # The largest step stays a twentieth of the largest bench slew, as in the
    # first window. A twentieth of the slowest output slew in the tables moved
    # 82 of the 816 figures of signoff's spec check by more than 0.01 of their
    # bound, at most 0.14.
    edge = max(slew for slew, _ in points) * NS
    if written_grid(cell.name, corner.name, libraries) is not None:
        window = written_window(cell.name, corner.name, edge, libraries)
        return replace(window, times=tuple(tuple(max(time, SHORTEST_S) for time in row) for row in window.times))
    slews, loads = bench_grid(cell.name, corner.name, libraries)
    tables = {output: table_of(cell.kit_functions[output], cell.inputs) for output in cell.outputs}
    jobs = arc_jobs(cell, corner, thresholds, tables, slews, loads, Path(folder))
    window = window_from([run_arc(probe) for probe in window_probes(jobs)], loads)
    return replace(window, times=tuple(max(time, SHORTEST_S) for time in window.times), edges=(edge, edge))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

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


def label(pin, output, state):
    return f"{pin} to {output} " + ("&".join(f"{key}={value}" for key, value in state.items()) or "alone")


def arc_comparisons(arc, points, fitted, psp):
    """Delay and slew of both input edges of one arc at every point, fitted model against PSP."""
    comparisons = []
    for point in points:
        for edge, direction in ((0, "rise"), (1, "fall")):
            for column, quantity in ((0, "delay"), (1, "slew")):
                comparisons.append(Comparison(f"{arc} input {direction}", quantity, *point,
                                              fitted[point][edge][column] / NS, psp[point][edge][column] / NS))
    return comparisons


def compare(cell, corner, thresholds, header, netlist, folder, points, fitted=FITTED, osdi=OSDI, window=None):
    """Every chosen arc of the cell at every point, once with PSP and once with the fitted model."""
    folder = Path(folder)
    setups = {"psp": (f".include {header}\n.include {netlist}", ()),
              "fitted": fitted_setup(corner, netlist, cell.name, folder / "fitted.lib", fitted, osdi)}
    comparisons = []
    for pin, output, state, sense in arcs(cell):
        found = {}
        for name, (setup, loaded) in setups.items():
            job = ArcJob(cell, corner, thresholds, pin, output, state, sense, tuple(s for s, _ in points),
                         tuple(l for _, l in points), folder / name, window, setup=setup, osdi=tuple(loaded))
            found[name], _ = settle(job, list(points), "playback")
        comparisons += arc_comparisons(label(pin, output, state), points, found["fitted"], found["psp"])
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
    cell = load_cell(cell_name, kit_lib)
    chosen = points(cell_name, corner_name)
    window = bench_window(cell, corner, kit_header.thresholds, folder, chosen)
    return report(compare(cell, corner, kit_header.thresholds, header, netlist, folder, chosen, window=window))


def report(comparisons):
    """The bench's lines: the worst delay and slew, then the figures for signoff."""
    lines = []
    for quantity in ("delay", "slew"):
        row = worst(comparisons, quantity)
        lines.append(f"worst {quantity}: {row.arc} at {row.slew:g} ns and {row.load:g} pF, fitted "
                     f"{row.fitted * 1e3:.2f} ps against {row.reference * 1e3:.2f} ps")
    lines += [f"{quantity}_excess = {worst(comparisons, quantity).excess:.4f}" for quantity in ("delay", "slew")]
    return "\n".join(lines)
