# ----------------------------------------------------------------------------
# dacorner/modes/interpolate.py
# Bilinear table lookup as timing tools do it
# ----------------------------------------------------------------------------

import numpy as np

from dacorner import DacornerError


def bilinear(table, slews, loads, slew, load):
    """Value of a table at one point inside its index range."""
    table, slews, loads = np.asarray(table, float), np.asarray(slews, float), np.asarray(loads, float)
    if table.shape != (len(slews), len(loads)):
        raise DacornerError(f"table of shape {table.shape} does not fit indexes of {len(slews)} by {len(loads)}")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise DacornerError(f"point ({slew}, {load}) lies outside the table")
    row = min(np.searchsorted(slews, slew, side="right") - 1, len(slews) - 2)
    column = min(np.searchsorted(loads, load, side="right") - 1, len(loads) - 2)
    share_slew = (slew - slews[row]) / (slews[row + 1] - slews[row])
    share_load = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = table[row, column] * (1 - share_load) + table[row, column + 1] * share_load
    high = table[row + 1, column] * (1 - share_load) + table[row + 1, column + 1] * share_load
    return float(low * (1 - share_slew) + high * share_slew)
