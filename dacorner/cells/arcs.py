# ----------------------------------------------------------------------------
# dacorner/cells/arcs.py
# Transient decks per arc and side state
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dacorner import DacornerError
from dacorner.logic import sdf_string, when_string
from dacorner.spice import model_values, records, render, run

# ---------------------------------------------------------------------------
# Stimulus constants
# ---------------------------------------------------------------------------

START_S        = 10e-12
SETTLE_FLOOR_S = 1e-9
SETTLE_SLEWS   = 4.0
EDGE_FLOOR_S   = 20e-12
EDGE_SLEWS     = 1.5
STEPS          = 20
SETTLED_SHARE  = 0.02
NS, PF         = 1e-9, 1e-12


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

    @property
    def name(self):
        side = "_".join(f"{pin}{level}" for pin, level in self.state.items()) or "none"
        return f"{self.pin}_{self.output}_{side}"


def _levels(job):
    """Threshold voltages of the two edges, by the direction of the output."""
    vdd, share = job.corner.vdd, {key: value / 100 for key, value in job.thresholds.items()}
    rising = {"edge": "rise", "out": vdd * share["output_threshold_pct_rise"],
              "from": vdd * share["slew_lower_threshold_pct_rise"], "to": vdd * share["slew_upper_threshold_pct_rise"]}
    falling = {"edge": "fall", "out": vdd * share["output_threshold_pct_fall"],
               "from": vdd * share["slew_upper_threshold_pct_fall"], "to": vdd * share["slew_lower_threshold_pct_fall"]}
    up, down = (rising, falling) if job.sense == "positive_unate" else (falling, rising)
    values = {"in_up": vdd * share["input_threshold_pct_rise"], "in_down": vdd * share["input_threshold_pct_fall"]}
    for prefix, edge in (("up", up), ("down", down)):
        values.update({f"edge_{prefix}": edge["edge"], f"out_{prefix}": edge["out"],
                       f"from_{prefix}": edge["from"], f"to_{prefix}": edge["to"]})
    return {key: f"{value:.6g}" if isinstance(value, float) else value for key, value in values.items()}


def arc_deck(job):
    corner, thresholds = job.corner, job.thresholds
    lower = thresholds["slew_lower_threshold_pct_rise"]
    upper = thresholds["slew_upper_threshold_pct_rise"]
    ramp_share = (upper - lower) / 100 / thresholds["slew_derate_from_library"]
    slew_max, load_max = max(job.slews) * NS, max(job.loads) * PF
    sides = "\n".join(f"v{pin} {pin} 0 {corner.vdd if level else 0:g}" for pin, level in job.state.items())
    return render("arc.sp", cell=job.cell.name, pin=job.pin, output=job.output, when=when_string(job.state) or "always",
                  corner=corner.name, sides=sides, ports=" ".join(job.cell.ports),
                  slews=" ".join(f"{slew * NS:.6g}" for slew in job.slews),
                  loads=" ".join(f"{load * PF:.6g}" for load in job.loads),
                  ramp_share=f"{ramp_share:.6g}", start=f"{START_S:g}",
                  settle_floor=f"{SETTLE_FLOOR_S:g}", settle_per_farad=f"{SETTLE_SLEWS * slew_max / load_max:.6g}",
                  edge_per_farad=f"{EDGE_SLEWS * slew_max / load_max:.6g}", edge_floor=f"{EDGE_FLOOR_S:g}",
                  steps=STEPS, **_levels(job), **model_values(corner))


def run_arc(job):
    """Run one arc deck; every grid point must give both edges, settled to the rail."""
    text = run(arc_deck(job), job.folder / job.name, "arc")
    rows = records(text, "point", 10)
    shape = (len(job.slews), len(job.loads))
    if len(rows) != shape[0] * shape[1]:
        raise DacornerError(f"arc deck {job.folder / job.name}: {len(rows)} points reported, expected {shape[0] * shape[1]}")
    data = np.array(rows)
    expected_slews = np.repeat(np.array(job.slews) * NS, shape[1])
    expected_loads = np.tile(np.array(job.loads) * PF, shape[0])
    if not (np.allclose(data[:, 0], expected_slews, rtol=1e-5) and np.allclose(data[:, 1], expected_loads, rtol=1e-5)):
        raise DacornerError(f"arc deck {job.folder / job.name}: points out of grid order")
    vdd = job.corner.vdd
    up_high = (job.sense == "positive_unate")
    for column, high in ((5, up_high), (9, not up_high)):
        target = vdd if high else 0.0
        worst = np.max(np.abs(data[:, column] - target))
        if worst > SETTLED_SHARE * vdd:
            raise DacornerError(f"arc deck {job.folder / job.name}: output {worst:.3f} V from its rail at the end of an edge")
    if np.any(data[:, [3, 7]] <= 0):
        raise DacornerError(f"arc deck {job.folder / job.name}: an output slew is not positive")
    table = lambda column: data[:, column].reshape(shape)
    return Mode(job.cell.name, job.pin, job.output, dict(job.state), job.sense,
                table(2) / NS, table(3) / NS, table(6) / NS, table(7) / NS, table(4), table(8))
