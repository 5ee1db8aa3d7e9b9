# Device fits at every corner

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
(`decks/switching.sp`). Where the output crosses 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1 of VDD, the
voltage of every node gives the bias of each transistor. At each distinct
bias a deck of its own (`decks/bias.sp`) takes the PSP drain current, the
drain conductance and the transconductance as central differences over
1 mV steps of the drain and the gate, and the capacitance of the drain
and of the source node from an AC run at 1 MHz. These switching points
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
most 4000 evaluations. A sweep point's current error is taken against the
measured current or 10 uA, whichever is larger, and the points at full
gate drive weigh 8. A switching point's current error is taken against
its current or 0.1 uA and weighs 4 on average, and its conductance and
transconductance errors are taken against the slope or 1 uS and weigh
1 each. The capacitance fit takes the gate, drain-node and source
tables and the drain and source node at the switching points, which weigh
1 each. The switching points of each geometry weigh as much in sum as
another's in every term.

At slow_1p08V_m55C the points at full gate drive of a channel length that one
geometry alone holds, the 0.15 um transistors of o21ai_1 of either type,
weigh 2 times as much. With equal weights the model's length
scaling left the drive of that cell's pull-down stack short enough there to
slow its falls into heavy loads past the playback bound.

The threshold stage fits both device types at once from their own fits,
with all their current terms and the switching threshold of every side
state of each input of the eight cells. A DC sweep of the input in
0.5 mV steps with PSP finds where each output crosses half the
supply (`decks/threshold.sp`), an operating point there gives every node,
and the bias deck takes each transistor's PSP current at its bias. The
fit takes the threshold error that the model's currents give there,
linearised with the model's own slopes as the shift of the output over the
cell's gain, against 1 mV. The thresholds weigh 0.3 each on
average, and each cell's weigh as much in sum as another's.

Every second bias point of each curve, every second
output level of the switching points and one whole geometry per type are
held out of the fit (sg13_lv_nmos W = 0.64 um, L = 0.13 um, ng = 1 and sg13_lv_pmos W = 1 um, L = 0.13 um, ng = 1), as are the thresholds of every side state
with a transistor of that geometry. Held-out points take part in no fit stage. The
form of the model and the weights, however, were chosen while looking at
the errors over all points of several corners and at the figures of the
playback and slow benches at every corner, so they are not unseen by its
design. The parameters are in `models/fitted/CORNER.toml`.

## 2 Residuals

The residuals were made by `python -m dacorner fit` on the tree that became the commit after 5bd53ee that weighs the lone channel length, with every corner of the locked list and the geometries of 8 cells. The table below gives, for each corner, device type and
quantity, the RMS and the worst relative error in percent with the count
of points, on the fitted points, on the held-out points of the fitted
geometries and on the held-out geometry. Drain current is rated where its
magnitude is above 10 nA, as the plan asks, and again above
10 uA, where a switching cell draws it. The errors above
10 nA come mostly from subthreshold points, which the fit
weighs only as much as an error of 10 uA. The switching points are
rated above 1 uA in current and above 10 uS in either slope.

| Corner | Device | Quantity | Fitted | Held-out points | Held-out geometry |
|---|---|---|---|---|---|
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 nA | 20.36 / 259.53 (1825) | 21.44 / 244.57 (1788) | 12.25 / 110.68 (716) |
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 uA | 3.14 / 22.04 (1514) | 3.21 / 26.62 (1471) | 1.96 / 9.15 (559) |
| fast_1p32V_m40C | sg13_lv_nmos | gate capacitance Cgg | 4.42 / 11.11 (70) | 4.74 / 11.71 (60) | 2.80 / 5.71 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 4.00 / 8.77 (70) | 3.99 / 8.30 (60) | 3.32 / 5.68 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | source junction capacitance | 2.66 / 5.45 (20) | 2.50 / 4.79 (15) | 1.67 / 2.69 (7) |
| fast_1p32V_m40C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.56 / 12.76 (841) | 2.86 / 13.34 (687) | 3.85 / 17.76 (1739) |
| fast_1p32V_m40C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 6.97 / 29.42 (637) | 8.81 / 26.45 (519) | 6.20 / 26.85 (1391) |
| fast_1p32V_m40C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 6.57 / 19.42 (825) | 6.42 / 19.42 (682) | 7.89 / 23.48 (1756) |
| fast_1p32V_m40C | sg13_lv_nmos | drain-node capacitance at the switching points | 2.32 / 6.49 (1008) | 2.34 / 6.83 (816) | 2.92 / 7.46 (4271) |
| fast_1p32V_m40C | sg13_lv_nmos | source-node capacitance at the switching points | 2.17 / 6.88 (1008) | 2.11 / 6.67 (816) | 2.42 / 8.21 (4271) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 nA | 6.95 / 71.66 (1835) | 7.19 / 89.53 (1800) | 5.88 / 58.21 (723) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.00 / 21.44 (1527) | 2.97 / 23.25 (1478) | 2.03 / 14.38 (572) |
| fast_1p32V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.18 / 8.99 (70) | 3.07 / 7.53 (60) | 2.16 / 4.46 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 2.80 / 6.76 (70) | 3.08 / 8.49 (60) | 2.25 / 5.01 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | source junction capacitance | 2.13 / 5.12 (20) | 1.57 / 3.38 (15) | 1.28 / 3.02 (7) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.42 / 10.91 (1137) | 1.23 / 10.55 (917) | 3.04 / 12.45 (1770) |
| fast_1p32V_m40C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.66 / 19.98 (996) | 5.18 / 21.54 (790) | 3.79 / 22.57 (1369) |
| fast_1p32V_m40C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.92 / 14.13 (1073) | 2.86 / 12.62 (867) | 4.86 / 15.30 (1665) |
| fast_1p32V_m40C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.42 / 7.51 (1520) | 1.80 / 7.53 (1224) | 1.53 / 4.51 (4131) |
| fast_1p32V_m40C | sg13_lv_pmos | source-node capacitance at the switching points | 1.17 / 5.02 (1520) | 1.14 / 4.90 (1224) | 0.89 / 4.19 (4131) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 nA | 18.51 / 231.41 (1814) | 18.40 / 211.04 (1774) | 10.22 / 101.18 (711) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.45 / 23.82 (1501) | 3.54 / 28.45 (1458) | 2.19 / 10.59 (555) |
| fast_1p32V_m55C | sg13_lv_nmos | gate capacitance Cgg | 4.57 / 11.89 (70) | 5.03 / 13.12 (60) | 2.98 / 6.52 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 4.04 / 9.11 (70) | 4.14 / 8.59 (60) | 3.45 / 5.93 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | source junction capacitance | 2.88 / 6.01 (20) | 2.55 / 5.00 (15) | 1.84 / 3.33 (7) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.89 / 14.99 (814) | 3.11 / 15.69 (677) | 4.10 / 18.80 (1720) |
| fast_1p32V_m55C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 6.87 / 22.99 (617) | 6.42 / 20.27 (497) | 5.37 / 23.67 (1368) |
| fast_1p32V_m55C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 7.50 / 21.63 (802) | 7.22 / 21.31 (672) | 8.68 / 25.68 (1742) |
| fast_1p32V_m55C | sg13_lv_nmos | drain-node capacitance at the switching points | 2.51 / 6.94 (980) | 2.48 / 6.58 (808) | 3.19 / 8.08 (4304) |
| fast_1p32V_m55C | sg13_lv_nmos | source-node capacitance at the switching points | 2.30 / 7.04 (980) | 2.24 / 6.87 (808) | 2.54 / 8.64 (4304) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 nA | 7.37 / 80.67 (1822) | 8.24 / 111.97 (1789) | 5.83 / 53.58 (718) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 uA | 2.91 / 22.15 (1517) | 2.91 / 23.23 (1464) | 2.00 / 15.14 (568) |
| fast_1p32V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.33 / 9.57 (70) | 3.10 / 7.02 (60) | 2.28 / 4.87 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 2.84 / 6.80 (70) | 3.10 / 8.60 (60) | 2.27 / 5.10 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | source junction capacitance | 2.16 / 5.23 (20) | 1.59 / 3.45 (15) | 1.30 / 3.08 (7) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.60 / 9.32 (1118) | 1.30 / 9.14 (909) | 2.60 / 11.46 (1760) |
| fast_1p32V_m55C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.99 / 20.21 (967) | 5.38 / 23.84 (781) | 3.96 / 19.31 (1362) |
| fast_1p32V_m55C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.94 / 13.87 (1053) | 2.91 / 12.44 (862) | 4.63 / 13.18 (1656) |
| fast_1p32V_m55C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.43 / 7.34 (1503) | 1.81 / 7.68 (1219) | 1.53 / 4.59 (4145) |
| fast_1p32V_m55C | sg13_lv_pmos | source-node capacitance at the switching points | 1.18 / 5.03 (1503) | 1.16 / 4.88 (1219) | 0.88 / 4.31 (4145) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 nA | 37.04 / 457.73 (1860) | 35.13 / 500.40 (1823) | 21.45 / 198.93 (732) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 uA | 2.52 / 28.66 (1704) | 2.64 / 30.46 (1666) | 2.04 / 12.74 (659) |
| fast_1p65V_m40C | sg13_lv_nmos | gate capacitance Cgg | 5.40 / 12.66 (70) | 5.03 / 10.89 (60) | 3.37 / 7.36 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 3.56 / 7.53 (70) | 3.58 / 8.03 (60) | 2.93 / 4.57 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | source junction capacitance | 3.25 / 6.58 (20) | 3.27 / 6.17 (15) | 2.54 / 3.39 (7) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current at the switching points above 1 uA | 1.91 / 8.80 (831) | 1.85 / 10.39 (657) | 5.69 / 25.43 (1980) |
| fast_1p65V_m40C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 4.71 / 14.43 (760) | 7.35 / 21.88 (628) | 5.95 / 27.50 (1874) |
| fast_1p65V_m40C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 3.15 / 23.20 (820) | 2.99 / 14.50 (647) | 7.86 / 30.87 (1847) |
| fast_1p65V_m40C | sg13_lv_nmos | drain-node capacitance at the switching points | 2.37 / 7.15 (990) | 2.58 / 8.20 (770) | 3.37 / 9.74 (4276) |
| fast_1p65V_m40C | sg13_lv_nmos | source-node capacitance at the switching points | 2.47 / 7.76 (990) | 2.35 / 7.44 (770) | 2.78 / 9.57 (4276) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 nA | 8.95 / 62.70 (1871) | 8.93 / 54.72 (1832) | 8.88 / 54.21 (738) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.72 / 31.93 (1707) | 3.81 / 41.15 (1663) | 3.26 / 20.75 (665) |
| fast_1p65V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.22 / 7.77 (70) | 3.66 / 11.36 (60) | 2.05 / 5.74 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 2.98 / 7.39 (70) | 2.92 / 6.97 (60) | 2.36 / 5.47 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | source junction capacitance | 2.33 / 5.67 (20) | 1.74 / 3.75 (15) | 1.41 / 3.30 (7) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.78 / 24.72 (1115) | 1.71 / 22.49 (900) | 6.91 / 29.38 (2058) |
| fast_1p65V_m40C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.14 / 18.45 (1126) | 3.50 / 23.87 (909) | 4.43 / 31.11 (1859) |
| fast_1p65V_m40C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.68 / 20.21 (1088) | 2.71 / 25.72 (872) | 6.79 / 29.51 (1858) |
| fast_1p65V_m40C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.66 / 7.11 (1502) | 1.52 / 6.91 (1210) | 1.74 / 5.09 (4152) |
| fast_1p65V_m40C | sg13_lv_pmos | source-node capacitance at the switching points | 1.26 / 5.39 (1502) | 1.26 / 5.52 (1210) | 0.98 / 4.41 (4152) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 nA | 4.77 / 25.60 (1784) | 4.91 / 30.18 (1748) | 4.03 / 16.83 (692) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 uA | 2.39 / 16.32 (947) | 2.49 / 16.07 (893) | 1.86 / 4.81 (302) |
| slow_0p90V_125C | sg13_lv_nmos | gate capacitance Cgg | 2.92 / 7.48 (70) | 2.78 / 6.20 (60) | 1.85 / 4.88 (26) |
| slow_0p90V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 2.99 / 6.26 (70) | 2.92 / 6.06 (60) | 2.32 / 4.11 (26) |
| slow_0p90V_125C | sg13_lv_nmos | source junction capacitance | 1.92 / 4.64 (20) | 1.69 / 4.11 (15) | 1.65 / 2.71 (7) |
| slow_0p90V_125C | sg13_lv_nmos | drain current at the switching points above 1 uA | 3.04 / 10.92 (443) | 3.18 / 9.14 (356) | 2.83 / 5.58 (715) |
| slow_0p90V_125C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 5.63 / 15.02 (295) | 6.27 / 14.24 (242) | 2.97 / 8.87 (1055) |
| slow_0p90V_125C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.43 / 10.77 (446) | 4.52 / 8.85 (365) | 5.79 / 8.60 (640) |
| slow_0p90V_125C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.27 / 3.61 (962) | 1.31 / 3.71 (765) | 1.48 / 2.73 (4005) |
| slow_0p90V_125C | sg13_lv_nmos | source-node capacitance at the switching points | 1.34 / 4.25 (962) | 1.28 / 4.13 (765) | 1.48 / 3.92 (4005) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 nA | 3.06 / 16.39 (1813) | 3.02 / 13.80 (1779) | 2.81 / 12.73 (706) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 uA | 1.73 / 13.33 (925) | 1.70 / 12.77 (859) | 1.23 / 3.21 (292) |
| slow_0p90V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.38 / 6.75 (70) | 3.35 / 7.06 (60) | 2.38 / 3.67 (26) |
| slow_0p90V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 1.92 / 5.37 (70) | 1.96 / 4.66 (60) | 1.37 / 3.38 (26) |
| slow_0p90V_125C | sg13_lv_pmos | source junction capacitance | 1.52 / 3.64 (20) | 1.20 / 2.66 (15) | 0.80 / 1.86 (7) |
| slow_0p90V_125C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.24 / 4.84 (712) | 1.28 / 3.77 (569) | 1.51 / 2.73 (688) |
| slow_0p90V_125C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.67 / 14.90 (556) | 5.19 / 19.97 (454) | 2.30 / 11.11 (1037) |
| slow_0p90V_125C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.90 / 6.63 (638) | 2.56 / 6.71 (533) | 3.40 / 5.48 (580) |
| slow_0p90V_125C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.04 / 3.96 (1434) | 0.96 / 3.82 (1147) | 0.97 / 2.60 (3860) |
| slow_0p90V_125C | sg13_lv_pmos | source-node capacitance at the switching points | 0.90 / 3.61 (1434) | 0.90 / 3.70 (1147) | 0.64 / 2.56 (3860) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 nA | 7.44 / 52.91 (1824) | 7.71 / 65.33 (1786) | 6.21 / 38.03 (712) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 uA | 2.20 / 15.96 (1218) | 2.27 / 17.80 (1162) | 1.52 / 3.96 (424) |
| slow_1p08V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.44 / 8.00 (70) | 3.42 / 8.86 (60) | 2.23 / 5.45 (26) |
| slow_1p08V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 3.08 / 6.34 (70) | 2.98 / 6.05 (60) | 2.39 / 4.15 (26) |
| slow_1p08V_125C | sg13_lv_nmos | source junction capacitance | 2.15 / 4.90 (20) | 1.91 / 4.24 (15) | 1.63 / 2.80 (7) |
| slow_1p08V_125C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.21 / 10.34 (644) | 2.15 / 9.91 (519) | 1.93 / 5.00 (928) |
| slow_1p08V_125C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 4.55 / 12.58 (397) | 4.60 / 9.38 (306) | 2.70 / 9.42 (1127) |
| slow_1p08V_125C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.14 / 13.27 (672) | 3.62 / 12.90 (556) | 4.34 / 8.87 (988) |
| slow_1p08V_125C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.46 / 3.56 (982) | 1.48 / 4.11 (787) | 1.76 / 3.12 (4179) |
| slow_1p08V_125C | sg13_lv_nmos | source-node capacitance at the switching points | 1.67 / 5.28 (982) | 1.56 / 5.05 (787) | 1.93 / 4.99 (4179) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 nA | 4.47 / 26.71 (1847) | 4.42 / 22.90 (1808) | 4.37 / 20.35 (723) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 uA | 1.98 / 14.35 (1198) | 1.96 / 16.70 (1144) | 1.33 / 6.58 (419) |
| slow_1p08V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.17 / 7.64 (70) | 3.07 / 6.02 (60) | 2.02 / 3.18 (26) |
| slow_1p08V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.35 / 6.13 (70) | 2.27 / 5.73 (60) | 1.71 / 4.10 (26) |
| slow_1p08V_125C | sg13_lv_pmos | source junction capacitance | 1.73 / 4.15 (20) | 1.34 / 2.96 (15) | 0.99 / 2.28 (7) |
| slow_1p08V_125C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.30 / 6.46 (971) | 1.28 / 5.28 (778) | 1.06 / 3.34 (923) |
| slow_1p08V_125C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 3.28 / 14.89 (672) | 4.43 / 16.56 (521) | 2.34 / 9.99 (1142) |
| slow_1p08V_125C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.36 / 7.15 (862) | 2.05 / 7.13 (717) | 3.30 / 8.85 (1054) |
| slow_1p08V_125C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.15 / 4.93 (1496) | 1.11 / 4.84 (1207) | 1.20 / 3.46 (4087) |
| slow_1p08V_125C | sg13_lv_pmos | source-node capacitance at the switching points | 1.02 / 4.11 (1496) | 1.01 / 4.07 (1207) | 0.80 / 3.33 (4087) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 nA | 7.68 / 51.33 (1852) | 7.89 / 58.58 (1815) | 6.15 / 40.46 (721) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 uA | 2.25 / 15.44 (1249) | 2.24 / 17.30 (1200) | 1.47 / 4.42 (430) |
| slow_1p08V_150C | sg13_lv_nmos | gate capacitance Cgg | 3.51 / 8.05 (70) | 3.45 / 8.29 (60) | 2.24 / 5.26 (26) |
| slow_1p08V_150C | sg13_lv_nmos | drain-node capacitance Cdd | 3.03 / 6.03 (70) | 2.90 / 6.08 (60) | 2.31 / 3.94 (26) |
| slow_1p08V_150C | sg13_lv_nmos | source junction capacitance | 2.11 / 4.91 (20) | 1.89 / 4.24 (15) | 1.59 / 2.74 (7) |
| slow_1p08V_150C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.10 / 9.73 (701) | 2.10 / 9.71 (587) | 1.83 / 5.07 (1031) |
| slow_1p08V_150C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 4.97 / 13.67 (433) | 4.44 / 11.01 (325) | 2.51 / 10.93 (1170) |
| slow_1p08V_150C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 3.87 / 12.95 (711) | 3.47 / 12.98 (583) | 3.97 / 8.79 (1183) |
| slow_1p08V_150C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.45 / 3.48 (989) | 1.44 / 3.79 (811) | 1.75 / 3.18 (4262) |
| slow_1p08V_150C | sg13_lv_nmos | source-node capacitance at the switching points | 1.67 / 5.28 (989) | 1.57 / 5.11 (811) | 1.96 / 5.01 (4262) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 nA | 4.82 / 58.01 (1883) | 4.66 / 50.48 (1844) | 3.97 / 21.08 (733) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 uA | 1.98 / 16.44 (1239) | 1.92 / 14.74 (1181) | 1.26 / 7.23 (432) |
| slow_1p08V_150C | sg13_lv_pmos | gate capacitance Cgg | 3.25 / 7.91 (70) | 3.16 / 6.67 (60) | 2.10 / 3.31 (26) |
| slow_1p08V_150C | sg13_lv_pmos | drain-node capacitance Cdd | 2.36 / 5.77 (70) | 2.32 / 6.06 (60) | 1.74 / 4.05 (26) |
| slow_1p08V_150C | sg13_lv_pmos | source junction capacitance | 1.79 / 4.28 (20) | 1.39 / 3.04 (15) | 1.04 / 2.39 (7) |
| slow_1p08V_150C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.22 / 6.08 (1040) | 1.15 / 5.34 (847) | 1.09 / 4.55 (1066) |
| slow_1p08V_150C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 3.03 / 14.35 (696) | 4.34 / 14.93 (550) | 2.22 / 9.05 (1172) |
| slow_1p08V_150C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.06 / 6.76 (886) | 1.92 / 7.49 (743) | 2.89 / 8.30 (1238) |
| slow_1p08V_150C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.11 / 5.01 (1516) | 1.14 / 4.83 (1231) | 1.22 / 3.43 (4182) |
| slow_1p08V_150C | sg13_lv_pmos | source-node capacitance at the switching points | 1.02 / 4.00 (1516) | 1.01 / 3.98 (1231) | 0.76 / 3.26 (4182) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 nA | 12.08 / 77.46 (1564) | 12.06 / 79.57 (1520) | 8.29 / 37.39 (591) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.96 / 16.84 (1009) | 4.10 / 17.94 (963) | 3.71 / 15.82 (346) |
| slow_1p08V_m55C | sg13_lv_nmos | gate capacitance Cgg | 4.00 / 11.38 (70) | 4.02 / 11.00 (60) | 2.12 / 4.66 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 3.62 / 7.50 (70) | 3.42 / 7.21 (60) | 2.79 / 5.07 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | source junction capacitance | 1.87 / 4.72 (20) | 1.60 / 3.99 (15) | 1.53 / 2.75 (7) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current at the switching points above 1 uA | 6.36 / 17.11 (434) | 5.86 / 15.96 (357) | 6.73 / 15.91 (751) |
| slow_1p08V_m55C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 11.26 / 30.11 (291) | 17.15 / 41.69 (248) | 10.78 / 40.00 (1016) |
| slow_1p08V_m55C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 7.70 / 17.55 (447) | 8.70 / 25.29 (380) | 10.47 / 17.12 (768) |
| slow_1p08V_m55C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.72 / 6.41 (922) | 1.88 / 5.68 (738) | 2.03 / 4.23 (3835) |
| slow_1p08V_m55C | sg13_lv_nmos | source-node capacitance at the switching points | 1.48 / 4.26 (922) | 1.38 / 4.06 (738) | 1.94 / 5.28 (3835) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 nA | 6.10 / 31.02 (1559) | 6.00 / 31.15 (1521) | 5.43 / 29.09 (597) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 uA | 3.08 / 26.50 (1000) | 2.99 / 19.32 (948) | 2.24 / 11.88 (351) |
| slow_1p08V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.98 / 7.41 (70) | 3.97 / 7.55 (60) | 2.66 / 4.45 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 2.19 / 5.99 (70) | 2.15 / 6.24 (60) | 1.54 / 4.38 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | source junction capacitance | 1.42 / 3.79 (20) | 1.21 / 2.75 (15) | 0.67 / 1.62 (7) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current at the switching points above 1 uA | 2.41 / 9.07 (687) | 2.43 / 6.93 (551) | 2.16 / 4.23 (721) |
| slow_1p08V_m55C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 9.74 / 30.62 (581) | 9.70 / 30.31 (462) | 5.05 / 20.80 (1007) |
| slow_1p08V_m55C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 5.23 / 11.83 (626) | 4.79 / 12.05 (521) | 6.19 / 10.80 (838) |
| slow_1p08V_m55C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.27 / 4.36 (1349) | 1.22 / 4.54 (1076) | 0.88 / 2.82 (3718) |
| slow_1p08V_m55C | sg13_lv_pmos | source-node capacitance at the switching points | 1.01 / 4.49 (1349) | 0.99 / 4.13 (1076) | 0.76 / 3.39 (3718) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 nA | 7.72 / 73.73 (1862) | 7.60 / 63.91 (1825) | 6.09 / 44.00 (728) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 uA | 2.68 / 20.55 (1485) | 2.75 / 20.99 (1439) | 1.62 / 5.68 (544) |
| slow_1p35V_125C | sg13_lv_nmos | gate capacitance Cgg | 4.17 / 10.77 (70) | 4.09 / 9.60 (60) | 2.83 / 6.76 (26) |
| slow_1p35V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 3.09 / 7.49 (70) | 3.02 / 8.40 (60) | 2.41 / 4.69 (26) |
| slow_1p35V_125C | sg13_lv_nmos | source junction capacitance | 2.36 / 5.50 (20) | 2.19 / 4.77 (15) | 1.81 / 3.04 (7) |
| slow_1p35V_125C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.31 / 9.09 (835) | 2.53 / 9.14 (675) | 3.73 / 13.30 (1701) |
| slow_1p35V_125C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 6.01 / 27.09 (563) | 9.34 / 28.71 (477) | 4.77 / 26.93 (1353) |
| slow_1p35V_125C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.12 / 11.01 (802) | 3.97 / 10.74 (657) | 5.96 / 13.35 (1671) |
| slow_1p35V_125C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.55 / 3.65 (1020) | 1.60 / 4.25 (819) | 2.09 / 4.63 (4370) |
| slow_1p35V_125C | sg13_lv_nmos | source-node capacitance at the switching points | 1.60 / 5.34 (1020) | 1.48 / 4.92 (819) | 2.09 / 6.28 (4370) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 nA | 6.04 / 46.50 (1880) | 6.21 / 51.45 (1841) | 5.65 / 38.12 (737) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 uA | 2.75 / 20.32 (1471) | 2.71 / 22.64 (1421) | 1.79 / 10.04 (541) |
| slow_1p35V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.48 / 9.48 (70) | 3.52 / 9.79 (60) | 2.10 / 4.02 (26) |
| slow_1p35V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.45 / 6.10 (70) | 2.63 / 6.55 (60) | 1.89 / 4.34 (26) |
| slow_1p35V_125C | sg13_lv_pmos | source junction capacitance | 1.87 / 4.76 (20) | 1.46 / 3.34 (15) | 1.09 / 2.53 (7) |
| slow_1p35V_125C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.23 / 11.49 (1160) | 1.12 / 10.15 (928) | 2.65 / 12.19 (1745) |
| slow_1p35V_125C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 3.45 / 16.36 (871) | 4.20 / 13.88 (700) | 2.40 / 12.51 (1368) |
| slow_1p35V_125C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 1.95 / 10.84 (1026) | 2.15 / 10.57 (830) | 3.93 / 15.16 (1587) |
| slow_1p35V_125C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.25 / 5.43 (1559) | 1.44 / 5.43 (1246) | 1.24 / 3.76 (4285) |
| slow_1p35V_125C | sg13_lv_pmos | source-node capacitance at the switching points | 1.08 / 4.06 (1559) | 1.08 / 4.17 (1246) | 0.77 / 3.52 (4285) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 nA | 6.94 / 53.69 (1771) | 7.28 / 52.74 (1734) | 5.33 / 31.55 (691) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 uA | 2.75 / 18.85 (1131) | 2.69 / 16.12 (1082) | 2.36 / 7.61 (392) |
| typ_1p00V_25C | sg13_lv_nmos | gate capacitance Cgg | 3.54 / 7.93 (70) | 3.54 / 10.21 (60) | 1.94 / 4.13 (26) |
| typ_1p00V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 3.59 / 7.70 (70) | 3.55 / 7.43 (60) | 2.87 / 4.76 (26) |
| typ_1p00V_25C | sg13_lv_nmos | source junction capacitance | 2.29 / 5.27 (20) | 1.96 / 4.40 (15) | 1.70 / 3.15 (7) |
| typ_1p00V_25C | sg13_lv_nmos | drain current at the switching points above 1 uA | 3.21 / 8.81 (507) | 3.22 / 9.41 (406) | 3.68 / 7.72 (815) |
| typ_1p00V_25C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 8.83 / 22.88 (360) | 11.08 / 24.35 (281) | 5.71 / 24.06 (1064) |
| typ_1p00V_25C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.53 / 10.80 (568) | 4.49 / 9.53 (457) | 5.40 / 10.15 (794) |
| typ_1p00V_25C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.73 / 5.83 (963) | 1.76 / 5.43 (771) | 2.07 / 3.87 (4018) |
| typ_1p00V_25C | sg13_lv_nmos | source-node capacitance at the switching points | 1.77 / 5.55 (963) | 1.66 / 5.34 (771) | 2.06 / 5.44 (4018) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 nA | 4.64 / 22.23 (1789) | 4.62 / 20.58 (1747) | 4.55 / 20.69 (700) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 uA | 2.06 / 16.65 (1124) | 1.98 / 14.59 (1064) | 1.51 / 7.82 (396) |
| typ_1p00V_25C | sg13_lv_pmos | gate capacitance Cgg | 2.94 / 6.12 (70) | 2.95 / 7.26 (60) | 1.93 / 2.82 (26) |
| typ_1p00V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.29 / 6.49 (70) | 2.23 / 5.60 (60) | 1.70 / 4.28 (26) |
| typ_1p00V_25C | sg13_lv_pmos | source junction capacitance | 1.63 / 4.04 (20) | 1.24 / 2.86 (15) | 0.93 / 2.18 (7) |
| typ_1p00V_25C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.64 / 6.08 (801) | 1.65 / 6.24 (636) | 1.44 / 3.61 (797) |
| typ_1p00V_25C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.46 / 20.81 (630) | 5.27 / 20.17 (494) | 3.04 / 12.65 (1061) |
| typ_1p00V_25C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 3.32 / 7.75 (765) | 2.99 / 7.26 (624) | 4.14 / 7.35 (870) |
| typ_1p00V_25C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.14 / 4.37 (1469) | 1.08 / 5.06 (1163) | 1.15 / 3.33 (3909) |
| typ_1p00V_25C | sg13_lv_pmos | source-node capacitance at the switching points | 0.99 / 4.33 (1469) | 0.97 / 4.30 (1163) | 0.83 / 3.46 (3909) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 nA | 11.69 / 112.39 (1813) | 11.40 / 83.96 (1774) | 8.52 / 72.77 (710) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 uA | 2.88 / 20.26 (1372) | 2.81 / 18.70 (1325) | 2.23 / 6.54 (493) |
| typ_1p20V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.40 / 11.39 (70) | 4.38 / 10.40 (60) | 2.75 / 5.12 (26) |
| typ_1p20V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 3.39 / 7.72 (70) | 3.45 / 7.85 (60) | 2.78 / 4.64 (26) |
| typ_1p20V_25C | sg13_lv_nmos | source junction capacitance | 2.50 / 5.67 (20) | 2.15 / 4.58 (15) | 1.67 / 3.33 (7) |
| typ_1p20V_25C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.67 / 10.53 (773) | 2.64 / 8.77 (621) | 3.10 / 12.48 (1545) |
| typ_1p20V_25C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 5.81 / 17.36 (495) | 3.89 / 11.85 (388) | 3.32 / 14.45 (1231) |
| typ_1p20V_25C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 5.13 / 17.38 (750) | 4.49 / 17.27 (601) | 5.41 / 13.21 (1526) |
| typ_1p20V_25C | sg13_lv_nmos | drain-node capacitance at the switching points | 2.09 / 5.03 (979) | 2.09 / 4.98 (801) | 2.64 / 5.87 (4230) |
| typ_1p20V_25C | sg13_lv_nmos | source-node capacitance at the switching points | 1.99 / 6.36 (979) | 1.85 / 5.91 (801) | 2.44 / 6.86 (4230) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 nA | 5.28 / 28.79 (1819) | 5.36 / 34.35 (1785) | 5.12 / 26.51 (715) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 uA | 2.45 / 20.43 (1363) | 2.30 / 19.44 (1310) | 1.72 / 10.89 (500) |
| typ_1p20V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.23 / 9.00 (70) | 3.06 / 6.00 (60) | 2.11 / 4.31 (26) |
| typ_1p20V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.63 / 6.22 (70) | 2.64 / 7.21 (60) | 1.97 / 4.40 (26) |
| typ_1p20V_25C | sg13_lv_pmos | source junction capacitance | 1.76 / 4.35 (20) | 1.35 / 3.00 (15) | 0.98 / 2.32 (7) |
| typ_1p20V_25C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.46 / 8.53 (1097) | 1.29 / 7.67 (874) | 1.73 / 7.49 (1583) |
| typ_1p20V_25C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 3.68 / 18.10 (792) | 4.50 / 16.52 (642) | 2.76 / 12.79 (1248) |
| typ_1p20V_25C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.63 / 9.72 (976) | 2.38 / 8.25 (786) | 3.73 / 11.37 (1474) |
| typ_1p20V_25C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.23 / 5.93 (1519) | 1.41 / 6.32 (1220) | 1.24 / 3.84 (4127) |
| typ_1p20V_25C | sg13_lv_pmos | source-node capacitance at the switching points | 1.08 / 4.56 (1519) | 1.07 / 4.45 (1220) | 0.87 / 3.81 (4127) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 nA | 17.79 / 177.60 (1852) | 17.37 / 204.48 (1814) | 11.73 / 122.64 (726) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 uA | 2.89 / 25.84 (1599) | 2.82 / 24.25 (1553) | 1.75 / 9.35 (592) |
| typ_1p50V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.57 / 10.02 (70) | 4.73 / 10.14 (60) | 3.07 / 5.22 (26) |
| typ_1p50V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 3.31 / 7.42 (70) | 3.24 / 8.27 (60) | 2.63 / 4.62 (26) |
| typ_1p50V_25C | sg13_lv_nmos | source junction capacitance | 2.74 / 5.91 (20) | 2.65 / 5.29 (15) | 2.04 / 3.12 (7) |
| typ_1p50V_25C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.23 / 10.87 (850) | 2.52 / 11.18 (700) | 4.31 / 18.94 (1900) |
| typ_1p50V_25C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 5.97 / 26.37 (689) | 9.74 / 29.83 (582) | 6.55 / 29.09 (1522) |
| typ_1p50V_25C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.20 / 17.67 (840) | 3.93 / 14.57 (690) | 6.66 / 21.65 (1830) |
| typ_1p50V_25C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.96 / 6.00 (1006) | 2.05 / 5.91 (817) | 2.61 / 6.98 (4391) |
| typ_1p50V_25C | sg13_lv_nmos | source-node capacitance at the switching points | 1.86 / 6.29 (1006) | 1.79 / 6.00 (817) | 2.31 / 7.58 (4391) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 nA | 7.56 / 74.28 (1862) | 7.30 / 55.47 (1821) | 6.94 / 41.70 (731) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 uA | 3.33 / 30.43 (1587) | 3.22 / 24.21 (1546) | 2.28 / 16.85 (602) |
| typ_1p50V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.22 / 8.28 (70) | 3.48 / 10.76 (60) | 1.86 / 4.93 (26) |
| typ_1p50V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.64 / 6.78 (70) | 2.76 / 5.99 (60) | 2.06 / 4.93 (26) |
| typ_1p50V_25C | sg13_lv_pmos | source junction capacitance | 1.91 / 4.95 (20) | 1.48 / 3.38 (15) | 1.11 / 2.61 (7) |
| typ_1p50V_25C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.50 / 16.86 (1156) | 1.40 / 15.36 (939) | 4.42 / 18.84 (1909) |
| typ_1p50V_25C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.15 / 18.22 (1062) | 3.94 / 12.56 (865) | 3.24 / 20.99 (1506) |
| typ_1p50V_25C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.38 / 14.84 (1081) | 2.48 / 12.60 (885) | 5.40 / 21.44 (1736) |
| typ_1p50V_25C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.42 / 5.81 (1551) | 1.48 / 6.55 (1246) | 1.37 / 4.19 (4242) |
| typ_1p50V_25C | sg13_lv_pmos | source-node capacitance at the switching points | 1.15 / 4.81 (1551) | 1.14 / 4.78 (1246) | 0.89 / 4.05 (4242) |

The table below gives, for each corner, the RMS and the worst threshold
error in mV with the count of side states, linearised at PSP's threshold
as the fit takes it, on the thresholds of the fit and on those that hold a
transistor of the held-out geometry.

| Corner | Fitted | Held-out geometry |
|---|---|---|
| fast_1p32V_m40C | 0.23 / 0.61 (34) | 0.30 / 0.62 (68) |
| fast_1p32V_m55C | 0.35 / 0.85 (34) | 0.30 / 0.75 (68) |
| fast_1p65V_m40C | 0.26 / 0.66 (34) | 0.66 / 1.58 (68) |
| slow_0p90V_125C | 0.58 / 0.86 (34) | 0.26 / 0.89 (68) |
| slow_1p08V_125C | 0.22 / 0.76 (34) | 0.38 / 0.62 (68) |
| slow_1p08V_150C | 0.37 / 1.24 (34) | 0.37 / 0.63 (68) |
| slow_1p08V_m55C | 1.58 / 1.88 (34) | 1.32 / 2.11 (68) |
| slow_1p35V_125C | 0.31 / 0.83 (34) | 0.34 / 0.98 (68) |
| typ_1p00V_25C | 0.25 / 0.39 (34) | 0.15 / 0.77 (68) |
| typ_1p20V_25C | 0.29 / 0.63 (34) | 0.31 / 0.66 (68) |
| typ_1p50V_25C | 0.17 / 0.56 (34) | 0.43 / 0.97 (68) |

## 3 Playback

The playback bench is `python -m dacorner playback --cell CELL`, one
`[[bench]]` `playback_CELL` per cell in `signoff/dacorner.toml` with a
delay and a slew `[[spec]]` row each. For each input, output and sense it
takes the first sensitising side state and simulates six spread points with
both edges, once with the kit's PSP netlist and once with the fitted model.
The points are (0.031 ns, 4.3 fF) and (0.23 ns, 7.1 fF), and (0.42 ns,
0.09), (1.1 ns, 0.17), (0.075 ns, 0.4) and (1.7 ns, 0.57) of the cell's
largest written load, each checked to lie off every written grid of its
corner. The figure is the worst error of the fitted model against PSP as a
share of 5 % or 2 ps, whichever is larger. The slow-input bench,
`python -m dacorner slow --cell CELL` or the `[[bench]]` `slow_CELL`
(README section 1), takes two points in the last slew interval and the
first load interval of the same grid, where the delay is a few ps of a ramp
several ns long and is set by the balance of the cell's pull-up and
pull-down currents near its switching threshold and by how far the output
lags its transfer curve. It runs them in every side state of each arc, five
for o21ai_1 and 64 for mux4_1, with PSP and with the fitted model in
ngspice and in the solver (`reports/solver.md`), and rates the fitted model
against PSP as the playback bench does, in its own `delay_excess` and
`slew_excess` rows.

The figures of this section were made on the tree that became the commit
after 86bfaf3 that adds the threshold stage, with its fits and model, by
runs A and B. Run A is `signoff run signoff/dacorner.toml --only spec`, made when
the playback rows of the spread points held the seven corners
typ_1p20V_25C, slow_1p08V_125C, typ_1p00V_25C, slow_0p90V_125C,
slow_1p08V_150C, typ_1p50V_25C and slow_1p35V_125C and the slow-input and
solver benches ran at every corner for their numerics rows. Its bench logs
are `build/signoff/dacorner/spec/BENCH/CORNER/command.log`. Run B is
`signoff sim signoff/dacorner.toml playback_CELL --corner CORNER` for every
cell at the four other corners. The fit of slow_1p08V_m55C, alone of the
eleven, was made again on the tree that became the commit after 5bd53ee
(section 2). Run D is `signoff sim signoff/dacorner.toml BENCH --corner
slow_1p08V_m55C` for every bench on that tree, and the rows and figures of
that corner in this section come from it.

The worst figure of every cell at every corner at the spread points is
given in the following table, as delay / slew, from run A at the seven
corners, from run D at slow_1p08V_m55C and from run B at the three others.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.16 / 0.21 | 0.46 / 0.46 | 0.44 / 0.47 | 0.58 / 0.51 | 0.51 / 0.41 | 0.27 / 0.41 | 0.45 / 0.46 | 0.23 / 0.20 |
| typ_1p50V_25C | 0.25 / 0.29 | 0.36 / 0.27 | 0.32 / 0.24 | 0.58 / 0.28 | 0.41 / 0.20 | 0.19 / 0.21 | 0.29 / 0.23 | 0.25 / 0.26 |
| slow_1p08V_125C | 0.21 / 0.20 | 0.37 / 0.39 | 0.35 / 0.39 | 0.47 / 0.43 | 0.40 / 0.29 | 0.19 / 0.21 | 0.37 / 0.39 | 0.21 / 0.21 |
| slow_1p35V_125C | 0.16 / 0.21 | 0.32 / 0.37 | 0.27 / 0.34 | 0.51 / 0.33 | 0.39 / 0.27 | 0.19 / 0.35 | 0.30 / 0.34 | 0.18 / 0.25 |
| fast_1p32V_m40C | 0.32 / 0.29 | 0.40 / 0.28 | 0.32 / 0.24 | 0.60 / 0.61 | 0.50 / 0.27 | 0.25 / 0.29 | 0.27 / 0.25 | 0.30 / 0.19 |
| fast_1p65V_m40C | 0.40 / 0.39 | 0.39 / 0.16 | 0.46 / 0.16 | 0.66 / 0.36 | 0.36 / 0.15 | 0.14 / 0.12 | 0.35 / 0.10 | 0.34 / 0.25 |
| typ_1p00V_25C | 0.26 / 0.17 | 0.34 / 0.30 | 0.27 / 0.24 | 0.45 / 0.41 | 0.44 / 0.32 | 0.40 / 0.27 | 0.41 / 0.28 | 0.30 / 0.17 |
| slow_0p90V_125C | 0.20 / 0.13 | 0.30 / 0.24 | 0.22 / 0.21 | 0.26 / 0.23 | 0.42 / 0.26 | 0.36 / 0.11 | 0.35 / 0.22 | 0.24 / 0.20 |
| slow_1p08V_150C | 0.18 / 0.21 | 0.36 / 0.36 | 0.32 / 0.36 | 0.50 / 0.36 | 0.42 / 0.27 | 0.19 / 0.22 | 0.36 / 0.36 | 0.19 / 0.23 |
| slow_1p08V_m55C | 0.34 / 0.20 | 0.66 / 0.38 | 0.37 / 0.34 | 0.79 / 0.81 | 0.80 / 0.30 | 0.34 / 0.25 | 0.43 / 0.20 | 0.33 / 0.20 |
| fast_1p32V_m55C | 0.31 / 0.29 | 0.41 / 0.32 | 0.33 / 0.29 | 0.69 / 0.80 | 0.52 / 0.32 | 0.28 / 0.33 | 0.27 / 0.29 | 0.29 / 0.21 |

The worst figure of every cell at every corner at the slow-input points,
`delay_excess` / `slew_excess` of the `slow_CELL` benches in run A and at
slow_1p08V_m55C in run D, is given in the following table.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.33 / 0.81 | 0.48 / 0.29 | 0.49 / 0.57 | 0.41 / 0.22 | 0.72 / 0.29 | 0.51 / 0.34 | 0.34 / 0.26 | 0.53 / 0.96 |
| typ_1p50V_25C | 0.46 / 0.67 | 0.81 / 0.19 | 0.47 / 0.53 | 0.62 / 0.37 | 0.62 / 0.32 | 0.36 / 0.56 | 0.46 / 0.20 | 0.42 / 0.80 |
| slow_1p08V_125C | 0.30 / 0.52 | 0.25 / 0.25 | 0.34 / 0.41 | 0.43 / 0.34 | 0.23 / 0.35 | 0.23 / 0.20 | 0.26 / 0.21 | 0.47 / 0.67 |
| slow_1p35V_125C | 0.29 / 0.60 | 0.51 / 0.29 | 0.37 / 0.41 | 0.94 / 0.37 | 0.97 / 0.25 | 0.42 / 0.46 | 0.32 / 0.25 | 0.35 / 0.64 |
| fast_1p32V_m40C | 0.38 / 0.97 | 0.76 / 0.30 | 0.67 / 0.79 | 0.62 / 0.47 | 1.52 / 0.21 | 0.35 / 0.42 | 0.84 / 0.13 | 0.75 / 1.11 |
| fast_1p65V_m40C | 0.73 / 0.92 | 0.41 / 0.22 | 0.62 / 0.64 | 0.70 / 0.52 | 0.33 / 0.34 | 0.52 / 0.41 | 0.74 / 0.19 | 0.63 / 0.87 |
| typ_1p00V_25C | 0.40 / 0.64 | 0.37 / 0.35 | 0.37 / 0.57 | 0.21 / 0.12 | 0.36 / 0.38 | 0.24 / 0.34 | 0.27 / 0.33 | 0.52 / 0.79 |
| slow_0p90V_125C | 0.31 / 0.60 | 0.26 / 0.55 | 0.29 / 0.48 | 0.25 / 0.50 | 0.25 / 0.53 | 0.07 / 0.31 | 0.19 / 0.38 | 0.43 / 0.64 |
| slow_1p08V_150C | 0.27 / 0.49 | 0.23 / 0.35 | 0.36 / 0.37 | 0.61 / 0.35 | 0.21 / 0.44 | 0.28 / 0.10 | 0.31 / 0.22 | 0.44 / 0.62 |
| slow_1p08V_m55C | 0.38 / 0.86 | 0.64 / 1.06 | 0.43 / 0.67 | 0.33 / 0.50 | 0.70 / 0.95 | 0.56 / 0.97 | 0.35 / 0.82 | 0.40 / 0.92 |
| fast_1p32V_m55C | 0.40 / 1.01 | 0.64 / 0.34 | 0.74 / 0.80 | 0.54 / 0.49 | 1.59 / 0.29 | 0.31 / 0.42 | 0.60 / 0.14 | 0.88 / 1.12 |

The spread points meet the bound at every corner, 0.81 at worst, the slew
of o21ai_1 at slow_1p08V_m55C. `test_o21ai_stack_slew_within_the_bound` in
`tests/test_fit.py` holds its case B1 to Y with A1 low and A2 high, input
rise at 0.075 ns and 0.12 pF, within the bound.
The slow-input points meet the bound at eight corners, 0.97 at worst, the
nor4_2 delay at slow_1p35V_125C, and the playback rows of both benches hold
those eight, fast_1p65V_m40C among them. At the three other corners the
slow-input points miss, with 6 of the table's figures past 1. Each of these
corners stands in `signoff/pending` as `miss:playback/CORNER`, which names
each arc that misses. The worst slow-input case of each is given in the
following table.

| Corner | Worst slow-input case | Fitted | PSP | Figure |
|---|---|---|---|---|
| fast_1p32V_m40C | nor4_2 D to Y with A, B and C low, input rise at 2.43 ns and 1.72 fF, delay | 14.78 ps | 17.81 ps | 1.52 |
| slow_1p08V_m55C | a221oi_1 C1 to Y with A1 and B1 high and A2 and B2 low, input rise at 2.352 ns and 2.4 fF, slew | 429.41 ps | 453.42 ps | 1.06 |
| fast_1p32V_m55C | nor4_2 D to Y with A, B and C low, input rise at 2.352 ns and 2.43 fF, delay | 39.78 ps | 43.21 ps | 1.59 |

With the fits of c6a3bb5 these figures were 1.74, 1.31 and 1.80, and
fast_1p65V_m40C missed with 1.29.

The benches `case_CELL_PIN` of `signoff/dacorner.toml` run the slow-input
bench on the seven side states that met the bound with the fits of dc21387
and missed it with those of aebd585, each at the corners where that
happened. Their worst figures over the bench's two points are given in the
following table, from the same benches run on the fits of aebd585 and of
c6a3bb5 and from runs A and D.

| Bench | Corner | Quantity | aebd585 | c6a3bb5 | This commit |
|---|---|---|---|---|---|
| case_o21ai_1_a1, A1 with A2 low and B1 high | fast_1p65V_m40C | delay | 1.94 | 0.44 | 0.44 |
| case_o21ai_1_a1 | typ_1p50V_25C | delay | 1.20 | 0.30 | 0.34 |
| case_o21ai_1_a2, A2 with A1 low and B1 high | typ_1p50V_25C | delay | 1.44 | 0.88 | 0.62 |
| case_o21ai_1_a2 | slow_1p35V_125C | delay | 1.18 | 0.95 | 0.94 |
| case_a221oi_1_a1, A1 with A2 high and B1, B2 and C1 low | slow_1p08V_m55C | slew | 1.56 | 1.31 | 0.91 |
| case_a221oi_1_a2, A2 with A1 high and B1, B2 and C1 low | slow_1p08V_m55C | slew | 1.39 | 1.10 | 0.71 |
| case_a221oi_1_a1_b2, A1 with A2 and B2 high and B1 and C1 low | slow_1p08V_m55C | slew | 1.22 | 0.93 | 0.54 |

All seven meet the bound. The repair of c6a3bb5 took nine slow-input
figures at the four corners then missing past the bound that had met it
with the fits of aebd585, each with a row `refit_slow_CELL_QUANTITY`. With
the threshold stage of the fit six of them hold and gate, the delay of
buf_1, inv_8, nand2_1 and xnor2_1 at fast_1p65V_m40C (0.63, 0.52, 0.74 and
0.62) and the slew of buf_1 and mux4_1 at slow_1p08V_m55C (0.92 and 0.86).
The buf_1 slew at fast_1p32V_m40C and fast_1p32V_m55C (1.11 and 1.12) and
the mux4_1 slew at fast_1p32V_m55C (1.005) still miss, each a stretch row
`refit_slow_CELL_QUANTITY_fast` with its row `miss:refit/CELL/CORNER` in
`signoff/pending`. The buf_1 slews are set by the first stage's gain at its
own threshold, whose output rises 2.6 % faster than with PSP at
fast_1p32V_m55C, and not by the balance that the threshold stage fits.

The bench `case_o21ai_1_heavy` runs the falling output of o21ai_1 into
0.24 pF, the centre of its last load interval, at input slews of 0.02835,
0.563 and 2.196 ns, for B1 with A1 low and A2 high and for A1 and A2 with
the other A low and B1 high, at slow_1p08V_m55C. Its worst figures, rated
as the slow-input bench rates them, are given in the following table, from
the same bench run on the fits of c6a3bb5 and of 5bb578f and from run D.

| Quantity | c6a3bb5 | 5bb578f | This commit |
|---|---|---|---|
| delay | 0.93 | 1.12 | 0.84 |
| slew | 0.97 | 1.11 | 0.82 |

In run D the worst delay is that of B1 with A1 low and A2 high at
0.02835 ns, 1612.20 ps against 1547.30 ps, and the worst slew that of A2
at 0.563 ns, 2042.15 ps against 1961.96 ps. The rows
`heavy_case_o21ai_1_delay` and `heavy_case_o21ai_1_slew` gate both at
slow_1p08V_m55C.

The switching points of the fit come from the same eight cells and their
side states, near the slow-input points (section 1), so the slow-input
figures are not independent of the fit.

## 4 Output node

The output-node capacitance is taken by `python -m dacorner node` with an
AC source of 1 MHz on the output, once with PSP and once with the fitted
model. Output high and low hold the inputs at the first vector that gives
that level. Mid-rail holds the output at VDD/2 and the switching input of
the first sensitising arc at VDD/2, with its side inputs at their levels.
The following table was made by `python -m dacorner node` with every corner
of the locked list and the cells inv_8, nor4_2 and o21ai_1 on the tree that
became the commit after 86bfaf3 that adds the threshold stage, with its fits
(run C).

| Corner | Cell | Bias | PSP (fF) | Fitted (fF) | Error (%) |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_8 | high | 10.88 | 11.09 | +1.9 |
| typ_1p20V_25C | sg13g2_inv_8 | mid-rail | 8.78 | 8.87 | +1.1 |
| typ_1p20V_25C | sg13g2_inv_8 | low | 9.68 | 10.34 | +6.8 |
| typ_1p20V_25C | sg13g2_nor4_2 | high | 10.09 | 10.13 | +0.5 |
| typ_1p20V_25C | sg13g2_nor4_2 | mid-rail | 9.14 | 9.11 | -0.3 |
| typ_1p20V_25C | sg13g2_nor4_2 | low | 5.91 | 6.02 | +1.9 |
| typ_1p20V_25C | sg13g2_o21ai_1 | high | 4.26 | 4.15 | -2.7 |
| typ_1p20V_25C | sg13g2_o21ai_1 | mid-rail | 4.55 | 4.41 | -3.2 |
| typ_1p20V_25C | sg13g2_o21ai_1 | low | 3.37 | 3.32 | -1.5 |
| typ_1p50V_25C | sg13g2_inv_8 | high | 10.73 | 10.82 | +0.8 |
| typ_1p50V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 8.88 | +0.9 |
| typ_1p50V_25C | sg13g2_inv_8 | low | 9.51 | 10.02 | +5.4 |
| typ_1p50V_25C | sg13g2_nor4_2 | high | 9.93 | 9.95 | +0.3 |
| typ_1p50V_25C | sg13g2_nor4_2 | mid-rail | 10.14 | 10.39 | +2.5 |
| typ_1p50V_25C | sg13g2_nor4_2 | low | 5.87 | 5.98 | +1.9 |
| typ_1p50V_25C | sg13g2_o21ai_1 | high | 4.23 | 4.09 | -3.3 |
| typ_1p50V_25C | sg13g2_o21ai_1 | mid-rail | 5.07 | 5.06 | -0.1 |
| typ_1p50V_25C | sg13g2_o21ai_1 | low | 3.32 | 3.25 | -2.1 |
| slow_1p08V_125C | sg13g2_inv_8 | high | 11.05 | 11.28 | +2.1 |
| slow_1p08V_125C | sg13g2_inv_8 | mid-rail | 8.83 | 8.90 | +0.9 |
| slow_1p08V_125C | sg13g2_inv_8 | low | 9.86 | 10.33 | +4.7 |
| slow_1p08V_125C | sg13g2_nor4_2 | high | 10.27 | 10.35 | +0.8 |
| slow_1p08V_125C | sg13g2_nor4_2 | mid-rail | 8.71 | 8.63 | -0.9 |
| slow_1p08V_125C | sg13g2_nor4_2 | low | 6.03 | 6.08 | +0.8 |
| slow_1p08V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.25 | -2.7 |
| slow_1p08V_125C | sg13g2_o21ai_1 | mid-rail | 4.38 | 4.30 | -1.9 |
| slow_1p08V_125C | sg13g2_o21ai_1 | low | 3.49 | 3.44 | -1.6 |
| slow_1p35V_125C | sg13g2_inv_8 | high | 10.94 | 11.05 | +1.0 |
| slow_1p35V_125C | sg13g2_inv_8 | mid-rail | 8.78 | 8.85 | +0.9 |
| slow_1p35V_125C | sg13g2_inv_8 | low | 9.72 | 10.19 | +4.9 |
| slow_1p35V_125C | sg13g2_nor4_2 | high | 10.15 | 10.22 | +0.7 |
| slow_1p35V_125C | sg13g2_nor4_2 | mid-rail | 9.78 | 9.98 | +2.0 |
| slow_1p35V_125C | sg13g2_nor4_2 | low | 6.00 | 6.09 | +1.6 |
| slow_1p35V_125C | sg13g2_o21ai_1 | high | 4.35 | 4.23 | -2.9 |
| slow_1p35V_125C | sg13g2_o21ai_1 | mid-rail | 4.93 | 4.93 | +0.1 |
| slow_1p35V_125C | sg13g2_o21ai_1 | low | 3.44 | 3.38 | -1.7 |
| fast_1p32V_m40C | sg13g2_inv_8 | high | 10.83 | 11.01 | +1.6 |
| fast_1p32V_m40C | sg13g2_inv_8 | mid-rail | 8.87 | 8.98 | +1.2 |
| fast_1p32V_m40C | sg13g2_inv_8 | low | 9.59 | 10.25 | +6.9 |
| fast_1p32V_m40C | sg13g2_nor4_2 | high | 10.01 | 10.00 | -0.0 |
| fast_1p32V_m40C | sg13g2_nor4_2 | mid-rail | 9.79 | 9.89 | +1.0 |
| fast_1p32V_m40C | sg13g2_nor4_2 | low | 5.87 | 6.01 | +2.4 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | high | 4.22 | 4.10 | -2.9 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | mid-rail | 4.90 | 4.83 | -1.4 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | low | 3.30 | 3.25 | -1.5 |
| fast_1p65V_m40C | sg13g2_inv_8 | high | 10.65 | 10.77 | +1.1 |
| fast_1p65V_m40C | sg13g2_inv_8 | mid-rail | 8.95 | 9.03 | +0.9 |
| fast_1p65V_m40C | sg13g2_inv_8 | low | 9.40 | 9.95 | +5.9 |
| fast_1p65V_m40C | sg13g2_nor4_2 | high | 9.82 | 9.81 | -0.1 |
| fast_1p65V_m40C | sg13g2_nor4_2 | mid-rail | 10.36 | 10.66 | +2.9 |
| fast_1p65V_m40C | sg13g2_nor4_2 | low | 5.82 | 5.96 | +2.5 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | high | 4.18 | 4.03 | -3.6 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | mid-rail | 5.27 | 5.24 | -0.6 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | low | 3.24 | 3.15 | -2.7 |
| typ_1p00V_25C | sg13g2_inv_8 | high | 10.97 | 11.19 | +2.0 |
| typ_1p00V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 8.88 | +0.9 |
| typ_1p00V_25C | sg13g2_inv_8 | low | 9.79 | 10.33 | +5.5 |
| typ_1p00V_25C | sg13g2_nor4_2 | high | 10.18 | 10.24 | +0.6 |
| typ_1p00V_25C | sg13g2_nor4_2 | mid-rail | 8.02 | 7.79 | -2.8 |
| typ_1p00V_25C | sg13g2_nor4_2 | low | 5.94 | 5.97 | +0.6 |
| typ_1p00V_25C | sg13g2_o21ai_1 | high | 4.27 | 4.16 | -2.6 |
| typ_1p00V_25C | sg13g2_o21ai_1 | mid-rail | 3.96 | 3.79 | -4.2 |
| typ_1p00V_25C | sg13g2_o21ai_1 | low | 3.41 | 3.36 | -1.5 |
| slow_0p90V_125C | sg13g2_inv_8 | high | 11.10 | 11.30 | +1.9 |
| slow_0p90V_125C | sg13g2_inv_8 | mid-rail | 8.89 | 8.96 | +0.8 |
| slow_0p90V_125C | sg13g2_inv_8 | low | 9.94 | 10.31 | +3.7 |
| slow_0p90V_125C | sg13g2_nor4_2 | high | 10.32 | 10.45 | +1.2 |
| slow_0p90V_125C | sg13g2_nor4_2 | mid-rail | 7.84 | 7.74 | -1.3 |
| slow_0p90V_125C | sg13g2_nor4_2 | low | 6.05 | 6.08 | +0.4 |
| slow_0p90V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.26 | -2.2 |
| slow_0p90V_125C | sg13g2_o21ai_1 | mid-rail | 3.91 | 3.83 | -2.0 |
| slow_0p90V_125C | sg13g2_o21ai_1 | low | 3.52 | 3.46 | -1.6 |
| slow_1p08V_150C | sg13g2_inv_8 | high | 11.11 | 11.32 | +2.0 |
| slow_1p08V_150C | sg13g2_inv_8 | mid-rail | 8.85 | 8.93 | +0.9 |
| slow_1p08V_150C | sg13g2_inv_8 | low | 9.90 | 10.38 | +4.8 |
| slow_1p08V_150C | sg13g2_nor4_2 | high | 10.31 | 10.38 | +0.7 |
| slow_1p08V_150C | sg13g2_nor4_2 | mid-rail | 9.02 | 9.01 | -0.1 |
| slow_1p08V_150C | sg13g2_nor4_2 | low | 6.07 | 6.13 | +1.0 |
| slow_1p08V_150C | sg13g2_o21ai_1 | high | 4.40 | 4.29 | -2.5 |
| slow_1p08V_150C | sg13g2_o21ai_1 | mid-rail | 4.53 | 4.47 | -1.4 |
| slow_1p08V_150C | sg13g2_o21ai_1 | low | 3.51 | 3.46 | -1.6 |
| slow_1p08V_m55C | sg13g2_inv_8 | high | 10.88 | 10.91 | +0.3 |
| slow_1p08V_m55C | sg13g2_inv_8 | mid-rail | 8.80 | 8.89 | +1.0 |
| slow_1p08V_m55C | sg13g2_inv_8 | low | 9.72 | 10.20 | +5.0 |
| slow_1p08V_m55C | sg13g2_nor4_2 | high | 10.12 | 10.16 | +0.4 |
| slow_1p08V_m55C | sg13g2_nor4_2 | mid-rail | 6.33 | 6.15 | -2.8 |
| slow_1p08V_m55C | sg13g2_nor4_2 | low | 5.93 | 5.95 | +0.3 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | high | 4.26 | 4.12 | -3.4 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | mid-rail | 3.17 | 3.06 | -3.7 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | low | 3.41 | 3.37 | -1.3 |
| fast_1p32V_m55C | sg13g2_inv_8 | high | 10.84 | 11.04 | +1.9 |
| fast_1p32V_m55C | sg13g2_inv_8 | mid-rail | 8.88 | 8.99 | +1.3 |
| fast_1p32V_m55C | sg13g2_inv_8 | low | 9.58 | 10.32 | +7.6 |
| fast_1p32V_m55C | sg13g2_nor4_2 | high | 10.01 | 10.04 | +0.3 |
| fast_1p32V_m55C | sg13g2_nor4_2 | mid-rail | 9.71 | 9.80 | +0.9 |
| fast_1p32V_m55C | sg13g2_nor4_2 | low | 5.87 | 6.02 | +2.7 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | high | 4.22 | 4.09 | -3.0 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | mid-rail | 4.86 | 4.77 | -1.9 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | low | 3.30 | 3.25 | -1.4 |

inv_8 lies 0.3 % to 2.1 % above PSP with its output high and 0.8 % to
1.3 % above it at mid-rail at every corner. With its output low it is
3.7 % to 7.6 % high, past 5 % at six corners, where with the fits of
aebd585 it was 1.7 % to 4.9 % high. o21ai_1 lies 2.2 % to 3.6 % low with
its output high, from 4.2 % low to 0.1 % high at mid-rail and 1.3 % to
2.7 % low with it low. nor4_2 lies within 2.9 % at every bias and corner,
and from 0.1 % low to 1.2 % high with its output high.

The fit takes the drain node with the gate at 0 and at VDD (section 1),
and the drain and source node at the switching points, and the rows of
section 2 give their error. The Verilog-A model
takes the lower and the higher of drain and source by branches, not by min
and max, so that at equal drain and source each end keeps its own
derivative and the drain-source conductance does not vanish at zero VDS. A
test in `tests/test_fit.py` compares that conductance in ngspice with the
derivative of the Python model. One in `tests/test_node.py` holds the
nor4_2 node with its output high at typ_1p20V_25C within 10 % of PSP,
where the pMOS stack carries no current and the output sees the inner
nodes only through that conductance.
