# ----------------------------------------------------------------------------
# tests/test_refine.py
# Refinement by prediction from second differences
# ----------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import dacorner.cells.library
import dacorner.cells.refine
from dacorner import ROOT, DacornerError
from dacorner.cells.arcs import ArcJob, Mode, run_arc
from dacorner.cells.characterise import CellTask
from dacorner.cells.refine import (Centre, centre_ratings, confirmed, interval_errors, interval_ratings,
                                   predicted_errors, refined_axis, second_differences, worst_centres)
from dacorner.cells.midpoints import excess
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import arc_bound, corner
from dacorner.kit.liberty import read_cell, read_templates, unquote
from dacorner.modes.groups import DEFAULT_TOLERANCE, TimingGroup
from dacorner.modes.interpolate import bilinear

SLEWS = np.array([0.1, 0.3, 0.7])
LOADS = np.array([0.01, 0.02, 0.05])


def quadratic_in_slew(scale, base):
    """A table whose rows rise as scale * slew^2 over base, flat in load."""
    return np.outer(base + scale * SLEWS ** 2, np.ones(len(LOADS)))


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def test_second_differences_and_errors_by_hand():
    indexes = np.array([0.0, 1.0, 3.0, 4.0])
    values = 0.5 * indexes ** 2

    # f'' = 1 everywhere, and linear interpolation of x^2 / 2 misses by h^2 / 8 at a midpoint
    assert second_differences(values, indexes) == pytest.approx([1, 1, 1, 1], rel=1e-12)
    assert interval_errors(values, indexes) == pytest.approx([0.125, 0.5, 0.125], rel=1e-12)


def test_prediction_is_exact_for_a_quadratic():
    table = quadratic_in_slew(2.0, 1.0)
    slew_errors, load_errors = predicted_errors(table, SLEWS, LOADS)
    midpoint = 0.5
    interpolated = bilinear(table, SLEWS, LOADS, midpoint, 0.03)

    assert slew_errors[1, 0] == pytest.approx(abs(interpolated - (1.0 + 2.0 * midpoint ** 2)), rel=1e-9)
    assert np.all(load_errors == 0)


@pytest.mark.parametrize("values, indexes, message", [
    ([1.0, 2.0], [0.1, 0.2], "three or more"),
    ([1.0, 2.0, 3.0], [0.1, 0.3, 0.2], "rising"),
    ([1.0, 2.0, np.nan], [0.1, 0.2, 0.3], "rising|number"),
])
def test_garbled_axis_is_refused(values, indexes, message):
    with pytest.raises(DacornerError, match=message):
        interval_errors(values, indexes)


def test_table_off_its_indexes_is_refused():
    with pytest.raises(DacornerError, match="does not fit"):
        predicted_errors(np.ones((2, 3)), SLEWS, LOADS)


# ----------------------------------------------------------------------------
# Rule: 2 % or 1 ps, whichever is larger
# ----------------------------------------------------------------------------

# The predicted error of the second slew interval is 0.4^2 / 8 * 2 * scale =
# 0.04 * scale ns, against a midpoint value near base + 0.29 * scale.

def test_just_past_two_percent_adds_the_midpoint():
    # 40 ps against 2 % of a midpoint value of 1.99005 ns, or 39.8 ps
    base = 0.04 / 0.0201 - 0.29
    slew_worst, _ = interval_ratings([quadratic_in_slew(1.0, base)], SLEWS, LOADS)

    assert 1 < slew_worst[1] < 1.01
    assert refined_axis(SLEWS, slew_worst, SLEWS)[0] == pytest.approx([0.1, 0.3, 0.5, 0.7])


def test_just_past_one_picosecond_adds_the_midpoint():
    # error 0.04 * 0.0252 ns = 1.008 ps on values near 0.02 ns, where 2 % is 0.4 ps
    slew_worst, _ = interval_ratings([quadratic_in_slew(0.0252, 0.01)], SLEWS, LOADS)

    assert 1 < slew_worst[1] < 1.01
    assert 0.5 in refined_axis(SLEWS, slew_worst, SLEWS)[0]


def test_just_under_both_adds_nothing():
    # error 0.04 * 0.0248 ns = 0.992 ps, and 2 % of the values is 0.4 ps
    slew_worst, load_worst = interval_ratings([quadratic_in_slew(0.0248, 0.01)], SLEWS, LOADS)

    assert 0.99 < slew_worst.max() < 1
    assert list(refined_axis(SLEWS, slew_worst, SLEWS)[0]) == list(SLEWS)
    assert list(refined_axis(LOADS, load_worst, LOADS)[0]) == list(LOADS)


def test_centre_that_misses_alone_marks_both_intervals():
    # 0.7 ps along slew and 0.7 ps along load: each interval passes, the centre adds to 1.4 ps
    slew_part = 0.0007 / 0.04 * SLEWS ** 2
    load_part = 0.0007 / (0.03 ** 2 / 8 * 2) * LOADS ** 2
    table = 0.01 + np.add.outer(slew_part, load_part)
    slew_worst, load_worst = interval_ratings([table], SLEWS, LOADS)

    assert centre_ratings(table, SLEWS, LOADS)[1, 1] == pytest.approx(1.4, rel=1e-6)
    assert slew_worst[1] == pytest.approx(1.4, rel=1e-6) and load_worst[1] == pytest.approx(1.4, rel=1e-6)


# ----------------------------------------------------------------------------
# Twelve points per axis over the kit's grid
# ----------------------------------------------------------------------------

KIT = np.arange(1.0, 8.0)


@pytest.mark.parametrize("order", [1, -1])
def test_limit_keeps_the_worst_interval_in_both_orders(order):
    indexes = np.arange(1.0, 19.0)
    worst = np.zeros(17)
    worst[0], worst[-1] = (1.5, 3.0)[::order]
    refined, left_out = refined_axis(indexes, worst, KIT)

    # eleven added so far, room for one point: the interval rated 3.0 gets it
    assert left_out == 1
    assert (17.5 in refined) == (worst[-1] == 3.0) and (1.5 in refined) == (worst[0] == 3.0)
    assert len(refined) == len(KIT) + 12


def test_limit_just_reached_and_just_past():
    at_limit = refined_axis(np.arange(1.0, 19.0), np.r_[np.zeros(16), 2.0], KIT)
    past = refined_axis(np.arange(1.0, 20.0), np.r_[np.zeros(17), 2.0], KIT)

    assert len(at_limit[0]) == 19 and at_limit[1] == 0
    assert len(past[0]) == 19 and past[1] == 1


# ----------------------------------------------------------------------------
# Centres to confirm
# ----------------------------------------------------------------------------

def mode_of(table, slews=SLEWS):
    zeros = np.zeros_like(table)
    return Mode("sg13g2_inv_8", "A", "Y", {}, "negative_unate", table, table, table, table, zeros, zeros,
                tuple(slews), tuple(LOADS))


@pytest.mark.parametrize("slews, expected", [((0.1, 0.3, 0.7), [0.5, 0.5, 0.2, 0.2]),
                                              ((0.1, 0.5, 0.7), [0.3, 0.3, 0.6, 0.6])])
def test_worst_centres_in_both_orders(slews, expected):
    # equal curvature along slew, so the longer slew interval holds the worst centres
    slews = np.array(slews)
    table = np.outer(0.01 + 0.5 * slews ** 2, np.ones(len(LOADS)))
    centres = worst_centres([table], slews, LOADS, count=3)

    assert [round(centre.slew, 6) for centre in centres] == expected
    assert centres[0].predicted == centres[1].predicted > centres[2].predicted == centres[3].predicted


def test_four_tying_centres_are_all_confirmed():
    # curved along slew and flat along load, so the four centres of the longer slew interval tie
    slews, loads = np.array([0.1, 0.3, 0.7]), np.array([0.01, 0.02, 0.03, 0.04, 0.05])
    table = np.outer(0.01 + 0.5 * slews ** 2, np.ones(len(loads)))
    centres = worst_centres([table], slews, loads, count=3)

    assert [(round(centre.slew, 6), round(centre.load, 6)) for centre in centres] == [
        (0.5, 0.015), (0.5, 0.025), (0.5, 0.035), (0.5, 0.045)]


@pytest.mark.parametrize("apart, taken", [(1e-7, 4), (1e-5, 3)])
def test_centres_tie_to_six_significant_digits(apart, taken, monkeypatch):
    slews, loads = np.array([0.1, 0.3, 0.7]), np.array([0.01, 0.02, 0.03, 0.04, 0.05])
    ratings = np.array([[0.1, 0.1, 0.1, 0.1], [2.0, 2.0, 2.0, 2.0 * (1 - apart)]])
    monkeypatch.setattr(dacorner.cells.refine, "centre_ratings", lambda table, slews, loads: ratings)

    found = worst_centres([np.zeros((3, 5))], slews, loads, count=3)
    assert len(found) == taken
    assert [round(centre.load, 6) for centre in found] == [0.015, 0.025, 0.035, 0.045][:taken]


def group_of(table, sense="negative_unate"):
    return TimingGroup("A", "Y", sense, "", "", table, table, table, table, [{}])


@pytest.mark.parametrize("order", [1, -1])
def test_confirmed_excess_by_hand(order):
    table = quadratic_in_slew(0.0, 0.1) + 0.001 * np.arange(3)[None, :]
    centres = [Centre(0.2, 0.015, 0.5)]

    # The table gives 0.1005 ns at the centre. Against the slower mode at
    # 0.1 ns that is 0.5 ps of a 2 ps allowance; against the faster at
    # 0.099 ns it is 1.5 ps of the arc bound, 5 % of 0.099 ns or 4.95 ps.
    simulated = [{(0.2, 0.015): ((0.1e-9, 0.1e-9), (0.1e-9, 0.1e-9))},
                 {(0.2, 0.015): ((0.099e-9, 0.099e-9), (0.099e-9, 0.099e-9))}][::order]
    rows = confirmed(group_of(table), SLEWS, LOADS, centres, simulated, (5.0, 0.002))

    assert len(rows) == 4
    assert all(row.own == pytest.approx(0.25, rel=1e-6) for row in rows)
    assert all(row.bound == pytest.approx(1.5 / 4.95, rel=1e-6) for row in rows)


def test_confirmed_takes_the_edge_of_the_group_sense():
    # A positive group reads its cell_rise from the rising input, a negative
    # one from the falling input, where 0.1 ns against 0.2 ns is 100 ps of 4 ps.
    table = np.full((3, 3), 0.1)
    simulated = [{(0.2, 0.015): ((0.1e-9, 0.1e-9), (0.2e-9, 0.2e-9))}]
    rows = {sense: confirmed(group_of(table, sense), SLEWS, LOADS, [Centre(0.2, 0.015, 0.5)], simulated,
                             (5.0, 0.002)) for sense in ("positive_unate", "negative_unate")}

    assert rows["positive_unate"][0].own == pytest.approx(0.0, abs=1e-9)
    assert rows["negative_unate"][0].own == pytest.approx(25.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Prediction against a simulated midpoint
# ----------------------------------------------------------------------------

def simulated_and_predicted(reference, header, folder, slews, load, quantity):
    """A quantity of inv_8 at three slews and the midpoint of the second interval, predicted and simulated."""
    inverter = load_cell("sg13g2_inv_8", header.path)
    job = ArcJob(inverter, reference, header.thresholds, "A", "Y", {}, "negative_unate", slews, (load,), folder)
    values = getattr(run_arc(job), quantity)[:, 0]
    coarse = np.array(slews)[[0, 1, 3]]
    predicted = interval_errors(values[[0, 1, 3]], coarse)[1]
    return predicted, abs(np.interp(slews[2], coarse, values[[0, 1, 3]]) - values[2])


def test_prediction_against_a_simulated_midpoint(reference, header, tmp_path):
    # falling output into 0.1872 pF: predicted 8.45 ps, simulated 5.32 ps
    slews = (0.3294, 0.6408, 0.9519, 1.263)
    predicted, actual = simulated_and_predicted(reference, header, tmp_path, slews, 0.1872, "delay_up")

    assert actual <= predicted <= 2 * actual


@pytest.mark.xfail(strict=True, reason="listed miss: inv_8 into 2.4 pF over slews 0.6408, 1.263 and 2.5074 ns "
                                       "predicts 4.35 ps at 1.8852 ns against 13.09 ps simulated")
def test_prediction_where_the_curvature_turns(reference, header, tmp_path):
    # The curvature of delay in slew grows towards the last interval at a
    # large load, so the second difference at the inner point underrates it.
    slews = (0.6408, 1.263, 1.8852, 2.5074)
    predicted, actual = simulated_and_predicted(reference, header, tmp_path, slews, 2.4, "delay_up")

    assert actual / 2 <= predicted <= 2 * actual


# ----------------------------------------------------------------------------
# Passes
# ----------------------------------------------------------------------------

class Result:
    def __init__(self, task, rows):
        slews, loads = np.array(task.slews), np.array(task.loads)
        self.slews, self.loads = slews, loads
        self.modes = [mode_of(np.outer(rows(slews), np.ones(len(loads))), slews)]
        self.modes[0].loads = tuple(loads)


@pytest.mark.parametrize("rows, passes, slews, misses", [
    (lambda slews: 0.01 + 0 * slews, 1, 3, False),
    (lambda slews: 0.01 + 0.05 * slews ** 2, 2, 4, False),
    (lambda slews: 0.001 * np.exp(slews / 0.02), 3, 15, True),
])
def test_passes_stop_when_nothing_is_asked_or_after_three(rows, passes, slews, misses, monkeypatch):
    extended = []
    monkeypatch.setattr(dacorner.cells.library, "characterise_all",
                        lambda tasks, label: ([Result(task, rows) for task in tasks], None))

    def extend(pairs, name, label):
        extended.append([(tuple(previous.slews), task.slews) for task, previous in pairs])
        return [Result(task, rows) for task, _ in pairs], None

    monkeypatch.setattr(dacorner.cells.library, "extend_all", extend)
    task = CellTask(None, None, {}, tuple(SLEWS), tuple(LOADS), Path("run"))
    results, pools, notes = dacorner.cells.library.refine({("sg13g2_inv_8", "typ_1p20V_25C"): task},
                                                          {("sg13g2_inv_8", "typ_1p20V_25C"): (SLEWS, LOADS)},
                                                          "passes", DEFAULT_TOLERANCE)
    note = notes[("sg13g2_inv_8", "typ_1p20V_25C")]

    # A flat table asks for nothing, 0.05 s^2 asks once for 0.5 ns (2 ps predicted there),
    # and the steep exponential still misses after three passes with twelve points added.
    # Each later pass is handed the grid of the pass before it.
    assert (note.passes, note.slews, len(pools)) == (passes, slews, passes)
    assert (note.predicted > 1) == misses
    assert all(set(earlier) < set(grid) for calls in extended for earlier, grid in calls)


@pytest.mark.parametrize("order", [1, -1])
def test_confirmation_keeps_the_worst_group_in_both_orders(order, monkeypatch):
    # Flat 0.1 ns tables, simulated 2.5 % high for A and 8 % high for B at every centre
    simulated = {"A": 0.1025e-9, "B": 0.108e-9}

    def centres(pairs, choose, label, folder):
        answers = []
        for task, result in pairs:
            for mode, points in choose(result):
                edges = ((simulated[mode.pin], simulated[mode.pin]),) * 2
                answers.append((task, mode, points, {(point.slew, point.load): edges for point in points}))
        return answers, None

    monkeypatch.setattr(dacorner.cells.library, "simulate_centres", centres)
    key, flat = ("sg13g2_nand2_1", "typ_1p20V_25C"), np.full((3, 3), 0.1)
    modes = [Mode(key[0], pin, "Y", {other: 1}, "negative_unate", *[flat] * 6)
             for pin, other in (("A", "B"), ("B", "A"))][::order]
    result = SimpleNamespace(cell=SimpleNamespace(name=key[0], control=[]), corner=SimpleNamespace(name=key[1]),
                             slews=SLEWS, loads=LOADS, modes=modes)
    figures, _ = dacorner.cells.library.confirm({key: (SimpleNamespace(tally=key), result)}, [key], {}, "centres",
                                                DEFAULT_TOLERANCE)
    note = dacorner.cells.library.Refinement(1, 3, 3, 0.0, 0, figures=figures[key])

    # B: 8 ps against 2 % of 108 ps (2.16 ps) and against 5 % of it (5.4 ps), at 4 tables of
    # all 4 centres, which tie on the flat tables
    assert note.worst("own") == pytest.approx(8 / 2.16, rel=1e-9)
    assert note.worst("bound") == pytest.approx(8 / 5.4, rel=1e-9)
    assert (note.past("own"), note.past("bound")) == (32, 16)
    assert note.worst_figure("own").pin == "B"


# ----------------------------------------------------------------------------
# Interpolation against the arc bound
# ----------------------------------------------------------------------------

def test_nor4_centre_within_the_arc_bound_or_listed(header, tmp_path):
    # On the grid of f52d361 this centre missed by 1.29 times 5 % or 2 ps. The
    # cell must now meet the bound there or be left out and listed.
    library = ROOT / "lib" / "dacorner_slow_1p35V_125C.lib"
    templates = read_templates(library)
    if "delay_sg13g2_nor4_2" not in templates:
        pending = (ROOT / "signoff" / "pending").read_text()
        assert "dacorner:liberty:sg13g2_nor4_2/slow_1p35V_125C/present" in pending
        return
    slews, loads = (np.array(axis) for axis in templates["delay_sg13g2_nor4_2"]["indexes"])
    pin = next(pin for pin in read_cell(library, "sg13g2_nor4_2").get_groups("pin") if str(pin.args[0]) == "Y")
    group = next(timing for timing in pin.get_groups("timing") if unquote(timing["related_pin"]) == "D")
    table = np.array(group.get_groups("cell_fall")[0].get_array("values"))
    slew, load = (1.8852 + 2.5074) / 2, (0.001 + 0.006725) / 2
    job = ArcJob(load_cell("sg13g2_nor4_2", header.path), corner("slow_1p35V_125C"), header.thresholds, "D", "Y",
                 {"A": 0, "B": 0, "C": 0}, "negative_unate", (slew,), (load,), tmp_path)
    simulated = run_arc(job).tables()[2][0, 0]

    assert excess(bilinear(table, slews, loads, slew, load), simulated, *arc_bound()) <= 1
