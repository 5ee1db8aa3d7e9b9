# ----------------------------------------------------------------------------
# dacorner/cells/characterise.py
# Cells at corners as decks of one pool
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from dacorner import DacornerError
from dacorner.cells.arcs import MIN_STEP_S, ArcJob, first_window, join_modes, run_arc, settle, window_from
from dacorner.cells.dc import characterise_dc
from dacorner.cells.pool import Pool
from dacorner.logic import side_states

# ---------------------------------------------------------------------------
# Pool stages and cutting
# ---------------------------------------------------------------------------

DC_STAGE, WINDOW_STAGE, GRID_STAGE, CENTRE_STAGE = 0, 1, 2, 3
DECKS_PER_CELL = 8


@dataclass
class PinCapacitance:
    rise: float
    fall: float
    rise_range: tuple
    fall_range: tuple


@dataclass
class CellResult:
    cell: object
    corner: object
    slews: np.ndarray
    loads: np.ndarray
    functions: dict
    leakage_pw: list
    modes: list
    capacitance: dict
    window: object = None
    dc: object = None


@dataclass
class CellTask:
    cell: object
    corner: object
    thresholds: dict
    slews: tuple
    loads: tuple
    folder: Path
    kit_verilog: bool = True

    @property
    def tally(self):
        return self.cell.name, self.corner.name


def arc_jobs(cell, corner, thresholds, tables, slews, loads, folder):
    jobs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            for state, sense in side_states(tables[output], cell.inputs, pin):
                jobs.append(ArcJob(cell, corner, thresholds, pin, output, state, sense,
                                   tuple(slews), tuple(loads), folder))
    return jobs


def capacitance_point(slews, loads):
    """Grid point whose input charge gives the pin capacitance: middle slew, least load."""
    return len(slews) // 2, 0


def pin_capacitance(modes, pin, vdd, point):
    """Charge into the pin over the swing, in pF, averaged over its side states."""
    rises = [-mode.charge_up[point] / vdd / 1e-12 for mode in modes if mode.pin == pin]
    falls = [mode.charge_down[point] / vdd / 1e-12 for mode in modes if mode.pin == pin]
    return PinCapacitance(float(np.mean(rises)), float(np.mean(falls)),
                          (min(rises), max(rises)), (min(falls), max(falls)))


def window_probes(jobs):
    """Every mode at the largest slew and the least and largest load, in the first window."""
    slews, loads = jobs[0].slews, jobs[0].loads
    return [replace(job, slews=(max(slews),), loads=(min(loads), max(loads)), folder=job.folder / "window",
                    window=first_window(slews, loads)) for job in jobs]


def cut(jobs):
    """Each job's grid as decks of whole slew rows, so that a cell makes at least eight decks.

    The count depends on the cell alone and never on the machine, so the
    decks, and with them the cache keys, are the same on every machine.
    """
    parts = min(len(jobs[0].slews), math.ceil(DECKS_PER_CELL / len(jobs))) if jobs else 1
    pieces = []
    for job in jobs:
        rows = [tuple(rows) for rows in np.array_split(np.array(job.slews), parts) if len(rows)]
        pieces.append([job if len(rows) == 1 else replace(job, slews=part, folder=job.folder / f"part{index}")
                       for index, part in enumerate(rows)])
    return pieces


def added_blocks(jobs, slews, loads, name):
    """Decks of a refinement pass for each job, holding only the points that the grid of slews by loads lacks.

    New slews are simulated over every load and new loads over the earlier
    slews, each block cut into whole slew rows as the first pass is. The
    decks of a pass depend only on the two grids, so a build that stops in a
    later pass reads every deck before it from the cache.
    """
    if not jobs:
        return []
    old_slews, old_loads = set(slews), set(loads)
    new_slews = tuple(slew for slew in jobs[0].slews if slew not in old_slews)
    new_loads = tuple(load for load in jobs[0].loads if load not in old_loads)
    blocks = [("rows", new_slews, jobs[0].loads), ("columns", tuple(slews), new_loads)]
    pieces = [[] for _ in jobs]
    for block, block_slews, block_loads in blocks:
        if not block_slews or not block_loads:
            continue
        cuts = cut([replace(job, slews=block_slews, loads=block_loads, folder=job.folder / name / block)
                    for job in jobs])
        for index, piece in enumerate(cuts):
            pieces[index] += piece
    return pieces


def deck_cost(job):
    """Points times devices, and a fixed-step deck as many times more as its step is finer than 20 ps."""
    fixed = MIN_STEP_S / job.step if job.step else 1
    return len(job.slews) * len(job.loads) * job.cell.devices * fixed


def dc_stage(task):
    return characterise_dc(task.cell, task.corner, task.folder / task.cell.name, task.kit_verilog)


# ---------------------------------------------------------------------------
# One cell at one corner
# ---------------------------------------------------------------------------

class CellRun:
    """The decks of one cell at one corner: DC, then the window probes, then the grid."""

    def __init__(self, task, pool):
        self.task, self.pool = task, pool
        self.result = None

    def start(self):
        self.pool.submit(dc_stage, self.task, self.after_dc, DC_STAGE, self.task.cell.devices, self.task.tally)

    def gather(self, jobs, then, stage):
        self.pool.gather(run_arc, jobs, then, stage, deck_cost, self.task.tally, lambda mode: mode.transients)

    def after_dc(self, dc):
        task = self.task
        self.dc = dc
        self.jobs = arc_jobs(task.cell, task.corner, task.thresholds, dc.tables, task.slews, task.loads,
                             task.folder / task.cell.name)
        self.gather(window_probes(self.jobs), self.after_window, WINDOW_STAGE)

    def after_window(self, probes):
        self.window = window = window_from(probes, self.task.loads)
        pieces = cut([replace(job, window=window) for job in self.jobs])
        flat = [piece for job in pieces for piece in job]
        self.gather(flat, lambda parts: self.after_grid(pieces, parts), GRID_STAGE)

    def after_grid(self, pieces, parts):
        modes, start = [], 0
        for job in pieces:
            modes.append(join_modes(parts[start:start + len(job)]))
            start += len(job)
        self.finish(modes)

    def finish(self, modes):
        task = self.task
        point = capacitance_point(task.slews, task.loads)
        capacitance = {pin: pin_capacitance(modes, pin, task.corner.vdd, point) for pin in task.cell.inputs}
        self.result = CellResult(task.cell, task.corner, np.array(task.slews), np.array(task.loads),
                                 self.dc.functions, self.dc.leakage_pw, modes, capacitance, self.window, self.dc)


class ExtendRun(CellRun):
    """A refinement pass of one cell: its earlier result, and decks of the points that its grid adds."""

    def __init__(self, task, pool, previous, name):
        super().__init__(task, pool)
        self.previous, self.name = previous, name

    def start(self):
        task, previous = self.task, self.previous
        self.dc, self.window = previous.dc, previous.window
        self.jobs = [replace(job, window=self.window) for job in
                     arc_jobs(task.cell, task.corner, task.thresholds, self.dc.tables, task.slews, task.loads,
                              task.folder / task.cell.name)]
        pieces = added_blocks(self.jobs, tuple(previous.slews), tuple(previous.loads), self.name)
        flat = [piece for job in pieces for piece in job]
        self.gather(flat, lambda parts: self.after_pass(pieces, parts), GRID_STAGE)

    def after_pass(self, pieces, parts):
        modes, start = [], 0
        for earlier, job in zip(self.previous.modes, pieces):
            modes.append(join_modes([earlier] + parts[start:start + len(job)], self.task.slews, self.task.loads))
            start += len(job)
        self.finish(modes)


def run_cells(runs, pool):
    """Every run's decks in the one pool, and each run's result."""
    for run in runs:
        run.start()
    pool.run()
    unfinished = [f"{run.task.cell.name} at {run.task.corner.name}" for run in runs if run.result is None]
    if unfinished:
        raise DacornerError(f"{pool.label}: no result for {', '.join(unfinished)} although every deck passed")
    return [run.result for run in runs]


def characterise_all(tasks, label):
    """Every cell at every corner in one pool; the results in task order, and the pool for its tallies."""
    pool = Pool(label)
    return run_cells([CellRun(task, pool) for task in tasks], pool), pool


def extend_all(pairs, name, label):
    """A refinement pass of each (task, earlier result) in one pool, its decks in folders called name.

    The results come in pair order.
    """
    pool = Pool(label)
    return run_cells([ExtendRun(task, pool, previous, name) for task, previous in pairs], pool), pool


# ---------------------------------------------------------------------------
# Confirmation at the worst centres
# ---------------------------------------------------------------------------

@dataclass
class Centres:
    job: ArcJob
    points: tuple


def run_centres(centres):
    return settle(centres.job, list(centres.points), "centres")


def simulate_centres(pairs, choose, label, folder="centres"):
    """Modes of each task's result at the centres that choose(result) names, from one pool.

    choose gives (mode, centres) pairs, each centre with a slew and a load.
    The answer holds, in the order of the pairs and of those choices, the
    task, the mode, its centres and the two edges simulated at each of them.
    """
    pool, answers = Pool(label), []

    def keep(slot, found):
        answers[slot] = (*answers[slot][:3], found[0])

    for task, result in pairs:
        for mode, points in choose(result):
            job = ArcJob(task.cell, task.corner, task.thresholds, mode.pin, mode.output, mode.state, mode.sense,
                         task.slews, task.loads, task.folder / task.cell.name / folder, result.window)
            answers.append((task, mode, points, None))
            pool.submit(run_centres, Centres(job, tuple((point.slew, point.load) for point in points)),
                        lambda found, slot=len(answers) - 1: keep(slot, found), CENTRE_STAGE,
                        len(points) * task.cell.devices, task.tally, lambda found: found[1])
    pool.run()
    return answers, pool
