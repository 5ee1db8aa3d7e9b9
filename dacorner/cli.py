# ----------------------------------------------------------------------------
# dacorner/cli.py
# Command line: tool check and library build
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from dacorner import ROOT, DacornerError
from dacorner.cells.characterise import CellTask, characterise_all
from dacorner.cells.library import build_libraries, grid, setting
from dacorner.cells.midpoints import added_points, fine_grid, interval_misses
from dacorner.cells.pool import Pool, workers
from dacorner.cells.stepcheck import step_check
from dacorner.checks.slow import bench as slow_bench
from dacorner.checks.solver import REFERENCES, bench as solver_bench
from dacorner.fit.files import write_fits
from dacorner.fit.fit import fit_corner
from dacorner.fit.node import node_capacitance, node_table
from dacorner.fit.playback import bench
from dacorner.fit.report import render_report
from dacorner.fit.sweeps import sweep_all
from dacorner.fit.switching import switching_all
from dacorner.guards import locked, writable
from dacorner.kit.cells import load_cell
from dacorner.kit.devices import geometries
from dacorner.modes.groups import Tolerance
from dacorner.modes.written import check_written
from dacorner.views.histogram import render_histograms
from dacorner.views.leakage import render_leakage
from dacorner.views.tables import centre_table, corner_report, refinement_table, step_table

TOOLS = {"ngspice": "ngspice 45", "sta": "OpenSTA", "yosys": "Yosys", "openvaf": "OpenVAF", "iverilog": "Icarus Verilog"}
SIMULATING = {"tools", "lib", "midpoints", "stepcheck", "fit", "playback", "solver", "slow", "node"}


def check_tools():
    missing = [f"{name} ({what})" for name, what in TOOLS.items() if shutil.which(name) is None]
    if missing:
        raise DacornerError("missing tools, which come with the machine image: " + ", ".join(missing))


def written_report(libraries, modes):
    """Problems of the written groups of each library against the measured modes, and the verdict line."""
    problems, count = [], 0
    for library in libraries:
        found, checked = check_written(library, modes)
        problems += [f"{library}: {problem}" for problem in found]
        count += checked
    verdict = (f"written arcs: FAIL, {len(problems)} problems in {count} groups" if problems else
               f"written arcs: PASS, {count} groups equal their modes at every point of the modes")
    return problems, verdict


def midpoint_report(corner_name, cells, work=ROOT / "build" / "midpoints"):
    """Simulate every mode at the interval midpoints of each cell's grid and rate each interval."""
    corner, headers, header, kit_lib = setting(corner_name)
    grids = {name: grid(name, corner, headers) for name in cells}
    tasks = [CellTask(load_cell(name, kit_lib), corner, header.thresholds, tuple(fine_grid(slews)),
                      tuple(fine_grid(loads)), Path(work) / corner.name) for name, (slews, loads) in grids.items()]
    with locked([(work, "work")]):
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
                      *(tuple(axis) for axis in grid(name, corner, headers)), Path(work) / corner.name)
             for name in cells]
    with locked([(work, "work")]):
        checked = step_check(tasks, f"stepcheck {corner_name}")
    return step_table([task.cell.name for task in tasks], checked)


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
    writable(out, "output")
    with locked([(work, "work")]):
        pool = Pool("fit sweeps")
        found = sweep_all(list(geometries(cells).values()), corners, work, pool)
        switched = switching_all(cells, corners, work, pool)
        pool.run()
    fits, paths, thresholds = [], [], {}
    for corner in corners:
        sweeps = [sweep for (name, _), sweep in found.items() if name == corner.name]
        mine, thresholds[corner.name] = fit_corner(sweeps, corner, *switched[corner.name])
        paths.append(write_fits(Path(out) / f"{corner.name}.toml", mine))
        fits += mine
    run = (f"Made by `python -m dacorner fit` at commit {commit()}, with every corner of the locked list "
           f"and the geometries of {len(cells)} cells.")
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text(render_report(fits, thresholds, run))
    return paths, pool


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise DacornerError(f"the commit of {ROOT} is not known, so the report cannot name its run")
    return found.stdout.strip()


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def parser():
    found = argparse.ArgumentParser(prog="dacorner")
    commands = found.add_subparsers(dest="command", required=True)
    commands.add_parser("tools", help="check that the machine's tools are present")

    lib = commands.add_parser("lib", help="characterise cells and write one Liberty file per corner",
                              description="Characterise cells and write one Liberty file per corner. A library "
                                          "already in the output folder is only replaced by a build of all its "
                                          "cells.")
    lib.add_argument("--corner", action="append", required=True,
                     help="corner of the locked list, such as typ_1p20V_25C (repeat for more)")
    lib.add_argument("--cell", action="append", required=True,
                     help="kit cell declared in cells/cells.toml, such as sg13g2_nand2_1 (repeat for more)")
    lib.add_argument("--out", required=True, help="folder of the written dacorner_CORNER.lib files")
    lib.add_argument("--grid-from", help="folder of committed Liberty whose grids are simulated, without refinement, "
                                         "and whose tables are checked at the worst centres")
    lib.add_argument("--sub-grid", action="store_true",
                     help="simulate the sub-grid of each grid of --grid-from: its first and last index and every "
                          "third between")
    lib.add_argument("--work", default=ROOT / "build" / "run",
                     help="folder of the run folders, locked while the build runs (default build/run)")
    lib.add_argument("--merge", default="2,1", help="merge tolerance PERCENT,PS (default 2,1)")
    lib.add_argument("--modes", default=ROOT / "build" / "modes",
                     help="folder of the measured modes, locked while the build runs (default build/modes)")

    written = commands.add_parser("written", help="check every written group against its measured modes")
    written.add_argument("--lib", action="append", required=True, help="Liberty file to check (repeat for more)")
    written.add_argument("--modes", required=True, help="measured modes of the same corner")

    midpoints = commands.add_parser("midpoints", help="rate each grid interval by simulated midpoints")
    midpoints.add_argument("--corner", required=True, help="corner of the locked list")
    midpoints.add_argument("--cell", action="append", required=True, help="kit cell (repeat for more)")

    stepcheck = commands.add_parser("stepcheck", help="compare the arc deck with a fixed-step run at the grid corners")
    stepcheck.add_argument("--corner", required=True, help="corner of the locked list")
    stepcheck.add_argument("--cell", action="append", required=True, help="kit cell (repeat for more)")

    leakage = commands.add_parser("leakage", help="compare written leakage with the kit's, worst vector per cell")
    leakage.add_argument("--corner", required=True, help="corner of the locked list")
    leakage.add_argument("--lib", default=ROOT / "lib", help="folder of the written libraries")

    histogram = commands.add_parser("histogram", help="write the kit error histograms of a shipped corner")
    histogram.add_argument("--corner", required=True, help="corner shipped by the kit")
    histogram.add_argument("--signoff", default=ROOT / "build" / "signoff" / "dacorner",
                           help="folder of the signoff run to read")
    histogram.add_argument("--out", default=ROOT / "reports", help="folder of the report")

    commands.add_parser("corners", help="print every corner with its PVT and whether it is extrapolated")

    fit = commands.add_parser("fit", help="sweep and fit the transistors of the cells at each corner")
    fit.add_argument("--corner", action="append", required=True, help="corner of the locked list (repeat for more)")
    fit.add_argument("--cell", action="append", required=True,
                     help="kit cell whose transistor geometries are swept (repeat for more)")
    fit.add_argument("--out", default=ROOT / "models" / "fitted", help="folder of the fit files")
    fit.add_argument("--report", default=ROOT / "reports" / "devices.md", help="residual report to write")
    fit.add_argument("--work", default=ROOT / "build" / "fit", help="folder of the sweep runs")

    playback = commands.add_parser("playback", help="signoff bench: a cell with PSP and with the fitted model")
    playback.add_argument("--cell", required=True, help="kit cell to simulate both ways")

    solver = commands.add_parser("solver", help="signoff bench: the solver against PSP and against the fitted "
                                                "model in ngspice, on points off every grid")
    solver.add_argument("--cell", required=True, help="kit cell to simulate three ways")
    solver.add_argument("--reference", action="append", choices=REFERENCES,
                        help="compare with this ngspice run only (repeat for both, the default)")

    slow = commands.add_parser("slow", help="signoff bench: every side state at two slow-input points, with PSP, "
                                            "the fitted model and the solver")
    slow.add_argument("--cell", required=True, help="kit cell to simulate three ways")
    slow.add_argument("--arc", nargs=2, action="append", metavar=("PIN", "WHEN"),
                      help="only this input under this side state, as in Liberty's when (repeat for more)")
    slow.add_argument("--point", nargs=2, type=float, action="append", metavar=("SLEW", "LOAD"),
                      help="this input slew in ns and load in pF in place of the slow-input points (repeat for more)")

    node = commands.add_parser("node", help="output-node capacitance with PSP and the fitted model")
    node.add_argument("--corner", action="append", required=True, help="corner of the locked list (repeat for more)")
    node.add_argument("--cell", action="append", required=True, help="kit cell of one output (repeat for more)")
    node.add_argument("--work", default=ROOT / "build" / "node", help="folder of the node decks")
    return found


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def print_build(build):
    """Pools, tables, written files and pending rows of a library build, then the centre verdict."""
    for pool in build.pools:
        print(f"{pool.label}\n{pool.report()}\n")
    if build.notes:
        print(f"{refinement_table(build.notes)}\n")
    print(f"{build.merges}\n")
    for cell, corner in build.skipped:
        print(f"skipped {cell} at {corner}: the library of its grids does not hold it")
    for path in build.paths:
        print(f"wrote {path}")
    for cell, corner in sorted(build.left_out):
        print(f"left out {cell} at {corner}: its groups lie past the arc bound between grid points")
    for corner, path in build.removed:
        print(f"removed {path}: every cell of {corner} is left out")
    if build.rows:
        print("\nrows for signoff/pending, which the build does not edit:")
        print("\n".join(build.rows))
    if build.centres is None:
        return 0

    print(f"\n{centre_table(build.centres)}\n")
    past, count = build.centres.past(), len(build.centres.figures())
    for (cell, corner), figure in past:
        print(f"committed {cell} at {corner}: {figure.describe()} is {figure.bound:.2f} times the arc bound")
    if past or not count:
        print(f"centre check: FAIL, {len(past)} of {count} figures past the arc bound")
        return 1
    print(f"centre check: PASS, {count} figures within the arc bound")
    return 0


def run_tools(arguments):
    # main checks the tools before every simulating command, this one included
    return 0


def run_lib(arguments):
    build = build_libraries(arguments.corner, arguments.cell, arguments.out, arguments.grid_from,
                            arguments.work, Tolerance.parse(arguments.merge), arguments.modes, arguments.sub_grid)
    return print_build(build)


def run_written(arguments):
    problems, verdict = written_report(arguments.lib, arguments.modes)
    print("\n".join(problems + [verdict]))
    return 1 if problems else 0


def run_midpoints(arguments):
    print(midpoint_report(arguments.corner, arguments.cell))
    return 0


def run_stepcheck(arguments):
    print(step_report(arguments.corner, arguments.cell))
    return 0


def run_leakage(arguments):
    print(render_leakage(arguments.corner, arguments.lib))
    return 0


def run_histogram(arguments):
    print(f"wrote {histogram_report(arguments.corner, arguments.signoff, arguments.out)}")
    return 0


def run_corners(arguments):
    print(corner_report())
    return 0


def run_playback(arguments):
    print(bench(arguments.cell, setting))
    return 0


def run_solver(arguments):
    print(solver_bench(arguments.cell, setting, tuple(arguments.reference or REFERENCES)))
    return 0


def run_slow(arguments):
    print(slow_bench(arguments.cell, setting, tuple(map(tuple, arguments.arc or ())),
                     tuple(map(tuple, arguments.point or ()))))
    return 0


def run_node(arguments):
    print(node_table([row for corner in arguments.corner for cell in arguments.cell
                      for row in node_capacitance(cell, corner, Path(arguments.work) / corner)]))
    return 0


def run_fit(arguments):
    paths, pool = fit_devices(arguments.corner, arguments.cell, arguments.out, arguments.report,
                              arguments.work)
    print(f"{pool.label}\n{pool.report()}\n")
    for path in paths + [Path(arguments.report)]:
        print(f"wrote {path}")
    return 0


COMMANDS = {"tools":     run_tools,
            "lib":       run_lib,
            "written":   run_written,
            "midpoints": run_midpoints,
            "stepcheck": run_stepcheck,
            "leakage":   run_leakage,
            "histogram": run_histogram,
            "corners":   run_corners,
            "fit":       run_fit,
            "playback":  run_playback,
            "solver":    run_solver,
            "slow":      run_slow,
            "node":      run_node}


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command in SIMULATING:
            check_tools()
            workers()
        return COMMANDS[arguments.command](arguments)
    except DacornerError as error:
        print(f"dacorner: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"dacorner: {error.filename or 'a file'}: {error.strerror or error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("dacorner: stopped by SIGINT", file=sys.stderr)
        return 130
