# ----------------------------------------------------------------------------
# dacorner/cells/arcs.py
# Transient decks per arc and side state
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dacorner import DacornerError
from dacorner.logic import sdf_string, when_string
from dacorner.spice import kit_setup, model_values, records, render, run

# ---------------------------------------------------------------------------
# Stimulus constants
# ---------------------------------------------------------------------------

START_S        = 10e-12
FIRST_SETTLE_S = 1e-9
SETTLE_SLEWS   = 4.0
MIN_STEP_S     = 20e-12
STEPS          = 20
RELTOL         = 1e-4
SETTLED_SHARE  = 0.02
RERUNS         = 3
NS, PF         = 1e-9, 1e-12


@dataclass(frozen=True)
class Window:
    """Settling time after the input's 50 % point and the slowest output slew, in s, at two loads in pF."""
    loads: tuple
    times: tuple
    edges: tuple

    def _at(self, values, load):
        low, high = self.loads
        if high == low:
            return max(values)
        share = (load - low) / (high - low)
        return values[0] + (values[1] - values[0]) * share

    def time(self, load):
        return self._at(self.times, load)

    def edge(self, load):
        return self._at(self.edges, load)

    def settling(self, slew, load):
        return self.time(load), self.edge(load)


@dataclass(frozen=True)
class GridWindow:
    """Settling time after the input's 50 % point at each point of a grid, and one edge for the step, in s.

    The grid's slews are in ns and its loads in pF. A point takes the time
    of the grid point above it, at the smallest slew and the smallest load
    index at or past its own.
    """
    cell: str
    corner: str
    slews: tuple
    loads: tuple
    times: tuple
    edge: float

    def settling(self, slew, load):
        row, column = np.searchsorted(self.slews, slew), np.searchsorted(self.loads, load)
        if row == len(self.slews) or column == len(self.loads):
            raise DacornerError(f"{self.cell} at {self.corner}: point ({slew:g} ns, {load:g} pF) lies past the "
                                f"last index ({self.slews[-1]:g} ns, {self.loads[-1]:g} pF), so no grid point "
                                f"sizes its window")
        return self.times[row][column], self.edge


def first_window(slews, loads):
    """The window of the deck that sizes every other: 1 ns plus four largest slews."""
    time = FIRST_SETTLE_S + SETTLE_SLEWS * max(slews) * NS
    return Window((min(loads), max(loads)), (time, time), (max(slews) * NS, max(slews) * NS))


def window_from(modes, loads):
    """The window of a cell from its modes at the largest slew and the least and largest load.

    Each load gets the slowest edge over every mode, delay plus four output
    slews, which the points between take by linear interpolation in load.
    """
    times, edges = [], []
    for column in (0, -1):
        settle = [np.maximum(mode.delay_up + SETTLE_SLEWS * mode.slew_up,
                             mode.delay_down + SETTLE_SLEWS * mode.slew_down)[-1, column] for mode in modes]
        slowest = [max(mode.slew_up[-1, column], mode.slew_down[-1, column]) for mode in modes]
        times.append(max(settle) * NS)
        edges.append(max(slowest) * NS)
    return Window((min(loads), max(loads)), tuple(times), tuple(edges))


@dataclass
class Mode:
    cell: str
    pin: str
    output: str
    state: dict
    sense: str
    delay_up: np.ndarray
    slew_up: np.ndarray
    delay_down: np.ndarray
    slew_down: np.ndarray
    charge_up: np.ndarray
    charge_down: np.ndarray
    slews: tuple = ()
    loads: tuple = ()
    transients: int = 0

    @property
    def when(self):
        return when_string(self.state)

    @property
    def sdf_cond(self):
        return sdf_string(self.state)

    def tables(self):
        """cell_rise, rise_transition, cell_fall, fall_transition in ns."""
        if self.sense == "positive_unate":
            return self.delay_up, self.slew_up, self.delay_down, self.slew_down
        return self.delay_down, self.slew_down, self.delay_up, self.slew_up


@dataclass
class ArcJob:
    cell: object
    corner: object
    thresholds: dict
    pin: str
    output: str
    state: dict
    sense: str
    slews: tuple
    loads: tuple
    folder: Path
    window: Window = None
    step: float = None
    reltol: float = RELTOL
    setup: str = None
    osdi: tuple = ()

    @property
    def name(self):
        side = "_".join(f"{pin}{level}" for pin, level in self.state.items()) or "none"
        return f"{self.pin}_{self.output}_{side}"


def _levels(job):
    """Threshold voltages of the two edges, by the direction of the output."""
    vdd, share = job.corner.vdd, {key: value / 100 for key, value in job.thresholds.items()}
    rising = {"edge": "rise", "out": vdd * share["output_threshold_pct_rise"], "rail": vdd,
              "from": vdd * share["slew_lower_threshold_pct_rise"], "to": vdd * share["slew_upper_threshold_pct_rise"]}
    falling = {"edge": "fall", "out": vdd * share["output_threshold_pct_fall"], "rail": 0.0,
               "from": vdd * share["slew_upper_threshold_pct_fall"], "to": vdd * share["slew_lower_threshold_pct_fall"]}
    up, down = (rising, falling) if job.sense == "positive_unate" else (falling, rising)
    values = {"in_up": vdd * share["input_threshold_pct_rise"], "in_down": vdd * share["input_threshold_pct_fall"],
              "settled": SETTLED_SHARE * vdd}
    for prefix, edge in (("up", up), ("down", down)):
        values.update({f"edge_{prefix}": edge["edge"], f"out_{prefix}": edge["out"], f"rail_{prefix}": edge["rail"],
                       f"from_{prefix}": edge["from"], f"to_{prefix}": edge["to"]})
    return {key: f"{value:.6g}" if isinstance(value, float) else value for key, value in values.items()}


def _ramp_share(thresholds):
    """Share of the rail-to-rail ramp that the slew index spans."""
    lower = thresholds["slew_lower_threshold_pct_rise"]
    upper = thresholds["slew_upper_threshold_pct_rise"]
    return (upper - lower) / 100 / thresholds["slew_derate_from_library"]


def timing(job, slew, load, scale=1):
    """End time and largest time step of one point, both in seconds.

    The end lies a window past the input's 50 % point, scaled up on a rerun.
    A job without a sized window takes the first one. The step is never
    below 20 ps, so that the truncation-error control alone places the points
    of a fast edge and little time is spent where nothing moves.
    """
    time, edge = (job.window or first_window(job.slews, job.loads)).settling(slew, load)
    ramp = slew * NS / _ramp_share(job.thresholds)
    middle = START_S + ramp * job.thresholds["input_threshold_pct_rise"] / 100
    step = job.step or max(MIN_STEP_S, ramp / STEPS, edge / STEPS)
    end = max(START_S + ramp + 2 * step, middle + scale * time)
    return end, step


def arc_deck(job, points, scale=1):
    corner = job.corner
    sides = "\n".join(f"v{pin} {pin} 0 {corner.vdd if level else 0:g}" for pin, level in job.state.items())
    times = [timing(job, slew, load, scale) for slew, load in points]
    return render("arc.sp", setup=job.setup or kit_setup(corner), cell=job.cell.name, pin=job.pin,
                  output=job.output, when=when_string(job.state) or "always",
                  corner=corner.name, sides=sides, ports=" ".join(job.cell.ports),
                  slews=" ".join(f"{slew * NS:.6g}" for slew, _ in points),
                  loads=" ".join(f"{load * PF:.6g}" for _, load in points),
                  ends=" ".join(f"{end:.6g}" for end, _ in times),
                  steps=" ".join(f"{step:.6g}" for _, step in times),
                  points=" ".join(str(index) for index in range(len(points))),
                  ramp_share=f"{_ramp_share(job.thresholds):.6g}", start=f"{START_S:g}", reltol=f"{job.reltol:g}",
                  **_levels(job), **model_values(corner))


def _point_index(points, slew, load):
    # No absolute tolerance, since numpy's default of 1e-8 makes every farad alike
    for index, (expected_slew, expected_load) in enumerate(points):
        if (np.isclose(slew, expected_slew * NS, rtol=1e-5, atol=0)
                and np.isclose(load, expected_load * PF, rtol=1e-5, atol=0)):
            return index
    return None


def read_points(text, points, where):
    """Each settled point's two edges from a deck's log, and the unsettled points."""
    edges = {"up": {}, "down": {}}
    for direction, found in edges.items():
        for tag, count in ((direction, 6), (f"unsettled_{direction}", 3)):
            for row in records(text, tag, count):
                index = _point_index(points, *row[:2])
                if index is None or index in found:
                    raise DacornerError(f"{where}: stray or repeated point {row[:2]}")
                found[index] = row[2:] if count == 6 else None
    return settled_points(edges, points, where, lambda index: points[index])


def settled_points(edges, points, where, label):
    """The settled points with their two edges and the unsettled points, from each edge's rows by point index.

    A row of None is an unsettled point; label names a point in a message.
    """
    unsettled = set()
    for direction, found in edges.items():
        missing = set(range(len(points))) - set(found)
        if missing:
            raise DacornerError(f"{where}: no {direction} edge reported at point {label(min(missing))}")
        unsettled |= {index for index, row in found.items() if row is None}
        if any(row is not None and row[1] <= 0 for row in found.values()):
            raise DacornerError(f"{where}: an output slew is not positive")
    settled = {points[index]: (edges["up"][index], edges["down"][index])
               for index in range(len(points)) if index not in unsettled}
    return settled, [points[index] for index in sorted(unsettled)]


def run_points(job, points, scale, name):
    where = f"arc deck {job.folder / job.name / name}.sp"
    return run(arc_deck(job, points, scale), job.folder / job.name, name, job.osdi,
               lambda text: read_points(text, points, where))


def join_modes(parts, slews=None, loads=None):
    """One mode on a grid from decks of its points, each deck a block of slews by loads.

    Without a grid, the parts are whole slew rows and are stacked in order.
    """
    first = parts[0]
    if any((part.pin, part.output, part.state, part.sense) != (first.pin, first.output, first.state, first.sense)
           for part in parts):
        raise DacornerError(f"{first.cell} {first.pin} {first.when}: the decks of one mode belong to different arcs")
    slews = tuple(slew for part in parts for slew in part.slews) if slews is None else tuple(slews)
    loads = tuple(first.loads) if loads is None else tuple(loads)
    names = ("delay_up", "slew_up", "delay_down", "slew_down", "charge_up", "charge_down")
    found = {}
    for part in parts:
        for row, slew in enumerate(part.slews):
            for column, load in enumerate(part.loads):
                found[(slew, load)] = [getattr(part, name)[row, column] for name in names]
    missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in found]
    if missing:
        raise DacornerError(f"{first.cell} {first.pin} {first.when}: no deck holds the point {missing[0]}")
    tables = [np.array([[found[(slew, load)][index] for load in loads] for slew in slews])
              for index in range(len(names))]
    return Mode(first.cell, first.pin, first.output, dict(first.state), first.sense, *tables, slews, loads,
                sum(part.transients for part in parts))


def settle(job, points, name="arc"):
    """Each point's two edges, an unsettled point rerun with its window doubled; and the transients run."""
    for stale in (job.folder / job.name).glob(f"{name}_rerun*"):
        stale.unlink()
    pending, found, transients = list(points), {}, 0
    for attempt in range(RERUNS + 1):
        deck = name if attempt == 0 else f"{name}_rerun{attempt}"
        transients += 2 * len(pending)
        settled, pending = run_points(job, pending, 2 ** attempt, deck)
        found.update(settled)
        if not pending:
            break
    else:
        raise DacornerError(f"arc deck {job.folder / job.name / deck}.sp: {len(pending)} points not within "
                            f"{SETTLED_SHARE:.0%} of the rail after {RERUNS} reruns with the window doubled, "
                            f"first {pending[0]}; log {job.folder / job.name / deck}.log")
    return found, transients


def run_arc(job):
    """Every grid point of one arc, an unsettled point rerun with its window doubled."""
    found, transients = settle(job, [(slew, load) for slew in job.slews for load in job.loads])
    table = lambda direction, column: np.array([[found[(slew, load)][direction][column] for load in job.loads]
                                                for slew in job.slews])
    return Mode(job.cell.name, job.pin, job.output, dict(job.state), job.sense,
                table(0, 0) / NS, table(0, 1) / NS, table(1, 0) / NS, table(1, 1) / NS, table(0, 2), table(1, 2),
                tuple(job.slews), tuple(job.loads), transients)
