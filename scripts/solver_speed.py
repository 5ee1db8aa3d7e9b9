# ----------------------------------------------------------------------------
# scripts/solver_speed.py
# Whole-table time of the solver against ngspice
# ----------------------------------------------------------------------------

import os
import resource
import sys
import tempfile
import time
from pathlib import Path

os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacorner.cells.arcs import ArcJob, settle                   # noqa: E402
from dacorner.cells.library import setting                       # noqa: E402
from dacorner.checks.solver import written_arcs                  # noqa: E402
from dacorner.fit.files import FITTED, fitted_setup, read_fits   # noqa: E402
from dacorner.fit.playback import OSDI                           # noqa: E402
from dacorner.kit import stdcell_file                            # noqa: E402
from dacorner.kit.cells import load_cell                         # noqa: E402
from dacorner.kit.liberty import read_templates                  # noqa: E402
from dacorner.solver.arcs import solve_arcs                      # noqa: E402
from dacorner.solver.netlist import cell_netlist                 # noqa: E402

CORNER = "typ_1p20V_25C"
CELL   = "sg13g2_mux4_1"


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner, _, header, kit_lib = setting(CORNER)
    library = ROOT / "lib" / f"dacorner_{CORNER}.lib"
    slews, loads = read_templates(library)[f"delay_{CELL}"]["indexes"]
    points = [(float(slew), float(load)) for slew in slews for load in loads]
    cell = load_cell(CELL, kit_lib)
    pin, output, state, sense = written_arcs(cell, library)[0]
    spice = stdcell_file("spice", "sg13g2_stdcell.spice")
    fits = read_fits(FITTED / f"{CORNER}.toml")

    # A fresh cache, so that ngspice simulates every point.
    with tempfile.TemporaryDirectory() as folder:
        os.environ["DACORNER_CACHE"] = str(Path(folder) / "cache")
        job = ArcJob(cell, corner, header.thresholds, pin, output, state, sense, tuple(slews), tuple(loads),
                     Path(folder) / "decks")
        lines = [f"{CELL} {pin} to {output} when {state}, {len(slews)} slews by {len(loads)} loads, "
                 f"{2 * len(points)} transients at {CORNER}"]

        # solver, one call for the whole table
        start, cpu = time.perf_counter(), time.process_time()
        solve_arcs(cell_netlist(CELL, spice, fits, corner.temp), [job], points)
        solver = (time.perf_counter() - start, time.process_time() - cpu)
        lines.append(f"solver: {solver[0]:.1f} s wall, {solver[1]:.1f} CPU-s")

        # ngspice, one deck of every point, with PSP and with the fitted model
        setups = {"PSP": (None, ()),
                  "fitted": fitted_setup(corner, spice, CELL, Path(folder) / "fitted.lib", FITTED, OSDI)}
        for name, (setup, osdi) in setups.items():
            job.setup, job.osdi = setup, tuple(osdi)
            start, cpu = time.perf_counter(), children_seconds()
            settle(job, points, name.lower())
            taken = (time.perf_counter() - start, children_seconds() - cpu)
            lines.append(f"ngspice {name}: {taken[0]:.1f} s wall, {taken[1]:.1f} CPU-s, solver over ngspice "
                         f"{solver[0] / taken[0]:.2f} in wall time")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
