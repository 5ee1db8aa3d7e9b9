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
from dacorner.kit.devices import KINDS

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
#
# A cell's switching threshold is set by the balance of all its devices'
# currents, which per-type fits of either type within a few percent leave
# a millivolt or more off, and a slow input takes 2 ps per millivolt at the
# fast corners. A last current stage therefore fits both types at once and
# also takes each side state's threshold error, linearised at PSP's
# threshold, against 1 mV. Each cell's thresholds weigh as much in sum as
# another's.
#
# At slow_1p08V_m55C the model's length scaling left the drive of the
# 0.15 um transistors of o21ai_1, the one geometry of their length, short
# enough in its pull-down stack to slow its heavy-load falls past the
# playback bound. There the drive points of a channel length that one
# geometry alone holds weigh twice. The other corners keep equal weights.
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
THRESHOLD_WEIGHT  = 0.3
THRESHOLD_SCALE_V = 1e-3
LONE_LENGTH_DRIVE = {"slow_1p08V_m55C": 2}
EVALUATIONS       = 4000
SCALE             = {"kp": 1e-6, "ucrit": 1e6, "dl": 1e-9, "dlc": 1e-9, "dw": 1e-9, "cox": 1e-3, "cgo": 1e-10,
                     "cgl": 1e-10, "cj": 1e-3, "cjsw": 1e-10, "cgf": 1e-16, "cdf": 1e-16}
NODES             = {"gate": "g", "node": "d", "source": "s"}
SWITCHING_NODES   = (("drain_node", "drain_capacitance", "d"), ("source_node", "source_capacitance", "s"))
SLOPES            = {"conductance": "vd", "transconductance": "vg"}
TERMINALS         = ("vd", "vg", "vs", "vb")
RAILS             = ("VDD", "VSS", "input")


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


def _solve(names, fixed, terms, ut, rows=None):
    """The parameters that fit every term, each a set of points with its device type and table, the weight of each
    point and a floor.

    names maps each device type to the names to fit, starting from fixed,
    which holds every type's parameters so far. rows, where given, are
    threshold rows of both types: a matrix per type over its points and the
    weight of each row. Gives every type's parameters.
    """
    column = {"sg13_lv_nmos": 0, "sg13_lv_pmos": 1}
    parameters = lmfit.Parameters()
    for kind, chosen in names.items():
        for name in chosen:
            start = fixed.get(kind, {}).get(name, PARAMETERS[name][column[kind]])
            scale = SCALE.get(name, 1.0)
            parameters.add(f"{kind}__{name}", value=start / scale, min=PARAMETERS[name][2] / scale,
                           max=PARAMETERS[name][3] / scale)

    # Parameters not fitted yet take their starting values, which the later fits replace.
    def physical(values):
        found = {}
        for kind in names:
            starts = {name: entry[column[kind]] for name, entry in PARAMETERS.items()}
            found[kind] = {**starts, **fixed.get(kind, {}),
                           **{name: values[f"{kind}__{name}"] * SCALE.get(name, 1.0) for name in names[kind]}}
        return found

    def residual(values):
        chosen = physical(values.valuesdict())
        parts = [weight * (predicted(chosen[kind], kind, points, table, ut) - points.value)
                 / np.maximum(np.abs(points.value), floor) for kind, points, table, weight, floor in terms]
        if rows is not None:
            matrices, weights = rows
            error = sum(matrix @ (predicted(chosen[kind], kind, points, "current", ut) - points.value)
                        for kind, (points, matrix) in matrices.items())
            parts.append(weights * error / THRESHOLD_SCALE_V)
        return np.concatenate(parts)

    result = lmfit.minimize(residual, parameters, method="least_squares", max_nfev=EVALUATIONS)
    if not np.all(np.isfinite(residual(result.params))):
        raise DacornerError(f"the {terms[0][2]} fit of {', '.join(names)} gave a value that is not a number")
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
                  column(lambda point: point.level is not None and point.level % 2 == 1).astype(bool),
                  np.array([geometry(point) == HELD_OUT[kind] for point in chosen]), np.full(len(chosen), node))


def geometry_weights(points, weight):
    """weight for each point, scaled so that every geometry's points weigh as much in sum."""
    keys = list(zip(points.w, points.l, points.ng))
    counts = {key: keys.count(key) for key in set(keys)}
    return weight * np.array([np.sqrt(len(keys) / (len(counts) * counts[key])) for key in keys])


# ----------------------------------------------------------------------------
# Switching thresholds
# ----------------------------------------------------------------------------

def threshold_points(thresholds, kind):
    """The transistors of one type in every threshold, as Points of their PSP current."""
    return switching_points([point for entry in thresholds for point, _ in entry.devices
                             if point.instance.geometry.kind == kind], kind)


def threshold_coefficients(parameters, thresholds, ut):
    """For each threshold, the shift of its input per ampere of current error of each of its transistors, in V/A.

    It is the shift that puts the model's output back where PSP's is at
    PSP's threshold: the output's shift over the cell's gain, both from the
    model's slopes at each transistor's bias.
    """
    slopes = {}
    for kind in KINDS:
        points = [point for entry in thresholds for point, _ in entry.devices if point.instance.geometry.kind == kind]
        if points:
            chosen = switching_points(points, kind)
            found = np.array([slope(parameters[kind], kind, chosen, terminal, ut) for terminal in TERMINALS]).T
            slopes.update({id(point): row for point, row in zip(points, found)})
    coefficients = []
    for entry in thresholds:
        nodes = sorted({nets[index] for _, nets in entry.devices for index in (0, 2)} - set(RAILS))
        if entry.output not in nodes:
            raise DacornerError(f"{entry.cell}: no transistor drives {entry.output} at the threshold of "
                                f"{entry.copy.pin}")
        place = {node: index for index, node in enumerate(nodes)}
        conductance, drive = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
        incidence = np.zeros((len(nodes), len(entry.devices)))
        for column, (point, (drain, gate, source, bulk)) in enumerate(entry.devices):
            for node, sign in ((drain, 1.0), (source, -1.0)):
                if node not in place:
                    continue
                incidence[place[node], column] += sign
                for net, value in zip((drain, gate, source, bulk), slopes[id(point)]):
                    if net in place:
                        conductance[place[node], place[net]] += sign * value
                    elif net == "input":
                        drive[place[node]] += sign * value
        try:
            moved = np.linalg.solve(conductance, -incidence)[place[entry.output]]
            gain = np.linalg.solve(conductance, -drive)[place[entry.output]]
        except np.linalg.LinAlgError:
            raise DacornerError(f"{entry.cell}: the nodes of {entry.copy.pin} at its threshold have no "
                                f"conductance to solve") from None
        coefficients.append(-moved / gain)
    return coefficients


def threshold_rows(parameters, thresholds, ut, weight=THRESHOLD_WEIGHT):
    """Threshold rows of both types, each a matrix over its points, and the weight of each row.

    Each cell's rows weigh as much in sum as another's.
    """
    coefficients = threshold_coefficients(parameters, thresholds, ut)
    matrices = {}
    for kind in KINDS:
        points = threshold_points(thresholds, kind)
        matrix = np.zeros((len(thresholds), len(points.value)))
        column = 0
        for row, (entry, values) in enumerate(zip(thresholds, coefficients)):
            for (point, _), value in zip(entry.devices, values):
                if point.instance.geometry.kind == kind:
                    matrix[row, column] = value
                    column += 1
        matrices[kind] = (points, matrix)
    cells = [entry.cell for entry in thresholds]
    counts = {cell: cells.count(cell) for cell in set(cells)}
    return matrices, weight * np.array([np.sqrt(len(cells) / (len(counts) * counts[cell])) for cell in cells])


def threshold_errors(parameters, thresholds, ut):
    """Each threshold's error, model against PSP, in V, linearised at PSP's threshold."""
    matrices, _ = threshold_rows(parameters, thresholds, ut)
    return sum(matrix @ (predicted(parameters[kind], kind, points, "current", ut) - points.value)
               for kind, (points, matrix) in matrices.items())


def threshold_figures(errors):
    """RMS and worst threshold error in mV, and the count of thresholds."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise DacornerError("no threshold to rate the fit on")
    return (float(np.sqrt(np.mean(errors ** 2)) * 1e3), float(np.max(np.abs(errors)) * 1e3), int(errors.size))


def held_thresholds(thresholds):
    """Whether each threshold holds a transistor of the held-out geometry."""
    return np.array([any((point.instance.geometry.w, point.instance.geometry.l, point.instance.geometry.ng)
                         == HELD_OUT[point.instance.geometry.kind] for point, _ in entry.devices)
                     for entry in thresholds], bool)


# ----------------------------------------------------------------------------
# Fit of one corner
# ----------------------------------------------------------------------------

def lone_length_weights(points, corner_name):
    """The factor on each drive point's weight: the corner's lone-length factor where one geometry alone holds the
    point's channel length, else 1."""
    lengths = [length for _, length, _ in set(zip(points.w, points.l, points.ng))]
    factor = LONE_LENGTH_DRIVE.get(corner_name, 1)
    return np.array([factor if lengths.count(length) == 1 else 1 for length in points.l], float)


def tables_of(kind, sweeps, corner, switching):
    """The sweep and switching tables of one type, what each predicts, and the current and capacitance terms."""
    tables = {table: _points(sweeps, kind, table) for table in ("current", *NODES)}
    predicts = {"current": "current", **{table: "capacitance" for table in NODES}}
    fitted = {table: points.subset(~points.held_point & ~points.held_geometry) for table, points in tables.items()}
    drive = fitted["current"].subset(np.abs(fitted["current"].bias.vg) >= 0.99 * corner.vdd)
    currents = [(kind, fitted["current"], "current", 1.0, FIT_FLOOR_A),
                (kind, drive, "current", DRIVE_WEIGHT * lone_length_weights(drive, corner.name), FIT_FLOOR_A)]
    capacitances = [(kind, joined([fitted[table] for table in NODES]), "capacitance", 1.0, 0.0)]
    if switching:
        for table, quantity, weight, floor in (("switching", "current", SWITCHING_WEIGHT, SWITCHING_FLOOR_A),
                                               ("conductance", "conductance", SLOPE_WEIGHT, SLOPE_FLOOR_S),
                                               ("transconductance", "transconductance", SLOPE_WEIGHT, SLOPE_FLOOR_S)):
            tables[table], predicts[table] = switching_points(switching, kind, quantity), quantity
            chosen = tables[table].subset(~tables[table].held_point & ~tables[table].held_geometry)
            currents.append((kind, chosen, quantity, geometry_weights(chosen, weight), floor))
        for table, quantity, node in SWITCHING_NODES:
            tables[table], predicts[table] = switching_points(switching, kind, quantity, node), "capacitance"
            chosen = tables[table].subset(~tables[table].held_point & ~tables[table].held_geometry)
            capacitances.append((kind, chosen, "capacitance", geometry_weights(chosen, NODE_WEIGHT), 0.0))
    return tables, predicts, currents, capacitances


def figures_of(kind, parameters, tables, predicts, ut):
    """RMS and worst error of every table on its fitted points, held-out points and held-out geometry."""
    figures = {}
    rated = [(table, table, FLOOR_A if table == "current" else 0.0) for table in ("current", *NODES)] + \
            [("strong", "current", STRONG_A)]
    if "switching" in tables:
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
    return figures


def fit_corner(sweeps, corner, switching=(), thresholds=()):
    """Both device types at one corner: current, then with thresholds both types' current at once, then every
    capacitance parameter.

    switching holds the switching points of the corner, which the current
    fits take beside the sweeps, and thresholds the cells' switching
    thresholds; without them it takes the sweeps alone. Gives one Fit per
    type and the threshold figures, RMS and worst error in mV with their
    count, on the fitted thresholds and on those of the held-out geometry.
    """
    # The sweeps come back from the pool in any order; sorted, the sums and so the fit do not depend on it.
    ut = thermal_voltage(corner.temp)
    sweeps = sorted(sweeps, key=lambda sweep: (sweep.geometry.kind, sweep.geometry.l, sweep.geometry.ng,
                                               sweep.geometry.w))
    kinds = [kind for kind in KINDS if any(sweep.geometry.kind == kind for sweep in sweeps)]
    built = {kind: tables_of(kind, sweeps, corner, switching) for kind in kinds}
    parameters = {kind: _solve({kind: CURRENT}, {}, built[kind][2], ut)[kind] for kind in kinds}

    # both types at the thresholds
    figures = {}
    if thresholds:
        held = held_thresholds(thresholds)
        fitted = [entry for entry, out in zip(thresholds, held) if not out]
        rows = threshold_rows(parameters, fitted, ut)
        parameters = _solve({kind: CURRENT for kind in kinds}, parameters,
                            [term for kind in kinds for term in built[kind][2]], ut, rows)
        for label, chosen in (("fitted", fitted), ("held-out geometry", [entry for entry, out
                                                                         in zip(thresholds, held) if out])):
            figures[label] = threshold_figures(threshold_errors(parameters, chosen, ut)) if chosen else None

    fits = []
    for kind in kinds:
        tables, predicts, _, capacitances = built[kind]
        chosen = _solve({kind: CAPACITANCE}, {kind: parameters[kind]}, capacitances, ut)[kind]
        geometries = sorted({(sweep.geometry.w, sweep.geometry.l, sweep.geometry.ng) for sweep in sweeps
                             if sweep.geometry.kind == kind})
        fits.append(Fit(kind, corner.name, corner.temp, chosen, geometries, HELD_OUT[kind],
                        figures_of(kind, chosen, tables, predicts, ut)))
    return fits, figures

