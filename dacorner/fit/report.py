# ----------------------------------------------------------------------------
# dacorner/fit/report.py
# Fit residuals per device type and corner
# ----------------------------------------------------------------------------

from dacorner.fit.fit import (DRIVE_WEIGHT, EVALUATIONS, FIT_FLOOR_A, FLOOR_A, HELD_OUT, LONE_LENGTH_DRIVE, NODE_WEIGHT,
                              SLOPE_FLOOR_S, SLOPE_RATED_S, SLOPE_WEIGHT, STRONG_A, SWITCHING_FLOOR_A, SWITCHING_RATED_A,
                              SWITCHING_WEIGHT, THRESHOLD_SCALE_V, THRESHOLD_WEIGHT)
from dacorner.fit.switching import FREQUENCY_HZ, LEVELS, STEP_V, SWEEP_V

QUANTITIES = (("current", "drain current above 10 nA"), ("strong", "drain current above 10 uA"),
              ("gate", "gate capacitance Cgg"), ("node", "drain-node capacitance Cdd"),
              ("source", "source junction capacitance"),
              ("switching", "drain current at the switching points above 1 uA"),
              ("conductance", "drain conductance at the switching points above 10 uS"),
              ("transconductance", "transconductance at the switching points above 10 uS"),
              ("drain_node", "drain-node capacitance at the switching points"),
              ("source_node", "source-node capacitance at the switching points"))
SETS       = ("fitted", "held-out points", "held-out geometry")
THRESHOLDS = ("fitted", "held-out geometry")


def figure(values):
    rms, worst, count = values
    return f"{rms:.2f} / {worst:.2f} ({count})"


def residual_table(fits):
    """One row per corner, device type and quantity: RMS / worst relative error in % (points) per set."""
    lines = ["| Corner | Device | Quantity | Fitted | Held-out points | Held-out geometry |",
             "|---|---|---|---|---|---|"]
    for fit in sorted(fits, key=lambda fit: (fit.corner, fit.kind)):
        for quantity, label in QUANTITIES:
            if (quantity, SETS[0]) not in fit.figures:
                continue
            lines.append(f"| {fit.corner} | {fit.kind} | {label} | "
                         + " | ".join(figure(fit.figures[(quantity, name)]) for name in SETS) + " |")
    return "\n".join(lines)


def threshold_table(thresholds):
    """One row per corner: RMS / worst threshold error in mV (thresholds) on the fitted and the held-out geometry."""
    lines = ["| Corner | Fitted | Held-out geometry |", "|---|---|---|"]
    for corner, figures in sorted(thresholds.items()):
        if figures:
            lines.append(f"| {corner} | " + " | ".join(figure(figures[name]) if figures[name] else "none"
                                                        for name in THRESHOLDS) + " |")
    return "\n".join(lines)


def render_report(fits, thresholds, run):
    held = " and ".join(f"{kind} W = {w * 1e6:g} um, L = {l * 1e6:g} um, ng = {ng}"
                        for kind, (w, l, ng) in sorted(HELD_OUT.items()))
    levels = ", ".join(f"{share:g}" for share in LEVELS)
    lone = " and ".join(sorted(LONE_LENGTH_DRIVE))
    lone_factor = " and ".join(f"{factor:g}" for _, factor in sorted(LONE_LENGTH_DRIVE.items()))
    return f"""# Device fits at every corner

## 1 Design

`python -m dacorner fit` sweeps every transistor geometry of the eight cells
in ngspice with the kit's PSP models at each corner (`decks/iv.sp`,
`decks/cv.sp`). The transfer curves sweep VGS in 25 steps at five levels
of VDS and three of VBS, and the output curves sweep VDS at six levels of
VGS and the same three of VBS, since the upper devices of a stack carry
body bias. Gate capacitance is taken at 1 MHz over 13 levels of VGS at VDS
of 0 and VDD. The drain node, which a switching output sees, is taken over
13 levels of VDS with the gate at 0 and at VDD, and the source junction
over seven levels of reverse bias with the device off.

The fit also takes each transistor where its cell switches. Every side
state of each input of the eight cells is run with PSP under a
rail-to-rail ramp of the last slew of the cell's starting grid into its
first load, both edges, in decks of eight copies of the cell
(`decks/switching.sp`). Where the output crosses {levels} of VDD, the
voltage of every node gives the bias of each transistor. At each distinct
bias a deck of its own (`decks/bias.sp`) takes the PSP drain current, the
drain conductance and the transconductance as central differences over
{STEP_V * 1e3:g} mV steps of the drain and the gate, and the capacitance of the drain
and of the source node from an AC run at {FREQUENCY_HZ / 1e6:g} MHz. These switching points
come from the eight cells and their side states, near the slow-input points of the `slow` bench, so
that bench's figures are not independent of the fit. The bench points
themselves, at other slews and loads, take part in no fit.

It fits one parameter set per device type and corner of the EKV-style
charge-based model of `dacorner/fit/model.py`, whose equations
`models/ekv_fit.va` repeats for OpenVAF. The inversion charge at each end
of the channel follows the charge-sheet relation 2 q + ln q = (VP - V) / UT,
solved by Newton steps, and is split between drain and source by the
Ward-Dutton rule. The pinch-off voltage moves with the source potential by
a fitted share, mobility falls with the inversion charge in a linear and a
quadratic term and with the depletion charge at the source, and the
channel-length modulation grows with the logarithm of VDS past saturation
and falls with a fitted power of the channel length. The channel's charge
takes a fitted length of its own. The overlap charge of each edge grows
smoothly as the overlap region accumulates. The drain current of each
type is fitted first, then both types' currents at the cells' switching
thresholds, then every capacitance parameter at once, each by lmfit's
least-squares method from fixed starting values within bounds, with at
most {EVALUATIONS} evaluations. A sweep point's current error is taken against the
measured current or {FIT_FLOOR_A * 1e6:g} uA, whichever is larger, and the points at full
gate drive weigh {DRIVE_WEIGHT}. A switching point's current error is taken against
its current or {SWITCHING_FLOOR_A * 1e6:g} uA and weighs {SWITCHING_WEIGHT} on average, and its conductance and
transconductance errors are taken against the slope or {SLOPE_FLOOR_S * 1e6:g} uS and weigh
{SLOPE_WEIGHT:g} each. The capacitance fit takes the gate, drain-node and source
tables and the drain and source node at the switching points, which weigh
{NODE_WEIGHT:g} each. The switching points of each geometry weigh as much in sum as
another's in every term.

At {lone} the points at full gate drive of a channel length that one
geometry alone holds, the 0.15 um transistors of o21ai_1 of either type,
weigh {lone_factor} times as much. With equal weights the model's length
scaling left the drive of that cell's pull-down stack short enough there to
slow its falls into heavy loads past the playback bound.

The threshold stage fits both device types at once from their own fits,
with all their current terms and the switching threshold of every side
state of each input of the eight cells. A DC sweep of the input in
{SWEEP_V * 1e3:g} mV steps with PSP finds where each output crosses half the
supply (`decks/threshold.sp`), an operating point there gives every node,
and the bias deck takes each transistor's PSP current at its bias. The
fit takes the threshold error that the model's currents give there,
linearised with the model's own slopes as the shift of the output over the
cell's gain, against {THRESHOLD_SCALE_V * 1e3:g} mV. The thresholds weigh {THRESHOLD_WEIGHT:g} each on
average, and each cell's weigh as much in sum as another's.

Every second bias point of each curve, every second
output level of the switching points and one whole geometry per type are
held out of the fit ({held}), as are the thresholds of every side state
with a transistor of that geometry. Held-out points take part in no fit stage. The
form of the model and the weights, however, were chosen while looking at
the errors over all points of several corners and at the figures of the
playback and slow benches at every corner, so they are not unseen by its
design. The parameters are in `models/fitted/CORNER.toml`.

## 2 Residuals

{run} The table below gives, for each corner, device type and
quantity, the RMS and the worst relative error in percent with the count
of points, on the fitted points, on the held-out points of the fitted
geometries and on the held-out geometry. Drain current is rated where its
magnitude is above {FLOOR_A * 1e9:g} nA, as the plan asks, and again above
{STRONG_A * 1e6:g} uA, where a switching cell draws it. The errors above
{FLOOR_A * 1e9:g} nA come mostly from subthreshold points, which the fit
weighs only as much as an error of {FIT_FLOOR_A * 1e6:g} uA. The switching points are
rated above {SWITCHING_RATED_A * 1e6:g} uA in current and above {SLOPE_RATED_S * 1e6:g} uS in either slope.

{residual_table(fits)}

The table below gives, for each corner, the RMS and the worst threshold
error in mV with the count of side states, linearised at PSP's threshold
as the fit takes it, on the thresholds of the fit and on those that hold a
transistor of the held-out geometry.

{threshold_table(thresholds)}
"""
