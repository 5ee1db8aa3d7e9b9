# ----------------------------------------------------------------------------
# dacorner/checks/solver.py
# Solver benches against ngspice on unseen points
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace
from pathlib import Path

from dacorner import DacornerError
from dacorner.cells.arcs import NS, ArcJob, settle
from dacorner.cells.midpoints import excess
from dacorner.fit.files import FITTED, fitted_setup, read_fits
from dacorner.fit.playback import LIBRARIES, OSDI, arcs, bench_window, environment, label, points
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import arc_bound
from dacorner.kit.liberty import library_cells, read_cell
from dacorner.logic import expression, side_states, table_of
from dacorner.modes.written import written_groups
from dacorner.solver.arcs import solve_arcs
from dacorner.solver.netlist import cell_netlist

# ----------------------------------------------------------------------------
# Points and bounds
# ----------------------------------------------------------------------------

# Slew in ns, and load in pF or as a share of the cell's largest load. None
# of these is a point of the playback bench, on which the fits were judged.
UNSEEN_LIGHT  = ((0.047, 0.0029), (0.37,  0.0057))
UNSEEN_SHARES = ((0.58,  0.12),   (0.13,  0.23),   (1.4,  0.37),   (0.85,  0.66))

# The solver's own error, architecture section 5: 1 % or 0.2 ps.
NUMERICS_PCT  = 1.0
NUMERICS_NS   = 0.0002
CLASSES       = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
REFERENCES    = ("unseen", "numerics")


@dataclass(frozen=True)
class Figure:
    arc: str
    table: str
    slew: float
    load: float
    solver: float
    reference: float
    percent: float
    floor: float

    @property
    def excess(self):
        """Error as a share of the bound, its percentage or its floor in ns, whichever is larger; above 1 misses."""
        return excess(self.solver, self.reference, self.percent, self.floor)


def worst(figures, table):
    """The figure of one Liberty table kind with the largest excess."""
    chosen = [figure for figure in figures if figure.table == table]
    if not chosen:
        raise DacornerError(f"no {table} was compared")
    return max(chosen, key=lambda figure: figure.excess)


def unseen_points(cell, corner_name, libraries=LIBRARIES):
    return points(cell, corner_name, libraries, UNSEEN_LIGHT, UNSEEN_SHARES)


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

def written_arcs(cell, library):
    """Every written conditional group of the cell, each in the first side state that its condition covers.

    A group without a condition stands for its pin alone only where the pin
    has no conditional group; beside them it is the topological one. Where
    the library lacks the cell, the arcs are those of the playback bench,
    one side state per input, output and sense, since the benches keep
    every cell at every corner.
    """
    if cell.name not in library_cells(library):
        return arcs(cell)
    chosen = []
    groups = written_groups(read_cell(library, cell.name))
    for group in groups:
        siblings = [other for other in groups if (other["pin"], other["output"]) == (group["pin"], group["output"])]
        if not group["when"] and any(other["when"] for other in siblings):
            continue
        condition = expression(group["when"]) if group["when"] else (lambda state: True)
        table = table_of(cell.kit_functions[group["output"]], cell.inputs)
        states = [state for state, sense in side_states(table, cell.inputs, group["pin"])
                  if sense == group["sense"] and condition(state)]
        if not states:
            raise DacornerError(f"{cell.name} {group['pin']} to {group['output']} when {group['when']!r}: no side "
                                f"state of sense {group['sense']} meets the condition")
        chosen.append((group["pin"], group["output"], states[0], group["sense"]))
    if not chosen:
        raise DacornerError(f"{library}: {cell.name} has no timing group")
    return chosen


def compare(netlist, cell, corner, thresholds, chosen, library, references, window=None):
    """The solver against each ngspice reference on every written arc at every point.

    references maps a name to the folder, deck setup, OSDI files and bound
    (percentage and floor in ns) of one kind of ngspice run.
    """
    jobs = [ArcJob(cell, corner, thresholds, pin, output, state, sense, tuple(s for s, _ in chosen),
                   tuple(l for _, l in chosen), Path("."), window)
            for pin, output, state, sense in written_arcs(cell, library)]
    figures = {name: [] for name in references}
    for job, solved in zip(jobs, solve_arcs(netlist, jobs, chosen)):
        for name, (folder, setup, osdi, bound) in references.items():
            run = replace(job, folder=Path(folder) / name, setup=setup, osdi=tuple(osdi))
            simulated = settle(run, list(chosen), name)[0]
            figures[name] += arc_figures(label(job.pin, job.output, job.state), job.sense, chosen, solved, simulated,
                                         bound)
    return figures


def arc_figures(arc, sense, points, solved, simulated, bound):
    """Delay and slew of both input edges of one arc at every point, solver against one ngspice run."""
    figures = []
    for point in points:
        for edge, direction in ((0, "rise"), (1, "fall")):
            output_rises = (edge == 0) == (sense == "positive_unate")
            delay, slew = ("cell_rise", "rise_transition") if output_rises else ("cell_fall", "fall_transition")
            for column, table in ((0, delay), (1, slew)):
                figures.append(Figure(f"{arc} input {direction}", table, *point, solved[point][edge][column] / NS,
                                      simulated[point][edge][column] / NS, *bound))
    return figures


def report(figures, model="solver"):
    """The bench's lines: the worst figure of each comparison and Liberty table, then the figures for signoff.

    model names what the comparisons rate against their reference.
    """
    lines = []
    for name, found in figures.items():
        for table in CLASSES:
            row = worst(found, table)
            lines.append(f"{name} worst {table}: {row.arc} at {row.slew:g} ns and {row.load:g} pF, {model} "
                         f"{row.solver * 1e3:.3f} ps against {row.reference * 1e3:.3f} ps")
    for name, found in figures.items():
        lines += [f"{name}_{table}_excess = {worst(found, table).excess:.4f}" for table in CLASSES]
    return "\n".join(lines)


def fitted_netlist(cell_name, corner, netlist_path):
    """The solver's netlist of the cell on the corner's committed fits; a fit made at another temperature stops."""
    fits = read_fits(FITTED / f"{corner.name}.toml")
    if any(fit.temperature != corner.temp for fit in fits.values()):
        raise DacornerError(f"the fit of {corner.name} was made at another temperature")
    return cell_netlist(cell_name, Path(netlist_path), fits, corner.temp)


def bench(cell_name, setting, chosen=REFERENCES):
    """The bench that signoff runs: the solver against PSP (unseen) and against the fitted model (numerics).

    Both compare the same solver run on the same points, so the solver
    runs once. chosen narrows the comparisons, as when one of them cannot
    run at a corner.
    """
    corner_name, header, netlist_path, folder = environment()
    corner, _, kit_header, kit_lib = setting(corner_name)
    netlist = fitted_netlist(cell_name, corner, netlist_path)
    fitted, osdi = fitted_setup(corner, netlist_path, cell_name, Path(folder) / "fitted.lib", FITTED, OSDI)
    references = {"unseen":   (folder, f".include {header}\n.include {netlist_path}", (), arc_bound()),
                  "numerics": (folder, fitted, osdi, (NUMERICS_PCT, NUMERICS_NS))}
    references = {name: reference for name, reference in references.items() if name in chosen}
    cell = load_cell(cell_name, kit_lib)
    chosen = unseen_points(cell_name, corner_name)
    window = bench_window(cell, corner, kit_header.thresholds, folder, chosen)
    figures = compare(netlist, cell, corner, kit_header.thresholds, chosen, LIBRARIES / f"dacorner_{corner.name}.lib",
                      references, window)
    return report(figures)
