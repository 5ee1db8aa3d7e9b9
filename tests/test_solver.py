# ----------------------------------------------------------------------------
# tests/test_solver.py
# Transient solver on hand-calculated cases
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.cells.library import setting
from dacorner.checks.solver import (CLASSES, NUMERICS_NS, NUMERICS_PCT, Figure, report, unseen_points, worst,
                                    written_arcs)
from dacorner.fit import model
from dacorner.fit.files import FITTED, read_fits
from dacorner.fit.playback import arcs, points
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import arc_bound
from dacorner.kit.liberty import read_cell
from dacorner.logic import expression
from dacorner.modes.written import written_groups
from dacorner.solver.netlist import cell_netlist, elements
from dacorner.solver.transient import (TRUNCATION_ABS_V, TRUNCATION_REL, Source, Transient, Watch, level,
                                       truncation_ratio)

CASES       = Path(__file__).parent / "cases"
CELLS       = CASES / "solver_cells.spice"
CORNER      = "typ_1p20V_25C"
TEMPERATURE = 25.0
VDD         = 1.2
NMOS        = "sg13_lv_nmos"
PMOS        = "sg13_lv_pmos"

# XN0 of one_nmos and loaded_nmos
WIDTH       = 0.74e-6
LENGTH      = 0.13e-6
MULTIPLIER  = 2
GATE_V      = 0.8
DRAIN_V     = 0.6
LOAD_OHM    = 2e3

# Bounds the excess cases below are set against, in percent and ns
BOUNDS      = {"unseen": (5.0, 0.002), "numerics": (1.0, 0.0002)}


@pytest.fixture(scope="module")
def fits():
    return read_fits(FITTED / f"{CORNER}.toml")


# ----------------------------------------------------------------------------
# RC step response
# ----------------------------------------------------------------------------

TAU_S  = 1e3 * 1e-12
RAMP_S = 1e-15


def near_tau(time, tau):
    return abs(time - tau) <= 0.005 * tau


@pytest.fixture(scope="module")
def rc_crossings():
    netlist = cell_netlist("rc_step", CELLS, {}, TEMPERATURE)
    one = np.ones(1)
    step = Source("in", np.zeros(1), one, np.zeros(1), np.full(1, RAMP_S))
    analysis = Transient(netlist, [step], {}, [3 * TAU_S], [10e-12])

    # rising, then falling, through 1 - 1/e
    target = np.full(1, 1 - np.exp(-1))
    result = analysis.run([Watch("out", target, one), Watch("out", target, -one)])
    return result.crossings[0]


def test_rc_step_crosses_at_tau(rc_crossings):
    assert near_tau(rc_crossings[0], TAU_S)


def test_rc_check_fails_on_double_tau_and_falling_edge(rc_crossings):
    rising, falling = rc_crossings
    assert not near_tau(rising, 2 * TAU_S)
    assert np.isnan(falling)
    assert not near_tau(falling, TAU_S)


# ----------------------------------------------------------------------------
# Newton on one transistor
# ----------------------------------------------------------------------------

def drain_current(fits, drain_v):
    bias = model.Terminals(GATE_V, drain_v, 0.0, 0.0)
    return MULTIPLIER * float(model.current(fits[NMOS].parameters, NMOS, WIDTH, LENGTH, 1, bias,
                                            model.thermal_voltage(TEMPERATURE)))


def test_drain_current_of_one_transistor(fits):
    netlist = cell_netlist("one_nmos", CELLS, fits, TEMPERATURE)
    sources = [level("d", DRAIN_V, 1), level("g", GATE_V, 1), level("s", 0.0, 1), level("b", 0.0, 1)]
    voltages = Transient(netlist, sources, {}, [1e-9], [1e-11]).operating_point()
    currents = netlist.evaluate(voltages, np.ones(1, bool))[0]
    assert currents[0, netlist.index["d"]] == pytest.approx(drain_current(fits, DRAIN_V), rel=1e-9, abs=0)


def test_newton_balances_the_drain_against_its_load(fits):
    netlist = cell_netlist("loaded_nmos", CELLS, fits, TEMPERATURE)
    sources = [level("vdd", VDD, 1), level("g", GATE_V, 1), level("s", 0.0, 1), level("b", 0.0, 1)]
    voltages = Transient(netlist, sources, {}, [1e-9], [1e-11]).operating_point()
    drain_v = voltages[0, netlist.index["d"]]

    # supply current through the load
    currents = netlist.evaluate(voltages, np.ones(1, bool))[0]
    supply = currents[0, netlist.index["vdd"]]
    assert supply == pytest.approx((VDD - drain_v) / LOAD_OHM, rel=1e-12, abs=0)
    assert supply == pytest.approx(drain_current(fits, drain_v), rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Devices outside the fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, kinds, message", [
    ("other_kind",  (NMOS, PMOS), "instance 'XN0 .* sg13_hv_nmos "),
    ("other_width", (NMOS, PMOS), re.escape(f"{NMOS} w=0.5u l=0.13u ng=1: the fit of {CORNER} does not hold")),
    ("inverter",    (NMOS,),      re.escape(f"{PMOS} w=1.12u l=0.13u ng=1: the fit of {CORNER} holds no {PMOS}")),
])
def test_device_outside_the_fit_refused(fits, cell, kinds, message):
    held = {kind: fits[kind] for kind in kinds}
    with pytest.raises(DacornerError, match=message):
        cell_netlist(cell, CELLS, held, TEMPERATURE)


def test_transistor_without_any_fit_refused():
    with pytest.raises(DacornerError, match=f"no fit is given for {NMOS}"):
        cell_netlist("inverter", CELLS, {}, TEMPERATURE)


def test_resistor_in_kilohms_reads(tmp_path):
    path = tmp_path / "kilo.spice"
    path.write_text(".subckt kilo in out\nR1 in out 1k\n.ends\n")
    _, resistors, _ = elements("kilo", path)
    assert resistors[0].value == 1e3


# ----------------------------------------------------------------------------
# Fit files as the bench reads them
# ----------------------------------------------------------------------------

def test_missing_fit_file_names_it(tmp_path):
    path = tmp_path / f"{CORNER}.toml"
    with pytest.raises(DacornerError, match=re.escape(f"fit file {path} is missing")):
        read_fits(path)


@pytest.mark.parametrize("damage", [
    lambda text: text.split(f"[{PMOS}]")[0],
    lambda text: text.replace("temperature = ", "temperature = = ", 1),
])
def test_garbled_fit_file_names_it(tmp_path, damage):
    path = Path(shutil.copy(FITTED / f"{CORNER}.toml", tmp_path))
    path.write_text(damage(path.read_text()))
    with pytest.raises(DacornerError, match=re.escape(f"fit file {path} is garbled")):
        read_fits(path)


# ----------------------------------------------------------------------------
# Worst figure and printed excess
# ----------------------------------------------------------------------------

def figure(table, solver, reference, bound=BOUNDS["unseen"]):
    return Figure("A to Y input rise", table, 0.37, 0.0057, solver, reference, *bound)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_in_both_orders(order):
    small = figure("cell_rise", 0.1020, 0.100)
    large = figure("cell_rise", 0.1040, 0.100)
    assert worst([small, large][::order], "cell_rise") is large


def test_worst_without_the_table_stops():
    with pytest.raises(DacornerError, match="no cell_fall was compared"):
        worst([figure("cell_rise", 0.1020, 0.100)], "cell_fall")


def printed_excess(figures):
    """The bench's excess lines read back, by comparison and table."""
    found = re.findall(rf"^(\w+?)_({'|'.join(CLASSES)})_excess = (\S+)$", report(figures), re.M)
    return {(name, table): float(value) for name, table, value in found}


def test_bounds_of_the_bench():
    assert arc_bound() == BOUNDS["unseen"]
    assert (NUMERICS_PCT, NUMERICS_NS) == BOUNDS["numerics"]


@pytest.mark.parametrize("name, reference, solver, misses", [
    # 5 % or 2 ps
    ("unseen",   1.0,   1.0501,  True),
    ("unseen",   0.020, 0.02201, True),
    ("unseen",   1.0,   1.0499,  False),
    ("unseen",   0.020, 0.02199, False),

    # 1 % or 0.2 ps
    ("numerics", 1.0,   1.0101,  True),
    ("numerics", 0.010, 0.01021, True),
    ("numerics", 1.0,   1.0099,  False),
    ("numerics", 0.010, 0.01019, False),
])
def test_printed_excess_against_the_bound(name, reference, solver, misses):
    figures = {name: [figure(table, solver, reference, BOUNDS[name]) for table in CLASSES]}
    printed = printed_excess(figures)
    assert sorted(printed) == sorted((name, table) for table in CLASSES)
    assert all((value > 1) == misses for value in printed.values())


# ----------------------------------------------------------------------------
# Inverter operating point
# ----------------------------------------------------------------------------

def test_inverter_operating_point(fits):
    netlist = cell_netlist("inverter", CELLS, fits, TEMPERATURE)
    inputs = np.array([0.0, VDD])
    sources = [Source("A", inputs, inputs, np.zeros(2), np.zeros(2)), level("VDD", VDD, 2), level("VSS", 0.0, 2)]
    voltages = Transient(netlist, sources, {}, [1e-9] * 2, [1e-11] * 2).operating_point()
    assert voltages[:, netlist.index["Y"]] == pytest.approx([VDD, 0.0], rel=0, abs=1e-3)


# ----------------------------------------------------------------------------
# Arcs and points of the bench
# ----------------------------------------------------------------------------

LIBRARY = Path(__file__).parents[1] / "lib" / f"dacorner_{CORNER}.lib"


def test_written_arcs_one_state_per_conditional_group():
    cell = load_cell("sg13g2_mux4_1", setting(CORNER)[3])
    groups = written_groups(read_cell(LIBRARY, cell.name))
    conditional = {group["pin"] for group in groups if group["when"]}
    kept = [group for group in groups if group["when"] or group["pin"] not in conditional]
    chosen = written_arcs(cell, LIBRARY)
    assert len(chosen) == len(kept) < len(groups)
    for group, (pin, output, state, sense) in zip(kept, chosen):
        assert (pin, output, sense) == (group["pin"], group["output"], group["sense"])
        assert not group["when"] or expression(group["when"])(state)


def test_arcs_of_a_cell_missing_from_its_library_are_those_of_playback():
    cell = load_cell("sg13g2_o21ai_1", setting(CORNER)[3])
    chosen = written_arcs(cell, CASES / "grid" / f"dacorner_{CORNER}.lib")

    assert chosen == arcs(cell)
    assert [(pin, sense) for pin, _, _, sense in chosen] == [("A1", "negative_unate"), ("A2", "negative_unate"),
                                                             ("B1", "negative_unate")]


def test_unseen_points_off_every_grid_and_off_playback():
    for cell in ("sg13g2_mux4_1", "sg13g2_inv_8", "sg13g2_nor4_2"):
        unseen = unseen_points(cell, CORNER)
        assert len(unseen) >= 6
        assert not set(unseen) & set(points(cell, CORNER))


# ----------------------------------------------------------------------------
# Largest truncation error and largest move
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_truncation_takes_the_worst_node(order):
    times = np.array([[0.0, 1e-12, 2e-12]])
    cubic = lambda time: 1e33 * time ** 3
    values = np.array([[[cubic(time), 0.5] for time in times[0]]])[..., ::order]
    trial = np.array([[cubic(3e-12), 0.5]])[..., ::order]

    # third divided difference of t^3 is 1, so the error is h^3 / 2 times 1e33
    expected = (1e-12) ** 3 / 2 * 1e33 / (TRUNCATION_ABS_V + TRUNCATION_REL * cubic(3e-12))
    ratio = truncation_ratio(times, values, np.array([3e-12]), trial)
    assert ratio == pytest.approx([expected], rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_newton_update_limited_by_the_largest_move(fits, order):
    netlist = cell_netlist("chain", CELLS, fits, TEMPERATURE)
    analysis = Transient(netlist, [level("A", 0.0, 1), level("VDD", VDD, 1), level("VSS", 0.0, 1)], {}, [1e-9],
                         [1e-11])
    assert len(analysis.free) == 2

    # moves of 0.4 V and 0.1 V, both halved to keep the larger at 0.2 V
    moves = np.array([0.4, 0.1])[::order]
    voltages = np.zeros((1, len(netlist.nodes)))
    updated, converged, largest = analysis._update(-moves[None], np.eye(2)[None], voltages)
    assert largest[0] == pytest.approx(0.4)
    assert updated[0, analysis.free] == pytest.approx(moves / 2)
    assert not converged[0]
