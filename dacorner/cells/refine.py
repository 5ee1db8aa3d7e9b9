# ----------------------------------------------------------------------------
# dacorner/cells/refine.py
# Grid refinement predicted from second differences
# ----------------------------------------------------------------------------

import numpy as np

from dacorner import DacornerError
from dacorner.cells.midpoints import added_points, excess
from dacorner.modes.groups import TABLES
from dacorner.modes.interpolate import bilinear

# ---------------------------------------------------------------------------
# Refinement limits
# ---------------------------------------------------------------------------

PASSES      = 3
ADDED_LIMIT = 12
CENTRES     = 3


def second_differences(values, indexes):
    """Second derivative at each index point, the ends taking their neighbour's."""
    values, indexes = np.asarray(values, float), np.asarray(indexes, float)
    if len(indexes) < 3 or values.shape != indexes.shape or np.any(np.diff(indexes) <= 0):
        raise DacornerError(f"second differences need three or more rising indexes, got {list(indexes)}")
    if not np.all(np.isfinite(values)):
        raise DacornerError(f"second differences of a table that holds no number: {list(values)}")
    low, high = np.diff(indexes)[:-1], np.diff(indexes)[1:]
    slopes = np.diff(values) / np.diff(indexes)
    inner = 2 * (slopes[1:] - slopes[:-1]) / (low + high)
    return np.r_[inner[0], inner, inner[-1]]


def interval_errors(values, indexes):
    """Predicted error of linear interpolation at each interval's midpoint, h^2 / 8 times the larger |f''|."""
    curvature = np.abs(second_differences(values, indexes))
    return np.diff(np.asarray(indexes, float)) ** 2 / 8 * np.maximum(curvature[:-1], curvature[1:])


def predicted_errors(table, slews, loads):
    """Midpoint errors of every slew interval at each load, and of every load interval at each slew."""
    table = np.asarray(table, float)
    if table.shape != (len(slews), len(loads)):
        raise DacornerError(f"table of shape {table.shape} does not fit indexes of {len(slews)} by {len(loads)}")
    slew_errors = np.array([interval_errors(table[:, column], slews) for column in range(len(loads))]).T
    load_errors = np.array([interval_errors(table[row, :], loads) for row in range(len(slews))])
    return slew_errors, load_errors


def rating(error, value):
    """Predicted error as a share of 2 % or 1 ps, whichever is larger; above 1 misses."""
    return excess(value + error, value)


def centre_ratings(table, slews, loads):
    """Predicted rating at the centre of every grid cell, where the errors of both axes add."""
    table = np.asarray(table, float)
    slew_errors, load_errors = predicted_errors(table, slews, loads)
    along_slew = np.maximum(slew_errors[:, :-1], slew_errors[:, 1:])
    along_load = np.maximum(load_errors[:-1, :], load_errors[1:, :])
    centres = (table[:-1, :-1] + table[:-1, 1:] + table[1:, :-1] + table[1:, 1:]) / 4
    return np.vectorize(rating)(along_slew + along_load, centres)


def interval_ratings(tables, slews, loads):
    """Worst predicted rating of each slew and load interval over every table.

    A grid-cell centre that misses while neither of its intervals does
    rates both, as the simulated midpoints of the midpoints command do.
    """
    slew_worst, load_worst = np.zeros(len(slews) - 1), np.zeros(len(loads) - 1)
    centres = np.zeros((len(slews) - 1, len(loads) - 1))
    for table in tables:
        table = np.asarray(table, float)
        slew_errors, load_errors = predicted_errors(table, slews, loads)
        slew_values, load_values = (table[:-1] + table[1:]) / 2, (table[:, :-1] + table[:, 1:]) / 2
        slew_worst = np.maximum(slew_worst, np.vectorize(rating)(slew_errors, slew_values).max(axis=1))
        load_worst = np.maximum(load_worst, np.vectorize(rating)(load_errors, load_values).max(axis=0))
        centres = np.maximum(centres, centre_ratings(table, slews, loads))
    for (row, column), value in np.ndenumerate(centres):
        if value > 1 and slew_worst[row] <= 1 and load_worst[column] <= 1:
            slew_worst[row] = max(slew_worst[row], value)
            load_worst[column] = max(load_worst[column], value)
    return slew_worst, load_worst


def refined_axis(indexes, worst, kit_indexes):
    """The axis with the points its ratings ask for, at most twelve over the kit's grid.

    Where the limit cuts, the points of the worst intervals are kept. The
    second value is the count of points that the limit left out.
    """
    room = ADDED_LIMIT - (len(indexes) - len(kit_indexes))
    order = np.argsort(-np.asarray(worst), kind="stable")
    chosen, left_out = [], 0
    for interval in order:
        points = added_points(indexes[interval:interval + 2], [worst[interval]])
        if len(chosen) + len(points) <= room:
            chosen += points
        else:
            left_out += len(points)
    return np.unique(np.r_[indexes, chosen]), left_out


def worst_centres(tables, slews, loads, count=CENTRES):
    """The grid-cell centres predicted worst over a group's tables, worst first."""
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    worst = np.max([centre_ratings(table, slews, loads) for table in tables], axis=0)
    cells = sorted(np.ndindex(worst.shape), key=lambda cell: (-worst[cell], cell))[:count]
    return [((slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2, float(worst[row, column]))
            for row, column in cells]


def simulated_tables(sense, up, down):
    """Delay and slew of one simulated point in ns, in the order of the Liberty tables."""
    rising, falling = (up, down) if sense == "positive_unate" else (down, up)
    return rising[0] * 1e9, rising[1] * 1e9, falling[0] * 1e9, falling[1] * 1e9


def confirmed(group, slews, loads, centres, simulated, bound):
    """Each centre and table of a written group against the simulation of every mode it stands for.

    simulated holds, for each of the group's modes, the two edges at each
    centre. A row gives the table, the centre, the prediction, the excess
    over 2 % or 1 ps of interpolation against the largest simulated value,
    and the worst excess over the arc bound (percent, ns) of interpolation
    and merge together against each mode.
    """
    rows = []
    for slew, load, predicted in centres:
        values = np.array([simulated_tables(group.sense, *edges[(slew, load)]) for edges in simulated])
        for index, table in enumerate(group.tables()):
            interpolated = bilinear(table, slews, loads, slew, load)
            together = max(excess(interpolated, value, *bound) for value in values[:, index])
            rows.append((TABLES[index], slew, load, predicted, excess(interpolated, values[:, index].max()),
                         together))
    return rows
