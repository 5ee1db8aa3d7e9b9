# ----------------------------------------------------------------------------
# tests/test_stepcheck.py
# Arc deck against fixed-step reference: rating and worst
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.cells.arcs import Mode
from dacorner.cells.stepcheck import Deviation, deviations, worst

SLEWS = (0.0186, 2.5074)
LOADS = (0.001, 0.3)


def mode(delay, slew, state=None):
    """A mode whose rise and fall tables are the given 2 x 2 delay and slew tables."""
    delay, slew = np.array(delay, float), np.array(slew, float)
    return Mode("sg13g2_nand2_1", "A", "Y", state or {"B": 1}, "negative_unate", delay, slew, delay, slew,
                np.zeros((2, 2)), np.zeros((2, 2)), SLEWS, LOADS)


# ----------------------------------------------------------------------------
# Rating at 0.5 % or 0.2 ps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, reference, misses", [
    (0.10051,  0.1,   True),     # 0.51 % of 100 ps, past 0.5 %
    (0.10049,  0.1,   False),    # 0.49 %, under both
    (0.02021,  0.02,  True),     # 0.21 ps on 20 ps, past 0.2 ps
    (0.01981,  0.02,  False),    # 0.19 ps short, under both
])
def test_rating_just_past_and_under_each_limit(value, reference, misses):
    assert (Deviation("A", "delay_up", 0.0186, 0.001, value, reference).excess > 1) is misses


def test_excess_by_hand():
    # 1.0 ps off 400 ps: the bound is 0.5 % of 400 ps = 2 ps, so the excess is 0.5
    row = Deviation("A", "slew_down", 2.5074, 0.3, 0.401, 0.400)
    assert row.excess == pytest.approx(0.5, rel=1e-9)


# ----------------------------------------------------------------------------
# Worst over modes and points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    checked = [mode([[0.1, 0.2], [0.3, 0.4]], [[0.05, 0.1], [0.2, 0.3]], {"B": 1}),
               mode([[0.1, 0.2], [0.3, 0.4]], [[0.05, 0.1], [0.2, 0.3]], {"B": 0})]
    fixed = [mode([[0.1, 0.2], [0.3, 0.4]], [[0.05, 0.1], [0.2, 0.3]], {"B": 1}),
             mode([[0.1, 0.2], [0.3, 0.4]], [[0.05, 0.1], [0.2, 0.3]], {"B": 0})]

    # 0.3 ps off 300 ps is an excess of 0.3 / 1.5 = 0.2, 0.4 ps off 200 ps one of 0.4 / 1.0 = 0.4
    checked[0].delay_up = np.array([[0.1, 0.2], [0.3003, 0.4]])
    checked[1].delay_up = np.array([[0.1, 0.2004], [0.3, 0.4]])
    rows = deviations(checked[::order], fixed[::order])
    chosen = worst(rows, "delay")

    assert (chosen.mode, chosen.slew, chosen.load) == ("A !B", 0.0186, 0.3)
    assert chosen.excess == pytest.approx(0.4, rel=1e-6)
    assert worst(rows, "slew").excess == 0


def test_modes_without_their_reference_are_refused():
    checked = [mode([[0.1, 0.2], [0.3, 0.4]], [[0.05, 0.1], [0.2, 0.3]], {"B": 1})]
    fixed = [mode([[0.1, 0.2], [0.3, 0.4]], [[0.05, 0.1], [0.2, 0.3]], {"B": 0})]
    with pytest.raises(DacornerError, match="no reference run"):
        deviations(checked, fixed)
    with pytest.raises(DacornerError, match="1 modes against 0"):
        deviations(checked, [])


def test_garbled_tables_are_refused():
    checked = [mode([[0.1, np.nan], [0.3, 0.4]], [[0.05, 0.1], [0.2, 0.3]])]
    fixed = [mode([[0.1, 0.2], [0.3, 0.4]], [[0.05, 0.1], [0.2, 0.3]])]
    with pytest.raises(DacornerError, match="hold no number"):
        deviations(checked, fixed)
    with pytest.raises(DacornerError, match="no slew figures"):
        worst([row for row in deviations(fixed, fixed) if row.quantity.startswith("delay")], "slew")
