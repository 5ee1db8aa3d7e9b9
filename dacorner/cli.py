# ----------------------------------------------------------------------------
# dacorner/cli.py
# Command line: tool check and library build
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from dacorner import ROOT, DacornerError
from dacorner.cells.characterise import CellTask, characterise_all, simulate_centres
from dacorner.cells.midpoints import added_points, fine_grid, interval_misses
from dacorner.cells.refine import PASSES, confirmed, interval_ratings, refined_axis, worst_centres
from dacorner.cells.stepcheck import BOUND_NS, BOUND_PCT, step_check, worst
from dacorner.fit.files import write_fits
from dacorner.fit.fit import fit_kind
from dacorner.fit.playback import bench
from dacorner.fit.report import render_report
from dacorner.fit.sweeps import sweep_all
from dacorner.kit.cells import CELLS_TOML, load_cell
from dacorner.kit.devices import KINDS, geometries
from dacorner.kit.corners import arc_bound, common_header, corner_table, shipped_headers
from dacorner.kit.liberty import cell_grid, read_templates
from dacorner.modes.groups import DEFAULT_TOLERANCE, Tolerance, excess, merged_groups, timing_groups
from dacorner.modes.written import check_written, write_modes
from dacorner.views.histogram import render_histograms
from dacorner.views.leakage import render_leakage
from dacorner.views.liberty import template_name, write_liberty

TOOLS = {"ngspice": "ngspice 45", "sta": "OpenSTA", "yosys": "Yosys", "openvaf": "OpenVAF", "iverilog": "Icarus Verilog"}
REFERENCE_CORNER = "typ_1p20V_25C"


def check_tools():
    missing = [f"{name} ({what})" for name, what in TOOLS.items() if shutil.which(name) is None]
    if missing:
        raise DacornerError("missing tools, which come with the machine image: " + ", ".join(missing))


def grid_additions(cell):
    entry = tomllib.loads(CELLS_TOML.read_text()).get(cell, {})
    return entry.get("slews_added", []), entry.get("loads_added", [])


def kit_grid(cell, corner, headers):
    """The kit's grid of the cell, from the corner's own header where the kit ships it."""
    header = headers[corner.name if corner.shipped else REFERENCE_CORNER]
    return cell_grid(header.path, cell)


def grid(cell, corner, headers, grid_from):
    """The cell's grid: from a committed library, or the kit's grid with the project's added points."""
    if grid_from is not None:
        path = Path(grid_from) / f"dacorner_{corner.name}.lib"
        template = read_templates(path).get(template_name(cell))
        if template is None:
            raise DacornerError(f"{path}: no template {template_name(cell)} to take the grid from")
        return np.array(template["indexes"][0]), np.array(template["indexes"][1])
    slews, loads = kit_grid(cell, corner, headers)
    slews_added, loads_added = grid_additions(cell)
    return np.unique(np.r_[slews, slews_added]), np.unique(np.r_[loads, loads_added])


def setting(corner_name):
    """The corner, the shipped headers, their common header and the kit Liberty to read cells from."""
    table = corner_table()
    if corner_name not in table:
        raise DacornerError(f"corner {corner_name!r} is not in the locked list")
    corner = table[corner_name]
    headers = shipped_headers()
    kit_lib = headers[corner.name if corner.shipped else REFERENCE_CORNER].path
    return corner, headers, common_header(headers), kit_lib


@dataclass
class Refinement:
    passes: int
    slews: int
    loads: int
    worst: float
    left_out: int
    confirmed: float = 0.0
    missed: int = 0
    together: float = 0.0
    together_missed: int = 0


def refine(tasks, kit_grids, label, tolerance):
    """Refinement passes over every cell and corner, each pass one pool.

    A pass rates every interval by prediction from the second differences
    of the merged tables and of every mode's own, and the cells that ask for
    points run again on the larger grid, at most three passes in all. The
    modes are rated too, because between grid points the slowest mode of a
    merged group, against which signoff holds it, may be any of its sources.
    """
    results, pools, notes, pending = {}, [], {}, dict(tasks)
    for number in range(1, PASSES + 1):
        keys = list(pending)
        found, pool = characterise_all([pending[key] for key in keys], f"{label} pass {number}")
        pools.append(pool)
        following = {}
        for key, result in zip(keys, found):
            task = pending[key]
            results[key] = task, result
            tables = [table for mode in result.modes for table in mode.tables()]
            tables += [table for group in merged_groups(result.modes, tolerance) for table in group.tables()]
            slew_worst, load_worst = interval_ratings(tables, task.slews, task.loads)
            slews, slews_out = refined_axis(np.array(task.slews), slew_worst, kit_grids[key][0])
            loads, loads_out = refined_axis(np.array(task.loads), load_worst, kit_grids[key][1])
            notes[key] = Refinement(number, len(task.slews), len(task.loads),
                                    float(max(slew_worst.max(), load_worst.max())), slews_out + loads_out)
            if number < PASSES and (len(slews) > len(task.slews) or len(loads) > len(task.loads)):
                following[key] = replace(task, slews=tuple(slews), loads=tuple(loads))
        pending = following
        if not pending:
            break
    return results, pools, notes


def refinement_table(notes):
    """One row per cell and corner: passes, grid, worst prediction and the confirmed centres."""
    lines = ["| Cell | Corner | Passes | Slews | Loads | Worst predicted | Points left out | "
             "Worst confirmed centre | Centre figures past 2 % or 1 ps | Worst with merge | "
             "Centre figures past the arc bound |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    corners = corner_table()
    for (cell, corner), note in sorted(notes.items(), key=lambda item: (item[0][1], item[0][0])):
        shown = f"{corner} (extrapolated)" if corners[corner].extrapolated else corner
        lines.append(f"| {cell} | {shown} | {note.passes} | {note.slews} | {note.loads} | {note.worst:.2f} | "
                     f"{note.left_out} | {note.confirmed:.2f} | {note.missed} | {note.together:.2f} | "
                     f"{note.together_missed} |")
    return "\n".join(lines)


def merge_table(results, tolerance):
    """Groups of each cell and corner before and after the merge, and the largest excess over a source."""
    lines = ["| Cell | Corner | Groups before | Groups after | Topological groups | Largest excess (ps) | "
             "Largest excess (%) |",
             "|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda result: (result.corner.name, result.cell.name)):
        merged = merged_groups(result.modes, tolerance)
        topological = len(timing_groups(result.modes, result.cell.control, tolerance)) - len(merged)
        figures = [excess(group) for group in merged]
        lines.append(f"| {result.cell.name} | {result.corner.name} | {len(result.modes)} | {len(merged)} | "
                     f"{topological} | {max(ns for ns, _ in figures) * 1e3:.3f} | "
                     f"{max(pct for _, pct in figures):.2f} |")
    return "\n".join(lines)


def confirm(results, notes, label, tolerance):
    """Each merged group at the three centres predicted worst on its tables, simulated for every mode it holds."""
    plans = {key: [(group, worst_centres(group.tables(), result.slews, result.loads))
                   for group in merged_groups(result.modes, tolerance)] for key, (_, result) in results.items()}

    def choose(result):
        return [(mode, centres) for group, centres in plans[(result.cell.name, result.corner.name)]
                for state in group.states for mode in result.modes
                if (mode.pin, mode.output, mode.sense, mode.state) == (group.pin, group.output, group.sense, state)]

    answers, pool = simulate_centres(list(results.values()), choose, label)
    simulated = {(task.tally, mode.pin, mode.output, mode.sense, str(mode.state)): found
                 for task, mode, _, found in answers}
    bound = arc_bound()
    for key, (_, result) in results.items():
        note = notes[key]
        for group, centres in plans[key]:
            edges = [simulated[(key, group.pin, group.output, group.sense, str(state))] for state in group.states]
            rows = confirmed(group, result.slews, result.loads, centres, edges, bound)
            note.confirmed = max([note.confirmed] + [row[4] for row in rows])
            note.missed += sum(row[4] > 1 for row in rows)
            note.together = max([note.together] + [row[5] for row in rows])
            note.together_missed += sum(row[5] > 1 for row in rows)
    return pool


def build_libraries(corner_names, cells, out, grid_from=None, work=ROOT / "build" / "run",
                    tolerance=DEFAULT_TOLERANCE, modes=ROOT / "build" / "modes"):
    """Every cell at every corner, refined unless the grids come from a library, then one Liberty file per corner.

    The measured modes of each corner go to the modes folder for the
    written-arcs check. The answer holds the paths, the pools, the
    refinement notes and the merge table.
    """
    tasks, kit_grids, settings = {}, {}, {}
    for corner_name in corner_names:
        corner, headers, header, kit_lib = setting(corner_name)
        settings[corner.name] = corner, header
        for name in cells:
            slews, loads = grid(name, corner, headers, grid_from)
            tasks[(name, corner.name)] = CellTask(load_cell(name, kit_lib), corner, header.thresholds, tuple(slews),
                                                  tuple(loads), Path(work) / corner.name)
            kit_grids[(name, corner.name)] = kit_grid(name, corner, headers)
    label = "lib " + " ".join(corner_names)
    if grid_from is None:
        results, pools, notes = refine(tasks, kit_grids, label, tolerance)
        pools.append(confirm(results, notes, f"{label} centres", tolerance))
    else:
        found, pool = characterise_all(list(tasks.values()), label)
        results, pools, notes = {key: (tasks[key], result) for key, result in zip(tasks, found)}, [pool], {}
    paths = []
    for name, (corner, header) in settings.items():
        mine = [result for (_, corner_name), (_, result) in results.items() if corner_name == name]
        written = [(result, timing_groups(result.modes, result.cell.control, tolerance)) for result in mine]
        paths.append(write_liberty(Path(out) / f"dacorner_{name}.lib", corner, header, written, tolerance))
        write_modes(Path(modes) / f"dacorner_{name}.json", mine)
    merges = merge_table([result for _, result in results.values()], tolerance)
    return paths, pools, notes, merges


def written_report(library, modes):
    """Problems of the written groups of a library against the measured modes, and the verdict line."""
    problems, count = check_written(library, modes)
    verdict = (f"written arcs: FAIL, {len(problems)} problems in {count} groups" if problems else
               f"written arcs: PASS, {count} groups equal their modes at every grid point")
    return problems, verdict


def midpoint_report(corner_name, cells, work=ROOT / "build" / "midpoints"):
    """Simulate every mode at the interval midpoints of each cell's grid and rate each interval."""
    corner, headers, header, kit_lib = setting(corner_name)
    grids = {name: grid(name, corner, headers, None) for name in cells}
    tasks = [CellTask(load_cell(name, kit_lib), corner, header.thresholds, tuple(fine_grid(slews)),
                      tuple(fine_grid(loads)), Path(work) / corner.name) for name, (slews, loads) in grids.items()]
    results, _ = characterise_all(tasks, f"midpoints {corner_name}")
    lines = []
    for result in results:
        name, (slews, loads) = result.cell.name, grids[result.cell.name]
        fine = [table for mode in result.modes for table in mode.tables()]
        coarse = [table[0::2, 0::2] for table in fine]
        slew_worst, load_worst = interval_misses(coarse, fine, slews, loads)
        for axis, indexes, worst in (("slew", slews, slew_worst), ("load", loads, load_worst)):
            for index, value in enumerate(worst):
                lines.append(f"{name:<16} {axis}  {indexes[index]:>8.5g} to {indexes[index + 1]:<8.5g} "
                             f"excess {value:6.2f}")
            lines.append(f"{name:<16} {axis}  add {added_points(indexes, worst)}")
    return "\n".join(lines)


def step_report(corner_name, cells, work=ROOT / "build" / "stepcheck"):
    """Every mode at the four grid corners against a 0.1 ps fixed-step run, worst per cell."""
    corner, headers, header, kit_lib = setting(corner_name)
    tasks = [CellTask(load_cell(name, kit_lib), corner, header.thresholds,
                      *(tuple(axis) for axis in grid(name, corner, headers, None)), Path(work) / corner.name)
             for name in cells]
    lines = ["| Cell | Worst delay (ps) | Reference (ps) | Excess | Worst slew (ps) | Reference (ps) | Excess |",
             "|---|---|---|---|---|---|---|"]
    misses = []
    for task, rows in zip(tasks, step_check(tasks, f"stepcheck {corner_name}")):
        name = task.cell.name
        figures = []
        for kind in ("delay", "slew"):
            row = worst(rows, kind)
            figures += [f"{row.value * 1e3:.3f}", f"{row.reference * 1e3:.3f}", f"{row.excess:.2f}"]
        lines.append(f"| {name} | " + " | ".join(figures) + " |")
        misses += [f"{name} {row.mode} {row.quantity} at slew {row.slew:g} ns, load {row.load:g} pF: "
                   f"{row.value * 1e3:.3f} ps against {row.reference * 1e3:.3f} ps, excess {row.excess:.2f}"
                   for row in rows if row.excess > 1]
    lines.append("")
    lines.append(f"Points past {BOUND_PCT:g} % or {BOUND_NS * 1e3:g} ps: {len(misses)}")
    return "\n".join(lines + misses)


def histogram_report(corner_name, signoff, out, png_folder=ROOT / "build" / "histograms"):
    """reports/kit_CORNER.md and its plot, from the signoff run in the folder signoff."""
    corner, _, _, _ = setting(corner_name)
    if not corner.shipped:
        raise DacornerError(f"corner {corner_name} is not shipped by the kit, so it has no kit tables")
    png = Path(png_folder) / f"kit_{corner_name}.png"
    run = (f"Made by `python -m dacorner histogram --corner {corner_name}` at commit {commit()}, "
           f"from the `signoff run` report in `{os.path.relpath(signoff, ROOT)}`.")
    Path(out).mkdir(parents=True, exist_ok=True)
    path = Path(out) / f"kit_{corner_name}.md"
    path.write_text(render_histograms(corner_name, signoff, png, run))
    return path


def fit_devices(corner_names, cells, out, report, work=ROOT / "build" / "fit"):
    """Sweeps of every geometry of the cells at every corner, one fit file per corner and the residual report."""
    corners = [setting(name)[0] for name in corner_names]
    found, pool = sweep_all(list(geometries(cells).values()), corners, work, "fit sweeps")
    fits, paths = [], []
    for corner in corners:
        sweeps = [sweep for (name, _), sweep in found.items() if name == corner.name]
        mine = [fit_kind(kind, sweeps, corner) for kind in KINDS]
        paths.append(write_fits(Path(out) / f"{corner.name}.toml", mine))
        fits += mine
    run = (f"Made by `python -m dacorner fit` at commit {commit()}, with every corner of the locked list "
           f"and the geometries of {len(cells)} cells.")
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text(render_report(fits, run))
    return paths, pool


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise DacornerError(f"the commit of {ROOT} is not known, so the report cannot name its run")
    return found.stdout.strip()


def corner_report():
    """Every corner of the locked list with its PVT and whether it is extrapolated."""
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Shipped by the kit | Extrapolated |",
             "|---|---|---|---|---|---|"]
    for corner in corner_table().values():
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:.2f} | {corner.temp:g} | "
                     f"{'yes' if corner.shipped else 'no'} | {'yes' if corner.extrapolated else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dacorner")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("tools", help="check that the machine's tools are present")
    lib = commands.add_parser("lib", help="characterise cells and write one Liberty file per corner")
    lib.add_argument("--corner", action="append", required=True)
    lib.add_argument("--cell", action="append", required=True)
    lib.add_argument("--out", required=True)
    lib.add_argument("--grid-from", help="folder of committed Liberty whose grids are simulated")
    lib.add_argument("--work", default=ROOT / "build" / "run", help="folder of the run folders")
    lib.add_argument("--merge", default="2,1", help="merge tolerance PERCENT,PS (default 2,1)")
    lib.add_argument("--modes", default=ROOT / "build" / "modes", help="folder of the measured modes")
    written = commands.add_parser("written", help="check every written group against its measured modes")
    written.add_argument("--lib", required=True, help="Liberty file to check")
    written.add_argument("--modes", required=True, help="measured modes of the same corner")
    midpoints = commands.add_parser("midpoints", help="rate each grid interval by simulated midpoints")
    midpoints.add_argument("--corner", required=True)
    midpoints.add_argument("--cell", action="append", required=True)
    stepcheck = commands.add_parser("stepcheck", help="compare the arc deck with a fixed-step run at the grid corners")
    stepcheck.add_argument("--corner", required=True)
    stepcheck.add_argument("--cell", action="append", required=True)
    leakage = commands.add_parser("leakage", help="compare written leakage with the kit's, worst vector per cell")
    leakage.add_argument("--corner", required=True)
    leakage.add_argument("--lib", default=ROOT / "lib", help="folder of the written libraries")
    histogram = commands.add_parser("histogram", help="write the kit error histograms of a shipped corner")
    histogram.add_argument("--corner", required=True)
    histogram.add_argument("--signoff", default=ROOT / "build" / "signoff" / "dacorner",
                           help="folder of the signoff run to read")
    histogram.add_argument("--out", default=ROOT / "reports", help="folder of the report")
    corners = commands.add_parser("corners", help="print every corner with its PVT and whether it is extrapolated")
    fit = commands.add_parser("fit", help="sweep and fit the transistors of the cells at each corner")
    fit.add_argument("--corner", action="append", required=True)
    fit.add_argument("--cell", action="append", required=True)
    fit.add_argument("--out", default=ROOT / "models" / "fitted", help="folder of the fit files")
    fit.add_argument("--report", default=ROOT / "reports" / "devices.md", help="residual report to write")
    fit.add_argument("--work", default=ROOT / "build" / "fit", help="folder of the sweep runs")
    playback = commands.add_parser("playback", help="signoff bench: a cell with PSP and with the fitted model")
    playback.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)
    try:
        check_tools()
        if arguments.command == "lib":
            paths, pools, notes, merges = build_libraries(arguments.corner, arguments.cell, arguments.out,
                                                          arguments.grid_from, arguments.work,
                                                          Tolerance.parse(arguments.merge), arguments.modes)
            for pool in pools:
                print(f"{pool.label}\n{pool.report()}\n")
            if notes:
                print(f"{refinement_table(notes)}\n")
            print(f"{merges}\n")
            for path in paths:
                print(f"wrote {path}")
        if arguments.command == "written":
            problems, verdict = written_report(arguments.lib, arguments.modes)
            print("\n".join(problems + [verdict]))
            if problems:
                return 1
        if arguments.command == "midpoints":
            print(midpoint_report(arguments.corner, arguments.cell))
        if arguments.command == "stepcheck":
            print(step_report(arguments.corner, arguments.cell))
        if arguments.command == "leakage":
            print(render_leakage(arguments.corner, arguments.lib))
        if arguments.command == "histogram":
            print(f"wrote {histogram_report(arguments.corner, arguments.signoff, arguments.out)}")
        if arguments.command == "corners":
            print(corner_report())
        if arguments.command == "playback":
            print(bench(arguments.cell, setting))
        if arguments.command == "fit":
            paths, pool = fit_devices(arguments.corner, arguments.cell, arguments.out, arguments.report,
                                      arguments.work)
            print(f"{pool.label}\n{pool.report()}\n")
            for path in paths + [Path(arguments.report)]:
                print(f"wrote {path}")
    except DacornerError as error:
        print(f"dacorner: {error}", file=sys.stderr)
        return 1
    return 0
