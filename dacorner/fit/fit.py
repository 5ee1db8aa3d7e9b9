# ----------------------------------------------------------------------------
# dacorner/fit/fit.py
# Model fits to the sweeps, with held-out points
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import lmfit
import numpy as np

from dacorner import DacornerError
from dacorner.fit.model import CAPACITANCE, CURRENT, PARAMETERS, Terminals, capacitance, current, thermal_voltage
from dacorner.fit.switching import STEP_V

# ----------------------------------------------------------------------------
# Fit settings
# ----------------------------------------------------------------------------

# The current fit weighs an error against the measured current or 10 uA,
# whichever is larger.
#
# A cell's switching threshold moves by a millivolt where its pull-up and
# pull-down currents differ by a few tenths of a percent, so the current fit
# also takes the transistors at the biases where the cells switch
# (dacorner/fit/switching.py). Each geometry's switching points weigh as much
# in sum as another's, four sweep points a point on average, so that the one
# geometry of o21ai_1 is not outweighed by the 26 transistors of mux4_1. Their
# error is taken against the measured current or 0.1 uA. The sweep points at
# full gate drive weigh eight, since the switching points alone pulled the
# drive current, and so heavy-load slews, up to 9 % off.
#
# How far a cell's output lags its transfer curve under a slow input is set
# by the slopes of its devices' currents and by the capacitance of its nodes
# at those biases, which a current fit within 2 % can still miss by 10 %. The
# current fit therefore also takes the drain conductance and the
# transconductance at every switching point, each against the measured slope
# or 1 uS, and the capacitance fit takes the drain and the source node there.
# Both weigh one a point on average, per geometry as the currents do.
HELD_OUT          = {"sg13_lv_nmos": (0.64e-6, 0.13e-6, 1), "sg13_lv_pmos": (1.0e-6, 0.13e-6, 1)}
FIT_FLOOR_A       = 1e-5
FLOOR_A           = 1e-8
STRONG_A          = 1e-5
SWITCHING_WEIGHT  = 4
SWITCHING_FLOOR_A = 1e-7
SWITCHING_RATED_A = 1e-6
DRIVE_WEIGHT      = 8
SLOPE_WEIGHT      = 1
SLOPE_FLOOR_S     = 1e-6
SLOPE_RATED_S     = 1e-5
NODE_WEIGHT       = 1
EVALUATIONS       = 4000
SCALE             = {"kp": 1e-6, "ucrit": 1e6, "dl": 1e-9, "dlc": 1e-9, "dw": 1e-9, "cox": 1e-3, "cgo": 1e-10,
                     "cgl": 1e-10, "cj": 1e-3, "cjsw": 1e-10, "cgf": 1e-16, "cdf": 1e-16}
NODES             = {"gate": "g", "node": "d", "source": "s"}
SWITCHING_NODES   = (("drain_node", "drain_capacitance", "d"), ("source_node", "source_capacitance", "s"))
SLOPES            = {"conductance": "vd", "transconductance": "vg"}


@dataclass
class Points:
    """Bias points of one kind of sweep over several geometries."""
    w: np.ndarray
    l: np.ndarray
    ng: np.ndarray
    ad: np.ndarray
    as_: np.ndarray
    pd: np.ndarray
    ps: np.ndarray
    bias: Terminals
    value: np.ndarray
    held_point: np.ndarray
    held_geometry: np.ndarray
    node: np.ndarray = None

    def subset(self, mask):
        pick = lambda array: None if array is None else np.asarray(array)[mask]
        return Points(*(pick(getattr(self, name)) for name in ("w", "l", "ng", "ad", "as_", "pd", "ps")),
                      Terminals(*(pick(getattr(self.bias, f"v{name}")) for name in "gdsb")),
                      pick(self.value), pick(self.held_point), pick(self.held_geometry), pick(self.node))


@dataclass
class Fit:
    kind: str
    corner: str
    temperature: float
    parameters: dict
    geometries: list
    held_out: tuple
    figures: dict = field(default_factory=dict)


def _points(sweeps, kind, table):
    """The rows of one table of every sweep of a kind, with geometry and hold-out flags."""
    columns = {name: [] for name in ("w", "l", "ng", "ad", "as_", "pd", "ps", "vg", "vd", "vs", "vb", "value",
                                     "held_point", "held_geometry", "node")}
    for sweep in sweeps:
        geometry, instance = sweep.geometry, sweep.instance
        if geometry.kind != kind:
            continue
        rows = getattr(sweep, table)
        count = len(rows)
        held = (geometry.w, geometry.l, geometry.ng) == HELD_OUT[kind]
        for name, number in (("w", geometry.w), ("l", geometry.l), ("ng", geometry.ng), ("ad", instance.ad),
                             ("as_", instance.as_), ("pd", instance.pd), ("ps", instance.ps)):
            columns[name].append(np.full(count, float(number)))
        columns["held_point"].append(rows[:, 1] % 2 == 1)
        columns["held_geometry"].append(np.full(count, held))
        if table == "current":
            vg, vd, vs, vb, node = rows[:, 2], rows[:, 3], np.zeros(count), rows[:, 4], np.full(count, "d")
        else:
            vg, vd, vs, vb, node = rows[:, 2], rows[:, 3], rows[:, 4], np.zeros(count), np.full(count, NODES[table])
        for name, array in (("vg", vg), ("vd", vd), ("vs", vs), ("vb", vb), ("value", rows[:, -1]), ("node", node)):
            columns[name].append(array)
    if not columns["w"]:
        raise DacornerError(f"no sweep of {kind} to fit")
    joined = {name: np.concatenate(arrays) for name, arrays in columns.items()}
    return Points(joined["w"], joined["l"], joined["ng"], joined["ad"], joined["as_"], joined["pd"], joined["ps"],
                  Terminals(joined["vg"], joined["vd"], joined["vs"], joined["vb"]), joined["value"],
                  joined["held_point"], joined["held_geometry"], joined["node"])


def joined(tables):
    """Points of several tables as one."""
    fields = ("w", "l", "ng", "ad", "as_", "pd", "ps")
    stack = lambda name: np.concatenate([getattr(points, name) for points in tables])
    return Points(*(stack(name) for name in fields),
                  Terminals(*(np.concatenate([getattr(points.bias, f"v{name}") for points in tables])
                              for name in "gdsb")),
                  stack("value"), stack("held_point"), stack("held_geometry"), stack("node"))


def slope(parameters, kind, points, terminal, ut):
    """The drain current's slope against one terminal voltage, by the central difference that the bias deck takes."""
    values = {name: np.asarray(getattr(points.bias, f"v{name}"), float) for name in "gdsb"}
    moved = lambda step: Terminals(*(values[name] + (step if f"v{name}" == terminal else 0.0) for name in "gdsb"))
    high = current(parameters, kind, points.w, points.l, points.ng, moved(STEP_V), ut)
    low = current(parameters, kind, points.w, points.l, points.ng, moved(-STEP_V), ut)
    return (high - low) / (2 * STEP_V)


def predicted(parameters, kind, points, table, ut):
    """The model's value at every point of a table: drain current, its slope, or the capacitance of the node."""
    if table == "current":
        return current(parameters, kind, points.w, points.l, points.ng, points.bias, ut)
    if table in SLOPES:
        return slope(parameters, kind, points, SLOPES[table], ut)
    values = np.zeros(len(points.value))
    for node in np.unique(points.node):
        mask = points.node == node
        part = points.subset(mask)
        values[mask] = capacitance(parameters, kind, part.w, part.l, part.ng, part.ad, part.as_, part.pd, part.ps,
                                   part.bias, ut, str(node))
    return values


def relative_errors(model, measured, floor):
    """Relative error at each point whose measured magnitude is above the floor."""
    model, measured = np.asarray(model, float), np.asarray(measured, float)
    if model.shape != measured.shape:
        raise DacornerError("model and measured values differ in count")
    keep = np.abs(measured) > floor
    return (model[keep] - measured[keep]) / np.abs(measured[keep])


def error_figures(errors):
    """RMS and worst relative error in percent, and the count of points."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise DacornerError("no point to rate the fit on")
    return (float(np.sqrt(np.mean(errors ** 2)) * 100), float(np.max(np.abs(errors)) * 100), int(errors.size))


def _solve(names, fixed, kind, terms, ut):
    """The parameters that fit every term, each a set of points with its table, the weight of each point and a floor."""
    column = 0 if kind == "sg13_lv_nmos" else 1
    parameters = lmfit.Parameters()
    for name in names:
        start, least, greatest = PARAMETERS[name][column], PARAMETERS[name][2], PARAMETERS[name][3]
        scale = SCALE.get(name, 1.0)
        parameters.add(name, value=start / scale, min=least / scale, max=greatest / scale)
    # Parameters not fitted yet take their starting values, which the later fits replace.
    starts = {name: entry[column] for name, entry in PARAMETERS.items()}
    physical = lambda values: {**starts, **fixed,
                               **{name: value * SCALE.get(name, 1.0) for name, value in values.items()}}

    def residual(values):
        chosen = physical(values.valuesdict())
        return np.concatenate([weight * (predicted(chosen, kind, points, table, ut) - points.value)
                               / np.maximum(np.abs(points.value), floor) for points, table, weight, floor in terms])

    result = lmfit.minimize(residual, parameters, method="least_squares", max_nfev=EVALUATIONS)
    if not np.all(np.isfinite(residual(result.params))):
        raise DacornerError(f"the {terms[0][1]} fit of {kind} gave a value that is not a number")
    return physical(result.params.valuesdict())


def switching_points(points, kind, quantity="current", node="d"):
    """Switching points of one device type as Points of one measured quantity, every second level held out.

    node names the node of a capacitance.
    """
    chosen = [point for point in points if point.instance.geometry.kind == kind]
    if not chosen:
        raise DacornerError(f"no switching point of {kind} to fit")
    column = lambda read: np.array([read(point) for point in chosen], float)
    geometry = lambda point: (point.instance.geometry.w, point.instance.geometry.l, point.instance.geometry.ng)
    return Points(column(lambda point: point.instance.geometry.w), column(lambda point: point.instance.geometry.l),
                  column(lambda point: point.instance.geometry.ng), column(lambda point: point.instance.ad),
                  column(lambda point: point.instance.as_), column(lambda point: point.instance.pd),
                  column(lambda point: point.instance.ps),
                  Terminals(*(column(lambda point, name=name: getattr(point, name)) for name in ("vg", "vd", "vs",
                                                                                              "vb"))),
                  column(lambda point: getattr(point, quantity)),
                  column(lambda point: point.level % 2 == 1).astype(bool),
                  np.array([geometry(point) == HELD_OUT[kind] for point in chosen]), np.full(len(chosen), node))


def geometry_weights(points, weight):
    """weight for each point, scaled so that every geometry's points weigh as much in sum."""
    keys = list(zip(points.w, points.l, points.ng))
    counts = {key: keys.count(key) for key in set(keys)}
    return weight * np.array([np.sqrt(len(keys) / (len(counts) * counts[key])) for key in keys])


def fit_kind(kind, sweeps, corner, switching=()):
    """Current, then every capacitance parameter at once, of one device type at one corner.

    switching holds the switching points of the corner, which the current
    fit takes beside the sweeps; without them it takes the sweeps alone.
    """
    # The sweeps come back from the pool in any order; sorted, the sums and so the fit do not depend on it.
    ut = thermal_voltage(corner.temp)
    sweeps = sorted(sweeps, key=lambda sweep: (sweep.geometry.kind, sweep.geometry.l, sweep.geometry.ng,
                                               sweep.geometry.w))
    tables = {table: _points(sweeps, kind, table) for table in ("current", *NODES)}
    predicts = {"current": "current", **{table: "capacitance" for table in NODES}}
    fitted = {table: points.subset(~points.held_point & ~points.held_geometry) for table, points in tables.items()}
    drive = fitted["current"].subset(np.abs(fitted["current"].bias.vg) >= 0.99 * corner.vdd)
    terms = [(fitted["current"], "current", 1.0, FIT_FLOOR_A), (drive, "current", DRIVE_WEIGHT, FIT_FLOOR_A)]
    if switching:
        for table, quantity, weight, floor in (("switching", "current", SWITCHING_WEIGHT, SWITCHING_FLOOR_A),
                                               ("conductance", "conductance", SLOPE_WEIGHT, SLOPE_FLOOR_S),
                                               ("transconductance", "transconductance", SLOPE_WEIGHT, SLOPE_FLOOR_S)):
            tables[table], predicts[table] = switching_points(switching, kind, quantity), quantity
            chosen = tables[table].subset(~tables[table].held_point & ~tables[table].held_geometry)
            terms.append((chosen, quantity, geometry_weights(chosen, weight), floor))
    parameters = _solve(CURRENT, {}, kind, terms, ut)
    terms = [(joined([fitted[table] for table in NODES]), "capacitance", 1.0, 0.0)]
    if switching:
        for table, quantity, node in SWITCHING_NODES:
            tables[table], predicts[table] = switching_points(switching, kind, quantity, node), "capacitance"
            chosen = tables[table].subset(~tables[table].held_point & ~tables[table].held_geometry)
            terms.append((chosen, "capacitance", geometry_weights(chosen, NODE_WEIGHT), 0.0))
    parameters = _solve(CAPACITANCE, parameters, kind, terms, ut)

    figures = {}
    rated = [(table, table, FLOOR_A if table == "current" else 0.0) for table in ("current", *NODES)] + \
            [("strong", "current", STRONG_A)]
    if switching:
        rated += [("switching", "switching", SWITCHING_RATED_A), ("conductance", "conductance", SLOPE_RATED_S),
                  ("transconductance", "transconductance", SLOPE_RATED_S)]
        rated += [(table, table, 0.0) for table, _, _ in SWITCHING_NODES]
    for name, table, floor in rated:
        points = tables[table]
        model = predicted(parameters, kind, points, predicts[table], ut)
        for label, mask in (("fitted", ~points.held_point & ~points.held_geometry),
                            ("held-out points", points.held_point & ~points.held_geometry),
                            ("held-out geometry", points.held_geometry)):
            figures[(name, label)] = error_figures(relative_errors(model[mask], points.value[mask], floor))
    geometries = sorted({(sweep.geometry.w, sweep.geometry.l, sweep.geometry.ng) for sweep in sweeps
                         if sweep.geometry.kind == kind})
    return Fit(kind, corner.name, corner.temp, parameters, geometries, HELD_OUT[kind], figures)
