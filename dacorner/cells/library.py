# ----------------------------------------------------------------------------
# dacorner/cells/library.py
# Refined grids, confirmed centres and written libraries
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from dacorner import ROOT, DacornerError
from dacorner.cells.characterise import (CellTask, capacitance_point, characterise_all, extend_all,
                                        pin_capacitance, simulate_centres)
from dacorner.cells.refine import (PASSES, SPLIT_PASSES, centres_of, confirmed, grid_cell, interval_ratings,
                                   refined_axis, split_axis, sub_centres, worst_centres)
from dacorner.checks.pending import pending_row
from dacorner.guards import locked, writable
from dacorner.kit.cells import cell_entries, load_cell
from dacorner.kit.corners import arc_bound, common_header, corner_table, shipped_headers
from dacorner.kit.liberty import cell_grid, library_cells, read_cell, read_templates
from dacorner.modes.groups import DEFAULT_TOLERANCE, TABLES, TimingGroup, merged_groups, timing_groups
from dacorner.modes.written import covered, is_topological, sub_grid, write_modes, written_groups
from dacorner.spice import cache_folder
from dacorner.views.liberty import template_name, write_liberty
from dacorner.views.tables import merge_table

REFERENCE_CORNER = "typ_1p20V_25C"
SAMPLE_CORNER    = "typ_1p20V_25C"
SAMPLE_FOLDER    = "sample"


# ----------------------------------------------------------------------------
# Corners and grids
# ----------------------------------------------------------------------------

def setting(corner_name):
    """The corner, the shipped headers, their common header and the kit Liberty to read cells from."""
    table = corner_table()
    if corner_name not in table:
        raise DacornerError(f"corner {corner_name!r} is not in the locked list")
    corner = table[corner_name]
    headers = shipped_headers()
    kit_lib = headers[corner.name if corner.shipped else REFERENCE_CORNER].path
    return corner, headers, common_header(headers), kit_lib


def grid_additions(cell):
    entry = cell_entries().get(cell, {})
    return entry.get("slews_added", []), entry.get("loads_added", [])


def kit_grid(cell, corner, headers):
    """The kit's grid of the cell, from the corner's own header where the kit ships it."""
    header = headers[corner.name if corner.shipped else REFERENCE_CORNER]
    return cell_grid(header.path, cell)


def library_grids(grid_from, corner, sub=False):
    """The grid of every cell written in a committed library of the corner, or its sub-grid."""
    path = Path(grid_from) / f"dacorner_{corner.name}.lib"
    if not path.is_file():
        raise DacornerError(f"{path}: no library to take the grids from")
    cut = sub_grid if sub else list
    return {name: (np.array(cut(template["indexes"][0])), np.array(cut(template["indexes"][1])))
            for name, template in read_templates(path).items()}


def grid(cell, corner, headers):
    """The kit's grid of the cell with the project's added points."""
    slews, loads = kit_grid(cell, corner, headers)
    slews_added, loads_added = grid_additions(cell)
    return np.unique(np.r_[slews, slews_added]), np.unique(np.r_[loads, loads_added])


# ----------------------------------------------------------------------------
# Refinement notes
# ----------------------------------------------------------------------------

@dataclass
class Refinement:
    """What the refinement of one cell at one corner did, and its last confirmed figures."""
    passes: int
    slews: int
    loads: int
    predicted: float
    left_out: int
    splits: int = 0
    split_out: int = 0
    figures: list = field(default_factory=list)

    def worst(self, kind):
        """The largest centre figure of a kind, own or bound."""
        return max((getattr(figure, kind) for figure in self.figures), default=0.0)

    def past(self, kind):
        """The count of centre figures of a kind past 1."""
        return sum(getattr(figure, kind) > 1 for figure in self.figures)

    def worst_figure(self, kind):
        return max(self.figures, key=lambda figure: (getattr(figure, kind), figure.describe()))


def pending_rows(notes, left_out, emptied=()):
    """Rows for signoff/pending: cells left out, corners left empty and written cells past 2 % or 1 ps."""
    percent, floor_ns = arc_bound()
    rows = []
    for (cell, corner), note in sorted(notes.items(), key=lambda item: (item[0][1], item[0][0])):
        if (cell, corner) in left_out:
            figure = note.worst_figure("bound")
            rows.append(pending_row(f"dacorner:liberty:{cell}/{corner}/present",
                                    f"left out: {figure.describe()} is {figure.bound:.2f} times {percent:g} % or "
                                    f"{floor_ns * 1e3:g} ps after {note.splits} split passes, "
                                    f"{note.past('bound')} centre figures past"))
        elif note.past("own"):
            figure = note.worst_figure("own")
            rows.append(pending_row(f"miss:refine/{cell}/{corner}",
                                    f"{note.past('own')} centre figures past 2 % or 1 ps, worst {figure.own:.2f} "
                                    f"times it, {figure.describe()}"))
    for corner in sorted(emptied):
        mine = {cell: note for (cell, name), note in notes.items() if name == corner}
        cell, note = max(mine.items(), key=lambda item: (item[1].worst("bound"), item[0]))
        figure = note.worst_figure("bound")
        rows.append(pending_row(f"dacorner:liberty:{corner}/present",
                                f"every cell left out, {len(mine)} cells, worst {cell} {figure.describe()} is "
                                f"{figure.bound:.2f} times {percent:g} % or {floor_ns * 1e3:g} ps"))
    return rows


# ----------------------------------------------------------------------------
# Prediction passes
# ----------------------------------------------------------------------------

def refine(tasks, kit_grids, label, tolerance):
    """Prediction passes over every cell and corner, each pass one pool.

    A pass rates every interval by prediction from the second differences
    of the merged tables and of every mode's own, and the cells that ask for
    points simulate those points alone, at most three passes in all. The
    modes are rated too, because between grid points the slowest mode of a
    merged group, against which signoff holds it, may be any of its sources.
    """
    keys = list(tasks)
    found, pool = characterise_all([tasks[key] for key in keys], f"{label} pass 1")
    results, pools, notes = {key: (tasks[key], result) for key, result in zip(keys, found)}, [pool], {}
    pending = keys
    for number in range(1, PASSES + 1):
        following = {}
        for key in pending:
            task, result = results[key]
            tables = [table for mode in result.modes for table in mode.tables()]
            tables += [table for group in merged_groups(result.modes, tolerance) for table in group.tables()]
            slew_worst, load_worst = interval_ratings(tables, task.slews, task.loads)
            slews, slews_out = refined_axis(np.array(task.slews), slew_worst, kit_grids[key][0])
            loads, loads_out = refined_axis(np.array(task.loads), load_worst, kit_grids[key][1])
            notes[key] = Refinement(number, len(task.slews), len(task.loads),
                                    float(max(slew_worst.max(), load_worst.max())), slews_out + loads_out)
            if number < PASSES and (len(slews) > len(task.slews) or len(loads) > len(task.loads)):
                following[key] = replace(task, slews=tuple(slews), loads=tuple(loads))
        if not following:
            break
        pending = list(following)
        pools.append(extend(results, following, f"pass{number + 1}", f"{label} pass {number + 1}"))
    return results, pools, notes


def extend(results, following, name, label):
    """Each keyed cell simulated at the points that its task's larger grid adds, in one pool."""
    keys = list(following)
    found, pool = extend_all([(following[key], results[key][1]) for key in keys], name, label)
    results.update({key: (following[key], result) for key, result in zip(keys, found)})
    return pool


# ----------------------------------------------------------------------------
# Confirmation and splitting
# ----------------------------------------------------------------------------

def centre_plans(results, keys, carried, tolerance):
    """Each written group of the keyed cells with its three centres predicted worst and its carried centres.

    The groups are those that the library writes, topological ones among
    them. carried maps a key to (pin, output, sense, slew, load) points that
    the last split left inside a failed grid cell.
    """
    plans = {}
    for key in keys:
        _, result = results[key]
        plan = []
        for group in timing_groups(result.modes, result.cell.control, tolerance):
            centres = worst_centres(group.tables(), result.slews, result.loads)
            extra = [grid_cell(result.slews, result.loads, slew, load)
                     for pin, output, sense, slew, load in carried.get(key, ())
                     if (pin, output, sense) == (group.pin, group.output, group.sense)]
            taken = {grid_cell(result.slews, result.loads, centre.slew, centre.load) for centre in centres}
            cells = list(dict.fromkeys(cell for cell in extra if cell is not None and cell not in taken))
            plan.append((group, centres + centres_of(group.tables(), result.slews, result.loads, cells)))
        plans[key] = plan
    return plans


def simulate_plans(results, plans, label, folder):
    """Every mode of the planned groups at the centres of all the groups that hold it, in one pool.

    A mode of a topological group is also in a merged group, and both sets
    of centres go into its one deck, so that no two decks share a folder.
    The answer maps (key, pin, output, sense, state) to the two edges at
    each centre.
    """
    def choose(result):
        wanted = {}
        for group, centres in plans[(result.cell.name, result.corner.name)]:
            for state in group.states:
                for mode in result.modes:
                    if (mode.pin, mode.output, mode.sense, mode.state) == (group.pin, group.output, group.sense, state):
                        wanted.setdefault(id(mode), (mode, {}))[1].update(
                            {(centre.slew, centre.load): centre for centre in centres})
        return [(mode, list(points.values())) for mode, points in wanted.values()]

    answers, pool = simulate_centres([results[key] for key in plans], choose, label, folder)
    simulated = {(task.tally, mode.pin, mode.output, mode.sense, str(mode.state)): found
                 for task, mode, _, found in answers}
    return simulated, pool


def rated(slews, loads, key, plan, simulated):
    """The centre figures of every planned group of one cell on its grid, against the arc bound and 2 % or 1 ps."""
    bound, figures = arc_bound(), []
    for group, centres in plan:
        edges = [simulated[(key, group.pin, group.output, group.sense, str(state))] for state in group.states]
        figures += confirmed(group, slews, loads, centres, edges, bound)
    return figures


def confirm(results, keys, carried, label, tolerance, folder="centres"):
    """Each written group of the keyed cells at its three centres predicted worst and its carried centres.

    The answer maps each key to its figures.
    """
    plans = centre_plans(results, keys, carried, tolerance)
    simulated, pool = simulate_plans(results, plans, label, folder)
    return {key: rated(results[key][1].slews, results[key][1].loads, key, plans[key], simulated) for key in keys}, pool


def split(result, figures, kit_grid):
    """The grid with both intervals of every centre past the arc bound split, and the centres to carry.

    The answer holds the slews, the loads, the points that the limit left
    out and the (pin, output, sense, slew, load) centres of the new grid
    cells inside each failed one.
    """
    failed = [figure for figure in figures if figure.bound > 1]
    slews, slews_out = split_axis(result.slews, [(figure.slew, figure.bound) for figure in failed], kit_grid[0])
    loads, loads_out = split_axis(result.loads, [(figure.load, figure.bound) for figure in failed], kit_grid[1])
    carried = [(figure.pin, figure.output, figure.sense, slew, load) for figure in failed
               for slew, load in sub_centres(result.slews, result.loads, slews, loads, figure)]
    return slews, loads, slews_out + loads_out, list(dict.fromkeys(carried))


def confirm_and_split(results, notes, kit_grids, label, tolerance):
    """Centres of every cell confirmed, and a centre past the arc bound split and confirmed again.

    At most six split passes run, and at most sixteen points are added per
    axis over the kit's grid. The answer is the set of keys whose groups
    still lie past the arc bound, and the pools.
    """
    keys, carried, pools = list(results), {}, []
    for number in range(SPLIT_PASSES + 1):
        figures, pool = confirm(results, keys, carried, f"{label} centres {number + 1}", tolerance,
                                f"centres{number + 1}")
        pools.append(pool)
        for key in keys:
            notes[key].figures = figures[key]
        failing = [key for key in keys if notes[key].past("bound")]
        if not failing or number == SPLIT_PASSES:
            break
        following, carried = {}, {}
        for key in failing:
            task, result = results[key]
            slews, loads, left_out, carried[key] = split(result, notes[key].figures, kit_grids[key])
            notes[key].split_out = left_out
            if len(slews) > len(result.slews) or len(loads) > len(result.loads):
                following[key] = replace(task, slews=tuple(slews), loads=tuple(loads))
                notes[key].splits += 1
        if not following:
            break
        keys = list(following)
        pools.append(extend(results, following, f"split{number + 1}", f"{label} split {number + 1}"))
        for key in keys:
            notes[key].slews, notes[key].loads = len(following[key].slews), len(following[key].loads)
    return {key for key, note in notes.items() if note.past("bound")}, pools


# ----------------------------------------------------------------------------
# Centre check of the CI sample
# ----------------------------------------------------------------------------

@dataclass
class CentreCheck:
    """Centre figures of the committed tables of a corner against the sample's simulations."""
    plans: dict
    committed: dict

    def figures(self):
        return [figure for figures in self.committed.values() for figure in figures]

    def past(self):
        """Every figure past the arc bound, as (key, figure), worst first."""
        found = [(key, figure) for key, figures in self.committed.items() for figure in figures if figure.bound > 1]
        return sorted(found, key=lambda item: (-item[1].bound, item[0], item[1].describe()))


def committed_groups(library, result):
    """The grid and the written groups of a cell in a committed library, each group with its measured states.

    A conditional group stands for the modes whose state its condition
    covers, and a topological one for the modes of its sense.
    """
    name = result.cell.name
    template = read_templates(library).get(template_name(name))
    if template is None:
        raise DacornerError(f"{library}: no grid of {name}")
    slews, loads = (np.array(axis, float) for axis in template["indexes"])
    written = written_groups(read_cell(library, name))
    modes = [{"pin": mode.pin, "output": mode.output, "state": mode.state, "sense": mode.sense}
             for mode in result.modes]
    groups, keys = [], set()
    for group in written:
        key = (group["pin"], group["output"], group["sense"], group["when"])
        label = (f"{library}: {name} {group['pin']} to {group['output']} {group['sense']} "
                 f"when {group['when'] or 'always'!r}")
        if key in keys:
            raise DacornerError(f"{library}: {name} holds two groups {key}")
        keys.add(key)
        tables = [group["tables"][table] for table in TABLES]
        if any(table.shape != (len(slews), len(loads)) for table in tables):
            raise DacornerError(f"{label}: a table does not fit its grid")
        topological = is_topological(group, written)
        found = covered(group, modes, topological)
        if not found or any(mode["sense"] != group["sense"] for mode in found):
            raise DacornerError(f"{label}: its condition covers no measured mode of its sense alone")
        groups.append(TimingGroup(*key, "", *tables, [mode["state"] for mode in found], topological=topological))
    return slews, loads, groups


def sample_centres(tables, slews, loads):
    """Twice as many centres as make lib confirms on the tables, worst first, the first of them its own.

    The check once rated both the rebuilt and the committed tables at the
    centres of make lib. It rates the committed tables alone now, and
    confirms twice the centres, so each group keeps as many figures.
    """
    return worst_centres(tables, slews, loads, 2 * len(worst_centres(tables, slews, loads)))


def check_centres(results, grid_from, label):
    """The centres predicted worst of every written group of the committed library, simulated and rated.

    The centres are predicted from the committed tables, which alone are
    interpolated, since the sample is rebuilt on a sub-grid of their grid.
    Every mode of a group is simulated with the window of the sample.
    """
    plans, grids = {}, {}
    for key, (_, result) in results.items():
        slews, loads, groups = committed_groups(Path(grid_from) / f"dacorner_{key[1]}.lib", result)
        grids[key] = slews, loads
        plans[key] = [(group, sample_centres(group.tables(), slews, loads)) for group in groups]
    simulated, pool = simulate_plans(results, plans, label, "centres")
    committed = {key: rated(*grids[key], key, plans[key], simulated) for key in results}
    return CentreCheck(plans, committed), pool


def sample_result(result):
    """A cell's result on the sub-grid of its grid, with its pin capacitance taken there as the sample takes it."""
    rows, columns = sub_grid(range(len(result.slews))), sub_grid(range(len(result.loads)))
    slews, loads = np.asarray(result.slews)[rows], np.asarray(result.loads)[columns]
    cut = lambda table: np.asarray(table)[np.ix_(rows, columns)]
    names = ("delay_up", "slew_up", "delay_down", "slew_down", "charge_up", "charge_down")
    modes = [replace(mode, **{name: cut(getattr(mode, name)) for name in names}, slews=tuple(slews),
                     loads=tuple(loads)) for mode in result.modes]
    point = capacitance_point(slews, loads)
    capacitance = {pin: pin_capacitance(modes, pin, result.corner.vdd, point) for pin in result.cell.inputs}
    return replace(result, slews=slews, loads=loads, modes=modes, capacitance=capacitance)


# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------

@dataclass
class Build:
    """What a library build wrote and found."""
    paths: list
    pools: list
    notes: dict
    merges: str
    rows: list
    left_out: set
    skipped: list
    centres: CentreCheck = None
    removed: list = field(default_factory=list)


def library_paths(out, corner_name, full):
    """The libraries of a corner that a build writes: the sample library too in a full build of its corner."""
    paths = [Path(out) / f"dacorner_{corner_name}.lib"]
    if full and corner_name == SAMPLE_CORNER:
        paths.append(Path(out) / SAMPLE_FOLDER / f"dacorner_{corner_name}.lib")
    return paths


def dropped_cells(out, corner_names, tasks, full):
    """Refuse a build that would write a library of fewer cells over one in the output folder."""
    for name in corner_names:
        for path in library_paths(out, name, full):
            if not path.is_file():
                continue
            built = {cell for cell, corner in tasks if corner == name}
            dropped = [cell for cell in library_cells(path) if cell not in built]
            if dropped:
                raise DacornerError(f"{path} holds {', '.join(dropped)}, which this build would drop; "
                                    f"build every cell of it, or give another --out folder")


def build_libraries(corner_names, cells, out, grid_from=None, work=ROOT / "build" / "run",
                    tolerance=DEFAULT_TOLERANCE, modes=ROOT / "build" / "modes", sub=False):
    """Every cell at every corner, refined unless the grids come from a library, then one Liberty file per corner.

    A cell whose groups still lie past the arc bound after the split passes
    is left out of its corner's library, and its row for signoff/pending is
    in the answer. A full build of the sample corner also writes the sample
    library, its cells on the sub-grid of their grids, into the folder
    sample of the output folder. With grids from a library, or their
    sub-grids where sub is set, a cell that the library does not hold is
    skipped, and the centres of every written group of the library are
    checked instead. The measured modes of each corner go to the modes
    folder for the written-arcs check. Bad settings, a folder that cannot be
    written or is in use, and a library that the build would shrink all stop
    it before its first simulation. A full build that leaves every cell of a
    corner out removes that corner's libraries from the output folder, so no
    stale library stays behind.
    """
    if sub and grid_from is None:
        raise DacornerError("a sub-grid is taken of the grids of a library, so it needs --grid-from")
    writable(out, "output")
    writable(cache_folder(), "cache")
    with locked([(work, "work"), (modes, "modes"), (out, "output")]):
        return locked_build(corner_names, cells, out, grid_from, work, tolerance, modes, sub)


def locked_build(corner_names, cells, out, grid_from, work, tolerance, modes, sub):
    tasks, kit_grids, settings, skipped = {}, {}, {}, []
    full = grid_from is None
    for corner_name in corner_names:
        corner, headers, header, kit_lib = setting(corner_name)
        settings[corner.name] = corner, header
        held = library_grids(grid_from, corner, sub) if grid_from is not None else None
        for name in cells:
            if held is not None and template_name(name) not in held:
                skipped.append((name, corner.name))
                continue
            slews, loads = held[template_name(name)] if held is not None else grid(name, corner, headers)
            tasks[(name, corner.name)] = CellTask(load_cell(name, kit_lib), corner, header.thresholds, tuple(slews),
                                                  tuple(loads), Path(work) / corner.name)
            kit_grids[(name, corner.name)] = kit_grid(name, corner, headers)
    dropped_cells(out, settings, tasks, full)
    label = "lib " + " ".join(corner_names)
    left_out, centres = set(), None
    if full:
        results, pools, notes = refine(tasks, kit_grids, label, tolerance)
        left_out, more = confirm_and_split(results, notes, kit_grids, label, tolerance)
        pools += more
    else:
        found, pool = characterise_all(list(tasks.values()), label)
        results, notes = {key: (tasks[key], result) for key, result in zip(tasks, found)}, {}
        centres, more = check_centres(results, grid_from, f"{label} centres")
        pools = [pool, more]
    paths, removed, emptied = [], [], []
    for name, (corner, header) in settings.items():
        mine = [result for key, (_, result) in results.items() if key[1] == name and key not in left_out]
        write_modes(Path(modes) / f"dacorner_{name}.json", mine)
        path, *sample = library_paths(out, name, full)
        if full and not mine:
            emptied.append(name)
            for stale in (path, *sample):
                if stale.is_file():
                    stale.unlink()
                    removed.append((name, stale))
            continue
        written = [(result, timing_groups(result.modes, result.cell.control, tolerance)) for result in mine]
        paths.append(write_liberty(path, corner, header, written, tolerance))
        for sample_path in sample:
            cut = [sample_result(result) for result in mine]
            sample_path.parent.mkdir(exist_ok=True)
            paths.append(write_liberty(sample_path, corner, header,
                                       [(result, timing_groups(result.modes, result.cell.control, tolerance))
                                        for result in cut], tolerance))
    merges = merge_table([result for _, result in results.values()], tolerance)
    return Build(paths, pools, notes, merges, pending_rows(notes, left_out, emptied), left_out, skipped, centres,
                 removed)
