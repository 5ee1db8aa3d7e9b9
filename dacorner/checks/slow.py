# ----------------------------------------------------------------------------
# dacorner/checks/slow.py
# Slow-input bench in every side state
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from dacorner import DacornerError
from dacorner.cells.arcs import (NS, PF, RERUNS, SETTLED_SHARE, START_S, ArcJob, _levels, _ramp_share, settled_points,
                                 timing)
from dacorner.checks.solver import NUMERICS_NS, NUMERICS_PCT, arc_figures, fitted_netlist, report as solver_report
from dacorner.fit.files import FITTED, fitted_setup
from dacorner.fit.playback import (LIBRARIES, OSDI, arc_comparisons, bench_grid, bench_window, environment,
                                   inside_grid, label, refuse_index, report as playback_report)
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import arc_bound
from dacorner.logic import side_states, table_of, when_string
from dacorner.solver.arcs import solve_arcs
from dacorner.spice import kit_setup, model_values, records, render, run

# ----------------------------------------------------------------------------
# Points: shares of the last slew and the first load interval
# ----------------------------------------------------------------------------

# There the delay is a few ps of a ramp several ns long, so it is set by the
# balance of the cell's pull-up and pull-down currents near its switching
# threshold, which the spread points never reach.
SLOW_INPUT = ((0.5,  0.5),  (0.75, 0.25))


def slow_input_points(cell, corner_name, libraries=LIBRARIES):
    """The cell's slow-input points at the corner, each off its grid and inside its last slew and first load interval.

    Slews are rounded to four significant digits and loads to three.
    """
    slews, loads = bench_grid(cell, corner_name, libraries)
    if len(slews) < 2 or len(loads) < 2:
        raise DacornerError(f"the grid of {cell} has {len(slews)} slews and {len(loads)} loads, so it has no "
                            f"slew or no load interval for the slow-input points")
    (slow, slowest), (lightest, light) = slews[-2:], loads[:2]
    chosen = [(float(f"{slow + slew * (slowest - slow):.4g}"), float(f"{lightest + load * (light - lightest):.3g}"))
              for slew, load in SLOW_INPUT]
    for slew, load in chosen:
        refuse_index(cell, slews, loads, slew, load)
        if not (slow < slew < slowest and lightest < load < light):
            raise DacornerError(f"bench point ({slew} ns, {load} pF) lies outside the last slew interval "
                                f"({slow:g} to {slowest:g} ns) or the first load interval ({lightest:g} to "
                                f"{light:g} pF) of the grid of {cell}")
    return tuple(chosen)


def named_points(cell, corner_name, chosen, libraries=LIBRARIES):
    """The named points, each a slew in ns and a load in pF off the cell's grid and inside it."""
    if len(set(chosen)) != len(chosen):
        raise DacornerError(f"a bench point of {cell} is named twice")
    return inside_grid(cell, *bench_grid(cell, corner_name, libraries), chosen)


def every_state(cell):
    """Every side state of each input and output, in input order."""
    chosen = []
    for output in cell.outputs:
        table = table_of(cell.kit_functions[output], cell.inputs)
        for pin in cell.inputs:
            chosen += [(pin, output, state, sense) for state, sense in side_states(table, cell.inputs, pin)]
    return chosen


def named_states(states, arcs):
    """The states of the named arcs, each a pin and a Liberty condition on every other input, in the order named."""
    chosen = []
    for pin, when in arcs:
        terms = [term.strip() for term in when.split("&")]
        levels = {term.lstrip("!"): 0 if term.startswith("!") else 1 for term in terms if term.lstrip("!")}
        found = [entry for entry in states if entry[0] == pin and entry[2] == levels]
        if len(levels) != len(terms) or not found:
            raise DacornerError(f"arc {pin} when {when} is no side state of the cell, whose states of {pin} are "
                                f"{', '.join(when_string(entry[2]) for entry in states if entry[0] == pin) or 'none'}")
        if any(entry in chosen for entry in found):
            raise DacornerError(f"arc {pin} when {when} is named twice")
        chosen += found
    return chosen


def by_sense(states):
    """The side states of each input, output and sense, in the order of states."""
    grouped = {}
    for pin, output, state, sense in states:
        grouped.setdefault((pin, output, sense), []).append(state)
    return grouped


# ----------------------------------------------------------------------------
# States deck
# ----------------------------------------------------------------------------

def deck_name(pin, output, sense):
    return f"{pin}_{output}_{sense.removesuffix('_unate')}"


def states_deck(job, points, scale=1):
    """A deck of the job's input, output and sense at points, each a side state as (pin, level) pairs, slew and load."""
    corner, pins = job.corner, [pin for pin, _ in points[0][0]]
    if any([pin for pin, _ in state] != pins for state, _, _ in points):
        raise DacornerError(f"{job.cell.name} {job.pin} to {job.output}: the points of one deck hold different "
                            f"side inputs")
    times = [timing(job, slew, load, scale) for _, slew, load in points]
    levels = {pin.lower(): " ".join(f"{corner.vdd if dict(state)[pin] else 0:g}" for state, _, _ in points)
              for pin in pins}
    return render("states.sp", setup=job.setup or kit_setup(corner), cell=job.cell.name, pin=job.pin,
                  output=job.output, sense=job.sense, corner=corner.name,
                  sides="\n".join(f"v{pin.lower()} {pin} 0 dc 0" for pin in pins), ports=" ".join(job.cell.ports),
                  slews=" ".join(f"{slew * NS:.6g}" for _, slew, _ in points),
                  loads=" ".join(f"{load * PF:.6g}" for _, _, load in points),
                  ends=" ".join(f"{end:.6g}" for end, _ in times),
                  steps=" ".join(f"{step:.6g}" for _, step in times),
                  levels="\n".join(f"compose level_{pin} values {values} 0" for pin, values in levels.items()),
                  alters="\n".join(f"  alter @v{pin}[dc] = level_{pin}[$point]" for pin in levels),
                  points=" ".join(str(index) for index in range(len(points))),
                  ramp_share=f"{_ramp_share(job.thresholds):.6g}", start=f"{START_S:g}", reltol=f"{job.reltol:g}",
                  **_levels(job), **model_values(corner))


def point_of(row, points, where, tag):
    """The index of a result line's point, which must be one of the deck's at its slew and load."""
    index, slew, load = row[:3]
    if not index.is_integer() or not 0 <= index < len(points):
        raise DacornerError(f"{where}: {tag} line of stray point {index:g}, the deck has {len(points)} points")
    _, expected_slew, expected_load = points[int(index)]
    # No absolute tolerance, since numpy's default of 1e-8 makes every farad alike
    if not (np.isclose(slew, expected_slew * NS, rtol=1e-5, atol=0)
            and np.isclose(load, expected_load * PF, rtol=1e-5, atol=0)):
        raise DacornerError(f"{where}: {tag} line of stray point {int(index)} at {slew:g} s and {load:g} F, where "
                            f"the deck's point {int(index)} is at {expected_slew:g} ns and {expected_load:g} pF")
    return int(index)


def read_states(text, points, where):
    """Each settled point's two edges from a states deck's log, and the unsettled points."""
    edges = {"up": {}, "down": {}}
    for direction, found in edges.items():
        for tag, count in ((direction, 7), (f"unsettled_{direction}", 4)):
            try:
                rows = records(text, tag, count)
            except DacornerError as error:
                raise DacornerError(f"{where}: {error}") from None
            for row in rows:
                index = point_of(row, points, where, tag)
                if index in found:
                    raise DacornerError(f"{where}: {tag} line of repeated point {index}")
                found[index] = row[3:] if count == 7 else None
    return settled_points(edges, points, where, lambda index: index)


def settle_states(job, points, name="states"):
    """Each point's two edges, an unsettled point rerun with its window doubled, as settle reruns it."""
    folder = Path(job.folder)
    for stale in folder.glob(f"{name}_rerun*"):
        stale.unlink()
    pending, found = list(points), {}
    for attempt in range(RERUNS + 1):
        deck = name if attempt == 0 else f"{name}_rerun{attempt}"
        chosen, where = pending, f"states deck {folder / deck}.sp"
        settled, pending = run(states_deck(job, chosen, 2 ** attempt), folder, deck, job.osdi,
                               lambda text: read_states(text, chosen, where))
        found.update(settled)
        if not pending:
            return found
    raise DacornerError(f"states deck {folder / deck}.sp: {len(pending)} points not within {SETTLED_SHARE:.0%} of "
                        f"the rail after {RERUNS} reruns with the window doubled, first {pending[0]}; log "
                        f"{folder / deck}.log")


def simulate(cell, corner, thresholds, states, points, folder, window, setup, osdi):
    """Every side state at every point from one states deck per input, output and sense.

    The result maps each arc of states, as pin, output, side state pairs and
    sense, to its points and their two edges.
    """
    found = {}
    for (pin, output, sense), group in by_sense(states).items():
        job = ArcJob(cell, corner, thresholds, pin, output, {}, sense, tuple(s for s, _ in points),
                     tuple(l for _, l in points), Path(folder) / deck_name(pin, output, sense), window,
                     setup=setup, osdi=tuple(osdi))
        chosen = [(tuple(state.items()), slew, load) for state in group for slew, load in points]
        edges = settle_states(job, chosen)
        for state in group:
            side = tuple(state.items())
            found[(pin, output, side, sense)] = {(slew, load): edges[(side, slew, load)] for slew, load in points}
    return found


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench(cell_name, setting, arcs=(), named=()):
    """The bench that signoff runs: every side state at the slow-input points with PSP, the fitted model and the solver.

    arcs, as pin and Liberty condition pairs, narrows it to those side states,
    and named, as slew and load pairs, puts those points in place of the
    slow-input points.

    It prints the figures of the playback bench (fitted model against PSP)
    and of the solver bench (solver against PSP and against the fitted
    model), each ngspice run made once.
    """
    corner_name, header, netlist_path, folder = environment()
    corner, _, kit_header, kit_lib = setting(corner_name)
    netlist = fitted_netlist(cell_name, corner, netlist_path)
    setups = {"psp":    (f".include {header}\n.include {netlist_path}", ()),
              "fitted": fitted_setup(corner, netlist_path, cell_name, Path(folder) / "fitted.lib", FITTED, OSDI)}
    cell = load_cell(cell_name, kit_lib)
    thresholds = kit_header.thresholds
    chosen = named_points(cell_name, corner_name, named) if named else slow_input_points(cell_name, corner_name)
    states = named_states(every_state(cell), arcs) if arcs else every_state(cell)
    window = bench_window(cell, corner, thresholds, folder, chosen)

    # ngspice, both models
    simulated = {name: simulate(cell, corner, thresholds, states, chosen, Path(folder) / name, window, setup, osdi)
                 for name, (setup, osdi) in setups.items()}

    # solver
    jobs = [ArcJob(cell, corner, thresholds, pin, output, state, sense, tuple(s for s, _ in chosen),
                   tuple(l for _, l in chosen), Path("."), window) for pin, output, state, sense in states]
    solved = solve_arcs(netlist, jobs, chosen)

    # figures
    comparisons, tables, figures = [], {"playback": []}, {"unseen": [], "numerics": []}
    for (pin, output, state, sense), solution in zip(states, solved):
        arc, key = label(pin, output, state), (pin, output, tuple(state.items()), sense)
        psp, fitted = simulated["psp"][key], simulated["fitted"][key]
        comparisons += arc_comparisons(arc, chosen, fitted, psp)
        tables["playback"] += arc_figures(arc, sense, chosen, fitted, psp, arc_bound())
        figures["unseen"] += arc_figures(arc, sense, chosen, solution, psp, arc_bound())
        figures["numerics"] += arc_figures(arc, sense, chosen, solution, fitted, (NUMERICS_PCT, NUMERICS_NS))
    return f"{playback_report(comparisons)}\n{solver_report(tables, 'fitted')}\n{solver_report(figures)}"
