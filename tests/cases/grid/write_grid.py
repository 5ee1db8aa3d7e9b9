# ----------------------------------------------------------------------------
# tests/cases/grid/write_grid.py
# Writes the three-by-three case libraries
# ----------------------------------------------------------------------------

from pathlib import Path

from dacorner.cells.characterise import CellTask, characterise_all
from dacorner.cells.library import setting
from dacorner.kit.cells import load_cell
from dacorner.modes.groups import timing_groups
from dacorner.views.liberty import write_liberty

FOLDER  = Path(__file__).parent
CORNERS = ("typ_1p20V_25C", "typ_1p50V_25C")
SLEWS   = (0.0186, 0.0573, 0.0963)

# The grids span only the fastest corner of each cell's table, where the
# 2 ps floor of the arc bound covers the curvature, so that the centre
# check of a build on these grids passes.
LOADS   = {"sg13g2_inv_8":   (0.001, 0.0125, 0.024),
           "sg13g2_nand2_1": (0.001, 0.0038, 0.0066)}


def main():
    tasks = []
    for corner_name in CORNERS:
        corner, _, header, kit_lib = setting(corner_name)
        for name, loads in LOADS.items():
            tasks.append(CellTask(load_cell(name, kit_lib), corner, header.thresholds, SLEWS, loads,
                                  Path("build") / "case_grid" / corner.name))
    results, _ = characterise_all(tasks, "case grids")
    for corner_name in CORNERS:
        corner, _, header, _ = setting(corner_name)
        mine = [result for result in results if result.corner.name == corner_name]
        written = [(result, timing_groups(result.modes, result.cell.control)) for result in mine]
        path = write_liberty(FOLDER / f"dacorner_{corner_name}.lib", corner, header, written,
                             generator="python tests/cases/grid/write_grid.py")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
