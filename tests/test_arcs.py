# ----------------------------------------------------------------------------
# tests/test_arcs.py
# Arc deck: windows, reruns and edge history
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.cells.arcs import ArcJob, Mode, Window, read_points, run_arc, timing, window_from
from dacorner.cells.characterise import WINDOW_STAGE, arc_jobs, deck_cost, window_probes
from dacorner.cells.dc import characterise_dc
from dacorner.cells.pool import Pool
from dacorner.cells.library import grid, setting
from dacorner.kit import kit_root
from dacorner.kit.cells import load_cell
from dacorner.spice import render, run

CASES = Path(__file__).parent / "cases"
LOAD  = 0.1872


def inverter_job(reference, header, folder, window):
    inverter = load_cell("sg13g2_inv_8", header.path)
    return ArcJob(inverter, reference, header.thresholds, "A", "Y", {}, "negative_unate",
                  (0.174,), (LOAD,), folder, window)


def flat_window(seconds):
    return Window((LOAD, LOAD), (seconds, seconds), (50e-12, 50e-12))


def within_step_bound(value, reference):
    return abs(value - reference) <= max(0.005 * abs(reference), 0.0002)


# ----------------------------------------------------------------------------
# Window from the modes, and each point's end and step
# ----------------------------------------------------------------------------

def probe(delay_low, slew_low, delay_high, slew_high):
    """A mode probed at the largest slew, least and largest load, both edges alike."""
    delay, slew = np.array([[delay_low, delay_high]]), np.array([[slew_low, slew_high]])
    return Mode("sg13g2_inv_1", "A", "Y", {}, "negative_unate", delay, slew, delay, slew,
                np.zeros((1, 2)), np.zeros((1, 2)))


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_slowest_mode_at_each_load_in_both_orders(order):
    # first mode: 0.1 + 4 * 0.05 = 0.3 ns and 1.0 + 4 * 0.5 = 3.0 ns
    # second mode: 0.2 + 4 * 0.02 = 0.28 ns and 1.5 + 4 * 0.4 = 3.1 ns
    modes = [probe(0.1, 0.05, 1.0, 0.5), probe(0.2, 0.02, 1.5, 0.4)][::order]
    window = window_from(modes, (0.001, 0.3))

    assert window.times == pytest.approx((0.3e-9, 3.1e-9), rel=1e-12)
    assert window.edges == pytest.approx((0.05e-9, 0.5e-9), rel=1e-12)


def test_window_off_its_points():
    window = Window((0.001, 0.3), (0.3e-9, 3.1e-9), (0.05e-9, 0.5e-9))

    # a quarter of the way from 1 fF to 300 fF: 0.3 + 0.25 * 2.8 = 1.0 ns
    assert window.time(0.07575) == pytest.approx(1.0e-9, rel=1e-12)
    assert window.edge(0.07575) == pytest.approx(0.1625e-9, rel=1e-12)
    assert window.time(0.3) == pytest.approx(3.1e-9, rel=1e-12)


def test_end_and_step_by_hand(reference, header, tmp_path):
    job = inverter_job(reference, header, tmp_path, flat_window(1e-9))
    end, step = timing(job, 0.174, LOAD)
    rerun_end, _ = timing(job, 0.174, LOAD, scale=2)

    # ramp 0.174 ns / 0.6 = 0.29 ns, its 50 % point at 10 ps + 0.145 ns,
    # step the larger of 20 ps, 0.29 ns / 20 and 50 ps / 20
    assert step == pytest.approx(20e-12, rel=1e-12)
    assert end == pytest.approx(0.155e-9 + 1e-9, rel=1e-9)
    assert rerun_end == pytest.approx(0.155e-9 + 2e-9, rel=1e-9)


def test_end_and_step_halfway_in_load(reference, header, tmp_path):
    window = Window((0.001, 0.3), (1e-9, 3e-9), (50e-12, 1.05e-9))
    job = inverter_job(reference, header, tmp_path, window)
    end, step = timing(job, 0.174, 0.1505)

    # halfway from 1 fF to 300 fF: window 2 ns, slowest edge 550 ps, so the
    # step is 550 ps / 20 = 27.5 ps and the end 0.155 ns + 2 ns
    assert step == pytest.approx(27.5e-12, rel=1e-9)
    assert end == pytest.approx(0.155e-9 + 2e-9, rel=1e-9)


# ----------------------------------------------------------------------------
# Deck log
# ----------------------------------------------------------------------------

POINTS = [(2.5074, 0.001), (2.5074, 2.4)]
LOG = """up 2.5074E-09 1E-15 9.17283E-11 1.86049E-10 -2.94401E-14 6.59468E-08
down 2.5074E-09 1E-15 4.9408E-11 1.89695E-10 2.94674E-14 1.2
unsettled_up 2.5074E-09 2.4E-12 0.61
down 2.5074E-09 2.4E-12 1.92218E-09 1.44375E-09 2.94456E-14 1.2
"""


def test_log_points_by_value():
    settled, unsettled = read_points(LOG, POINTS, "case")

    assert list(settled) == [POINTS[0]] and unsettled == [POINTS[1]]
    assert settled[POINTS[0]][1][0] == pytest.approx(4.9408e-11, rel=1e-12)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("down 2.5074E-09 2.4E-12", "down 2.5074E-09 1E-15"), "repeated point"),
    (lambda text: text.replace("2.4E-12 0.61", "2.4E-13 0.61"), "stray"),
    (lambda text: text.replace("unsettled_up 2.5074E-09 2.4E-12 0.61\n", ""), "no up edge"),
    (lambda text: text.replace("4.9408E-11 1.89695E-10", "4.9408E-11 -1.89695E-10"), "not positive"),
    (lambda text: text.replace("4.9408E-11", "4.9408E-11x"), "unreadable"),
])
def test_garbled_log_is_refused(garble, message):
    with pytest.raises(DacornerError, match=message):
        read_points(garble(LOG), POINTS, "case")


# ----------------------------------------------------------------------------
# Unsettled points (design review S1)
# ----------------------------------------------------------------------------

def test_short_window_is_rerun_and_then_passes(reference, header, tmp_path):
    # inv_8 falls in about 147 ps plus four 110 ps slews: 100 ps misses twice
    long = run_arc(inverter_job(reference, header, tmp_path / "long", flat_window(2e-9)))
    short_job = inverter_job(reference, header, tmp_path / "short", flat_window(100e-12))
    short = run_arc(short_job)

    assert (tmp_path / "short" / short_job.name / "arc_rerun1.sp").is_file()
    assert not (tmp_path / "long" / short_job.name / "arc_rerun1.sp").exists()
    assert long.transients == 2 and short.transients == 2 * (1 + len(list((tmp_path / "short").rglob("arc_rerun*.sp"))))
    for quantity in ("delay_up", "slew_up", "delay_down", "slew_down"):
        assert within_step_bound(getattr(short, quantity)[0, 0], getattr(long, quantity)[0, 0])


def test_window_that_never_settles_stops_the_arc(reference, header, tmp_path):
    job = inverter_job(reference, header, tmp_path, flat_window(1e-12))
    with pytest.raises(DacornerError, match=r"not within 2% of the rail after 3 reruns.*arc_rerun3"):
        run_arc(job)


def test_nor4_window_at_the_lowest_supply(tmp_path):
    # Input A falling over 2.5074 ns into 0.6 pF: delay 9.67 ns and slew 11.51 ns,
    # so the output settles some 55.7 ns past the input's 50 % point, where the
    # window taken from the index range alone ended near 13.1 ns.
    low, headers, header, kit_lib = setting("slow_0p90V_125C")
    nor4 = load_cell("sg13g2_nor4_2", kit_lib)
    slews, loads = grid(nor4.name, low, headers)
    tables = characterise_dc(nor4, low, tmp_path / "dc", kit_verilog=False).tables
    jobs = arc_jobs(nor4, low, header.thresholds, tables, slews, loads, tmp_path)
    pool, probes = Pool("nor4_2 window"), []
    pool.gather(run_arc, window_probes(jobs), probes.extend, WINDOW_STAGE, deck_cost, (nor4.name, low.name))
    pool.run()
    window = window_from(probes, loads)

    assert window.time(max(loads)) == pytest.approx(55.7e-9, rel=0.02)
    assert (tmp_path / "window" / "A_Y_B0_C0_D0" / "arc_rerun2.sp").is_file()


# ----------------------------------------------------------------------------
# Each edge from its operating point (design review L2)
# ----------------------------------------------------------------------------

def test_mux4_falling_select_from_its_operating_point(reference, header, tmp_path):
    # After a rising edge and 1 ns of settling the same edge read 153.48 ps,
    # 5.9 ps fast, with net5 and net8 at 0.57 V instead of their operating point.
    mux = load_cell("sg13g2_mux4_1", header.path)
    state = {"A0": 1, "A1": 1, "A2": 1, "A3": 0, "S1": 1}
    job = ArcJob(mux, reference, header.thresholds, "S0", "X", state, "negative_unate", (0.0186,), (0.001,), tmp_path)
    mode = run_arc(job)

    root = kit_root()
    deck = render(str(CASES / "mux4_s0_history.sp"),
                  models=root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
                  cells=root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")
    text = run(deck, tmp_path / "fixed", "history")
    fixed = {name: float(value) / 1e-9 for name, value in re.findall(r"^(delay|edge)\s*=\s*(\S+)", text, re.M)}

    assert within_step_bound(mode.delay_down[0, 0], fixed["delay"])
    assert within_step_bound(mode.slew_down[0, 0], fixed["edge"])
    assert not within_step_bound(0.15348, fixed["delay"])
