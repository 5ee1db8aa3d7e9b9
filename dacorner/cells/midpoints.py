# ----------------------------------------------------------------------------
# dacorner/cells/midpoints.py
# Interpolation error at simulated interval midpoints
# ----------------------------------------------------------------------------

import numpy as np

from dacorner.modes.interpolate import bilinear

HALF_BOUND_PCT = 2.0
HALF_BOUND_NS  = 0.001


def written_index(value):
    """An index as the Liberty writer keeps it, six significant digits."""
    return float(f"{float(value):.6g}")


def fine_grid(indexes):
    """The indexes with the midpoint of every interval put between them."""
    indexes = np.asarray(indexes, float)
    fine = np.empty(2 * len(indexes) - 1)
    fine[0::2] = indexes
    fine[1::2] = (indexes[:-1] + indexes[1:]) / 2
    return fine


def excess(predicted, simulated, percent=HALF_BOUND_PCT, floor_ns=HALF_BOUND_NS):
    """Error as a share of 2 % or 1 ps, or another bound, whichever is larger; above 1 misses."""
    allowed = max(abs(simulated) * percent / 100, floor_ns)
    return abs(predicted - simulated) / allowed


def interval_misses(coarse_tables, fine_tables, slews, loads):
    """Worst excess of each slew and load interval over every table.

    A midpoint on one axis rates that axis alone. A grid-cell centre that
    misses while neither of its intervals does rates both, since the two
    errors add there.
    """
    fine_slews, fine_loads = fine_grid(slews), fine_grid(loads)
    slew_worst = np.zeros(len(slews) - 1)
    load_worst = np.zeros(len(loads) - 1)
    centres = []
    for coarse, fine in zip(coarse_tables, fine_tables):
        for row, slew in enumerate(fine_slews):
            for column, load in enumerate(fine_loads):
                if row % 2 == 0 and column % 2 == 0:
                    continue
                value = excess(bilinear(coarse, slews, loads, slew, load), fine[row, column])
                if row % 2 and column % 2:
                    centres.append((row // 2, column // 2, value))
                elif row % 2:
                    slew_worst[row // 2] = max(slew_worst[row // 2], value)
                else:
                    load_worst[column // 2] = max(load_worst[column // 2], value)
    for slew_index, load_index, value in centres:
        if slew_worst[slew_index] <= 1 and load_worst[load_index] <= 1:
            slew_worst[slew_index] = max(slew_worst[slew_index], value)
            load_worst[load_index] = max(load_worst[load_index], value)
    return slew_worst, load_worst


def added_points(indexes, worst):
    """Midpoints of the intervals that miss, and quarter points where the miss is fourfold.

    Interpolation error falls about fourfold each time an interval is halved,
    so an interval rated above 4 is split twice in one pass. Each point is
    rounded to the six significant digits that the Liberty writer keeps, so
    that the written grid is the simulated one.
    """
    points = []
    for low, high, value in zip(indexes[:-1], indexes[1:], worst):
        if value > 1:
            points.append((low + high) / 2)
        if value > 4:
            points += [(3 * low + high) / 4, (low + 3 * high) / 4]
    return sorted(written_index(point) for point in points)
