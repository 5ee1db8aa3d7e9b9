# ----------------------------------------------------------------------------
# tests/faults/vth_scale.py
# Writes the vth_scale fault patch
# ----------------------------------------------------------------------------

import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dacorner.cells.library import setting                       # noqa: E402
from dacorner.checks.solver import compare, unseen_points, worst  # noqa: E402
from dacorner.fit.files import FITTED, read_fits                  # noqa: E402
from dacorner.fit.playback import bench_window                    # noqa: E402
from dacorner.kit import stdcell_file                             # noqa: E402
from dacorner.kit.cells import load_cell                          # noqa: E402
from dacorner.kit.corners import arc_bound                        # noqa: E402
from dacorner.solver.netlist import cell_netlist                  # noqa: E402
from dacorner.spice import kit_setup                              # noqa: E402

CORNER     = "typ_1p20V_25C"
CELL       = "sg13g2_inv_8"
TABLE      = "cell_fall"
KIND       = "sg13_lv_nmos"
FIT        = f"models/fitted/{CORNER}.toml"
WORK       = ROOT / "build" / "faults" / "vth_scale"
RESOLUTION = 0.001

HEADER = """Deliberate test bug: the vth_scale fault, planted by a [[fault]] of signoff/dacorner.toml.
It scales vto, the threshold of {kind} in the committed fit {fit}, by {factor:.3f}.
That is the least factor, in steps of {resolution}, that moves the {table} of {cell} at {corner}
past the unseen-point bound in the project's solver against PSP: {figure:.4f} of the bound,
against {before:.4f} with the fit as committed and {below:.4f} at {lower:.3f}.
Written by python3 tests/faults/vth_scale.py, which runs the bench's comparison for each factor.

"""


def figure(factor):
    """The worst cell_fall excess of the cell at the corner with the nMOS threshold scaled."""
    corner, _, header, kit_lib = setting(CORNER)
    fits = read_fits(FITTED / f"{CORNER}.toml")
    fits[KIND].parameters["vto"] *= factor
    spice = stdcell_file("spice", "sg13g2_stdcell.spice")
    netlist = cell_netlist(CELL, spice, fits, corner.temp)
    references = {"unseen": (WORK, kit_setup(corner), (), arc_bound())}
    cell, chosen = load_cell(CELL, kit_lib), unseen_points(CELL, CORNER)
    found = compare(netlist, cell, corner, header.thresholds, chosen, ROOT / "lib" / f"dacorner_{CORNER}.lib",
                    references, bench_window(cell, corner, header.thresholds, WORK, chosen))
    return worst(found["unseen"], TABLE).excess


def least_factor():
    """The least factor past the bound, by bisection on a grid of RESOLUTION from 1."""
    low, high = 0, 1
    while figure(1 + high * RESOLUTION) <= 1:
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if figure(1 + middle * RESOLUTION) > 1 else (middle, high)
    return 1 + high * RESOLUTION, 1 + low * RESOLUTION


def main():
    factor, lower = least_factor()
    original = (ROOT / FIT).read_text()
    vto = re.compile(r"^(vto\s+=\s+)(\S+)$", re.M)
    section = original.index(f"[{KIND}]")
    match = vto.search(original, section)
    planted = original[:match.start(2)] + f"{float(match[2]) * factor:.9g}" + original[match.end(2):]
    diff = difflib.unified_diff(original.splitlines(keepends=True), planted.splitlines(keepends=True),
                                f"a/{FIT}", f"b/{FIT}", n=3)
    text = HEADER.format(kind=KIND, fit=FIT, factor=factor, resolution=RESOLUTION, table=TABLE, cell=CELL,
                         corner=CORNER, figure=figure(factor), before=figure(1.0), below=figure(lower), lower=lower)
    (Path(__file__).parent / "vth_scale.patch").write_text(text + "".join(diff))


if __name__ == "__main__":
    main()
