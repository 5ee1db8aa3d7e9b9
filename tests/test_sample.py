# ----------------------------------------------------------------------------
# tests/test_sample.py
# Sub-grid, sample library and written arcs on it
# ----------------------------------------------------------------------------

import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import dacorner.cells.library
from dacorner import DacornerError
from dacorner.cells.arcs import ArcJob, Window, timing
from dacorner.cells.characterise import window_probes
from dacorner.cells.library import SAMPLE_CORNER, SAMPLE_FOLDER, sample_result
from dacorner.cli import main
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import Corner
from dacorner.kit.liberty import read_header, read_templates
from dacorner.modes.groups import timing_groups
from dacorner.modes.written import check_written, sub_grid, write_modes
from dacorner.views.liberty import write_liberty
from test_written import mux4_result as written_mux4

CASES     = Path(__file__).parent / "cases"
CORNER    = Corner(SAMPLE_CORNER, "tt", 1.2, 25.0, True)
SLEWS     = np.array([0.0186, 0.0966, 0.3294, 1.263, 2.5074])
LOADS     = np.array([0.001, 0.0122, 0.0624, 0.3])


# ----------------------------------------------------------------------------
# Sub-grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("size, kept", [
    (2,  [0, 1]),
    (3,  [0, 2]),
    (4,  [0, 3]),
    (5,  [0, 3, 4]),
    (11, [0, 3, 6, 9, 10]),
])
def test_sub_grid_keeps_first_last_and_every_third(size, kept):
    assert sub_grid(range(size)) == kept


def test_sub_grid_of_no_axis_stops():
    with pytest.raises(DacornerError, match="empty axis"):
        sub_grid([])


# ----------------------------------------------------------------------------
# Sample result and library
# ----------------------------------------------------------------------------

def mux4_result():
    """The mux4 of the written-arcs tests on a 5 by 4 grid."""
    return written_mux4(SLEWS, LOADS)


def test_sample_result_takes_the_sub_grid_and_its_capacitance_point():
    # Each A0 mode draws 1 fC times one more than the slew index
    charge = -1e-15 * (1 + np.arange(len(SLEWS)))[:, None] * np.ones(len(LOADS))
    result = mux4_result()
    result.modes = [replace(mode, charge_up=charge, charge_down=-charge) if mode.pin == "A0" else mode
                    for mode in result.modes]
    sample = sample_result(result)
    mode, original = sample.modes[0], result.modes[0]

    assert list(sample.slews) == [0.0186, 1.263, 2.5074] and list(sample.loads) == [0.001, 0.3]
    assert mode.delay_up.tolist() == original.delay_up[np.ix_([0, 3, 4], [0, 3])].tolist()
    assert mode.charge_down.tolist() == original.charge_down[np.ix_([0, 3, 4], [0, 3])].tolist()

    # The middle slew of the sub-grid, 1.263 ns, and the least load: A0's
    # charge is -4 fC there, so 4 fC / 1.2 V is 3.333 fF.
    assert sample.capacitance["A0"].rise == pytest.approx(4e-15 / 1.2 / 1e-12, rel=1e-12)
    assert result.capacitance["A0"].rise == pytest.approx(2e-3)


def written(folder, result, change=None):
    """The library of the result, its groups changed by change first."""
    groups = timing_groups(result.modes, result.cell.control)
    if change:
        groups = change(groups)
    return write_liberty(folder / f"dacorner_{SAMPLE_CORNER}.lib", CORNER, read_header(CASES / "header.lib"),
                         [(result, groups)])


def raised(row, column):
    """A change that raises the first group's cell_rise by 10 % at one grid point."""
    def change(groups):
        table = groups[0].cell_rise.copy()
        table[row, column] *= 1.1
        groups[0] = replace(groups[0], cell_rise=table)
        return groups
    return change


def test_written_library_holds_the_sample_modes_at_the_sub_grid(tmp_path):
    library = written(tmp_path, mux4_result())
    modes = write_modes(tmp_path / "modes.json", [sample_result(mux4_result())])

    assert check_written(library, modes)[0] == []


@pytest.mark.parametrize("row, column, fails", [
    (3, 3, True),
    (0, 0, True),
    (1, 0, False),
    (3, 2, False),
])
def test_written_value_changed_at_one_point(row, column, fails, tmp_path):
    # Slew index 3 and load index 3 are on the sub-grid; slew 1 and load 2 are not
    library = written(tmp_path, mux4_result(), raised(row, column))
    modes = write_modes(tmp_path / "modes.json", [sample_result(mux4_result())])
    problems, _ = check_written(library, modes)

    assert bool(problems) == fails
    if fails:
        assert problems == ["sg13g2_mux4_1 A0 to X positive_unate when '!A2': cell_rise differs from its modes"]


@pytest.mark.parametrize("damage, says", [
    (lambda path: path.unlink(), "is missing"),
    (lambda path: path.write_text("library (dacorner {\n"), "not valid Liberty"),
])
def test_missing_or_garbled_sample_library_stops_the_written_check(damage, says, tmp_path, capsys):
    main_library = written(tmp_path, mux4_result())
    (tmp_path / SAMPLE_FOLDER).mkdir()
    sample_library = shutil.copy(main_library, tmp_path / SAMPLE_FOLDER / main_library.name)
    modes = write_modes(tmp_path / "modes.json", [sample_result(mux4_result())])
    damage(Path(sample_library))

    assert main(["written", "--lib", str(main_library), "--lib", str(sample_library), "--modes", str(modes)]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("dacorner: ") and str(sample_library) in error and says in error
    assert len(error.splitlines()) == 1


# ----------------------------------------------------------------------------
# Full build of the sample corner
# ----------------------------------------------------------------------------

def test_full_build_writes_the_sample_library(tmp_path, monkeypatch):
    result = mux4_result()
    task = SimpleNamespace(cell=result.cell, corner=CORNER)

    def refined(tasks, kit_grids, label, tolerance):
        return {key: (task, result) for key in tasks}, [], {}

    monkeypatch.setattr(dacorner.cells.library, "refine", refined)
    monkeypatch.setattr(dacorner.cells.library, "confirm_and_split",
                        lambda results, notes, kit_grids, label, tolerance: (set(), []))
    monkeypatch.setattr(dacorner.cells.library, "load_cell", lambda name, kit_lib: result.cell)
    build = dacorner.cells.library.build_libraries([SAMPLE_CORNER], ["sg13g2_mux4_1"], tmp_path / "out",
                                                   work=tmp_path / "work", modes=tmp_path / "modes")
    library = tmp_path / "out" / f"dacorner_{SAMPLE_CORNER}.lib"
    sample = tmp_path / "out" / SAMPLE_FOLDER / f"dacorner_{SAMPLE_CORNER}.lib"
    modes = write_modes(tmp_path / "sample.json", [sample_result(result)])

    assert build.paths == [library, sample]
    assert read_templates(sample)["delay_sg13g2_mux4_1"]["indexes"] == [[0.0186, 1.263, 2.5074], [0.001, 0.3]]
    assert check_written(library, modes)[0] == [] and check_written(sample, modes)[0] == []


def test_sub_grid_without_a_library_to_take_it_from_stops(tmp_path, capsys):
    assert main(["lib", "--corner", SAMPLE_CORNER, "--cell", "sg13g2_inv_8", "--out", str(tmp_path / "out"),
                 "--sub-grid", "--work", str(tmp_path / "work"), "--modes", str(tmp_path / "modes")]) == 1
    assert capsys.readouterr().err.strip() == ("dacorner: a sub-grid is taken of the grids of a library, "
                                               "so it needs --grid-from")


# ----------------------------------------------------------------------------
# Sub-grid points simulated as in the full build
# ----------------------------------------------------------------------------

def test_sub_grid_point_has_the_window_and_step_of_the_full_grid(reference, header, tmp_path):
    cell = load_cell("sg13g2_nand2_1", header.path)
    full = ArcJob(cell, reference, header.thresholds, "A", "Y", {"B": 1}, "negative_unate", tuple(SLEWS),
                  tuple(LOADS), tmp_path)
    sub = replace(full, slews=tuple(sub_grid(SLEWS)), loads=tuple(sub_grid(LOADS)))
    probes = [window_probes([job])[0] for job in (full, sub)]

    # The probes, which size the window, hold the same slew and loads
    assert (probes[0].slews, probes[0].loads, probes[0].window) == (probes[1].slews, probes[1].loads,
                                                                   probes[1].window)

    window = Window((0.001, 0.3), (0.4e-9, 2.2e-9), (0.08e-9, 0.9e-9))
    full, sub = replace(full, window=window), replace(sub, window=window)
    for slew in sub.slews:
        for load in sub.loads:
            assert timing(sub, slew, load) == timing(full, slew, load)
