# ----------------------------------------------------------------------------
# dacorner/fit/report.py
# Fit residuals per device type and corner
# ----------------------------------------------------------------------------

from dacorner.fit.fit import EVALUATIONS, FIT_FLOOR_A, FLOOR_A, HELD_OUT, STRONG_A

QUANTITIES = (("current", "drain current above 10 nA"), ("strong", "drain current above 10 uA"),
              ("gate", "gate capacitance Cgg"), ("node", "drain-node capacitance Cdd"),
              ("source", "source junction capacitance"))
SETS       = ("fitted", "held-out points", "held-out geometry")


def figure(values):
    rms, worst, count = values
    return f"{rms:.2f} / {worst:.2f} ({count})"


def residual_table(fits):
    """One row per corner, device type and quantity: RMS / worst relative error in % (points) per set."""
    lines = ["| Corner | Device | Quantity | Fitted | Held-out points | Held-out geometry |",
             "|---|---|---|---|---|---|"]
    for fit in sorted(fits, key=lambda fit: (fit.corner, fit.kind)):
        for quantity, label in QUANTITIES:
            lines.append(f"| {fit.corner} | {fit.kind} | {label} | "
                         + " | ".join(figure(fit.figures[(quantity, name)]) for name in SETS) + " |")
    return "\n".join(lines)


def render_report(fits, run):
    held = " and ".join(f"{kind} W = {w * 1e6:g} um, L = {l * 1e6:g} um, ng = {ng}"
                        for kind, (w, l, ng) in sorted(HELD_OUT.items()))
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
over seven levels of reverse bias with the device off. It fits one
parameter set per device type and corner of the EKV-style charge-based
model of `dacorner/fit/model.py`, whose equations `models/ekv_fit.va`
repeats for OpenVAF. The inversion charge at each end of the channel
follows the charge-sheet relation 2 q + ln q = (VP - V) / UT, solved by
Newton steps, and is split between drain and source by the Ward-Dutton
rule. The overlap charge of each edge grows smoothly as the overlap region
accumulates. The drain current is fitted
first, then every capacitance parameter at once over the gate, drain-node
and source tables, each by lmfit's least-squares method from fixed
starting values within bounds, with at most {EVALUATIONS} evaluations.
The current error of the fit is taken against the measured current or
{FIT_FLOOR_A * 1e6:g} uA, whichever is larger, so that the fit follows the
currents that switch a cell (section 5 gives the smaller floors tried). Every
second bias point of each curve and one whole geometry per type are held
out of the fit ({held}). Held-out points take part in no fit stage. The
form of the model, however, was chosen while looking at the errors over
all points of typ_1p20V_25C and slow_1p08V_m55C and at the playback points
of every corner, so they are not unseen by its design. The parameters are in `models/fitted/CORNER.toml`.

## 2 Residuals

{run} The table below gives, for each corner, device type and
quantity, the RMS and the worst relative error in percent with the count
of points, on the fitted points, on the held-out points of the fitted
geometries and on the held-out geometry. Drain current is rated where its
magnitude is above {FLOOR_A * 1e9:g} nA, as the plan asks, and again above
{STRONG_A * 1e6:g} uA, where a switching cell draws it. The errors above
{FLOOR_A * 1e9:g} nA come mostly from subthreshold points, which the fit
weighs only as much as an error of {FIT_FLOOR_A * 1e6:g} uA.

{residual_table(fits)}
"""
