# ----------------------------------------------------------------------------
# tests/test_windows.py
# Bench windows from written tables and probe decks
# ----------------------------------------------------------------------------

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.cells.arcs import NS, ArcJob, Window, settle, timing
from dacorner.cells.library import grid, setting
from dacorner.cells.midpoints import excess
from dacorner.checks.solver import NUMERICS_NS, NUMERICS_PCT, unseen_points
from dacorner.fit.files import FITTED, fitted_setup
from dacorner.fit.playback import bench_window, points, written_window
from dacorner.kit import stdcell_file
from dacorner.kit.cells import load_cell
from dacorner.kit.liberty import read_cell
from dacorner.modes.written import written_groups

CASES  = Path(__file__).parent / "cases"
CORNER = "typ_1p20V_25C"
POINT  = (0.05, 0.005)
BENCH  = (POINT, (0.1, 0.001))


@pytest.fixture(scope="module")
def kit():
    return setting(CORNER)


def nand2_job(kit, folder, window, point=POINT):
    corner, _, header, kit_lib = kit
    return ArcJob(load_cell("sg13g2_nand2_1", kit_lib), corner, header.thresholds, "A", "Y", {"B": 1},
                  "negative_unate", (point[0],), (point[1],), folder, window)


def case_window(kit, folder, chosen=BENCH):
    corner, _, header, kit_lib = kit
    return bench_window(load_cell("sg13g2_nand2_1", kit_lib), corner, header.thresholds, folder, chosen,
                        CASES / "window")


def within_step_bound(value, reference):
    return abs(value - reference) <= max(0.005 * abs(reference), 0.0002e-9)


# ----------------------------------------------------------------------------
# Window from the written tables
# ----------------------------------------------------------------------------

def test_window_of_a_point_by_hand(kit, tmp_path):
    window = written_window("sg13g2_nand2_1", CORNER, 0.1e-9, CASES / "window")

    # Above (0.05 ns, 0.005 pF) lies (0.0966 ns, 0.0066 pF), row 1 and column 1.
    # A rises 0.012 + 4 * 0.008 = 0.044 ns and falls 0.014 + 4 * 0.009 = 0.050 ns,
    # B rises 0.013 + 4 * 0.0085 = 0.047 ns and falls 0.015 + 4 * 0.0088 = 0.0502 ns,
    # so the window is twice 0.0502 ns. The edge is the largest bench slew.
    assert window.settling(*POINT) == pytest.approx((100.4e-12, 0.1e-9), rel=1e-9)
    assert window.settling(0.0966, 0.0066) == pytest.approx((100.4e-12, 0.1e-9), rel=1e-9)

    # Above (0.1 ns, 0.001 pF) lies (0.174 ns, 0.001 pF): A falls 0.012 + 4 * 0.008
    # and B rises 0.012 + 4 * 0.008 = 0.044 ns.
    assert window.settling(0.1, 0.001) == pytest.approx((88e-12, 0.1e-9), rel=1e-9)

    # ramp 0.05 ns / 0.6, its 50 % point at 10 ps + 41.667 ps, and the step of the first window
    job = nand2_job(kit, tmp_path, window)
    end, step = timing(job, *POINT)
    assert end == pytest.approx(10e-12 + 0.05e-9 / 1.2 + 100.4e-12, rel=1e-9)
    assert step == timing(replace(job, slews=(0.05, 0.1), loads=(0.005, 0.001), window=None), *POINT)[1]


@pytest.mark.parametrize("point, written", [(POINT, 100.4e-12), ((0.174, 0.0234), 262e-12)])
def test_short_bench_window_is_raised_to_a_nanosecond(kit, tmp_path, point, written):
    # At (0.174 ns, 0.0234 pF) A falls 0.031 + 4 * 0.025 = 0.131 ns, the slowest there
    assert written_window("sg13g2_nand2_1", CORNER, 0.1e-9, CASES / "window").settling(*point)[0] == \
        pytest.approx(written, rel=1e-9)
    assert case_window(kit, tmp_path).settling(*point)[0] == pytest.approx(1e-9, rel=1e-9)


def test_long_bench_window_is_the_written_one(kit, tmp_path):
    corner, _, header, kit_lib = kit
    nand2 = load_cell("sg13g2_nand2_1", kit_lib)
    chosen = points(nand2.name, CORNER)
    heavy = chosen[-1]
    window = bench_window(nand2, corner, header.thresholds, tmp_path, chosen)

    assert window.settling(*heavy)[0] > 1e-9
    assert window.settling(*heavy) == pytest.approx(written_window(nand2.name, CORNER, 1.7e-9).settling(*heavy),
                                                    rel=1e-12)


@pytest.mark.parametrize("point", [(0.05, 0.03), (0.2, 0.005)])
def test_point_past_the_last_index_is_refused(kit, tmp_path, point):
    job = nand2_job(kit, tmp_path, case_window(kit, tmp_path), point)
    with pytest.raises(DacornerError) as error:
        timing(job, *point)

    message = str(error.value)
    assert "\n" not in message
    assert message == (f"sg13g2_nand2_1 at {CORNER}: point ({point[0]:g} ns, {point[1]:g} pF) lies past the "
                       "last index (0.174 ns, 0.0234 pF), so no grid point sizes its window")


def test_unsettled_point_rerun_with_its_window_doubled(kit, tmp_path):
    # The planted tables give a window of 100.4 ps, which nand2_1 misses there once.
    planted = written_window("sg13g2_nand2_1", CORNER, 0.05e-9, CASES / "window")
    short = nand2_job(kit, tmp_path / "short", planted)
    found, transients = settle(short, [POINT])
    long = nand2_job(kit, tmp_path / "long", Window((POINT[1], POINT[1]), (2e-9, 2e-9), (50e-12, 50e-12)))
    reference, _ = settle(long, [POINT])

    ends = [float(re.search(r"compose ends\s+values (\S+)", (tmp_path / "short" / short.name / f"{deck}.sp")
                            .read_text())[1]) for deck in ("arc", "arc_rerun1")]
    middle = 10e-12 + 0.05e-9 / 1.2
    assert ends == pytest.approx([middle + 100.4e-12, middle + 200.8e-12], rel=1e-5)
    assert transients == 4
    for edge in range(2):
        for column in range(2):
            assert within_step_bound(found[POINT][edge][column], reference[POINT][edge][column])


# ----------------------------------------------------------------------------
# Window of a cell that its corner's library lacks
# ----------------------------------------------------------------------------

def test_window_of_a_missing_cell_from_the_probe_decks(kit, tmp_path):
    corner, headers, header, kit_lib = kit
    inverter = load_cell("sg13g2_inv_8", kit_lib)
    chosen = points(inverter.name, CORNER, CASES / "window")
    window = bench_window(inverter, corner, header.thresholds, tmp_path, chosen, CASES / "window")
    slews, loads = grid(inverter.name, corner, headers)
    deck = (tmp_path / "window" / "A_Y_none" / "arc.sp").read_text()

    # the committed library's tables at the largest slew and the least and largest load
    tables = written_groups(read_cell(Path(__file__).parents[1] / "lib" / f"dacorner_{CORNER}.lib",
                                      inverter.name))[0]["tables"]
    settling = np.maximum(tables["cell_rise"] + 4 * tables["rise_transition"],
                          tables["cell_fall"] + 4 * tables["fall_transition"])[-1, [0, -1]]

    assert re.search(r"compose slews values (\S+) (\S+) 0", deck).groups() == (f"{max(slews) * 1e-9:.6g}",) * 2
    assert re.search(r"compose loads values (\S+) (\S+) 0", deck).groups() == (f"{min(loads) * 1e-12:.6g}",
                                                                                   f"{max(loads) * 1e-12:.6g}")
    assert window.loads == (min(loads), max(loads))
    assert window.times == pytest.approx(tuple(np.maximum(settling * 1e-9, 1e-9)), rel=0.005)
    assert window.edges == pytest.approx((1.7e-9, 1.7e-9), rel=1e-12)

    # the bench points come from the starting grid, whose largest load is 2.4 pF
    assert chosen == ((0.031, 0.0043), (0.23, 0.0071), (0.42, 0.216), (1.1, 0.408), (0.075, 0.96), (1.7, 1.368))


# ----------------------------------------------------------------------------
# Figures under the new end
# ----------------------------------------------------------------------------

# numerics_o21ai_1_rise_transition at fast_1p32V_m40C moved from 0.1902 to
# 0.1248 of its bound when this point ended at its own window of about 0.2 ns,
# under the 1 ns that every bench window now keeps
def test_bench_window_keeps_the_fitted_reference_within_a_hundredth(tmp_path, osdi):
    corner, _, header, kit_lib = setting("fast_1p32V_m40C")
    o21ai = load_cell("sg13g2_o21ai_1", kit_lib)
    chosen = unseen_points(o21ai.name, corner.name)
    netlist = stdcell_file("spice", "sg13g2_stdcell.spice")
    setup, loaded = fitted_setup(corner, netlist, o21ai.name, tmp_path / "fitted.lib", FITTED, osdi)
    point = (0.047, 0.0029)
    found = {}
    for name, window in (("first", None), ("bench", bench_window(o21ai, corner, header.thresholds, tmp_path, chosen))):
        job = ArcJob(o21ai, corner, header.thresholds, "B1", "Y", {"A1": 1, "A2": 1}, "negative_unate",
                     tuple(slew for slew, _ in chosen), tuple(load for _, load in chosen), tmp_path / name, window,
                     setup=setup, osdi=loaded)
        found[name] = settle(job, [point], name)[0][point][1][1] / NS

    # rising output under a falling input, slew
    assert excess(found["bench"], found["first"], NUMERICS_PCT, NUMERICS_NS) <= 0.01
