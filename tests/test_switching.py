# ----------------------------------------------------------------------------
# tests/test_switching.py
# Switching points of the cells and their weight in the fit
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.fit import model
from dacorner.fit.files import FITTED, read_fits, spice_models
from dacorner.fit.fit import HELD_OUT, SWITCHING_WEIGHT, geometry_weights, switching_points
from dacorner.fit.switching import (LEVELS, Point, bias, biases, copies, distinct, read_bias, read_switching,
                                    switching, timing)
from dacorner.fit.sweeps import sweep
from dacorner.kit import stdcell_file
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import corner
from dacorner.kit.devices import Geometry, Instance, instances
from dacorner.kit.liberty import read_header
from dacorner.spice import records, run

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


# ----------------------------------------------------------------------------
# Bias points
# ----------------------------------------------------------------------------

def bias_lines(count):
    return [f"bias {index} {1e-5 * (index + 1):g}" for index in range(count)]


def test_bias_output_reads():
    assert read_bias("\n".join(bias_lines(3)), 3, "case") == pytest.approx([1e-5, 2e-5, 3e-5])


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:],                     "no current of bias point 0"),
    (lambda lines: lines + ["bias 3 1e-5"],       "stray or repeated bias point 3"),
    (lambda lines: lines + [lines[1]],            "stray or repeated bias point 1"),
    (lambda lines: lines[:2] + ["bias 2 nan"],    "the current of bias point 2 is not a number"),
    (lambda lines: lines[:2] + ["bias 2 1e-5 0"], "holds 3 numbers, expected 2"),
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
    weights = geometry_weights(chosen)

    # four points of two geometries: each geometry's squares sum to twice the weight squared
    for width in (0.74e-6, 0.55e-6):
        assert np.sum(weights[chosen.w == width] ** 2) == pytest.approx(2 * SWITCHING_WEIGHT ** 2)
    assert weights[chosen.w == 0.74e-6][0] == pytest.approx(SWITCHING_WEIGHT * np.sqrt(4 / (2 * counts[0])))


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
# Second simulations with ngspice
# ----------------------------------------------------------------------------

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
