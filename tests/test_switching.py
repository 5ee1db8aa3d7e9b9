# ----------------------------------------------------------------------------
# tests/test_switching.py
# Switching points of the cells and their weight in the fit
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dacorner import DacornerError
from dacorner.fit import model
from dacorner.fit.files import FITTED, read_fits, spice_models
from dacorner.fit.fit import (HELD_OUT, SWITCHING_WEIGHT, geometry_weights, held_thresholds, predicted,
                              switching_points, threshold_coefficients, threshold_errors, threshold_figures,
                              threshold_rows)
from dacorner.fit.switching import (LEVELS, Point, Threshold, bias, biases, copies, distinct, read_bias,
                                    read_switching, read_threshold, switching, threshold, timing)
from dacorner.fit.sweeps import sweep
from dacorner.kit import stdcell_file
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import corner
from dacorner.kit.devices import Geometry, Instance, instances
from dacorner.kit.liberty import read_header
from dacorner.spice import model_values, records, run

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def device(kind, width, length=0.13e-6):
    return Instance("xm", ("d", "g", "s", "b"), Geometry(kind, width, length, 1), 2.5e-13, 2.5e-13, 2.2e-6, 2.2e-6, 1)


# ----------------------------------------------------------------------------
# Copies and their node voltages
# ----------------------------------------------------------------------------

def test_every_side_state_is_a_copy(header):
    found = copies(load_cell("sg13g2_o21ai_1", header.path))

    assert [copy.pin for copy in found] == ["A1", "A2", "B1", "B1", "B1"]
    assert [dict(copy.state) for copy in found if copy.pin == "B1"] == [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0},
                                                                       {"A1": 1, "A2": 1}]


def switching_lines(count, nodes):
    return [f"switching {copy} {level} {node} {0.1 * copy + 0.01 * level + 0.001 * node:g}"
            for copy in range(count) for level in range(len(LEVELS)) for node in range(nodes)]


def test_switching_output_reads():
    found = read_switching("\n".join(switching_lines(2, 3)), 2, 3, "case")

    assert found.shape == (2, len(LEVELS), 3)
    assert found[1, 4, 2] == pytest.approx(0.1 + 0.04 + 0.002)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1],                              "no voltage of node 2 of copy 1 at level 0.1"),
    (lambda lines: lines + ["switching 2 0 0 0.5"],         "stray or repeated result 2 0 0"),
    (lambda lines: lines + [lines[0]],                      "stray or repeated result 0 0 0"),
    (lambda lines: lines[:5] + ["switching 0 5 x 0.5"],     "unreadable result line"),
])
def test_bad_switching_output_stops(edit, message):
    with pytest.raises(DacornerError, match=message):
        read_switching("\n".join(edit(switching_lines(2, 3))), 2, 3, "case")


def test_nand2_biases_by_hand(header):
    # input A, B held high; nodes input, output, net1
    cell = load_cell("sg13g2_nand2_1", header.path)
    group = [copy for copy in copies(cell) if copy.pin == "A"]
    voltages = np.zeros((1, len(LEVELS), 3))
    voltages[0, 4] = (0.61, 0.6, 0.05)
    found = {point.instance.name: point for point in biases(cell, group, voltages, 1.2) if point.level == 4}

    assert (found["XN0"].vd, found["XN0"].vg, found["XN0"].vs, found["XN0"].vb) == (0.6, 0.61, 0.05, 0.0)
    assert (found["XN1"].vd, found["XN1"].vg, found["XN1"].vs, found["XN1"].vb) == (0.05, 1.2, 0.0, 0.0)
    assert (found["XP0"].vd, found["XP0"].vg, found["XP0"].vs, found["XP0"].vb) == (0.6, 0.61, 1.2, 1.2)
    assert (found["XP1"].vd, found["XP1"].vg, found["XP1"].vs, found["XP1"].vb) == (0.6, 1.2, 1.2, 1.2)


def threshold_lines(count, nodes):
    return [f"threshold {copy} {node} {0.1 * copy + 0.001 * node:g}" for copy in range(count) for node in range(nodes)]


def test_threshold_output_reads():
    found = read_threshold("\n".join(threshold_lines(2, 3)), 2, 3, "case")

    assert found.shape == (2, 3)
    assert found[1, 2] == pytest.approx(0.1 + 0.002)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1],                       "no voltage of node 2 of copy 1 at its threshold"),
    (lambda lines: lines + ["threshold 2 0 0.5"],    "stray or repeated threshold 2 0"),
    (lambda lines: lines + [lines[0]],               "stray or repeated threshold 0 0"),
    (lambda lines: lines[:2] + ["threshold 0 2 x"],  "unreadable result line"),
])
def test_bad_threshold_output_stops(edit, message):
    with pytest.raises(DacornerError, match=message):
        read_threshold("\n".join(edit(threshold_lines(2, 3))), 2, 3, "case")


# ----------------------------------------------------------------------------
# Bias points
# ----------------------------------------------------------------------------

def bias_lines(count):
    lines = []
    for index in range(count):
        lines += [f"bias {index} 3 {1e-5 * (index + 1):g} {2e-6 * (index + 1):g}",
                  f"gate {index} 2 {4e-5 * (index + 1):g}", f"drain {index} {1e-15 * (index + 1):g}",
                  f"source {index} {3e-15 * (index + 1):g}"]
    return lines


def test_bias_output_reads():
    found = read_bias("\n".join(bias_lines(3)), 3, "case")

    assert np.array(found) == pytest.approx(np.array([[(index + 1) * value for value in (1e-5, 2e-6, 4e-5, 1e-15, 3e-15)]
                                                      for index in range(3)]), rel=1e-9, abs=0)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[4:],                          "no bias line of point 0"),
    (lambda lines: lines[:-3] + lines[-2:],            "no gate line of point 2"),
    (lambda lines: lines[:-1],                         "no source line of point 2"),
    (lambda lines: lines + ["bias 3 3 1e-5 1e-6"],     "stray or repeated bias point 3"),
    (lambda lines: lines + [lines[4]],                 "stray or repeated bias point 1"),
    (lambda lines: lines + [lines[5]],                 "stray or repeated gate point 1"),
    (lambda lines: lines + [lines[6]],                 "stray or repeated drain point 1"),
    (lambda lines: lines[:8] + ["bias 2 3 nan 1e-6"],  "a value of bias point 2 is not a number"),
    (lambda lines: lines[:9] + ["gate 2 2 inf"],       "a value of gate point 2 is not a number"),
    (lambda lines: lines[:10] + ["drain 2 nan"],       "a value of drain point 2 is not a number"),
    (lambda lines: lines[:8] + ["bias 2 2 1e-5 1e-6"], "the bias sweep of point 2 has 2 steps, not 3"),
    (lambda lines: lines[:9] + ["gate 2 3 1e-5"],      "the gate sweep of point 2 has 3 steps, not 2"),
    (lambda lines: lines[:8] + ["bias 2 3 1e-5"],      "holds 3 numbers, expected 4"),
    (lambda lines: lines[:11] + ["source 2 1 1e-15"],  "holds 3 numbers, expected 2"),
])
def test_bad_bias_output_stops(edit, message):
    with pytest.raises(DacornerError, match=message):
        read_bias("\n".join(edit(bias_lines(3))), 3, "case")


def test_distinct_keeps_one_point_per_size_and_bias():
    first, second = device(NMOS, 0.74e-6), device(NMOS, 0.64e-6)
    points = [Point(first, 0.6, 0.6, 0.0, 0.0, 0), Point(first, 0.60004, 0.6, 0.0, 0.0, 1),
              Point(first, 0.6002, 0.6, 0.0, 0.0, 2), Point(second, 0.6, 0.6, 0.0, 0.0, 3)]

    assert [point.level for point in distinct(points)] == [0, 2, 3]


# ----------------------------------------------------------------------------
# Weights and held-out points in the fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [(3, 1), (1, 3)])
def test_every_geometry_weighs_as_much_in_sum(counts):
    sizes = [device(NMOS, 0.74e-6), device(NMOS, 0.55e-6)]
    points = [Point(size, 0.6, 0.6, 0.0, 0.0, 0, 1e-4) for size, count in zip(sizes, counts) for _ in range(count)]
    chosen = switching_points(points, NMOS)
    weights = geometry_weights(chosen, SWITCHING_WEIGHT)

    # four points of two geometries: each geometry's squares sum to twice the weight squared
    for width in (0.74e-6, 0.55e-6):
        assert np.sum(weights[chosen.w == width] ** 2) == pytest.approx(2 * SWITCHING_WEIGHT ** 2)
    assert weights[chosen.w == 0.74e-6][0] == pytest.approx(SWITCHING_WEIGHT * np.sqrt(4 / (2 * counts[0])))


@pytest.mark.parametrize("kind, sign", [(NMOS, 1.0), (PMOS, -1.0)])
def test_model_slopes_against_a_finer_difference(kind, sign):
    fits = read_fits(FITTED / "typ_1p20V_25C.toml")
    ut = model.thermal_voltage(25)
    size = device(kind, 0.74e-6)
    chosen = switching_points([Point(size, 0.7 * sign, 0.9 * sign, 0.0, 0.0, 0, 0.0, 0.0, 0.0)], kind)
    parameters = fits[kind].parameters
    drained = lambda vg, vd: float(model.current(parameters, kind, 0.74e-6, 0.13e-6, 1,
                                                 model.Terminals(vg, vd, 0.0, 0.0), ut))
    step, vg, vd = 1e-5, 0.7 * sign, 0.9 * sign
    conductance = (drained(vg, vd + step) - drained(vg, vd - step)) / (2 * step)
    transconductance = (drained(vg + step, vd) - drained(vg - step, vd)) / (2 * step)
    found = {quantity: float(predicted(parameters, kind, chosen, quantity, ut)[0])
             for quantity in ("conductance", "transconductance")}

    assert found["transconductance"] > 5 * found["conductance"] > 0
    assert found["conductance"] == pytest.approx(conductance, rel=1e-4)
    assert found["transconductance"] == pytest.approx(transconductance, rel=1e-4)


def test_every_second_level_and_the_held_out_geometry_are_held_out():
    held = device(NMOS, HELD_OUT[NMOS][0], HELD_OUT[NMOS][1])
    fitted = device(NMOS, 0.74e-6)
    points = [Point(size, 0.6, 0.6, 0.0, 0.0, level, 1e-4) for size in (fitted, held) for level in range(4)]
    points.append(Point(device(PMOS, 1.12e-6), -0.6, -0.6, 0.0, 0.0, 0, -1e-4))
    chosen = switching_points(points, NMOS)

    assert chosen.held_point.tolist() == [False, True, False, True] * 2
    assert chosen.held_geometry.tolist() == [False] * 4 + [True] * 4
    with pytest.raises(DacornerError, match="no switching point of sg13_lv_pmos"):
        switching_points(points[:-1], PMOS)


# ----------------------------------------------------------------------------
# Thresholds in the fit
# ----------------------------------------------------------------------------

def inverter(header, nmos, pmos, vin=0.6, vout=0.6):
    """inv_8 at one bias, its two transistors with the given PSP currents into the drain."""
    cell = load_cell("sg13g2_inv_8", header.path)
    nets = {"XN0": ("out0", "input", "VSS", "VSS"), "XP0": ("out0", "input", "VDD", "VDD")}
    found = []
    for item in instances(cell.name):
        rail = 0.0 if item.geometry.kind == NMOS else 1.2
        found.append((Point(item, vin, vout, rail, rail, None, nmos if item.geometry.kind == NMOS else pmos),
                      nets[item.name]))
    return Threshold(cell.name, copies(cell)[0], "out0", tuple(found))


def test_inverter_threshold_coefficients_by_hand(header):
    # both currents into the output, so each moves the threshold by minus one over the summed transconductance
    fits = read_fits(FITTED / "typ_1p20V_25C.toml")
    parameters = {kind: fit.parameters for kind, fit in fits.items()}
    ut = model.thermal_voltage(25)
    entry = inverter(header, 0.0, 0.0)
    gains = [float(predicted(parameters[point.instance.geometry.kind], point.instance.geometry.kind,
                             switching_points([point], point.instance.geometry.kind), "transconductance", ut)[0])
             for point, _ in entry.devices]

    assert min(gains) > 0
    assert threshold_coefficients(parameters, [entry], ut)[0] == pytest.approx([-1 / sum(gains)] * 2, rel=1e-6)


@pytest.mark.parametrize("nmos, pmos, sign", [(1.01, 1.0, -1), (1.0, 1.01, 1), (0.99, 1.0, 1), (1.0, 0.99, -1)])
def test_stronger_pull_down_lowers_the_threshold(header, nmos, pmos, sign):
    # PSP currents scaled against the model's own, which balance at the bias
    fits = read_fits(FITTED / "typ_1p20V_25C.toml")
    parameters = {kind: fit.parameters for kind, fit in fits.items()}
    ut = model.thermal_voltage(25)
    entry = inverter(header, 0.0, 0.0)
    own = [float(predicted(parameters[point.instance.geometry.kind], point.instance.geometry.kind,
                           switching_points([point], point.instance.geometry.kind), "current", ut)[0])
           for point, _ in entry.devices]
    scaled = inverter(header, own[0] / nmos, own[1] / pmos)

    assert np.sign(threshold_errors(parameters, [scaled], ut)[0]) == sign


def test_threshold_without_a_driven_output_stops(header):
    entry = inverter(header, 1e-5, -1e-5)
    cut = Threshold(entry.cell, entry.copy, "out0", tuple((point, ("x.net",) + nets[1:]) for point, nets in
                                                         entry.devices))
    fits = read_fits(FITTED / "typ_1p20V_25C.toml")
    with pytest.raises(DacornerError, match="no transistor drives out0 at the threshold of A"):
        threshold_coefficients({kind: fit.parameters for kind, fit in fits.items()}, [cut],
                               model.thermal_voltage(25))


@pytest.mark.parametrize("cells", [("a", "a", "a", "b"), ("b", "a", "a", "a")])
def test_every_cell_thresholds_weigh_as_much_in_sum(header, cells):
    fits = read_fits(FITTED / "typ_1p20V_25C.toml")
    entries = [Threshold(cell, entry.copy, entry.output, entry.devices)
               for cell, entry in zip(cells, [inverter(header, 1e-5, -1e-5)] * len(cells))]
    _, weights = threshold_rows({kind: fit.parameters for kind, fit in fits.items()}, entries,
                                model.thermal_voltage(25), 1.0)
    lonely = weights[[cell == "b" for cell in cells]]

    assert np.sum(weights ** 2) == pytest.approx(len(cells))
    assert lonely[0] == pytest.approx(np.sqrt(2))


def test_threshold_figures_in_millivolts_and_held_geometry(header):
    entry = inverter(header, 1e-5, -1e-5)
    held = Threshold(entry.cell, entry.copy, entry.output, tuple(
        (Point(device(NMOS, *HELD_OUT[NMOS][:2]), 0.6, 0.6, 0.0, 0.0, None, 1e-5), nets)
        if point.instance.geometry.kind == NMOS else (point, nets) for point, nets in entry.devices))

    assert threshold_figures([1e-3, -2e-3]) == pytest.approx((np.sqrt(2.5), 2.0, 2))
    assert held_thresholds([entry, held]).tolist() == [False, True]
    with pytest.raises(DacornerError, match="no threshold"):
        threshold_figures([])


# ----------------------------------------------------------------------------
# Second simulations with ngspice
# ----------------------------------------------------------------------------

def test_threshold_error_against_the_model_threshold(tmp_path, reference, header):
    # inv_8 with PSP against the fitted model with its nMOS 2 % stronger, solved in the Python model
    cell = load_cell("sg13g2_inv_8", header.path)
    entry = threshold((cell, reference, copies(cell), 0, tmp_path))[0]
    measured = {point.instance.name: bias((point.instance, reference, [point], tmp_path, point.instance.name))[0]
                for point, _ in entry.devices}
    entry = Threshold(entry.cell, entry.copy, entry.output,
                      tuple((measured[point.instance.name], nets) for point, nets in entry.devices))
    fits = read_fits(FITTED / f"{reference.name}.toml")
    parameters = {kind: dict(fit.parameters) for kind, fit in fits.items()}
    parameters[NMOS]["kp"] *= 1.02
    ut = model.thermal_voltage(reference.temp)
    sizes = {point.instance.geometry.kind: point.instance.geometry for point, _ in entry.devices}
    rails = {NMOS: 0.0, PMOS: reference.vdd}
    drive = lambda kind, vin, vout: float(model.current(parameters[kind], kind, sizes[kind].w, sizes[kind].l,
                                                        sizes[kind].ng, model.Terminals(vin, vout, rails[kind],
                                                                                        rails[kind]), ut))
    output = lambda vin: brentq(lambda vout: drive(NMOS, vin, vout) + drive(PMOS, vin, vout), 0, reference.vdd,
                                xtol=1e-12)
    solved = brentq(lambda vin: output(vin) - reference.vdd / 2, 0.3, reference.vdd - 0.3, xtol=1e-10)
    psp = entry.devices[0][0].vg

    assert abs(solved - psp) > 1e-3
    assert threshold_errors(parameters, [entry], ut)[0] == pytest.approx(solved - psp, rel=0.1)


def test_inverter_output_at_each_level(tmp_path, reference, header):
    # rising input, so the output falls through the levels as the input rises
    cell = load_cell("sg13g2_inv_8", header.path)
    ramp, load = timing(cell.name, reference, {reference.name: header}, header.thresholds)
    points = switching((cell, reference, copies(cell), 0, True, ramp, load, tmp_path))
    inputs = {point.level: point.vg for point in points if point.instance.name == "XN0"}
    outputs = {point.level: point.vd for point in points if point.instance.name == "XN0"}

    assert [outputs[level] for level in range(len(LEVELS))] == pytest.approx([share * 1.2 for share in LEVELS],
                                                                              abs=1e-3)
    assert np.all(np.diff([inputs[level] for level in range(len(LEVELS))]) > 0)


def test_bias_current_against_the_transfer_sweep(tmp_path, reference):
    # the nMOS of nand2_1 on the transfer curve at half the supply and a quarter of it as body bias
    chosen = [item for item in instances("sg13g2_nand2_1") if item.name == "XN1"][0]
    swept = sweep((chosen, reference, tmp_path / "sweep"))
    vg, vd, vb, current = swept.current[7 * 25 + 14, 2:]
    found = bias((chosen, reference, [Point(chosen, vg, vd, 0.0, vb, 0)], tmp_path, "bias"))

    assert (vg, vd, vb) == pytest.approx((0.7, 0.6, -0.3))
    assert found[0].current == pytest.approx(current, rel=1e-4)


def test_bias_capacitances_against_the_node_sweeps(tmp_path, reference):
    # the nMOS of nand2_1 off, its drain on the node sweep's middle level and its source on the last reverse bias
    chosen = [item for item in instances("sg13g2_nand2_1") if item.name == "XN1"][0]
    swept = sweep((chosen, reference, tmp_path / "sweep"))
    drained = swept.node[(swept.node[:, 2] == 0.0)][6]
    sourced = swept.source[-1]
    found = bias((chosen, reference, [Point(chosen, 0.0, drained[3], 0.0, 0.0, 0),
                                      Point(chosen, 0.0, 0.0, sourced[4], 0.0, 0)], tmp_path, "bias"))

    assert drained[3] > 0 and sourced[4] > 0
    assert found[0].drain_capacitance == pytest.approx(drained[-1], rel=1e-3)
    assert found[1].source_capacitance == pytest.approx(sourced[-1], rel=1e-3)


def slope_deck(device, corner, point, terminal):
    """PSP's small-signal drain current per volt on one terminal, from an AC run at 1 MHz."""
    values, geometry = model_values(corner), device.geometry
    sources = [f"v{name} {name} 0 {getattr(point, f'v{name}'):g}" + (" ac 1" if name == terminal else "")
               for name in "dgsb"]
    return "\n".join([
        f"* small-signal slope on {terminal}", f".lib {values['models']} mos_{values['process']}",
        f".temp {values['temp']}", *sources,
        f"xm d g s b {geometry.kind} w={geometry.w:g} l={geometry.l:g} ng={geometry.ng} ad={device.ad:g} "
        f"as={device.as_:g} pd={device.pd:g} ps={device.ps:g} m=1",
        ".control", "ac lin 1 1e6 1e6", "let slope = real(-i(vd))", 'echo "slope $&slope"', ".endc", ".end", ""])


@pytest.mark.parametrize("name, point", [
    ("XN1", (0.7, 0.6, 0.0, -0.3)),
    ("XP0", (0.5, 0.4, 1.2, 1.2)),
])
def test_bias_slopes_against_a_small_signal_run(tmp_path, reference, name, point):
    # nMOS and pMOS of nand2_1 in saturation, so a swapped drain and gate differ by ten times
    chosen = [item for item in instances("sg13g2_nand2_1") if item.name == name][0]
    found = bias((chosen, reference, [Point(chosen, *point, 0)], tmp_path, "bias"))[0]
    small = {terminal: records(run(slope_deck(chosen, reference, found, terminal), tmp_path / terminal, "slope"),
                               "slope", 1)[0][0] for terminal in "dg"}

    assert small["g"] > 5 * small["d"] > 0
    assert found.conductance == pytest.approx(small["d"], rel=0.01)
    assert found.transconductance == pytest.approx(small["g"], rel=0.01)


# Deep below threshold the charge of the Verilog-A model once rounded to zero
# and made the device's current not a number, which stopped ngspice.
def test_device_far_below_threshold_simulates(tmp_path, osdi):
    cold = corner("slow_1p08V_m55C")
    fits = read_fits(FITTED / f"{cold.name}.toml")
    fits[PMOS].parameters["spread"] = 1.0
    library = tmp_path / "fitted.lib"
    library.write_text(spice_models(fits, cold.process))
    size = device(PMOS, 1e-6)
    deck = "\n".join([
        "* one pMOS far below threshold", f".lib {library} mos_{cold.process}", ".temp -55",
        "vd d 0 0", "vg g 0 2.2", "vs s 0 1.08", "vb b 0 1.08",
        "xm d g s b sg13_lv_pmos w=1e-6 l=1.3e-7 ng=1 ad=2.5e-13 as=2.5e-13 pd=2.2e-6 ps=2.2e-6 m=1",
        ".control", "op", "let drain = -i(vd)", 'echo "drain $&drain"', ".endc", ".end", ""])
    found = records(run(deck, tmp_path / "run", "tail", osdi=(osdi,)), "drain", 1)[0][0]
    expected = model.current(fits[PMOS].parameters, PMOS, size.geometry.w, size.geometry.l, 1,
                             model.Terminals(2.2, 0.0, 1.08, 1.08), model.thermal_voltage(-55))

    assert np.isfinite(found)
    assert found == pytest.approx(float(expected), rel=1e-3)
