# ----------------------------------------------------------------------------
# dacorner/cells/characterise.py
# One cell at one corner, every arc and state
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np

from dacorner.cells.arcs import ArcJob, first_window, run_arc, window_from
from dacorner.cells.dc import characterise_dc
from dacorner.cells.pool import run_all
from dacorner.logic import side_states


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


def settling_window(jobs, label):
    """The cell's window, from every mode at the largest slew and the least and largest load."""
    slews, loads = jobs[0].slews, jobs[0].loads
    probes = [replace(job, slews=(max(slews),), loads=(min(loads), max(loads)), folder=job.folder / "window",
                      window=first_window(slews, loads)) for job in jobs]
    return window_from(run_all(run_arc, probes, f"{label} window"), loads)


def characterise(cell, corner, thresholds, slews, loads, folder):
    dc = characterise_dc(cell, corner, folder / cell.name)
    jobs = arc_jobs(cell, corner, thresholds, dc.tables, slews, loads, folder / cell.name)
    label = f"{cell.name} {corner.name}"
    window = settling_window(jobs, label)
    modes = run_all(run_arc, [replace(job, window=window) for job in jobs], label)
    point = capacitance_point(slews, loads)
    capacitance = {pin: pin_capacitance(modes, pin, corner.vdd, point) for pin in cell.inputs}
    return CellResult(cell, corner, np.array(slews), np.array(loads), dc.functions, dc.leakage_pw,
                      modes, capacitance)
