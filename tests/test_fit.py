# ----------------------------------------------------------------------------
# tests/test_fit.py
# Transistor model fit, fit files and playback checks
# ----------------------------------------------------------------------------

import re
import subprocess

import numpy as np
import pytest

from dacorner import ROOT, DacornerError
from dacorner.fit import model
from dacorner.fit.files import read_fits, refuse_outside, spice_models, write_fits
from dacorner.fit.fit import HELD_OUT, Fit, error_figures, fit_kind, relative_errors
from dacorner.fit.playback import OSDI, Comparison, compare, off_grid, worst
from dacorner.fit.sweeps import (BODIES, CV_DRAINS, CV_GATES, DRAINS, GATES, REVERSES, STEPS, Sweep, read_cv,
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

# Known parameters, off every start
KNOWN = {"vto":    0.35,    "gamma":  0.45,    "phi":    0.9,     "kp":     2.5e-4,  "theta":  0.3,
         "ucrit":  2e7,     "clm":    0.05,    "sigma":  0.08,    "roll":   0.1,     "vdibl":  0.7,
         "spread": 1.3,     "dl":     1e-8,    "dw":     2e-8,    "cox":    8e-3,    "cgo":    4e-10,
         "cj":     2e-3,    "cjsw":   1.5e-10, "pb":     0.9,     "mj":     0.45,    "mjsw":   0.35,
         "cgf":    2e-16,   "cdf":    1e-16,   "sharp":  3.0}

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
    capacitance = lambda vg, vd, vs, node: model.capacitance(KNOWN, NMOS, width, length, fingers, *size,
                                                             model.Terminals(vg, vd, vs, 0.0), UT, node)

    # transfer, then output curves
    flat = lambda share: np.full_like(RAMP, share * VDD)
    biases = [(RAMP, flat(drain), flat(body)) for body in BODIES for drain in DRAINS]
    biases += [(flat(gate), RAMP, flat(0.0)) for gate in GATES]
    rows = np.vstack([np.column_stack([np.full_like(RAMP, curve), np.arange(STEPS + 1), *bias])
                      for curve, bias in enumerate(biases)])
    bias = model.Terminals(rows[:, 2], rows[:, 3], 0.0, rows[:, 4])
    drain = model.current(KNOWN, NMOS, width, length, fingers, bias, UT)

    # gate, then junction tables
    gate = np.array([(curve, index, vg * VDD, vd * VDD) for curve, vd in enumerate(CV_DRAINS)
                     for index, vg in enumerate(CV_GATES)])
    gate = np.column_stack([gate, capacitance(gate[:, 2], gate[:, 3], 0.0, "g")])
    junction = [(side, index, share * VDD, capacitance(0.0, (1 - side) * share * VDD, side * share * VDD, "ds"[side]))
                for side in (0, 1) for index, share in enumerate(REVERSES)]
    return Sweep(device.geometry, device, np.column_stack([rows, drain]), gate, np.array(junction))


# ----------------------------------------------------------------------------
# Fit of synthetic sweeps
# ----------------------------------------------------------------------------

def test_fit_recovers_known_currents():
    found = fit_kind(NMOS, [synthetic_sweep(*geometry) for geometry in GEOMETRIES], REFERENCE)
    recovered = found.parameters

    # reproduced currents
    for label in ("fitted", "held-out points", "held-out geometry"):
        assert found.figures[("current", label)][0] < 0.5

    for name in ("vto", "kp", "roll", "dl", "dw"):
        assert recovered[name] == pytest.approx(KNOWN[name], rel=0.02)


def test_fit_does_not_depend_on_sweep_order():
    sweeps = [synthetic_sweep(*geometry) for geometry in GEOMETRIES]
    forward = fit_kind(NMOS, sweeps, REFERENCE).parameters
    backward = fit_kind(NMOS, sweeps[::-1], REFERENCE).parameters

    assert forward == backward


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
    return lines + [f"output 0 {gate * VDD:g} {drain:g} {1e-6 * (index + 1):g}"
                    for gate in GATES for index, drain in enumerate(RAMP)]


def cv_lines():
    lines = [f"gate {drain * VDD:g} {gate * VDD:g} 1e-15" for drain in CV_DRAINS for gate in CV_GATES]
    return lines + [f"{side} 0 {share * VDD:g} 2e-16" for side in ("drain", "source") for share in REVERSES]


def test_well_formed_sweep_output_reads():
    gate, junction = read_cv("\n".join(cv_lines()), "case")
    assert read_iv("\n".join(iv_lines()), "case").shape == ((len(BODIES) * len(DRAINS) + len(GATES))
                                                             * (STEPS + 1), 6)
    assert (gate.shape, junction.shape) == ((len(CV_DRAINS) * len(CV_GATES), 5), (2 * len(REVERSES), 4))


def test_missing_transfer_curve_stops():
    # first curve dropped
    lines = iv_lines()[STEPS + 1:]
    with pytest.raises(DacornerError, match="expected 375 and 150"):
        read_iv("\n".join(lines), "case")


@pytest.mark.parametrize("word, message", [("abc", "unreadable result line"), ("nan", "a current is not a number")])
def test_current_not_a_number_stops(word, message):
    lines = iv_lines()
    lines[7] = lines[7].rsplit(" ", 1)[0] + f" {word}"
    with pytest.raises(DacornerError, match=message):
        read_iv("\n".join(lines), "case")


def test_missing_source_line_stops():
    with pytest.raises(DacornerError, match="6 source points, expected 26, 7 and 7"):
        read_cv("\n".join(cv_lines()[:-1]), "case")


@pytest.mark.parametrize("line", [0, -1])
def test_non_positive_capacitance_stops(line):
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
        assert found[fit.kind].parameters == pytest.approx(fit.parameters, rel=1e-8)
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


@pytest.mark.parametrize("point", [(0.0966, 0.027), (0.42, 0.0234)])
def test_playback_point_on_the_grid_stops(tmp_path, point):
    (tmp_path / f"dacorner_{REFERENCE.name}.lib").write_text(GRID)
    with pytest.raises(DacornerError, match="is an index of the grid"):
        off_grid("sg13g2_inv_1", REFERENCE.name, [point], tmp_path)


def test_playback_points_off_the_grid_pass(tmp_path):
    (tmp_path / f"dacorner_{REFERENCE.name}.lib").write_text(GRID)
    off_grid("sg13g2_inv_1", REFERENCE.name, libraries=tmp_path)


# ----------------------------------------------------------------------------
# Second simulation with OpenVAF and ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if OSDI.is_file():
        return OSDI
    path = tmp_path_factory.mktemp("osdi") / "ekv_fit.osdi"
    subprocess.run(["openvaf", str(ROOT / "models" / "ekv_fit.va"), "-o", str(path)], check=True)
    return path


def point_deck(kind, device, library, bias):
    size = f"ad={device.ad:g} as={device.as_:g} pd={device.pd:g} ps={device.ps:g}"
    return "\n".join([
        f"* one point of {kind}", f".lib {library} mos_tt", ".temp 25",
        f"vd d 0 {bias.vd:g}", f"vg g 0 {bias.vg:g} ac 1", "vs s 0 0", f"vb b 0 {bias.vb:g}",
        f"xm d g s b {kind} w={device.geometry.w:g} l={device.geometry.l:g} ng=1 {size} m=1",
        ".control", "op", "let current = -i(vd)", 'echo "current $&current"',
        "ac lin 1 1e6 1e6", "let gate = imag(-i(vg)) / (2 * pi * 1e6)", 'echo "gate $&gate"', ".endc", ".end", ""])


@pytest.mark.parametrize("kind, width", [(NMOS, 0.74e-6), (PMOS, 1.12e-6)])
def test_one_point_against_ngspice(tmp_path, osdi, kind, width):
    fits = read_fits(ROOT / "models" / "fitted" / f"{REFERENCE.name}.toml")
    device, sign = instance(kind, width, 0.13e-6, 1), model.SIGN[kind]
    bias = model.Terminals(0.6 * sign, 0.9 * sign, 0.0, -0.3 * sign)
    library = tmp_path / "fitted.lib"
    library.write_text(spice_models(fits, "tt"))
    text = run(point_deck(kind, device, library, bias), tmp_path / "run", "point", osdi=(osdi,))

    # same bias in Python
    parameters, size = fits[kind].parameters, (device.ad, device.as_, device.pd, device.ps)
    current = model.current(parameters, kind, width, 0.13e-6, 1, bias, UT)
    capacitance = model.capacitance(parameters, kind, width, 0.13e-6, 1, *size, bias, UT, "g")
    assert records(text, "current", 1)[0][0] == pytest.approx(float(current), rel=1e-4)
    assert records(text, "gate", 1)[0][0] == pytest.approx(float(capacitance), rel=1e-3)


# ----------------------------------------------------------------------------
# Playback against PSP
# ----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: nor4_2 A to Y with B, C, D low, input fall at 0.031 ns and "
                                       "0.0043 pF, fast_1p65V_m40C: fitted 54.6 ps against 58.1 ps, 1.21 times "
                                       "5 % or 2 ps")
def test_nor4_rising_delay_within_the_bound(tmp_path, osdi, header):
    fast = corner("fast_1p65V_m40C")
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    psp = tmp_path / "header.spice"
    psp.write_text(f"* fast_1p65V_m40C\n.lib {models} mos_ff\n.temp -40\n")
    netlist = stdcell_file("spice", "sg13g2_stdcell.spice")
    cell = load_cell("sg13g2_nor4_2", header.path)
    found = compare(cell, fast, header.thresholds, psp, netlist, tmp_path / "run", points=((0.031, 0.0043),),
                    osdi=osdi)

    assert worst(found, "delay").excess <= 1
