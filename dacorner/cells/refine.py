# ----------------------------------------------------------------------------
# dacorner/cells/refine.py
# Grid refinement predicted from second differences
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from dacorner import DacornerError
from dacorner.cells.midpoints import added_points, excess, written_index
from dacorner.modes.groups import TABLES, slowest
from dacorner.modes.interpolate import bilinear

# ---------------------------------------------------------------------------
# Refinement limits
# ---------------------------------------------------------------------------

PASSES       = 3
ADDED_LIMIT  = 12
CENTRES      = 3
SPLIT_PASSES = 6
SPLIT_LIMIT  = 16


@dataclass(frozen=True)
class Centre:
    """A grid-cell centre and its predicted rating against 2 % or 1 ps."""
    slew: float
    load: float
    predicted: float


@dataclass(frozen=True)
class CentreFigure:
    """One table of a written group at one centre against its simulated modes.

    own rates the interpolated table against the largest simulated value by
    2 % or 1 ps. bound rates it against each mode by the arc bound and keeps
    the worst, so it holds interpolation and merge together. A topological
    group is rated against the slowest mode of its sense alone.
    """
    pin: str
    output: str
    sense: str
    when: str
    table: str
    slew: float
    load: float
    predicted: float
    own: float
    bound: float
    topological: bool = False

    def describe(self):
        condition = f" when {self.when}" if self.when else f" {self.sense} topological" if self.topological else ""
        return f"{self.pin} to {self.output}{condition} {self.table} at {self.slew:.6g} ns, {self.load:.6g} pF"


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


def centres_of(tables, slews, loads, cells):
    """The centres of the given grid cells with their predicted rating over the tables."""
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    ratings = np.max([centre_ratings(table, slews, loads) for table in tables], axis=0)
    return [Centre((slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2,
                   float(ratings[row, column])) for row, column in cells]


def worst_centres(tables, slews, loads, count=CENTRES):
    """The count grid-cell centres predicted worst over a group's tables, worst first, and every centre tying the last.

    Ratings tie when equal to six significant digits. Without the ties, a
    centre rated as badly as the last one taken would go unconfirmed only
    because of its place in the grid.
    """
    ratings = np.max([centre_ratings(table, slews, loads) for table in tables], axis=0)
    rounded = {cell: float(f"{ratings[cell]:.6g}") for cell in np.ndindex(ratings.shape)}
    cells = sorted(rounded, key=lambda cell: (-rounded[cell], cell))
    if len(cells) > count:
        last = rounded[cells[count - 1]]
        cells = [cell for cell in cells if rounded[cell] >= last]
    return centres_of(tables, slews, loads, cells)


def grid_cell(slews, loads, slew, load):
    """The grid cell that holds a point strictly inside it, or None on a grid line or outside."""
    row = int(np.searchsorted(slews, slew)) - 1
    column = int(np.searchsorted(loads, load)) - 1
    inside = (0 <= row < len(slews) - 1 and 0 <= column < len(loads) - 1 and slews[row] < slew < slews[row + 1]
              and loads[column] < load < loads[column + 1])
    return (row, column) if inside else None


def simulated_tables(sense, up, down):
    """Delay and slew of one simulated point in ns, in the order of the Liberty tables."""
    rising, falling = (up, down) if sense == "positive_unate" else (down, up)
    return rising[0] * 1e9, rising[1] * 1e9, falling[0] * 1e9, falling[1] * 1e9


def held_values(group, values):
    """The simulated rows that a group's tables are rated against, one row of four tables per mode.

    A topological group holds at each point the slowest mode of its sense
    and that mode's slew, so only the slowest mode's row is kept, for rise
    and fall apart. Its other modes may be faster by far more than the arc
    bound.
    """
    if not group.topological:
        return values
    cell_rise, rise_transition = slowest(values[:, 0], values[:, 1])
    cell_fall, fall_transition = slowest(values[:, 2], values[:, 3])
    return np.array([[cell_rise, rise_transition, cell_fall, fall_transition]])


def confirmed(group, slews, loads, centres, simulated, bound, tables=None):
    """Each centre and table of a written group against the simulation of the modes it stands for.

    simulated holds, for each of the group's modes, the two edges at each
    centre, keyed by its slew and load. tables, where given, are rated in
    place of the group's own, such as those of a committed library.
    """
    tables = group.tables() if tables is None else tables
    figures = []
    for centre in centres:
        values = np.array([simulated_tables(group.sense, *edges[(centre.slew, centre.load)]) for edges in simulated])
        held = held_values(group, values)
        for index, table in enumerate(tables):
            interpolated = bilinear(table, slews, loads, centre.slew, centre.load)
            together = max(excess(interpolated, value, *bound) for value in held[:, index])
            figures.append(CentreFigure(group.pin, group.output, group.sense, group.when, TABLES[index],
                                        centre.slew, centre.load, centre.predicted,
                                        excess(interpolated, held[:, index].max()), together, group.topological))
    return figures


# ---------------------------------------------------------------------------
# Splitting at centres past the arc bound
# ---------------------------------------------------------------------------

def split_axis(indexes, points, kit_indexes):
    """The axis with the midpoint of each interval that holds one of points, at most 16 over the kit's grid.

    points are (value, figure) pairs. Where the limit cuts, the intervals of
    the worst figures are split first. The second value is the count of
    midpoints that the limit left out.
    """
    indexes = np.asarray(indexes, float)
    room = SPLIT_LIMIT - (len(indexes) - len(kit_indexes))
    chosen, left_out = [], 0
    for value, _ in sorted(points, key=lambda point: (-point[1], point[0])):
        interval = int(np.searchsorted(indexes, value)) - 1
        if not 0 <= interval < len(indexes) - 1:
            raise DacornerError(f"centre {value:g} lies outside the axis {list(indexes)}")
        middle = written_index((indexes[interval] + indexes[interval + 1]) / 2)
        if middle in chosen or middle in indexes:
            continue
        if len(chosen) < room:
            chosen.append(middle)
        else:
            left_out += 1
    return np.unique(np.r_[indexes, chosen]), left_out


def sub_centres(slews, loads, new_slews, new_loads, centre):
    """The centres of the new grid's cells that lie inside the old grid cell of a centre."""
    old = grid_cell(slews, loads, centre.slew, centre.load)
    if old is None:
        raise DacornerError(f"centre ({centre.slew:g}, {centre.load:g}) lies on a grid line")
    row, column = old
    inside_slews = [index for index in range(len(new_slews) - 1)
                    if slews[row] <= new_slews[index] and new_slews[index + 1] <= slews[row + 1]]
    inside_loads = [index for index in range(len(new_loads) - 1)
                    if loads[column] <= new_loads[index] and new_loads[index + 1] <= loads[column + 1]]
    return [((new_slews[one] + new_slews[one + 1]) / 2, (new_loads[two] + new_loads[two + 1]) / 2)
            for one in inside_slews for two in inside_loads]
