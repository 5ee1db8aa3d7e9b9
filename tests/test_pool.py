# ----------------------------------------------------------------------------
# tests/test_pool.py
# One pool for every deck, cutting and ordering
# ----------------------------------------------------------------------------

import multiprocessing
import os
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import dacorner.cells.arcs
import dacorner.cli
from dacorner import ROOT, DacornerError
from dacorner.cells.arcs import ArcJob, Mode, join_modes, run_arc, window_from
from dacorner.cells.characterise import (CellRun, CellTask, arc_jobs, characterise_all, cut, deck_cost, run_cells,
                                         window_probes)
from dacorner.cells.dc import characterise_dc
from dacorner.cells.pool import START_METHOD, Pool, Tally, timed
from dacorner.guards import end_with_parent
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import corner
from dacorner.kit.liberty import read_header
from dacorner.kit import stdcell_file

FAULTS  = Path(__file__).parent / "faults"
CASES   = Path(__file__).parent / "cases"
CORNERS = ("typ_1p20V_25C", "typ_1p50V_25C")
CELLS   = ("sg13g2_inv_8", "sg13g2_nand2_1")
SLEWS   = (0.0186, 0.174)
LOADS   = (0.001, 0.0624)


def task(cell, corner_name, folder):
    header = read_header(stdcell_file("lib", f"sg13g2_stdcell_{corner_name}.lib"))
    return CellTask(load_cell(cell, header.path), corner(corner_name), header.thresholds, SLEWS, LOADS,
                    Path(folder) / corner_name)


def tables(mode):
    return np.array([mode.delay_up, mode.slew_up, mode.delay_down, mode.slew_down, mode.charge_up, mode.charge_down])


# ----------------------------------------------------------------------------
# Results back to their own cell and corner
# ----------------------------------------------------------------------------

def test_pool_returns_each_result_to_its_own_cell_and_corner(tmp_path):
    tasks = [task(cell, name, tmp_path / "pool") for name in CORNERS for cell in CELLS]
    results, pool = characterise_all(tasks, "two cells, two corners")

    # each task again, outside the pool, with its whole grid in one deck per mode
    alone = []
    for each in tasks:
        folder = tmp_path / "alone" / each.corner.name
        dc = characterise_dc(each.cell, each.corner, folder / each.cell.name, kit_verilog=False)
        jobs = arc_jobs(each.cell, each.corner, each.thresholds, dc.tables, SLEWS, LOADS, folder)
        window = window_from([run_arc(probe) for probe in window_probes(jobs)], LOADS)
        alone.append((dc, [run_arc(replace(job, window=window)) for job in jobs]))

    for each, result, (dc, modes) in zip(tasks, results, alone):
        assert (result.cell.name, result.corner.name) == (each.cell.name, each.corner.name)
        assert result.leakage_pw == pytest.approx(dc.leakage_pw, rel=1e-9)
        assert [(mode.pin, mode.state) for mode in result.modes] == [(mode.pin, mode.state) for mode in modes]
        for mode, single in zip(result.modes, modes):
            assert np.allclose(tables(mode), tables(single), rtol=1e-6, atol=0)

    # the four results differ, so that a swap between any two would show
    first = [tables(result.modes[0])[:, 0, 0] for result in results]
    for one in range(len(first)):
        for other in range(one + 1, len(first)):
            assert not np.allclose(first[one], first[other], rtol=1e-3, atol=0)
    assert set(pool.tallies) == {(cell, name) for name in CORNERS for cell in CELLS}

    # inv_8: two probe points and a 2 x 2 grid, each point two transients
    assert pool.tallies[(CELLS[0], CORNERS[0])].transients == 2 * (2 + 4)


def test_swapped_results_fail_the_pool_test(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", "*.egg-info"))
    patch = FAULTS / "pool_rotates_results.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)

    test = "tests/test_pool.py::test_pool_returns_each_result_to_its_own_cell_and_corner"
    environment = dict(os.environ, PYTHONPATH=str(copy))
    finished = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test], cwd=copy,
                              env=environment, capture_output=True, text=True)

    assert finished.returncode == 1, finished.stdout + finished.stderr
    assert "1 failed" in finished.stdout


# ----------------------------------------------------------------------------
# A failed deck stops a mixed pool
# ----------------------------------------------------------------------------

def test_failed_deck_in_mixed_pool_stops_the_command(tmp_path, monkeypatch, capsys):
    real = dacorner.cells.arcs.render

    # The workers are forked from this process, so they see the patch.
    def broken_for_nand2(template, **values):
        return "* broken\nq1 a b\n.end\n" if values["cell"] == "sg13g2_nand2_1" else real(template, **values)

    monkeypatch.setattr(dacorner.cells.arcs, "render", broken_for_nand2)
    arguments = ["lib", "--corner", CORNERS[0], "--corner", CORNERS[1], "--cell", CELLS[0], "--cell", CELLS[1],
                 "--out", str(tmp_path / "out"), "--grid-from", str(CASES / "grid"), "--work", str(tmp_path / "work"),
                 "--modes", str(tmp_path / "modes")]

    assert dacorner.cli.main(arguments) == 1
    message = capsys.readouterr().err
    assert "ngspice failed" in message
    assert "sg13g2_nand2_1" in message and ".sp, log " in message and message.rstrip().endswith(".log")
    assert not list((tmp_path / "out").glob("*.lib"))


# ----------------------------------------------------------------------------
# Order: earlier stages first, then the largest deck
# ----------------------------------------------------------------------------

def echo(value):
    return value


@pytest.mark.parametrize("costs", [(1, 5, 3), (5, 1, 3), (3, 1, 5)])
def test_largest_deck_first_in_any_order(costs, monkeypatch):
    monkeypatch.setenv("DACORNER_WORKERS", "1")
    pool, order = Pool("order"), []
    for cost in costs:
        pool.submit(echo, cost, order.append, 2, cost, ("cell", "corner"))
    pool.submit(echo, "dc", order.append, 0, 0.5, ("cell", "corner"))
    pool.run()

    assert order == ["dc", 5, 3, 1]


def test_gather_keeps_argument_order(monkeypatch):
    monkeypatch.setenv("DACORNER_WORKERS", "2")
    pool, gathered = Pool("gather"), []
    pool.gather(echo, [1, 9, 4], gathered.append, 2, lambda value: value, ("cell", "corner"))
    pool.run()

    assert gathered == [[1, 9, 4]]


def test_garbled_worker_result_stops_the_pool(monkeypatch):
    monkeypatch.setenv("DACORNER_WORKERS", "1")
    pool = Pool("garbled")
    pool.submit(int, "4.5x", print, 0, 1, ("cell", "corner"))

    with pytest.raises(DacornerError, match="garbled: invalid literal"):
        pool.run()


# ----------------------------------------------------------------------------
# Start method of the workers
# ----------------------------------------------------------------------------

def test_workers_of_the_named_start_method_pass_the_parent_check(monkeypatch):
    monkeypatch.setenv("DACORNER_WORKERS", "2")
    pool, gathered = Pool(START_METHOD), []
    pool.gather(echo, [3, 7], gathered.append, 0, lambda value: value, ("cell", "corner"))
    pool.run()

    assert gathered == [[3, 7]]


def test_forkserver_workers_fail_the_parent_check():
    # A forkserver worker is the child of the fork server, not of this process.
    context = multiprocessing.get_context("forkserver")
    with ProcessPoolExecutor(max_workers=2, mp_context=context, initializer=end_with_parent,
                             initargs=(os.getpid(),)) as executor:
        with pytest.raises(BrokenProcessPool):
            list(executor.map(echo, [3, 7]))


# ----------------------------------------------------------------------------
# Cutting a grid into decks of slew rows
# ----------------------------------------------------------------------------

def job_on(slews, modes, folder=Path("run")):
    cell = load_cell("sg13g2_nand2_1", stdcell_file("lib", "sg13g2_stdcell_typ_1p20V_25C.lib"))
    return [ArcJob(cell, None, {}, "A", "Y", {"B": index}, "negative_unate", slews, LOADS, folder)
            for index in range(modes)]


@pytest.mark.parametrize("modes, rows, parts", [(1, 14, 8), (1, 5, 5), (2, 14, 4), (3, 14, 3), (8, 14, 1),
                                                 (9, 14, 1), (64, 9, 1)])
def test_cut_makes_eight_decks_a_cell_where_rows_allow(modes, rows, parts):
    slews = tuple(np.linspace(0.01, 2.5, rows))
    pieces = cut(job_on(slews, modes))

    assert [len(job) for job in pieces] == [parts] * modes
    for job in pieces:
        assert tuple(slew for piece in job for slew in piece.slews) == slews
        assert len({piece.folder for piece in job}) == parts


def mode_rows(slews, offset):
    grid = np.add.outer(np.array(slews), np.array(LOADS)) + offset
    return Mode("sg13g2_nand2_1", "A", "Y", {"B": 1}, "negative_unate", *(grid + shift for shift in range(6)),
                tuple(slews), LOADS)


def test_join_stacks_rows_in_order():
    joined = join_modes([mode_rows((0.1, 0.2), 0), mode_rows((0.3,), 10)])

    assert joined.slews == (0.1, 0.2, 0.3)
    assert joined.delay_up[:, 0] == pytest.approx([0.101, 0.201, 10.301])
    assert joined.charge_down[2, 1] == pytest.approx(10.3624 + 5)


def test_join_refuses_parts_of_another_arc():
    other = replace(mode_rows((0.3,), 10), state={"B": 0})
    with pytest.raises(DacornerError, match="different arcs"):
        join_modes([mode_rows((0.1, 0.2), 0), other])


# ----------------------------------------------------------------------------
# CPU accounting
# ----------------------------------------------------------------------------

SPIN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4: pass\nprint(time.process_time())"


def child(code):
    return float(subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout)


def test_cpu_of_a_worker_against_the_program_own_count():
    own, cpu = timed(child, SPIN)
    _, idle = timed(child, "import time\ntime.sleep(0.4)\nprint(0)")

    # The child counts its own CPU time; the pool adds start-up on top of it.
    assert own <= cpu < own + 0.3
    assert idle < 0.2


def test_report_by_hand():
    pool = Pool("report")
    pool.tallies[("sg13g2_inv_8", "typ_1p20V_25C")] = Tally(decks=2, transients=400, cpu=3.0)
    pool.tallies[("sg13g2_mux4_1", "typ_1p20V_25C")] = Tally(decks=1, transients=100, cpu=9.0)
    pool.wall = 8.0
    lines = pool.report().splitlines()

    # 3.0 s / 400 = 7.5 ms and 9.0 s / 100 = 90 ms; 12 CPU-s over 8 s is 1.5 cores
    assert lines[1].split()[-1] == "7.5" and lines[2].split()[-1] == "90.0"
    assert lines[-1].endswith("12.0 CPU-s, 1.50 cores busy")


def test_fixed_step_deck_counts_as_larger():
    job = job_on((0.0186, 0.174), 1)[0]

    # 2 x 2 points, 4 devices of nand2_1; a 0.1 ps step is 200 times finer than 20 ps
    assert deck_cost(job) == 16
    assert deck_cost(replace(job, step=0.1e-12)) == pytest.approx(16 * 200, rel=1e-12)


def test_run_left_without_result_stops_the_command(monkeypatch):
    monkeypatch.setenv("DACORNER_WORKERS", "1")

    class Silent(CellRun):
        def start(self):
            self.pool.submit(echo, 1, lambda result: None, 0, 1, self.task.tally)

    pool = Pool("silent")
    cell = load_cell("sg13g2_nand2_1", stdcell_file("lib", "sg13g2_stdcell_typ_1p20V_25C.lib"))
    silent = Silent(CellTask(cell, corner("typ_1p20V_25C"), {}, SLEWS, LOADS, Path("run")), pool)
    with pytest.raises(DacornerError, match="no result for sg13g2_nand2_1 at typ_1p20V_25C"):
        run_cells([silent], pool)
