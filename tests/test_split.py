# ----------------------------------------------------------------------------
# tests/test_split.py
# Split passes, left-out cells and passes of new points
# ----------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import dacorner.cells.library
from dacorner.cells.arcs import Mode
from dacorner.cells.characterise import CellTask, characterise_all, extend_all
from dacorner.cells.library import Refinement, build_libraries, confirm_and_split, pending_rows
from dacorner.cells.midpoints import written_index
from dacorner.cells.refine import SPLIT_LIMIT, split_axis
from dacorner.kit.cells import load_cell
from dacorner.kit.liberty import read_templates
from dacorner.modes.groups import DEFAULT_TOLERANCE
from dacorner.views.liberty import _template

KEY    = ("sg13g2_inv_8", "typ_1p20V_25C")
SLEWS  = (0.1, 0.5, 0.9)
LOADS  = (0.01, 0.02, 0.03)
CASES  = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Cells whose delay is a known function of slew
# ----------------------------------------------------------------------------

def fake_result(task, delay):
    slews, loads = np.array(task.slews), np.array(task.loads)
    table = np.outer([delay(slew) for slew in slews], np.ones(len(loads)))
    mode = Mode(KEY[0], "A", "Y", {}, "negative_unate", *[table] * 4, table * 0, table * 0, tuple(slews), tuple(loads))
    return SimpleNamespace(cell=SimpleNamespace(name=KEY[0], control=[]), corner=SimpleNamespace(name=KEY[1]),
                           slews=slews, loads=loads, modes=[mode])


def split_run(delay, monkeypatch):
    """confirm_and_split on one fake cell, simulated by the delay function at every centre."""
    extended = []

    def centres(pairs, choose, label, folder):
        answers = []
        for task, result in pairs:
            for mode, points in choose(result):
                edges = {(point.slew, point.load): ((delay(point.slew) * 1e-9,) * 2 + (0.0,),) * 2
                         for point in points}
                answers.append((task, mode, points, edges))
        return answers, None

    def extend(pairs, name, label):
        extended.append(name)
        return [fake_result(task, delay) for task, _ in pairs], None

    monkeypatch.setattr(dacorner.cells.library, "simulate_centres", centres)
    monkeypatch.setattr(dacorner.cells.library, "extend_all", extend)
    task = CellTask(SimpleNamespace(name=KEY[0]), SimpleNamespace(name=KEY[1]), {}, SLEWS, LOADS, Path("run"))
    results = {KEY: (task, fake_result(task, delay))}
    notes = {KEY: Refinement(1, len(SLEWS), len(LOADS), 0.0, 0)}
    left_out, _ = confirm_and_split(results, notes, {KEY: (np.array(SLEWS), np.array(LOADS))}, "split",
                                    DEFAULT_TOLERANCE)
    return results[KEY][1], notes[KEY], left_out, extended


def test_centre_past_the_bound_splits_and_is_confirmed_again(monkeypatch):
    # 1 + 2 (s - 0.5)^2 past 0.5 ns: at the centre 0.7 ns, 0.015 pF the table
    # gives 1.16 against 1.08, 80 ps of 54 ps, and the centre at 0.025 pF ties
    # with it, since the table is flat in load. Once their intervals are halved
    # the eight centres inside them are 20 ps off, within 51 ps and 59 ps.
    delay = lambda slew: 1 + 2 * max(slew - 0.5, 0) ** 2
    result, note, left_out, extended = split_run(delay, monkeypatch)

    assert list(result.slews) == [0.1, 0.5, 0.7, 0.9] and list(result.loads) == [0.01, 0.015, 0.02, 0.025, 0.03]
    assert (note.splits, extended, left_out) == (1, ["split1"], set())
    assert {(round(figure.slew, 6), round(figure.load, 6)) for figure in note.figures} >= \
        {(0.6, 0.0125), (0.6, 0.0175), (0.8, 0.0125), (0.8, 0.0175),
         (0.6, 0.0225), (0.6, 0.0275), (0.8, 0.0225), (0.8, 0.0275)}
    assert note.worst("bound") == pytest.approx(0.02 / 0.051, rel=1e-6)


def test_group_that_never_passes_leaves_its_cell_out_and_prints_its_row(monkeypatch):
    # A step at 0.63 ns stays inside one grid cell however often it is split
    delay = lambda slew: 1.0 if slew < 0.63 else 2.0
    _, note, left_out, extended = split_run(delay, monkeypatch)
    rows = pending_rows({KEY: note}, left_out)

    assert left_out == {KEY} and note.splits == 6 and len(extended) == 6
    assert len(rows) == 1 and rows[0].startswith("dacorner:liberty:sg13g2_inv_8/typ_1p20V_25C/present ")
    assert f"is {note.worst('bound'):.2f} times 5 % or 2 ps after 6 split passes" in rows[0]


def test_written_cell_past_its_own_target_gets_a_miss_row():
    figure = SimpleNamespace(own=1.47, bound=0.59, describe=lambda: "A to Y cell_rise at 0.5 ns, 0.01 pF")
    note = Refinement(2, 11, 9, 0.7, 0, figures=[figure, SimpleNamespace(own=0.5, bound=0.2, describe=str)])
    rows = pending_rows({KEY: note}, set())

    assert rows == ["miss:refine/sg13g2_inv_8/typ_1p20V_25C".ljust(53) + "1 centre figures past 2 % or 1 ps, "
                    "worst 1.47 times it, A to Y cell_rise at 0.5 ns, 0.01 pF"]


# ----------------------------------------------------------------------------
# Split limit and written digits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_split_limit_keeps_the_worst_centre_in_both_orders(order):
    kit = np.arange(1.0, 8.0)
    axis = np.arange(1.0, 8.0 + SPLIT_LIMIT - 1)
    points = [(1.5, 1.2), (20.5, 3.0)][::order]
    split, left_out = split_axis(axis, points, kit)

    # fifteen added so far, room for one: the centre rated 3.0 gets it
    assert left_out == 1 and 20.5 in split and 1.5 not in split
    assert len(split) == len(kit) + SPLIT_LIMIT


def test_split_limit_reached_adds_nothing():
    kit = np.arange(1.0, 8.0)
    split, left_out = split_axis(np.arange(1.0, 8.0 + SPLIT_LIMIT), [(1.5, 2.0)], kit)

    assert len(split) == len(kit) + SPLIT_LIMIT and left_out == 1


def test_refined_grid_survives_being_written_and_read_back(tmp_path):
    # Three splits of 0.001 to 0.006725 pF give 0.001715625, seven digits
    loads = np.array([0.001, 0.006725])
    for _ in range(3):
        loads, _ = split_axis(loads, [(float(loads[0] + loads[1]) / 2, 2.0)], loads[:2])
    slews, _ = split_axis(np.array([0.0186, 1.2345]), [(0.5, 2.0)], np.array([0.0186]))
    lines = ["library (grid) {"]
    _template(lines, SimpleNamespace(cell=SimpleNamespace(name="sg13g2_inv_8"), slews=slews, loads=loads))
    path = tmp_path / "grid.lib"
    path.write_text("\n".join(lines + ["}"]) + "\n")
    written = read_templates(path)["delay_sg13g2_inv_8"]["indexes"]

    assert written_index(0.001715625) in loads and 0.62655 in slews
    assert list(written[0]) == list(slews) and list(written[1]) == list(loads)


# ----------------------------------------------------------------------------
# A pass simulates only the points it adds
# ----------------------------------------------------------------------------

def test_added_slew_and_load_simulate_only_their_points(reference, header, tmp_path):
    inverter = load_cell("sg13g2_inv_8", header.path)
    task = CellTask(inverter, reference, header.thresholds, (0.0186, 0.174), (0.001, 0.0624), tmp_path / "run")
    (first,), _ = characterise_all([task], "first")
    wider = CellTask(inverter, reference, header.thresholds, (0.0186, 0.0963, 0.174), (0.001, 0.0312, 0.0624),
                     tmp_path / "run")
    (second,), pool = extend_all([(wider, first)], "pass2", "second")
    (whole,), _ = characterise_all([wider], "whole")

    # one new slew over three loads and one new load over the two old slews, two edges each
    assert sum(tally.transients for tally in pool.tallies.values()) == 2 * (3 + 2)
    old = np.ix_([0, 2], [0, 2])
    assert np.array_equal(second.modes[0].delay_up[old], first.modes[0].delay_up)
    for name in ("delay_up", "slew_up", "delay_down", "slew_down"):
        assert getattr(second.modes[0], name) == pytest.approx(getattr(whole.modes[0], name), rel=1e-6)


def test_narrowed_sample_rebuilds_the_cells_its_library_holds(tmp_path):
    # The case library holds grids of inv_8 and nand2_1 but not of buf_1
    build = build_libraries(["typ_1p20V_25C"], ["sg13g2_inv_8", "sg13g2_buf_1"], tmp_path / "out",
                            CASES / "grid", tmp_path / "work", DEFAULT_TOLERANCE, tmp_path / "modes", sub=True)
    written = (tmp_path / "out" / "dacorner_typ_1p20V_25C.lib").read_text()

    assert build.skipped == [("sg13g2_buf_1", "typ_1p20V_25C")]
    assert "cell (sg13g2_inv_8)" in written and "sg13g2_buf_1" not in written
