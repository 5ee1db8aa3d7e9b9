# ----------------------------------------------------------------------------
# dacorner/cells/stepcheck.py
# Arc deck against a fixed-step reference run
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np

from dacorner import DacornerError
from dacorner.cells.arcs import window_from
from dacorner.cells.characterise import GRID_STAGE, CellRun, run_cells
from dacorner.cells.pool import Pool

REFERENCE_STEP_S = 0.1e-12
REFERENCE_RELTOL = 1e-5
BOUND_PCT        = 0.5
BOUND_NS         = 0.0002
QUANTITIES       = ("delay_up", "slew_up", "delay_down", "slew_down")


@dataclass
class Deviation:
    mode: str
    quantity: str
    slew: float
    load: float
    value: float
    reference: float

    @property
    def excess(self):
        """Difference as a share of 0.5 % or 0.2 ps, whichever is larger; above 1 misses."""
        return abs(self.value - self.reference) / max(abs(self.reference) * BOUND_PCT / 100, BOUND_NS)


def deviations(modes, references):
    """Every delay and slew of the arc deck against the reference run of the same mode."""
    rows = []
    if len(modes) != len(references):
        raise DacornerError(f"{len(modes)} modes against {len(references)} reference runs")
    for mode, reference in zip(modes, references):
        if (mode.pin, mode.state, mode.sense) != (reference.pin, reference.state, reference.sense):
            raise DacornerError(f"mode {mode.pin} {mode.when} has no reference run of its own")
        for quantity in QUANTITIES:
            value, expected = getattr(mode, quantity), getattr(reference, quantity)
            if value.shape != expected.shape or not (np.all(np.isfinite(value)) and np.all(np.isfinite(expected))):
                raise DacornerError(f"mode {mode.pin} {mode.when}: {quantity} tables differ in shape or hold no number")
            for (row, column), number in np.ndenumerate(value):
                rows.append(Deviation(f"{mode.pin} {mode.when or 'always'}", quantity, mode.slews[row],
                                      mode.loads[column], float(number), float(expected[row, column])))
    return rows


def worst(rows, kind):
    """The row of largest excess among delays or slews."""
    chosen = [row for row in rows if row.quantity.startswith(kind)]
    if not chosen:
        raise DacornerError(f"no {kind} figures to rate")
    return max(chosen, key=lambda row: row.excess)


class StepRun(CellRun):
    """A cell's modes at the four grid corners, by the arc deck and by a 0.1 ps fixed-step run."""

    def after_window(self, probes):
        task = self.task
        window = window_from(probes, task.loads)
        corners = dict(slews=(min(task.slews), max(task.slews)), loads=(min(task.loads), max(task.loads)),
                       window=window)
        checked = [replace(job, folder=job.folder / "deck", **corners) for job in self.jobs]
        references = [replace(job, folder=job.folder / "reference", step=REFERENCE_STEP_S, reltol=REFERENCE_RELTOL,
                              **corners) for job in self.jobs]
        self.gather(checked + references, self.compare, GRID_STAGE)

    def compare(self, results):
        self.result = deviations(results[:len(self.jobs)], results[len(self.jobs):])


def step_check(tasks, label):
    """Deviations of every task's cell at its corner, in task order, from one pool."""
    pool = Pool(label)
    return run_cells([StepRun(task, pool) for task in tasks], pool)
