# ----------------------------------------------------------------------------
# tests/test_fit.py
# Transistor model fit, fit files and playback checks
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.fit import model, playback
from dacorner.fit.files import FITTED, read_fits, refuse_outside, spice_models, write_fits
from dacorner.fit.fit import HELD_OUT, Fit, Points, error_figures, fit_corner, lone_length_weights, relative_errors
from dacorner.fit.playback import Comparison, compare, points, worst
from dacorner.fit.sweeps import (BODIES, CV_ENDS, CV_LEVELS, DRAINS, GATES, REVERSES, STEPS, Sweep, read_cv,
                                 read_iv)
from dacorner.kit import kit_root, stdcell_file
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import Corner, corner
from dacorner.kit.devices import Geometry, Instance
from dacorner.spice import records, run

NMOS      = "sg13_lv_nmos"
PMOS      = "sg13_lv_pmos"
REFERENCE = Corner("typ_1p20V_25C", "tt", 1.2, 25.0, True)
VDD       = REFERENCE.vdd
RAMP      = np.linspace(0.0, VDD, STEPS + 1)
UT        = model.thermal_voltage(REFERENCE.temp)

# Known parameters, off every start. Parameters added to the model later
# take their nMOS start, so that this set never lacks one.
KNOWN = {**{name: entry[0] for name, entry in model.PARAMETERS.items()},
         "vto":    0.35,    "gamma":  0.45,    "phi":    0.9,     "kp":     2.5e-4,  "theta":  0.3,
         "ucrit":  2e7,     "clm":    0.05,    "sigma":  0.08,    "roll":   0.1,     "vdibl":  0.7,
         "spread": 1.3,     "dl":     1e-8,    "dw":     2e-8,    "cox":    8e-3,    "cgo":    4e-10,
         "cgl":    2e-10,   "vov":    0.3,     "wov":    0.15,    "cj":     2e-3,    "cjsw":   1.5e-10,
         "pb":     0.9,     "mj":     0.45,    "mjsw":   0.35,    "cgf":    2e-16,   "cdf":    1e-16,
         "sharp":  3.0}

# Two lengths, held-out geometry included
GEOMETRIES = [(0.55e-6, 0.13e-6, 1), HELD_OUT[NMOS], (0.74e-6, 0.13e-6, 1), (0.74e-6, 0.15e-6, 1)]


def instance(kind, width, length, fingers):
    # junction sizes with width
    return Instance("xm", ("d", "g", "s", "b"), Geometry(kind, width, length, fingers), width * 0.34e-6,
                    width * 0.34e-6, 2 * (width + 0.34e-6), 2 * (width + 0.34e-6), 1)


def synthetic_sweep(width, length, fingers):
    """One nMOS sweep made by the model itself, in the row layout of read_iv and read_cv."""
    device = instance(NMOS, width, length, fingers)
    size = (device.ad, device.as_, device.pd, device.ps)

    # transfer, then output curves
    flat = lambda share: np.full_like(RAMP, share * VDD)
    biases = [(RAMP, flat(drain), flat(body)) for body in BODIES for drain in DRAINS]
    biases += [(flat(gate), RAMP, flat(body)) for body in BODIES for gate in GATES]
    rows = np.vstack([np.column_stack([np.full_like(RAMP, curve), np.arange(STEPS + 1), *bias])
                      for curve, bias in enumerate(biases)])
    bias = model.Terminals(rows[:, 2], rows[:, 3], 0.0, rows[:, 4])
    drain = model.current(KNOWN, NMOS, width, length, fingers, bias, UT)

    # gate, drain-node and source tables
    def table(biases, node):
        rows = np.array(biases, float)
        bias = model.Terminals(rows[:, 2], rows[:, 3], rows[:, 4], 0.0)
        return np.column_stack([rows, model.capacitance(KNOWN, NMOS, width, length, fingers, *size, bias, UT, node)])

    gate = table([(curve, index, level * VDD, end * VDD, 0.0) for curve, end in enumerate(CV_ENDS)
                  for index, level in enumerate(CV_LEVELS)], "g")
    node = table([(curve, index, end * VDD, level * VDD, 0.0) for curve, end in enumerate(CV_ENDS)
                  for index, level in enumerate(CV_LEVELS)], "d")
    source = table([(0, index, 0.0, 0.0, share * VDD) for index, share in enumerate(REVERSES)], "s")
    return Sweep(device.geometry, device, np.column_stack([rows, drain]), gate, node, source)


# ----------------------------------------------------------------------------
# Fit of synthetic sweeps
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sweeps():
    return [synthetic_sweep(*geometry) for geometry in GEOMETRIES]


@pytest.fixture(scope="module")
def forward(sweeps):
    return fit_corner(sweeps, REFERENCE)[0][0]


def test_fit_recovers_known_currents(forward):
    recovered = forward.parameters

    # reproduced currents
    for label in ("fitted", "held-out points", "held-out geometry"):
        assert forward.figures[("current", label)][0] < 0.5

    for name in ("vto", "kp", "roll", "dl", "dw"):
        assert recovered[name] == pytest.approx(KNOWN[name], rel=0.02)


def test_fit_does_not_depend_on_sweep_order(sweeps, forward):
    backward = fit_corner(sweeps[::-1], REFERENCE)[0][0].parameters
    assert forward.parameters == backward


def drive_points(geometries):
    """Two points of each geometry as (W, L, ng), at one bias."""
    column = lambda index: np.repeat([float(geometry[index]) for geometry in geometries], 2)
    count = 2 * len(geometries)
    return Points(column(0), column(1), column(2), *(np.zeros(count) for _ in range(4)),
                  model.Terminals(*(np.zeros(count) for _ in range(4))), np.zeros(count), np.zeros(count, bool),
                  np.zeros(count, bool))


def test_lone_length_weighs_more_at_its_corner_only():
    points = drive_points([(0.74e-6, 0.13e-6, 1), (1.48e-6, 0.13e-6, 2), (0.74e-6, 0.15e-6, 1)])
    assert list(lone_length_weights(points, "slow_1p08V_m55C")) == [1, 1, 1, 1, 2, 2]
    assert list(lone_length_weights(points, REFERENCE.name)) == [1] * 6


def test_length_of_two_geometries_keeps_its_weight():
    points = drive_points([(0.74e-6, 0.15e-6, 1), (1.48e-6, 0.15e-6, 2), (0.74e-6, 0.13e-6, 1)])
    assert list(lone_length_weights(points, "slow_1p08V_m55C")) == [1, 1, 1, 1, 2, 2]


# ----------------------------------------------------------------------------
# Drain-node capacitance by hand
# ----------------------------------------------------------------------------

# No overlap growth, so the overlap is constant. The drain junction is three
# times the source's, so that a drain and source swapped in the model shows.
HAND      = {**KNOWN, "cgl": 0.0}
HAND_SIZE = (0.6e-12, 0.2e-12, 2.6e-6, 1.4e-6)    # AD, AS in m2; PD, PS in m


def drain_node(vg, vd):
    bias = model.Terminals(vg, vd, 0.0, 0.0)
    return float(model.capacitance(HAND, NMOS, 1e-6, 0.13e-6, 1, *HAND_SIZE, bias, UT, "d"))


def test_drain_node_capacitance_by_hand():
    # gate off, drain at 0.3 V: 1 + V/pb = 4/3
    #   overlap    cgo * weff + cgf / 2      4e-10 * 0.98e-6 + 1e-16        4.920e-16
    #   area       cj * AD * (4/3)^-mj       2e-3 * 0.6e-12 * 0.87857      10.543e-16
    #   perimeter  cjsw * PD * (4/3)^-mjsw   1.5e-10 * 2.6e-6 * 0.90421     3.526e-16
    #   fringe     cdf                                                      1.000e-16
    #   total                                                              19.989e-16 F
    p, volts, (ad, _, pd, _) = HAND, 0.3, HAND_SIZE
    weff = 1e-6 - 1 * p["dw"]
    hand = (p["cgo"] * weff + p["cgf"] / 2 + p["cj"] * ad * (1 + volts / p["pb"]) ** -p["mj"]
            + p["cjsw"] * pd * (1 + volts / p["pb"]) ** -p["mjsw"] + p["cdf"])

    assert hand == pytest.approx(19.989e-16, rel=1e-4, abs=0)
    assert drain_node(0.0, volts) == pytest.approx(hand, rel=0.01, abs=0)


def test_drain_node_holds_the_channel_share_with_the_gate_on():
    # The overlap is constant, so without the channel's share the drain node
    # would hold as much with the gate at VDD as with the gate off.
    off, on = drain_node(0.0, 0.3), drain_node(VDD, 0.3)
    assert on - off > 0.01 * off


def test_inversion_charge_by_hand():
    # 2 q + ln q = 0 at q = 0.4263028; 2 q + ln q = 10 at q = 4.2737537
    found = model.inversion_charge(np.array([0.0, 10.0]))
    assert found == pytest.approx([0.4263028, 4.2737537], rel=1e-6, abs=0)


def test_inversion_charge_meets_its_relation_everywhere():
    drive = np.linspace(-600, 300, 90001)
    charge = model.inversion_charge(drive)

    assert np.max(np.abs(2 * charge + np.log(charge) - drive)) < 1e-12
    assert np.all(np.diff(charge) > 0)
    assert model.inversion_charge(-900.0) == model.inversion_charge(-600.0)


# ----------------------------------------------------------------------------
# Error figures
# ----------------------------------------------------------------------------

def test_error_figures_by_hand():
    measured = np.array([1e-4,    2e-4,     -5e-4,    1e-8,  1e-9])
    fitted   = np.array([1.01e-4, 1.96e-4,  -4.9e-4,  5e-8,  9e-9])

    # +1 %, -2 %, +2 %: RMS sqrt((1 + 4 + 4) / 3) = sqrt(3) = 1.732 %, worst 2 %
    # floor points left out
    rms, largest, count = error_figures(relative_errors(fitted, measured, 1e-8))
    assert (rms, largest, count) == (pytest.approx(np.sqrt(3)), pytest.approx(2.0), 3)


@pytest.mark.parametrize("errors", [[0.01, -0.03], [-0.03, 0.01]])
def test_worst_error_in_both_orders(errors):
    # RMS sqrt((1 + 9) / 2) = sqrt(5) = 2.236 %
    assert error_figures(errors) == (pytest.approx(np.sqrt(5)), pytest.approx(3.0), 2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_comparison_in_both_orders(order):
    small = Comparison("A to Y input rise", "delay", 0.42, 0.027, 0.1020, 0.100)
    large = Comparison("A to Y input fall", "delay", 0.42, 0.027, 0.1040, 0.100)
    assert worst([small, large][::order], "delay") is large


@pytest.mark.parametrize("reference, fitted, excess", [
    (0.100, 0.1051, 1.02),
    (0.010, 0.0121, 1.05),
    (0.100, 0.1049, 0.98),
    (0.010, 0.0119, 0.95),
])
def test_excess_against_percent_and_picoseconds(reference, fitted, excess):
    comparison = Comparison("A to Y input rise", "delay", 0.42, 0.027, fitted, reference)
    assert comparison.excess == pytest.approx(excess)


# ----------------------------------------------------------------------------
# Sweep output
# ----------------------------------------------------------------------------

def iv_lines():
    lines = [f"transfer {body * VDD:g} {drain * VDD:g} {gate:g} {1e-6 * (index + 1):g}"
             for body in BODIES for drain in DRAINS for index, gate in enumerate(RAMP)]
    return lines + [f"output {body * VDD:g} {gate * VDD:g} {drain:g} {1e-6 * (index + 1):g}"
                    for body in BODIES for gate in GATES for index, drain in enumerate(RAMP)]


def cv_lines():
    lines = [f"gate {drain * VDD:g} {gate * VDD:g} 1e-15" for drain in CV_ENDS for gate in CV_LEVELS]
    lines += [f"node {gate * VDD:g} {drain * VDD:g} 5e-16" for gate in CV_ENDS for drain in CV_LEVELS]
    return lines + [f"source 0 {share * VDD:g} 2e-16" for share in REVERSES]


def test_well_formed_sweep_output_reads():
    current = read_iv("\n".join(iv_lines()), "case")
    gate, node, source = read_cv("\n".join(cv_lines()), "case")
    curves = len(BODIES) * (len(DRAINS) + len(GATES))
    assert current.shape == (curves * (STEPS + 1), 6)
    assert (gate.shape, node.shape, source.shape) == ((len(CV_ENDS) * len(CV_LEVELS), 6),) * 2 + ((len(REVERSES), 6),)

    # second row of the last transfer curve and of the first output curve at the last body bias
    transfer, output, body = len(BODIES) * len(DRAINS) - 1, curves - len(GATES), BODIES[-1] * VDD
    assert current[transfer * (STEPS + 1) + 1] == pytest.approx([transfer, 1, RAMP[1], VDD, body, 2e-6], rel=1e-5)
    assert current[output * (STEPS + 1) + 1] == pytest.approx([output, 1, GATES[0] * VDD, RAMP[1], body, 2e-6],
                                                              rel=1e-5)

    # second row of the gate and node tables at the rail, and of the source table
    step = CV_LEVELS[1] * VDD
    assert gate[len(CV_LEVELS) + 1] == pytest.approx([1, 1, step, VDD, 0.0, 1e-15], rel=1e-5, abs=0)
    assert node[len(CV_LEVELS) + 1] == pytest.approx([1, 1, VDD, step, 0.0, 5e-16], rel=1e-5, abs=0)
    assert source[1] == pytest.approx([0, 1, 0.0, 0.0, REVERSES[1] * VDD, 2e-16], rel=1e-5, abs=0)


@pytest.mark.parametrize("dropped, message", [
    (slice(0, STEPS + 1),       "350 transfer and 450 output points, expected 375 and 450"),
    (slice(-(STEPS + 1), None), "375 transfer and 425 output points, expected 375 and 450"),
])
def test_missing_curve_stops(dropped, message):
    # first transfer or last output curve dropped
    lines = iv_lines()
    del lines[dropped]
    with pytest.raises(DacornerError, match=message):
        read_iv("\n".join(lines), "case")


@pytest.mark.parametrize("word, message", [("abc", "unreadable result line"), ("nan", "a current is not a number")])
def test_current_not_a_number_stops(word, message):
    lines = iv_lines()
    lines[7] = lines[7].rsplit(" ", 1)[0] + f" {word}"
    with pytest.raises(DacornerError, match=message):
        read_iv("\n".join(lines), "case")


@pytest.mark.parametrize("dropped, message", [
    (-1,                             "26 gate, 26 node and 6 source points, expected 26, 26 and 7"),
    (len(CV_ENDS) * len(CV_LEVELS),  "26 gate, 25 node and 7 source points, expected 26, 26 and 7"),
])
def test_missing_capacitance_line_stops(dropped, message):
    # last source or first node line dropped
    lines = cv_lines()
    del lines[dropped]
    with pytest.raises(DacornerError, match=message):
        read_cv("\n".join(lines), "case")


@pytest.mark.parametrize("line", [0, len(CV_ENDS) * len(CV_LEVELS), -1])
def test_non_positive_capacitance_stops(line):
    # first gate, first node and last source line
    lines = cv_lines()
    lines[line] = lines[line].rsplit(" ", 1)[0] + " -1e-16"
    with pytest.raises(DacornerError, match="not a positive number"):
        read_cv("\n".join(lines), "case")


# ----------------------------------------------------------------------------
# Fit files
# ----------------------------------------------------------------------------

def two_fits():
    # more digits than kept
    parameters = {name: least + (greatest - least) / 7 for name, (_, _, least, greatest) in model.PARAMETERS.items()}
    return [Fit(kind, REFERENCE.name, REFERENCE.temp, parameters, [HELD_OUT[kind], (1.12e-6, 0.15e-6, 1)],
                HELD_OUT[kind]) for kind in (NMOS, PMOS)]


def test_fit_file_round_trip(tmp_path):
    written = two_fits()
    found = read_fits(write_fits(tmp_path / "fit.toml", written))
    for fit in written:
        assert found[fit.kind].parameters == pytest.approx(fit.parameters, rel=1e-8, abs=0)
        assert found[fit.kind].geometries == fit.geometries
        assert (found[fit.kind].corner, found[fit.kind].temperature) == (REFERENCE.name, REFERENCE.temp)


def test_geometry_outside_the_fit_refused():
    fits = {fit.kind: fit for fit in two_fits()}
    outside = Geometry(NMOS, 0.5e-6, 0.13e-6, 1)
    refuse_outside(fits, [Geometry(NMOS, *HELD_OUT[NMOS])])
    with pytest.raises(DacornerError, match=re.escape(outside.label)):
        refuse_outside(fits, [outside])
    with pytest.raises(DacornerError, match=f"holds no {PMOS}"):
        refuse_outside({NMOS: fits[NMOS]}, [Geometry(PMOS, *HELD_OUT[PMOS])])


@pytest.mark.parametrize("damage", [
    lambda text: re.sub(r"^vto .*$", 'vto = "high"', text, count=1, flags=re.M),
    lambda text: text.split(f"[{PMOS}]")[0],
])
def test_garbled_fit_file_names_it(tmp_path, damage):
    path = write_fits(tmp_path / "fit.toml", two_fits())
    path.write_text(damage(path.read_text()))
    with pytest.raises(DacornerError, match=f"fit file {re.escape(str(path))} is garbled"):
        read_fits(path)


def test_missing_fit_file_names_it(tmp_path):
    with pytest.raises(DacornerError, match=re.escape(str(tmp_path / "missing.toml"))):
        read_fits(tmp_path / "missing.toml")


# ----------------------------------------------------------------------------
# Playback points
# ----------------------------------------------------------------------------

GRID = """library (dacorner_typ_1p20V_25C) {
  lu_table_template (delay_sg13g2_inv_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
}
"""


def library(folder, text):
    (folder / f"dacorner_{REFERENCE.name}.lib").write_text(text)
    return folder


def test_playback_points_of_a_cell(tmp_path):
    # largest load 0.3 pF: shares 0.09, 0.17, 0.4 and 0.57 of it after the two light loads
    found = points("sg13g2_inv_1", REFERENCE.name, library(tmp_path, GRID))
    assert found == ((0.031, 0.0043), (0.23, 0.0071), (0.42, 0.027), (1.1, 0.051), (0.075, 0.12), (1.7, 0.171))


@pytest.mark.parametrize("index, moved, point", [
    ("0.4851", "0.42",   "(0.42 ns, 0.027 pF)"),
    ("0.0066", "0.0071", "(0.23 ns, 0.0071 pF)"),
    ("0.0234", "0.027",  "(0.42 ns, 0.027 pF)"),
])
def test_playback_point_on_the_grid_stops(tmp_path, index, moved, point):
    # one grid index moved onto a point
    folder = library(tmp_path, GRID.replace(index, moved))
    with pytest.raises(DacornerError, match=re.escape(f"{point} is an index of the grid of sg13g2_inv_1")):
        points("sg13g2_inv_1", REFERENCE.name, folder)


@pytest.mark.parametrize("indexes, edited, point", [
    ("0.0186, 0.0576",         "0.0311, 0.0576",     "(0.031 ns, 0.0043 pF)"),
    ("1.263, 1.8852, 2.5074",  "1.263, 1.5, 1.69",   "(1.7 ns, 0.171 pF)"),
    ("0.001, 0.0024, 0.0038",  "0.0044",             "(0.031 ns, 0.0043 pF)"),
])
def test_playback_point_outside_the_grid_stops(tmp_path, indexes, edited, point):
    # first slew, last slew or first load just past a point
    folder = library(tmp_path, GRID.replace(indexes, edited))
    with pytest.raises(DacornerError, match=re.escape(f"{point} lies outside the grid of sg13g2_inv_1")):
        points("sg13g2_inv_1", REFERENCE.name, folder)


def test_playback_points_without_a_written_grid(tmp_path):
    # inv_2 starts on the kit's loads up to 0.6 pF
    found = points("sg13g2_inv_2", REFERENCE.name, library(tmp_path, GRID))
    assert found == ((0.031, 0.0043), (0.23, 0.0071), (0.42, 0.054), (1.1, 0.102), (0.075, 0.24), (1.7, 0.342))
    with pytest.raises(DacornerError, match=re.escape(str(tmp_path / "missing" / f"dacorner_{REFERENCE.name}.lib"))):
        points("sg13g2_inv_1", REFERENCE.name, tmp_path / "missing")


# ----------------------------------------------------------------------------
# Second simulation with OpenVAF and ngspice
# ----------------------------------------------------------------------------

def point_deck(kind, device, library, bias):
    size = f"ad={device.ad:g} as={device.as_:g} pd={device.pd:g} ps={device.ps:g}"
    return "\n".join([
        f"* one point of {kind}", f".lib {library} mos_tt", ".temp 25",
        f"vd d 0 {bias.vd:g} ac 0", f"vg g 0 {bias.vg:g} ac 1", "vs s 0 0", f"vb b 0 {bias.vb:g}",
        f"xm d g s b {kind} w={device.geometry.w:g} l={device.geometry.l:g} ng=1 {size} m=1",
        ".control", "op", "let current = -i(vd)", 'echo "current $&current"',
        "ac lin 1 1e6 1e6", "let gate = imag(-i(vg)) / (2 * pi * 1e6)", 'echo "gate $&gate"', "destroy all",
        "alter vg ac = 0", "alter vd ac = 1",
        "ac lin 1 1e6 1e6", "let node = imag(-i(vd)) / (2 * pi * 1e6)", 'echo "node $&node"', "destroy all",
        "alter vd dc = 0",
        "ac lin 1 1e6 1e6", "let conductance = real(-i(vd))", 'echo "conductance $&conductance"',
        ".endc", ".end", ""])


@pytest.mark.parametrize("kind, width", [(NMOS, 0.74e-6), (PMOS, 1.12e-6)])
def test_one_point_against_ngspice(tmp_path, osdi, kind, width):
    fits = read_fits(FITTED / f"{REFERENCE.name}.toml")
    device, sign = instance(kind, width, 0.13e-6, 1), model.SIGN[kind]
    bias = model.Terminals(0.6 * sign, 0.9 * sign, 0.0, -0.3 * sign)
    library = tmp_path / "fitted.lib"
    library.write_text(spice_models(fits, "tt"))
    text = run(point_deck(kind, device, library, bias), tmp_path / "run", "point", osdi=(osdi,))

    # same bias in Python
    parameters, size = fits[kind].parameters, (device.ad, device.as_, device.pd, device.ps)
    current = model.current(parameters, kind, width, 0.13e-6, 1, bias, UT)
    gate = model.capacitance(parameters, kind, width, 0.13e-6, 1, *size, bias, UT, "g")
    node = model.capacitance(parameters, kind, width, 0.13e-6, 1, *size, bias, UT, "d")
    assert records(text, "current", 1)[0][0] == pytest.approx(float(current), rel=1e-4)
    assert records(text, "gate", 1)[0][0] == pytest.approx(float(gate), rel=1e-3, abs=0)
    assert records(text, "node", 1)[0][0] == pytest.approx(float(node), rel=1e-3, abs=0)

    # Drain at exactly the source's level, where the Verilog-A model once
    # took both ends of the channel from one terminal and lost the conductance.
    step = 1e-4
    drained = lambda vd: model.current(parameters, kind, width, 0.13e-6, 1,
                                       model.Terminals(bias.vg, vd, 0.0, bias.vb), UT)
    conductance = (drained(step) - drained(-step)) / (2 * step)
    assert records(text, "conductance", 1)[0][0] == pytest.approx(float(conductance), rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Playback against PSP
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("state", ["missing", "garbled"])
def test_bad_fit_file_stops_playback_before_any_simulation(tmp_path, monkeypatch, header, state):
    path = tmp_path / "fitted" / f"{REFERENCE.name}.toml"
    if state == "garbled":
        # a fit file from before the overlap parameters
        write_fits(path, two_fits())
        path.write_text(re.sub(r"^cgl .*\n", "", path.read_text(), flags=re.M))
    monkeypatch.setattr(playback, "settle", lambda *_: pytest.fail("simulated before the fit file was read"))
    cell = load_cell("sg13g2_inv_8", header.path)
    netlist = stdcell_file("spice", "sg13g2_stdcell.spice")

    with pytest.raises(DacornerError, match=f"fit file {re.escape(str(path))} is {state}"):
        compare(cell, REFERENCE, header.thresholds, tmp_path / "header.spice", netlist, tmp_path / "run",
                ((0.031, 0.0043),), fitted=path.parent)
    assert not (tmp_path / "run").exists()


def playback_at(corner_name, cell_name, point, folder, osdi, header):
    """One cell at one point with the kit's PSP models and with the committed fit of the corner."""
    chosen = corner(corner_name)
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    psp = folder / "header.spice"
    psp.write_text(f"* {corner_name}\n.lib {models} mos_{chosen.process}\n.temp {chosen.temp:g}\n")
    netlist = stdcell_file("spice", "sg13g2_stdcell.spice")
    cell = load_cell(cell_name, header.path)
    return compare(cell, chosen, header.thresholds, psp, netlist, folder / "run", points=(point,), osdi=osdi)


def test_nor4_rising_delay_within_the_bound(tmp_path, osdi, header):
    found = playback_at("fast_1p65V_m40C", "sg13g2_nor4_2", (0.031, 0.0043), tmp_path, osdi, header)

    assert worst(found, "delay").excess <= 1


def test_o21ai_stack_slew_within_the_bound(tmp_path, osdi, header):
    found = playback_at("slow_1p08V_m55C", "sg13g2_o21ai_1", (0.075, 0.12), tmp_path, osdi, header)

    assert worst(found, "slew").excess <= 1
