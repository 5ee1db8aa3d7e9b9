# ----------------------------------------------------------------------------
# tests/test_interpolate.py
# Bilinear lookup and the midpoint interval rating
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.cells.midpoints import added_points, excess, fine_grid, interval_misses
from dacorner.modes.interpolate import bilinear

SLEWS = np.array([0.1, 0.3, 0.7])
LOADS = np.array([0.01, 0.02, 0.05])
TABLE = np.array([[1.0, 2.0, 4.0],
                  [3.0, 5.0, 9.0],
                  [6.0, 11.0, 20.0]])


# ----------------------------------------------------------------------------
# Bilinear lookup
# ----------------------------------------------------------------------------

def test_off_grid_in_both_axes():
    # slew 0.2 lies halfway in the first interval, load 0.015 halfway in the first
    # hand calculation: (1 + 2 + 3 + 5) / 4
    assert bilinear(TABLE, SLEWS, LOADS, 0.2, 0.015) == pytest.approx(2.75, abs=1e-9)


def test_last_interval_both_axes():
    # slew 0.6 is three quarters of 0.3..0.7, load 0.04 two thirds of 0.02..0.05
    # hand calculation: rows 5 + (9-5)*2/3 = 7.666667 and 11 + 9*2/3 = 17, then 7.666667 + 9.333333*0.75
    assert bilinear(TABLE, SLEWS, LOADS, 0.6, 0.04) == pytest.approx(14.666666667, abs=1e-9)


def test_grid_points_and_far_corner():
    assert bilinear(TABLE, SLEWS, LOADS, 0.3, 0.02) == pytest.approx(5.0, abs=1e-12)
    assert bilinear(TABLE, SLEWS, LOADS, 0.7, 0.05) == pytest.approx(20.0, abs=1e-12)


@pytest.mark.parametrize("point", [(0.05, 0.02), (0.3, 0.06)])
def test_outside_the_table_is_refused(point):
    with pytest.raises(DacornerError):
        bilinear(TABLE, SLEWS, LOADS, *point)


def test_wrong_table_shape_is_refused():
    with pytest.raises(DacornerError):
        bilinear(TABLE[:2], SLEWS, LOADS, 0.2, 0.015)


# ----------------------------------------------------------------------------
# Interval rating at 2 % or 1 ps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, simulated, misses", [
    (0.10205, 0.1,    True),    # 2.05 % of 100 ps, past 2 %
    (0.10195, 0.1,    False),   # 1.95 %, under both
    (0.02105, 0.02,   True),    # 1.05 ps on 20 ps, past 1 ps
    (0.02095, 0.02,   False),   # 0.95 ps, under both
])
def test_rating_just_past_and_under_each_limit(predicted, simulated, misses):
    assert (excess(predicted, simulated) > 1) is misses


def test_fine_grid_puts_midpoints_between():
    assert np.allclose(fine_grid([1.0, 2.0, 4.0]), [1.0, 1.5, 2.0, 3.0, 4.0])


def _fine_from(function):
    fine_slews, fine_loads = fine_grid(SLEWS), fine_grid(LOADS)
    return np.array([[function(slew, load) for load in fine_loads] for slew in fine_slews])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_interval_over_tables_in_both_orders(order):
    # one table bends only along slew in its first interval, the other only along load in its last
    bent_slew = _fine_from(lambda slew, load: 1.0 + (0.5 if abs(slew - 0.2) < 1e-9 else 0.0))
    bent_load = _fine_from(lambda slew, load: 1.0 + (0.3 if abs(load - 0.035) < 1e-9 else 0.0))
    fine = [bent_slew, bent_load][::order]
    coarse = [table[0::2, 0::2] for table in fine]
    slew_worst, load_worst = interval_misses(coarse, fine, SLEWS, LOADS)
    assert slew_worst[0] > 1 and slew_worst[1] < 1e-9
    assert load_worst[1] > 1 and load_worst[0] < 1e-9
    assert slew_worst[0] == pytest.approx(0.5 / (1.5 * 0.02))
    assert load_worst[1] == pytest.approx(0.3 / (1.3 * 0.02))


def test_centre_miss_rates_both_axes():
    # flat along both axes at the edges, high only at the centre of the first cell
    fine = _fine_from(lambda slew, load: 1.0 + (0.1 if abs(slew - 0.2) < 1e-9 and abs(load - 0.015) < 1e-9 else 0.0))
    slew_worst, load_worst = interval_misses([fine[0::2, 0::2]], [fine], SLEWS, LOADS)
    assert slew_worst[0] > 1 and load_worst[0] > 1
    assert slew_worst[1] == 0 and load_worst[1] == 0


def test_added_points_split_once_and_twice():
    # just past 4 splits twice, just under 1 keeps, just past 1 splits once
    points = added_points(np.array([0.0, 1.0, 2.0, 4.0]), np.array([4.01, 0.99, 1.01]))
    assert points == [0.25, 0.5, 0.75, 3.0]
    assert added_points(np.array([0.0, 1.0]), np.array([3.99])) == [0.5]
