# ----------------------------------------------------------------------------
# dacorner/cells/library.py
# Refined grids, confirmed centres and written libraries
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from dacorner import ROOT, DacornerError
from dacorner.cells.characterise import CellTask, characterise_all, extend_all, simulate_centres
from dacorner.cells.refine import (PASSES, SPLIT_PASSES, centres_of, confirmed, grid_cell, interval_ratings,
                                   refined_axis, split_axis, sub_centres, worst_centres)
from dacorner.checks.pending import pending_row
from dacorner.guards import locked, writable
from dacorner.kit.cells import cell_entries, load_cell
from dacorner.kit.corners import arc_bound, common_header, corner_table, shipped_headers
from dacorner.kit.liberty import cell_grid, library_cells, read_cell, read_templates
from dacorner.modes.groups import DEFAULT_TOLERANCE, TABLES, merged_groups, timing_groups
from dacorner.modes.written import write_modes, written_groups
from dacorner.spice import cache_folder
from dacorner.views.liberty import template_name, write_liberty
from dacorner.views.tables import merge_table

REFERENCE_CORNER = "typ_1p20V_25C"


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


def library_grids(grid_from, corner):
    """The grid of every cell written in a committed library of the corner."""
    path = Path(grid_from) / f"dacorner_{corner.name}.lib"
    if not path.is_file():
        raise DacornerError(f"{path}: no library to take the grids from")
    return {name: (np.array(template["indexes"][0]), np.array(template["indexes"][1]))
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


def rated(result, key, plan, simulated, tables_of=None):
    """The centre figures of every planned group of one cell, against the arc bound and 2 % or 1 ps.

    tables_of, where given, maps a group to the tables to rate in place of
    its own.
    """
    bound, figures = arc_bound(), []
    for group, centres in plan:
        edges = [simulated[(key, group.pin, group.output, group.sense, str(state))] for state in group.states]
        tables = tables_of(group) if tables_of else None
        figures += confirmed(group, result.slews, result.loads, centres, edges, bound, tables)
    return figures


def confirm(results, keys, carried, label, tolerance, folder="centres"):
    """Each written group of the keyed cells at its three centres predicted worst and its carried centres.

    The answer maps each key to its figures.
    """
    plans = centre_plans(results, keys, carried, tolerance)
    simulated, pool = simulate_plans(results, plans, label, folder)
    return {key: rated(results[key][1], key, plans[key], simulated) for key in keys}, pool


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
    """Centre figures of a rebuilt corner for its own tables and for those of the committed library."""
    plans: dict
    rebuilt: dict
    committed: dict

    def figures(self):
        return [figure for found in (self.rebuilt, self.committed) for figures in found.values() for figure in figures]

    def past(self):
        """Every figure past the arc bound, as (library, key, figure), worst first."""
        found = [(library, key, figure) for library, figures in (("rebuilt", self.rebuilt),
                                                                 ("committed", self.committed))
                 for key, mine in figures.items() for figure in mine if figure.bound > 1]
        return sorted(found, key=lambda item: (-item[2].bound, item[0], item[1], item[2].describe()))


def committed_tables(library, name, slews, loads):
    """The four tables of each timing group of a cell in a committed library, keyed by pin, output, sense and when."""
    held = {}
    for group in written_groups(read_cell(library, name)):
        key = (group["pin"], group["output"], group["sense"], group["when"])
        if key in held:
            raise DacornerError(f"{library}: {name} holds two groups {key}")
        tables = [group["tables"][table] for table in TABLES]
        if any(table.shape != (len(slews), len(loads)) for table in tables):
            raise DacornerError(f"{library}: a table of {name} {key} does not fit its grid")
        held[key] = tables
    return held


def check_centres(results, grid_from, label, tolerance):
    """The three centres predicted worst of every written group of the rebuilt cells, simulated and rated.

    The centres come from the rebuilt tables. Both the rebuilt and the
    committed tables are interpolated there, since the rebuilt check lets
    the two differ by 1 %.
    """
    keys = list(results)
    plans = centre_plans(results, keys, {}, tolerance)
    simulated, pool = simulate_plans(results, plans, label, "centres")
    rebuilt, committed = {}, {}
    for key in keys:
        result = results[key][1]
        library = Path(grid_from) / f"dacorner_{key[1]}.lib"
        held = committed_tables(library, key[0], result.slews, result.loads)

        def tables_of(group):
            found = held.get((group.pin, group.output, group.sense, group.when))
            if found is None:
                raise DacornerError(f"{library}: {key[0]} has no group {group.pin} to {group.output} "
                                    f"{group.sense} when {group.when or 'always'!r}")
            return found

        rebuilt[key] = rated(result, key, plans[key], simulated)
        committed[key] = rated(result, key, plans[key], simulated, tables_of)
    return CentreCheck(plans, rebuilt, committed), pool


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


def dropped_cells(out, corner_names, tasks):
    """Refuse a build that would write a library of fewer cells over one in the output folder."""
    for name in corner_names:
        path = Path(out) / f"dacorner_{name}.lib"
        if not path.is_file():
            continue
        built = {cell for cell, corner in tasks if corner == name}
        dropped = [cell for cell in library_cells(path) if cell not in built]
        if dropped:
            raise DacornerError(f"{path} holds {', '.join(dropped)}, which this build would drop; "
                                f"build every cell of it, or give another --out folder")


def build_libraries(corner_names, cells, out, grid_from=None, work=ROOT / "build" / "run",
                    tolerance=DEFAULT_TOLERANCE, modes=ROOT / "build" / "modes"):
    """Every cell at every corner, refined unless the grids come from a library, then one Liberty file per corner.

    A cell whose groups still lie past the arc bound after the split passes
    is left out of its corner's library, and its row for signoff/pending is
    in the answer. With grids from a library, a cell that the library does
    not hold is skipped, and the centres of every written group are checked
    instead. The measured modes of each corner go to the modes folder for
    the written-arcs check. Bad settings, a folder that cannot be written or
    is in use, and a library that the build would shrink all stop it before
    its first simulation. A full build that leaves every cell of a corner
    out removes that corner's library from the output folder, so no stale
    library stays behind.
    """
    writable(out, "output")
    writable(cache_folder(), "cache")
    with locked([(work, "work"), (modes, "modes"), (out, "output")]):
        return locked_build(corner_names, cells, out, grid_from, work, tolerance, modes)


def locked_build(corner_names, cells, out, grid_from, work, tolerance, modes):
    tasks, kit_grids, settings, skipped = {}, {}, {}, []
    for corner_name in corner_names:
        corner, headers, header, kit_lib = setting(corner_name)
        settings[corner.name] = corner, header
        held = library_grids(grid_from, corner) if grid_from is not None else None
        for name in cells:
            if held is not None and template_name(name) not in held:
                skipped.append((name, corner.name))
                continue
            slews, loads = held[template_name(name)] if held is not None else grid(name, corner, headers)
            tasks[(name, corner.name)] = CellTask(load_cell(name, kit_lib), corner, header.thresholds, tuple(slews),
                                                  tuple(loads), Path(work) / corner.name)
            kit_grids[(name, corner.name)] = kit_grid(name, corner, headers)
    dropped_cells(out, settings, tasks)
    label = "lib " + " ".join(corner_names)
    left_out, centres = set(), None
    if grid_from is None:
        results, pools, notes = refine(tasks, kit_grids, label, tolerance)
        left_out, more = confirm_and_split(results, notes, kit_grids, label, tolerance)
        pools += more
    else:
        found, pool = characterise_all(list(tasks.values()), label)
        results, notes = {key: (tasks[key], result) for key, result in zip(tasks, found)}, {}
        centres, more = check_centres(results, grid_from, f"{label} centres", tolerance)
        pools = [pool, more]
    paths, removed, emptied = [], [], []
    for name, (corner, header) in settings.items():
        mine = [result for key, (_, result) in results.items() if key[1] == name and key not in left_out]
        write_modes(Path(modes) / f"dacorner_{name}.json", mine)
        path = Path(out) / f"dacorner_{name}.lib"
        if grid_from is None and not mine:
            emptied.append(name)
            if path.is_file():
                path.unlink()
                removed.append((name, path))
            continue
        written = [(result, timing_groups(result.modes, result.cell.control, tolerance)) for result in mine]
        paths.append(write_liberty(path, corner, header, written, tolerance))
    merges = merge_table([result for _, result in results.values()], tolerance)
    return Build(paths, pools, notes, merges, pending_rows(notes, left_out, emptied), left_out, skipped, centres,
                 removed)
