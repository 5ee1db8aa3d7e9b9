# ----------------------------------------------------------------------------
# dacorner/fit/switching.py
# Transistor biases where the cells switch
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dacorner import DacornerError
from dacorner.cells.library import grid, setting
from dacorner.kit.cells import _subckt, load_cell
from dacorner.kit.devices import instances
from dacorner.logic import side_states, table_of
from dacorner.spice import model_values, records, render, run

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

# Output levels as shares of VDD. The fit takes every second level and holds
# the others out.
LEVELS       = (0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1)
COPIES       = 8
BIASES       = 200
START_S      = 0.1e-9
SETTLE_S     = 3e-9
STEPS        = 100
RELTOL       = 1e-4
ROUND_V      = 1e-4
STEP_V       = 1e-3
SWEEP_V      = 5e-4
FREQUENCY_HZ = 1e6
NS, PF       = 1e-9, 1e-12


@dataclass(frozen=True)
class Copy:
    """One side state of one input of a cell, as one copy of the cell in a switching deck."""
    pin: str
    output: str
    state: tuple


@dataclass(frozen=True)
class Point:
    """One transistor at one bias where its cell's output crossed a level.

    The PSP drain current is in A, and its slopes against the drain and the
    gate voltage, the conductance and the transconductance, are in S. The
    capacitances of the drain and the source node are in F.
    """
    instance: object
    vg: float
    vd: float
    vs: float
    vb: float
    level: int
    current: float = None
    conductance: float = None
    transconductance: float = None
    drain_capacitance: float = None
    source_capacitance: float = None


@dataclass(frozen=True)
class Threshold:
    """One side state of a cell at its PSP switching threshold.

    devices holds each transistor's bias Point with the deck nets of its
    drain, gate, source and bulk, in the order of the kit netlist.
    """
    cell: str
    copy: Copy
    output: str
    devices: tuple


def copies(cell):
    """Every side state of each input and output of the cell."""
    found = []
    for output in cell.outputs:
        table = table_of(cell.kit_functions[output], cell.inputs)
        for pin in cell.inputs:
            found += [Copy(pin, output, tuple(state.items())) for state, _ in side_states(table, cell.inputs, pin)]
    return found


def inner_nets(cell_name, spice=None):
    """Nets of the kit subcircuit that are not its ports, in order of appearance."""
    ports = _subckt(cell_name, spice)[0]
    nets = [net for device in instances(cell_name, spice) for net in device.nodes]
    return [net for net in dict.fromkeys(nets) if net not in ports]


def net_of(copy, index, port):
    """The deck net that a port of one copy of the cell connects to."""
    levels = dict(copy.state)
    if port in ("VDD", "VSS"):
        return port
    if port == copy.pin:
        return "input"
    if port in levels:
        return "VDD" if levels[port] else "VSS"
    if port == copy.output:
        return f"out{index}"
    return f"open{index}_{port}"


# ----------------------------------------------------------------------------
# Switching decks
# ----------------------------------------------------------------------------

def timing(cell_name, corner, headers, thresholds):
    """Slew and load of the switching decks: the last slew and the first load of the cell's starting grid."""
    slews, loads = grid(cell_name, corner, headers)
    share = (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"]) / 100 \
        / thresholds["slew_derate_from_library"]
    return slews[-1] * NS / share, loads[0] * PF


def switching_deck(cell, corner, group, first, rising, ramp, load):
    """A deck with one copy of the cell per side state of group, all under one input ramp.

    Each copy's output is measured at the first crossing of each level, and
    every inner net, the input and the output are read there.
    """
    nets = inner_nets(cell.name)
    low, high = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
    lines, measures = [], []
    for index, copy in enumerate(group):
        ports = [net_of(copy, index, port) for port in cell.ports]
        lines += [f"x{index} {' '.join(ports)} {cell.name}", f"c{index} out{index} 0 {load:.6g}"]
        read = ["input", f"out{index}"] + [f"x{index}.{net}" for net in nets]
        for level, share in enumerate(LEVELS):
            measures.append(f"meas tran at_{index}_{level} when v(out{index})={share * corner.vdd:.6g} cross=1")
            for node, name in enumerate(read):
                measures += [f"meas tran node_{index}_{level}_{node} find v({name}) at=at_{index}_{level}",
                             f'echo "switching {index} {level} {node} $&node_{index}_{level}_{node}"']
    values = model_values(corner)
    return render("switching.sp", cell=cell.name, edge="rise" if rising else "fall", corner=corner.name,
                  first=first, last=first + len(group) - 1, models=values["models"], process=values["process"],
                  cells=values["cells"], temp=values["temp"], vdd=values["vdd"], reltol=f"{RELTOL:g}",
                  start=f"{START_S:.6g}", stop=f"{START_S + ramp:.6g}", **{"from": f"{low:g}", "to": f"{high:g}"},
                  copies="\n".join(lines), step=f"{ramp / STEPS:.6g}", end=f"{START_S + ramp + SETTLE_S:.6g}",
                  measures="\n".join(measures))


def read_switching(text, count, nodes, where):
    """Node voltages of each copy at each level, as an array (copy, level, node); a gap or a stray line stops."""
    found = np.full((count, len(LEVELS), nodes), np.nan)
    for copy, level, node, volts in records(text, "switching", 4):
        indexes = (int(copy), int(level), int(node))
        if not (0 <= indexes[0] < count and 0 <= indexes[1] < len(LEVELS) and 0 <= indexes[2] < nodes) \
                or not np.isnan(found[indexes]):
            raise DacornerError(f"{where}: stray or repeated result {copy:g} {level:g} {node:g}")
        found[indexes] = volts
    if np.isnan(found).any():
        copy, level, node = np.argwhere(np.isnan(found))[0]
        raise DacornerError(f"{where}: no voltage of node {node} of copy {copy} at level {LEVELS[level]}")
    return found


def placed_nets(cell, copy, index):
    """The deck net of each terminal of each transistor of one copy, drain, gate, source and bulk."""
    nets = inner_nets(cell.name)
    place = lambda net: f"x.{net}" if net in nets else net_of(copy, index, net)
    return [(device, tuple(place(net) for net in device.nodes)) for device in instances(cell.name)]


def copy_points(cell, copy, index, voltages, rail, level):
    """Each transistor of one copy at the node voltages of input, output and inner nets, with its deck nets."""
    read = dict(zip(["input", f"out{index}", *(f"x.{net}" for net in inner_nets(cell.name))], voltages))
    read.update({"VDD": rail, "VSS": 0.0})
    found = []
    for device, nets in placed_nets(cell, copy, index):
        if any(net not in read for net in nets):
            raise DacornerError(f"{cell.name}: a transistor terminal of {device.name} is on an open port")
        vd, vg, vs, vb = (float(read[net]) for net in nets)
        found.append((Point(device, vg, vd, vs, vb, level), nets))
    return found


def biases(cell, group, voltages, rail):
    """Each transistor of each copy at each level, as a Point without its current."""
    return [point for index, copy in enumerate(group) for level in range(len(LEVELS))
            for point, _ in copy_points(cell, copy, index, voltages[index, level], rail, level)]


def switching(job):
    """One switching deck, as the Points of its copies."""
    cell, corner, group, first, rising, ramp, load, folder = job
    name = f"{cell.name}_{'rise' if rising else 'fall'}_{first}"
    nodes = 2 + len(inner_nets(cell.name))
    where = f"switching deck {Path(folder) / name / 'switching'}.sp"
    voltages = run(switching_deck(cell, corner, group, first, rising, ramp, load), Path(folder) / name, "switching",
                   read=lambda text: read_switching(text, len(group), nodes, where))
    return biases(cell, group, voltages, corner.vdd)


# ----------------------------------------------------------------------------
# Threshold decks
# ----------------------------------------------------------------------------

def threshold_deck(cell, corner, group, first):
    """A deck with one copy of the cell per side state of group on one swept input.

    Each copy's threshold is the input where its output crosses half the
    supply, and every node is read at an operating point there.
    """
    nets = inner_nets(cell.name)
    lines, measures, points = [], [], []
    for index, copy in enumerate(group):
        lines.append(f"x{index} {' '.join(net_of(copy, index, port) for port in cell.ports)} {cell.name}")
        measures += [f"meas dc threshold_{index} when v(out{index})={corner.vdd / 2:.6g} cross=1",
                     f"set threshold_{index} = $&threshold_{index}"]
        points += [f"alter vin dc = $threshold_{index}", "op"]
        read = ["input", f"out{index}"] + [f"x{index}.{net}" for net in nets]
        points += [f'echo "threshold {index} {node} $&v({name})"' for node, name in enumerate(read)]
    values = model_values(corner)
    return render("threshold.sp", cell=cell.name, corner=corner.name, first=first, last=first + len(group) - 1,
                  models=values["models"], process=values["process"], cells=values["cells"], temp=values["temp"],
                  vdd=values["vdd"], step=f"{SWEEP_V:g}", copies="\n".join(lines), measures="\n".join(measures),
                  points="\n".join(points))


def read_threshold(text, count, nodes, where):
    """Node voltages of each copy at its threshold, as an array (copy, node); a gap or a stray line stops."""
    found = np.full((count, nodes), np.nan)
    for copy, node, volts in records(text, "threshold", 3):
        indexes = (int(copy), int(node))
        if not (0 <= indexes[0] < count and 0 <= indexes[1] < nodes) or not np.isnan(found[indexes]):
            raise DacornerError(f"{where}: stray or repeated threshold {copy:g} {node:g}")
        found[indexes] = volts
    if np.isnan(found).any():
        copy, node = np.argwhere(np.isnan(found))[0]
        raise DacornerError(f"{where}: no voltage of node {node} of copy {copy} at its threshold")
    return found


def threshold(job):
    """One threshold deck, as a Threshold of each of its copies."""
    cell, corner, group, first, folder = job
    name = f"{cell.name}_{first}"
    nodes = 2 + len(inner_nets(cell.name))
    where = f"threshold deck {Path(folder) / name / 'threshold'}.sp"
    voltages = run(threshold_deck(cell, corner, group, first), Path(folder) / name, "threshold",
                   read=lambda text: read_threshold(text, len(group), nodes, where))
    return [Threshold(cell.name, copy, f"out{index}",
                      tuple(copy_points(cell, copy, index, voltages[index], corner.vdd, None)))
            for index, copy in enumerate(group)]


# ----------------------------------------------------------------------------
# Bias decks
# ----------------------------------------------------------------------------

def bias_key(point):
    """A point's device size and its bias to the tenth of a millivolt."""
    device = point.instance
    return (device.geometry, device.ad, device.as_, device.pd, device.ps,
            *(round(value / ROUND_V) for value in (point.vg, point.vd, point.vs, point.vb)))


def distinct(points):
    """One Point per device size and bias, to the tenth of a millivolt, in first-seen order."""
    found = {}
    for point in points:
        found.setdefault(bias_key(point), point)
    return list(found.values())


def bias_deck(device, corner, points):
    geometry, values = device.geometry, model_values(corner)
    lines = []
    for index, point in enumerate(points):
        terminals = [f"alter v{terminal} dc = {getattr(point, f'v{terminal}'):.6g}" for terminal in "dgsb"]

        # Slopes are differences taken inside ngspice, since echo gives six
        # digits. Each sweep stops half a step past its last point, since one
        # that stops on it loses that point to rounding now and then.
        lines += terminals
        lines += [f"dc vd {point.vd - STEP_V:.6g} {point.vd + 1.5 * STEP_V:.6g} {STEP_V:g}", "let drain = -i(vd)",
                  "let count = length(drain)", "let current = drain[1]",
                  f"let conductance = (drain[2] - drain[0]) / {2 * STEP_V:g}",
                  f'echo "bias {index} $&count $&current $&conductance"', "destroy all"]
        lines += terminals
        lines += [f"dc vg {point.vg - STEP_V:.6g} {point.vg + 2 * STEP_V:.6g} {2 * STEP_V:g}", "let drain = -i(vd)",
                  "let count = length(drain)", f"let transconductance = (drain[1] - drain[0]) / {2 * STEP_V:g}",
                  f'echo "gate {index} $&count $&transconductance"', "destroy all"]
        lines += terminals
        for terminal, tag in (("d", "drain"), ("s", "source")):
            lines += [f"alter v{terminal} ac = 1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                      f"let capacitance = imag(-i(v{terminal})) / (2 * pi * {FREQUENCY_HZ:g})",
                      f'echo "{tag} {index} $&capacitance"', "destroy all", f"alter v{terminal} ac = 0"]
    return render("bias.sp", kind=geometry.kind, geometry=geometry.label, corner=corner.name,
                  models=values["models"], process=values["process"], temp=values["temp"], w=f"{geometry.w:.6g}",
                  l=f"{geometry.l:.6g}", ng=geometry.ng, ad=f"{device.ad:.6g}", **{"as": f"{device.as_:.6g}"},
                  pd=f"{device.pd:.6g}", ps=f"{device.ps:.6g}", biases="\n".join(lines))


def read_bias(text, count, where):
    """Current, conductance, transconductance and drain and source capacitance of each bias point in order.

    A gap, a stray line, a sweep of the wrong length or a value that is not
    a number stops.
    """
    found = {"bias": {}, "gate": {}, "drain": {}, "source": {}}
    for tag, width, steps in (("bias", 4, 3), ("gate", 3, 2), ("drain", 2, None), ("source", 2, None)):
        for row in records(text, tag, width):
            index, values = row[0], row[2:] if steps else row[1:]
            if index != int(index) or not 0 <= index < count or int(index) in found[tag]:
                raise DacornerError(f"{where}: stray or repeated {tag} point {index:g}")
            if steps and row[1] != steps:
                raise DacornerError(f"{where}: the {tag} sweep of point {index:g} has {row[1]:g} steps, not {steps}")
            if not np.all(np.isfinite(values)):
                raise DacornerError(f"{where}: a value of {tag} point {index:g} is not a number")
            found[tag][int(index)] = tuple(float(value) for value in values)
        if len(found[tag]) != count:
            missing = min(set(range(count)) - set(found[tag]))
            raise DacornerError(f"{where}: no {tag} line of point {missing}")
    return [sum((found[tag][index] for tag in found), ()) for index in range(count)]


def bias(job):
    """PSP drain currents and their slopes at the biases of one device size, as Points."""
    device, corner, points, folder, name = job
    where = f"bias deck {Path(folder) / name / 'bias'}.sp"
    measured = run(bias_deck(device, corner, points), Path(folder) / name, "bias",
                   read=lambda text: read_bias(text, len(points), where))
    return [Point(point.instance, point.vg, point.vd, point.vs, point.vb, point.level, *values)
            for point, values in zip(points, measured)]


# ----------------------------------------------------------------------------
# Every cell at every corner
# ----------------------------------------------------------------------------

def switching_all(cells, corners, folder, pool):
    """Submit every switching and threshold deck and then every bias deck.

    Gives {corner name: ([Point], [Threshold])} once pool.run() ends, each
    Point with its PSP values.
    """
    found = {}
    for corner in corners:
        _, headers, header, kit_lib = setting(corner.name)
        jobs, groups = [], []
        for cell_name in cells:
            cell = load_cell(cell_name, kit_lib)
            ramp, load = timing(cell_name, corner, headers, header.thresholds)
            every = copies(cell)
            for first in range(0, len(every), COPIES):
                groups.append((cell, corner, every[first:first + COPIES], first,
                               Path(folder) / corner.name / "threshold"))
                for rising in (True, False):
                    jobs.append((cell, corner, every[first:first + COPIES], first, rising, ramp, load,
                                 Path(folder) / corner.name / "switching"))

        def then(results, corner=corner, groups=groups):
            pool.gather(threshold, groups, lambda found_thresholds: measure(results, found_thresholds, corner, folder,
                                                                            pool, found),
                        0, lambda job: len(job[2]), ("threshold", corner.name))

        pool.gather(switching, jobs, then, 0, lambda job: len(job[2]), ("switching", corner.name))
    return found


def bias_jobs(points, corner, folder, name):
    """One bias deck for every BIASES points of one device size."""
    sizes = {}
    for point in points:
        device = point.instance
        sizes.setdefault((device.geometry, device.ad, device.as_, device.pd, device.ps), []).append(point)
    blocks = [chosen[first:first + BIASES] for chosen in sizes.values() for first in range(0, len(chosen), BIASES)]
    return [(chosen[0].instance, corner, chosen, Path(folder) / corner.name / "bias", f"{name}{number}")
            for number, chosen in enumerate(blocks)]


def measure(results, thresholds, corner, folder, pool, found):
    """Submit the bias decks of the distinct biases of a corner's switching points and then of its thresholds.

    A threshold's transistor at a bias already among the switching points
    takes that point's values, so the switching points' decks stay as they
    were.
    """
    points = distinct([point for result in results for point in result])
    known = {bias_key(point) for point in points}
    extra = [point for point in distinct([point for group in thresholds for entry in group
                                          for point, _ in entry.devices]) if bias_key(point) not in known]
    switching_jobs = bias_jobs(points, corner, folder, "bias")
    jobs = switching_jobs + bias_jobs(extra, corner, folder, "threshold")

    def done(measured):
        table = {bias_key(point): point for result in measured for point in result}
        chosen = [Threshold(entry.cell, entry.copy, entry.output,
                            tuple((table[bias_key(point)], nets) for point, nets in entry.devices))
                  for group in thresholds for entry in group]
        found[corner.name] = ([point for result in measured[:len(switching_jobs)] for point in result], chosen)

    pool.gather(bias, jobs, done, 1, lambda job: len(job[2]), ("bias", corner.name))
