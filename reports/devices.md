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
voltage of every node gives the bias of each transistor, and the PSP drain
current of each distinct bias is taken in a deck of its own
(`decks/bias.sp`). These switching points come from the eight cells and
their side states, near the slow-input points of the `slow` bench, so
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
channel-length modulation grows with the logarithm of VDS past saturation.
The overlap charge of each edge grows smoothly as the overlap region
accumulates. The drain current is fitted first, then every capacitance
parameter at once over the gate, drain-node and source tables, each by
lmfit's least-squares method from fixed starting values within bounds,
with at most 4000 evaluations. A sweep point's current error is
taken against the measured current or 10 uA, whichever is
larger, and the points at full gate drive weigh 8. A switching
point's error is taken against its current or 0.1 uA, and the
switching points of each geometry weigh as much in sum as another's,
4 on average. Every second bias point of each curve, every second
output level of the switching points and one whole geometry per type are
held out of the fit (sg13_lv_nmos W = 0.64 um, L = 0.13 um, ng = 1 and sg13_lv_pmos W = 1 um, L = 0.13 um, ng = 1). Held-out points take part in no fit stage. The
form of the model and the weights, however, were chosen while looking at
the errors over all points of several corners and at the figures of the
playback and slow benches at every corner, so they are not unseen by its
design. The parameters are in `models/fitted/CORNER.toml`.

## 2 Residuals

The residuals were made by `python -m dacorner fit` on the tree that became commit aebd585, with every corner of the locked list and the geometries of 8 cells, and the fits that it wrote are those of that commit. The table below gives, for each corner, device type and
quantity, the RMS and the worst relative error in percent with the count
of points, on the fitted points, on the held-out points of the fitted
geometries and on the held-out geometry. Drain current is rated where its
magnitude is above 10 nA, as the plan asks, and again above
10 uA, where a switching cell draws it. The errors above
10 nA come mostly from subthreshold points, which the fit
weighs only as much as an error of 10 uA. The switching points are
rated above 1 uA.

| Corner | Device | Quantity | Fitted | Held-out points | Held-out geometry |
|---|---|---|---|---|---|
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 nA | 17.01 / 200.85 (1825) | 17.94 / 195.22 (1788) | 10.17 / 91.23 (716) |
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 uA | 3.26 / 22.29 (1514) | 3.32 / 27.45 (1471) | 2.21 / 8.06 (559) |
| fast_1p32V_m40C | sg13_lv_nmos | gate capacitance Cgg | 5.02 / 12.24 (70) | 5.25 / 12.52 (60) | 2.74 / 7.17 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 3.20 / 6.73 (70) | 3.27 / 6.33 (60) | 2.26 / 4.63 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | source junction capacitance | 2.29 / 6.03 (20) | 2.16 / 5.12 (15) | 1.87 / 3.14 (7) |
| fast_1p32V_m40C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.42 / 12.38 (841) | 2.83 / 12.35 (687) | 3.51 / 16.52 (1739) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 nA | 5.25 / 53.91 (1835) | 5.31 / 59.88 (1800) | 4.71 / 31.11 (723) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 uA | 2.51 / 18.45 (1527) | 2.47 / 19.87 (1478) | 1.73 / 12.41 (572) |
| fast_1p32V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.50 / 9.54 (70) | 3.39 / 7.15 (60) | 1.47 / 2.86 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 2.38 / 6.98 (70) | 2.56 / 7.48 (60) | 1.60 / 3.86 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | source junction capacitance | 1.54 / 3.76 (20) | 1.44 / 2.79 (15) | 0.62 / 1.22 (7) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.41 / 7.17 (1137) | 1.21 / 7.05 (917) | 2.37 / 9.01 (1770) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 nA | 15.44 / 179.58 (1814) | 15.40 / 181.89 (1774) | 8.51 / 79.01 (711) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.61 / 23.75 (1501) | 3.69 / 28.91 (1458) | 2.52 / 9.06 (555) |
| fast_1p32V_m55C | sg13_lv_nmos | gate capacitance Cgg | 5.05 / 12.38 (70) | 5.33 / 13.17 (60) | 2.79 / 7.58 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 3.26 / 7.00 (70) | 3.41 / 6.61 (60) | 2.37 / 4.88 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | source junction capacitance | 2.31 / 6.04 (20) | 2.17 / 5.11 (15) | 1.89 / 3.15 (7) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.67 / 13.21 (814) | 3.00 / 14.12 (677) | 3.60 / 17.72 (1719) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 nA | 5.39 / 59.22 (1822) | 5.67 / 67.53 (1789) | 4.53 / 32.06 (718) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 uA | 2.49 / 19.35 (1517) | 2.48 / 20.34 (1464) | 1.75 / 13.23 (568) |
| fast_1p32V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.53 / 9.77 (70) | 3.37 / 7.33 (60) | 1.50 / 2.93 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 2.38 / 7.07 (70) | 2.55 / 7.45 (60) | 1.59 / 3.87 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | source junction capacitance | 1.54 / 3.75 (20) | 1.44 / 2.75 (15) | 0.61 / 1.21 (7) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.55 / 6.20 (1118) | 1.30 / 6.19 (909) | 2.20 / 8.58 (1760) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 nA | 35.47 / 452.95 (1860) | 33.54 / 477.72 (1823) | 20.37 / 192.65 (732) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 uA | 2.41 / 28.01 (1704) | 2.52 / 30.13 (1666) | 1.83 / 12.36 (659) |
| fast_1p65V_m40C | sg13_lv_nmos | gate capacitance Cgg | 5.05 / 11.85 (70) | 4.89 / 11.78 (60) | 2.49 / 6.16 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 3.35 / 7.14 (70) | 3.42 / 8.10 (60) | 2.35 / 4.28 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | source junction capacitance | 2.49 / 6.47 (20) | 2.34 / 5.27 (15) | 1.98 / 3.35 (7) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current at the switching points above 1 uA | 1.81 / 8.08 (831) | 1.84 / 10.44 (657) | 5.49 / 25.94 (1980) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 nA | 7.46 / 70.25 (1871) | 7.51 / 53.06 (1832) | 7.29 / 51.58 (738) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.25 / 27.57 (1707) | 3.33 / 36.71 (1663) | 2.78 / 17.82 (665) |
| fast_1p65V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.76 / 8.92 (70) | 4.36 / 14.57 (60) | 2.07 / 6.07 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 2.63 / 7.85 (70) | 2.51 / 6.60 (60) | 1.53 / 4.14 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | source junction capacitance | 1.68 / 4.15 (20) | 1.52 / 2.75 (15) | 0.54 / 1.33 (7) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.77 / 21.53 (1115) | 1.80 / 19.87 (900) | 6.30 / 24.17 (2058) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 nA | 4.94 / 26.61 (1784) | 5.11 / 32.02 (1748) | 4.13 / 18.13 (692) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 uA | 2.32 / 16.16 (947) | 2.42 / 15.99 (893) | 1.84 / 5.14 (302) |
| slow_0p90V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.57 / 9.06 (70) | 3.45 / 8.11 (60) | 2.11 / 5.30 (26) |
| slow_0p90V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 1.68 / 4.13 (70) | 1.71 / 3.75 (60) | 1.06 / 1.92 (26) |
| slow_0p90V_125C | sg13_lv_nmos | source junction capacitance | 1.44 / 3.95 (20) | 1.39 / 3.56 (15) | 1.22 / 1.92 (7) |
| slow_0p90V_125C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.91 / 10.79 (443) | 2.98 / 9.27 (356) | 2.54 / 5.53 (715) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 nA | 4.86 / 34.34 (1813) | 4.84 / 29.10 (1779) | 4.62 / 22.59 (706) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 uA | 2.25 / 14.63 (925) | 2.20 / 14.03 (859) | 1.67 / 6.60 (292) |
| slow_0p90V_125C | sg13_lv_pmos | gate capacitance Cgg | 2.94 / 6.30 (70) | 2.94 / 6.04 (60) | 1.02 / 1.83 (26) |
| slow_0p90V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 1.75 / 5.43 (70) | 1.79 / 4.60 (60) | 1.07 / 2.77 (26) |
| slow_0p90V_125C | sg13_lv_pmos | source junction capacitance | 1.17 / 2.67 (20) | 1.12 / 2.34 (15) | 0.47 / 0.77 (7) |
| slow_0p90V_125C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.22 / 4.65 (712) | 1.21 / 3.29 (569) | 0.89 / 2.25 (688) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 nA | 7.30 / 52.13 (1824) | 7.56 / 65.26 (1786) | 6.00 / 36.78 (712) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 uA | 2.10 / 16.42 (1218) | 2.17 / 18.46 (1162) | 1.33 / 3.58 (424) |
| slow_1p08V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.81 / 9.95 (70) | 3.80 / 9.43 (60) | 2.33 / 5.90 (26) |
| slow_1p08V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 2.01 / 4.54 (70) | 2.04 / 4.54 (60) | 1.29 / 2.51 (26) |
| slow_1p08V_125C | sg13_lv_nmos | source junction capacitance | 1.64 / 4.54 (20) | 1.57 / 4.07 (15) | 1.36 / 2.24 (7) |
| slow_1p08V_125C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.31 / 10.59 (644) | 2.27 / 9.02 (519) | 1.73 / 4.65 (928) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 nA | 4.91 / 31.24 (1847) | 4.88 / 26.75 (1808) | 4.65 / 23.38 (723) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 uA | 2.09 / 14.53 (1198) | 2.04 / 16.71 (1144) | 1.38 / 7.46 (419) |
| slow_1p08V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.29 / 7.15 (70) | 3.27 / 7.29 (60) | 1.21 / 2.11 (26) |
| slow_1p08V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.06 / 6.22 (70) | 1.89 / 4.91 (60) | 1.26 / 3.42 (26) |
| slow_1p08V_125C | sg13_lv_pmos | source junction capacitance | 1.23 / 2.91 (20) | 1.22 / 2.56 (15) | 0.51 / 0.89 (7) |
| slow_1p08V_125C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.31 / 6.06 (971) | 1.35 / 6.58 (778) | 1.01 / 3.59 (923) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 nA | 7.38 / 49.89 (1852) | 7.57 / 56.74 (1815) | 5.91 / 39.76 (721) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 uA | 2.09 / 14.87 (1249) | 2.09 / 16.69 (1200) | 1.30 / 3.69 (430) |
| slow_1p08V_150C | sg13_lv_nmos | gate capacitance Cgg | 3.83 / 9.76 (70) | 3.78 / 9.34 (60) | 2.36 / 5.99 (26) |
| slow_1p08V_150C | sg13_lv_nmos | drain-node capacitance Cdd | 1.98 / 4.45 (70) | 1.97 / 4.67 (60) | 1.23 / 2.52 (26) |
| slow_1p08V_150C | sg13_lv_nmos | source junction capacitance | 1.62 / 4.45 (20) | 1.55 / 4.00 (15) | 1.29 / 2.12 (7) |
| slow_1p08V_150C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.15 / 9.56 (701) | 2.22 / 8.72 (587) | 1.69 / 5.01 (1031) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 nA | 5.49 / 61.68 (1883) | 5.36 / 55.13 (1844) | 4.36 / 25.00 (733) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 uA | 2.05 / 16.55 (1239) | 1.97 / 14.81 (1181) | 1.22 / 7.83 (432) |
| slow_1p08V_150C | sg13_lv_pmos | gate capacitance Cgg | 3.36 / 7.78 (70) | 3.33 / 7.18 (60) | 1.24 / 2.20 (26) |
| slow_1p08V_150C | sg13_lv_pmos | drain-node capacitance Cdd | 2.06 / 6.29 (70) | 1.93 / 5.14 (60) | 1.28 / 3.41 (26) |
| slow_1p08V_150C | sg13_lv_pmos | source junction capacitance | 1.26 / 2.95 (20) | 1.27 / 2.69 (15) | 0.54 / 0.99 (7) |
| slow_1p08V_150C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.29 / 5.90 (1040) | 1.26 / 5.94 (847) | 1.12 / 4.19 (1066) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 nA | 12.87 / 86.70 (1564) | 12.91 / 85.36 (1520) | 8.77 / 46.25 (591) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 uA | 4.00 / 20.33 (1009) | 4.14 / 20.01 (963) | 3.89 / 15.15 (346) |
| slow_1p08V_m55C | sg13_lv_nmos | gate capacitance Cgg | 4.42 / 12.46 (70) | 4.53 / 11.78 (60) | 2.50 / 6.01 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 2.67 / 5.94 (70) | 2.47 / 5.88 (60) | 1.86 / 4.12 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | source junction capacitance | 1.92 / 4.97 (20) | 1.86 / 4.53 (15) | 1.82 / 2.76 (7) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current at the switching points above 1 uA | 6.04 / 17.88 (434) | 5.58 / 15.95 (357) | 6.43 / 17.17 (751) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 nA | 8.92 / 51.15 (1559) | 8.87 / 50.40 (1521) | 7.02 / 36.60 (597) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 uA | 3.71 / 26.42 (1000) | 3.63 / 21.54 (948) | 2.81 / 15.89 (351) |
| slow_1p08V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.23 / 7.16 (70) | 3.15 / 6.80 (60) | 1.33 / 2.98 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 1.99 / 6.35 (70) | 2.10 / 5.30 (60) | 1.27 / 3.39 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | source junction capacitance | 1.29 / 2.84 (20) | 1.22 / 2.12 (15) | 0.44 / 0.72 (7) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current at the switching points above 1 uA | 2.45 / 8.45 (687) | 2.30 / 7.04 (551) | 1.69 / 3.53 (721) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 nA | 6.70 / 67.39 (1862) | 6.58 / 53.64 (1825) | 5.25 / 36.91 (728) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 uA | 2.65 / 20.03 (1485) | 2.70 / 20.63 (1439) | 1.72 / 4.91 (544) |
| slow_1p35V_125C | sg13_lv_nmos | gate capacitance Cgg | 4.46 / 11.23 (70) | 4.22 / 10.92 (60) | 2.76 / 7.18 (26) |
| slow_1p35V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 2.35 / 5.95 (70) | 2.31 / 6.35 (60) | 1.51 / 3.59 (26) |
| slow_1p35V_125C | sg13_lv_nmos | source junction capacitance | 1.72 / 4.67 (20) | 1.67 / 4.27 (15) | 1.28 / 2.06 (7) |
| slow_1p35V_125C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.27 / 8.40 (835) | 2.62 / 8.65 (675) | 3.41 / 12.15 (1701) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 nA | 5.49 / 51.01 (1880) | 5.68 / 55.37 (1841) | 4.85 / 41.49 (737) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 uA | 2.57 / 19.70 (1471) | 2.53 / 21.62 (1421) | 1.68 / 9.93 (541) |
| slow_1p35V_125C | sg13_lv_pmos | gate capacitance Cgg | 4.17 / 12.30 (70) | 4.12 / 9.65 (60) | 1.99 / 3.76 (26) |
| slow_1p35V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.17 / 6.48 (70) | 2.27 / 6.23 (60) | 1.25 / 3.01 (26) |
| slow_1p35V_125C | sg13_lv_pmos | source junction capacitance | 1.47 / 3.43 (20) | 1.39 / 2.39 (15) | 0.49 / 0.95 (7) |
| slow_1p35V_125C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.33 / 9.25 (1160) | 1.22 / 7.97 (928) | 2.14 / 9.17 (1745) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 nA | 7.55 / 61.99 (1771) | 7.99 / 61.93 (1734) | 5.80 / 36.09 (691) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 uA | 2.58 / 19.65 (1131) | 2.53 / 17.14 (1082) | 2.02 / 6.86 (392) |
| typ_1p00V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.37 / 11.34 (70) | 4.33 / 10.80 (60) | 2.27 / 5.00 (26) |
| typ_1p00V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 2.48 / 5.15 (70) | 2.48 / 5.03 (60) | 1.73 / 3.50 (26) |
| typ_1p00V_25C | sg13_lv_nmos | source junction capacitance | 1.94 / 5.04 (20) | 1.88 / 4.61 (15) | 1.79 / 2.69 (7) |
| typ_1p00V_25C | sg13_lv_nmos | drain current at the switching points above 1 uA | 3.22 / 8.30 (507) | 3.34 / 11.02 (406) | 3.31 / 7.46 (815) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 nA | 5.45 / 30.45 (1789) | 5.44 / 27.18 (1747) | 5.32 / 27.23 (700) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 uA | 2.37 / 17.41 (1124) | 2.27 / 15.46 (1064) | 1.88 / 9.72 (396) |
| typ_1p00V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.08 / 7.05 (70) | 3.12 / 7.41 (60) | 1.19 / 2.00 (26) |
| typ_1p00V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.05 / 6.29 (70) | 1.91 / 4.80 (60) | 1.25 / 3.38 (26) |
| typ_1p00V_25C | sg13_lv_pmos | source junction capacitance | 1.22 / 2.91 (20) | 1.15 / 2.26 (15) | 0.43 / 0.83 (7) |
| typ_1p00V_25C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.58 / 6.51 (801) | 1.51 / 7.34 (636) | 1.08 / 3.22 (797) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 nA | 9.73 / 91.12 (1813) | 9.52 / 75.24 (1774) | 7.20 / 63.22 (710) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 uA | 3.10 / 18.02 (1372) | 3.06 / 16.58 (1325) | 2.51 / 6.93 (493) |
| typ_1p20V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.73 / 12.11 (70) | 4.65 / 11.84 (60) | 2.55 / 5.01 (26) |
| typ_1p20V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 2.74 / 6.15 (70) | 2.95 / 6.02 (60) | 1.97 / 4.09 (26) |
| typ_1p20V_25C | sg13_lv_nmos | source junction capacitance | 2.13 / 5.46 (20) | 2.05 / 4.99 (15) | 1.87 / 2.85 (7) |
| typ_1p20V_25C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.67 / 11.49 (773) | 2.73 / 8.49 (621) | 2.85 / 12.22 (1545) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 nA | 5.06 / 34.90 (1819) | 5.05 / 32.72 (1785) | 4.67 / 28.03 (715) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 uA | 2.32 / 19.00 (1363) | 2.19 / 17.98 (1310) | 1.63 / 10.92 (500) |
| typ_1p20V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.53 / 8.85 (70) | 3.45 / 7.81 (60) | 1.42 / 2.54 (26) |
| typ_1p20V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.24 / 6.91 (70) | 2.18 / 6.08 (60) | 1.40 / 3.54 (26) |
| typ_1p20V_25C | sg13_lv_pmos | source junction capacitance | 1.37 / 3.29 (20) | 1.31 / 2.57 (15) | 0.51 / 0.96 (7) |
| typ_1p20V_25C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.53 / 5.84 (1097) | 1.37 / 5.64 (874) | 1.52 / 6.02 (1583) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 nA | 15.83 / 159.73 (1852) | 15.44 / 174.74 (1814) | 10.29 / 105.39 (726) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 uA | 2.88 / 26.89 (1599) | 2.81 / 24.56 (1553) | 1.81 / 8.62 (592) |
| typ_1p50V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.84 / 12.03 (70) | 4.83 / 11.91 (60) | 2.76 / 5.36 (26) |
| typ_1p50V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 2.87 / 5.87 (70) | 2.75 / 6.64 (60) | 1.89 / 4.24 (26) |
| typ_1p50V_25C | sg13_lv_nmos | source junction capacitance | 2.08 / 5.55 (20) | 1.98 / 4.86 (15) | 1.64 / 2.67 (7) |
| typ_1p50V_25C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.20 / 10.34 (850) | 2.58 / 10.23 (700) | 4.00 / 17.77 (1900) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 nA | 6.47 / 87.32 (1862) | 6.13 / 63.83 (1821) | 5.53 / 45.65 (731) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 uA | 2.95 / 27.05 (1587) | 2.85 / 21.91 (1546) | 2.05 / 14.93 (602) |
| typ_1p50V_25C | sg13_lv_pmos | gate capacitance Cgg | 4.13 / 12.00 (70) | 4.29 / 12.07 (60) | 2.09 / 3.98 (26) |
| typ_1p50V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.40 / 6.94 (70) | 2.41 / 6.75 (60) | 1.38 / 3.58 (26) |
| typ_1p50V_25C | sg13_lv_pmos | source junction capacitance | 1.55 / 3.81 (20) | 1.43 / 2.56 (15) | 0.49 / 1.16 (7) |
| typ_1p50V_25C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.54 / 13.44 (1156) | 1.50 / 12.25 (939) | 3.72 / 13.79 (1909) |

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
pull-down currents near its switching threshold. It runs them in every side
state of each arc, five for o21ai_1 and 64 for mux4_1, with PSP and with the
fitted model in ngspice and in the solver (`reports/solver.md`), and rates
the fitted model against PSP as the playback bench does, in its own
`delay_excess` and `slew_excess` rows.

The figures of this section were made on the tree of commit aebd585, with
its fits and model, by two runs. Run A is `signoff run
signoff/dacorner.toml --only spec`, made before that commit's corner lists
were set, when the playback rows of the spread points left out
slow_1p08V_m55C and the slow-input rows held every corner. Its bench logs
are `build/signoff/dacorner/spec/BENCH/CORNER/command.log`. Run B is
`signoff sim signoff/dacorner.toml playback_CELL --corner CORNER` for every
cell at typ_1p50V_25C, slow_1p35V_125C, fast_1p32V_m40C, fast_1p65V_m40C,
slow_1p08V_m55C and fast_1p32V_m55C. At the five of these corners that run
A also holds, its figures equal those of run B.

The worst figure of every cell at every corner at the spread points is
given in the following table, as delay / slew, from run A at typ_1p20V_25C,
slow_1p08V_125C, typ_1p00V_25C, slow_0p90V_125C and slow_1p08V_150C and from
run B at the other six corners.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.25 / 0.52 | 0.39 / 0.60 | 0.39 / 0.47 | 0.58 / 0.58 | 0.34 / 0.67 | 0.31 / 0.63 | 0.40 / 0.49 | 0.15 / 0.11 |
| typ_1p50V_25C | 0.17 / 0.24 | 0.27 / 0.28 | 0.26 / 0.31 | 0.63 / 0.39 | 0.29 / 0.28 | 0.26 / 0.30 | 0.26 / 0.32 | 0.22 / 0.13 |
| slow_1p08V_125C | 0.25 / 0.24 | 0.36 / 0.32 | 0.26 / 0.32 | 0.52 / 0.39 | 0.42 / 0.35 | 0.16 / 0.29 | 0.29 / 0.32 | 0.14 / 0.10 |
| slow_1p35V_125C | 0.20 / 0.30 | 0.28 / 0.31 | 0.28 / 0.32 | 0.55 / 0.39 | 0.30 / 0.38 | 0.20 / 0.47 | 0.29 / 0.32 | 0.18 / 0.17 |
| fast_1p32V_m40C | 0.20 / 0.40 | 0.34 / 0.49 | 0.35 / 0.50 | 0.65 / 0.82 | 0.32 / 0.44 | 0.32 / 0.46 | 0.35 / 0.50 | 0.16 / 0.11 |
| fast_1p65V_m40C | 0.15 / 0.27 | 0.28 / 0.21 | 0.29 / 0.16 | 0.63 / 0.34 | 0.32 / 0.26 | 0.23 / 0.17 | 0.21 / 0.15 | 0.34 / 0.14 |
| typ_1p00V_25C | 0.18 / 0.19 | 0.36 / 0.32 | 0.19 / 0.21 | 0.59 / 0.40 | 0.47 / 0.34 | 0.37 / 0.26 | 0.28 / 0.25 | 0.18 / 0.08 |
| slow_0p90V_125C | 0.25 / 0.13 | 0.38 / 0.20 | 0.22 / 0.15 | 0.53 / 0.37 | 0.44 / 0.28 | 0.31 / 0.15 | 0.28 / 0.18 | 0.19 / 0.19 |
| slow_1p08V_150C | 0.22 / 0.26 | 0.36 / 0.31 | 0.24 / 0.31 | 0.51 / 0.36 | 0.41 / 0.35 | 0.16 / 0.36 | 0.28 / 0.31 | 0.15 / 0.11 |
| slow_1p08V_m55C | 0.21 / 0.24 | 0.73 / 0.36 | 0.28 / 0.33 | 0.91 / 1.04 | 0.97 / 0.38 | 0.34 / 0.28 | 0.23 / 0.31 | 0.20 / 0.08 |
| fast_1p32V_m55C | 0.24 / 0.46 | 0.39 / 0.56 | 0.40 / 0.57 | 0.77 / 0.95 | 0.37 / 0.50 | 0.37 / 0.51 | 0.40 / 0.58 | 0.20 / 0.13 |

The worst figure of every cell at every corner at the slow-input points,
`delay_excess` / `slew_excess` of the `slow_CELL` benches in run A, is
given in the following table.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.22 / 0.57 | 0.41 / 0.38 | 0.35 / 0.27 | 0.62 / 0.61 | 0.89 / 0.28 | 0.49 / 0.61 | 0.36 / 0.27 | 0.37 / 0.46 |
| typ_1p50V_25C | 0.21 / 0.33 | 0.68 / 0.36 | 0.47 / 0.32 | 1.44 / 0.94 | 0.93 / 0.43 | 0.39 / 1.00 | 0.52 / 0.40 | 0.55 / 0.35 |
| slow_1p08V_125C | 0.17 / 0.33 | 0.24 / 0.27 | 0.25 / 0.22 | 0.63 / 0.14 | 0.33 / 0.31 | 0.15 / 0.10 | 0.20 / 0.16 | 0.36 / 0.40 |
| slow_1p35V_125C | 0.27 / 0.45 | 0.58 / 0.32 | 0.42 / 0.32 | 1.18 / 0.34 | 1.53 / 0.26 | 0.43 / 0.65 | 0.39 / 0.37 | 0.34 / 0.19 |
| fast_1p32V_m40C | 0.24 / 0.51 | 0.73 / 0.31 | 0.62 / 0.35 | 0.83 / 1.11 | 2.13 / 0.22 | 0.43 / 0.99 | 0.51 / 0.41 | 0.80 / 0.44 |
| fast_1p65V_m40C | 0.32 / 0.66 | 0.95 / 0.37 | 0.82 / 0.46 | 1.94 / 1.04 | 0.27 / 0.43 | 0.54 / 0.66 | 0.66 / 0.26 | 0.96 / 0.65 |
| typ_1p00V_25C | 0.21 / 0.47 | 0.30 / 0.39 | 0.23 / 0.47 | 0.40 / 0.24 | 0.46 / 0.45 | 0.25 / 0.35 | 0.18 / 0.32 | 0.32 / 0.61 |
| slow_0p90V_125C | 0.19 / 0.38 | 0.21 / 0.38 | 0.17 / 0.44 | 0.26 / 0.46 | 0.32 / 0.50 | 0.34 / 0.21 | 0.03 / 0.36 | 0.28 / 0.43 |
| slow_1p08V_150C | 0.17 / 0.29 | 0.26 / 0.29 | 0.28 / 0.18 | 0.70 / 0.18 | 0.37 / 0.40 | 0.20 / 0.24 | 0.23 / 0.16 | 0.35 / 0.32 |
| slow_1p08V_m55C | 0.22 / 0.68 | 0.74 / 1.56 | 0.25 / 0.62 | 0.58 / 0.78 | 0.84 / 1.18 | 0.89 / 0.96 | 0.20 / 0.87 | 0.25 / 0.71 |
| fast_1p32V_m55C | 0.22 / 0.52 | 0.53 / 0.34 | 0.61 / 0.36 | 0.72 / 1.15 | 2.00 / 0.16 | 0.47 / 0.97 | 0.46 / 0.42 | 0.81 / 0.42 |

The playback rows of both benches hold the five corners typ_1p20V_25C,
slow_1p08V_125C, typ_1p00V_25C, slow_0p90V_125C and slow_1p08V_150C. There
the worst figure is 0.67 at the spread points and 0.89 at the slow-input
points, both nor4_2 at typ_1p20V_25C. At each of the six other corners the
slow-input points miss, with 12 figures past 1 in all, among them the slew
of inv_8 at typ_1p50V_25C, 1.0012, which the table shows as 1.00. The
spread points pass at those corners but for the slew of o21ai_1 at
slow_1p08V_m55C. The six corners stand in `signoff/pending` as
`miss:playback/CORNER` with the worst slow-input case of each, given in the
following table as the pending rows give it.

| Corner | Worst slow-input case | Fitted | PSP | Figure |
|---|---|---|---|---|
| typ_1p50V_25C | o21ai_1 A2 to Y with A1 low and B1 high, input rise at 2.43 ns and 1.18 fF, delay | -10.97 ps | -8.09 ps | 1.44 |
| slow_1p35V_125C | nor4_2 D to Y with A, B and C low, input rise at 2.43 ns and 1.72 fF, delay | 10.77 ps | 13.84 ps | 1.53 |
| fast_1p32V_m40C | nor4_2 D to Y with A, B and C low, input rise at 2.43 ns and 1.72 fF, delay | 13.55 ps | 17.81 ps | 2.13 |
| fast_1p65V_m40C | o21ai_1 A1 to Y with A2 low and B1 high, input rise at 2.43 ns and 1.18 fF, delay | 11.38 ps | 15.26 ps | 1.94 |
| slow_1p08V_m55C | a221oi_1 A1 to Y with A2 high and B1, B2 and C1 low, input fall at 2.352 ns and 2.4 fF, slew | 263.06 ps | 244.02 ps | 1.56 |
| fast_1p32V_m55C | nor4_2 D to Y with A, B and C low, input rise at 2.352 ns and 2.43 fF, delay | 38.88 ps | 43.21 ps | 2.00 |

The one spread-point miss, at slow_1p08V_m55C, is o21ai_1 B1 to Y with
A1 low and A2 high, input rise at 0.075 ns and 0.12 pF. There
`signoff sim signoff/dacorner.toml playback_o21ai_1 --corner slow_1p08V_m55C`,
run on commit aebd585, gives a slew of 1,043.36 ps fitted against
991.65 ps (1.043) and a delay of 855.49 ps against 818.11 ps (0.914). The
strict expected failure `test_o21ai_stack_slew_within_the_bound` in
`tests/test_fit.py` holds that case, and its reason gives it as 1043.4 ps
fitted against 991.6 ps, 1.04 times 5 % or 2 ps. No bound is widened.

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
of the locked list and the cells inv_8, nor4_2 and o21ai_1 on the tree of
commit aebd585, with its fits (run C).

| Corner | Cell | Bias | PSP (fF) | Fitted (fF) | Error (%) |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_8 | high | 10.88 | 10.73 | -1.4 |
| typ_1p20V_25C | sg13g2_inv_8 | mid-rail | 8.78 | 9.00 | +2.5 |
| typ_1p20V_25C | sg13g2_inv_8 | low | 9.68 | 10.09 | +4.2 |
| typ_1p20V_25C | sg13g2_nor4_2 | high | 10.09 | 9.77 | -3.1 |
| typ_1p20V_25C | sg13g2_nor4_2 | mid-rail | 9.14 | 9.05 | -0.9 |
| typ_1p20V_25C | sg13g2_nor4_2 | low | 5.91 | 5.92 | +0.1 |
| typ_1p20V_25C | sg13g2_o21ai_1 | high | 4.26 | 3.99 | -6.4 |
| typ_1p20V_25C | sg13g2_o21ai_1 | mid-rail | 4.55 | 4.38 | -3.8 |
| typ_1p20V_25C | sg13g2_o21ai_1 | low | 3.37 | 3.25 | -3.8 |
| typ_1p50V_25C | sg13g2_inv_8 | high | 10.73 | 10.54 | -1.8 |
| typ_1p50V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 8.92 | +1.4 |
| typ_1p50V_25C | sg13g2_inv_8 | low | 9.51 | 9.76 | +2.6 |
| typ_1p50V_25C | sg13g2_nor4_2 | high | 9.93 | 9.73 | -2.0 |
| typ_1p50V_25C | sg13g2_nor4_2 | mid-rail | 10.14 | 10.25 | +1.2 |
| typ_1p50V_25C | sg13g2_nor4_2 | low | 5.87 | 5.87 | -0.0 |
| typ_1p50V_25C | sg13g2_o21ai_1 | high | 4.23 | 3.95 | -6.6 |
| typ_1p50V_25C | sg13g2_o21ai_1 | mid-rail | 5.07 | 4.98 | -1.7 |
| typ_1p50V_25C | sg13g2_o21ai_1 | low | 3.32 | 3.17 | -4.4 |
| slow_1p08V_125C | sg13g2_inv_8 | high | 11.05 | 10.96 | -0.8 |
| slow_1p08V_125C | sg13g2_inv_8 | mid-rail | 8.83 | 9.04 | +2.4 |
| slow_1p08V_125C | sg13g2_inv_8 | low | 9.86 | 10.05 | +1.9 |
| slow_1p08V_125C | sg13g2_nor4_2 | high | 10.27 | 10.03 | -2.3 |
| slow_1p08V_125C | sg13g2_nor4_2 | mid-rail | 8.71 | 8.53 | -2.1 |
| slow_1p08V_125C | sg13g2_nor4_2 | low | 6.03 | 6.03 | -0.1 |
| slow_1p08V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.12 | -5.5 |
| slow_1p08V_125C | sg13g2_o21ai_1 | mid-rail | 4.38 | 4.25 | -3.0 |
| slow_1p08V_125C | sg13g2_o21ai_1 | low | 3.49 | 3.37 | -3.4 |
| slow_1p35V_125C | sg13g2_inv_8 | high | 10.94 | 10.76 | -1.6 |
| slow_1p35V_125C | sg13g2_inv_8 | mid-rail | 8.78 | 8.93 | +1.8 |
| slow_1p35V_125C | sg13g2_inv_8 | low | 9.72 | 9.89 | +1.8 |
| slow_1p35V_125C | sg13g2_nor4_2 | high | 10.15 | 9.95 | -1.9 |
| slow_1p35V_125C | sg13g2_nor4_2 | mid-rail | 9.78 | 9.80 | +0.2 |
| slow_1p35V_125C | sg13g2_nor4_2 | low | 6.00 | 5.99 | -0.1 |
| slow_1p35V_125C | sg13g2_o21ai_1 | high | 4.35 | 4.08 | -6.1 |
| slow_1p35V_125C | sg13g2_o21ai_1 | mid-rail | 4.93 | 4.84 | -1.8 |
| slow_1p35V_125C | sg13g2_o21ai_1 | low | 3.44 | 3.31 | -4.0 |
| fast_1p32V_m40C | sg13g2_inv_8 | high | 10.83 | 10.69 | -1.4 |
| fast_1p32V_m40C | sg13g2_inv_8 | mid-rail | 8.87 | 9.10 | +2.6 |
| fast_1p32V_m40C | sg13g2_inv_8 | low | 9.59 | 10.02 | +4.5 |
| fast_1p32V_m40C | sg13g2_nor4_2 | high | 10.01 | 9.69 | -3.2 |
| fast_1p32V_m40C | sg13g2_nor4_2 | mid-rail | 9.79 | 9.81 | +0.2 |
| fast_1p32V_m40C | sg13g2_nor4_2 | low | 5.87 | 5.91 | +0.8 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | high | 4.22 | 3.94 | -6.5 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | mid-rail | 4.90 | 4.78 | -2.4 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | low | 3.30 | 3.16 | -4.3 |
| fast_1p65V_m40C | sg13g2_inv_8 | high | 10.65 | 10.48 | -1.6 |
| fast_1p65V_m40C | sg13g2_inv_8 | mid-rail | 8.95 | 9.02 | +0.7 |
| fast_1p65V_m40C | sg13g2_inv_8 | low | 9.40 | 9.63 | +2.5 |
| fast_1p65V_m40C | sg13g2_nor4_2 | high | 9.82 | 9.61 | -2.2 |
| fast_1p65V_m40C | sg13g2_nor4_2 | mid-rail | 10.36 | 10.56 | +2.0 |
| fast_1p65V_m40C | sg13g2_nor4_2 | low | 5.82 | 5.82 | +0.1 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | high | 4.18 | 3.92 | -6.3 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | mid-rail | 5.27 | 5.21 | -1.1 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | low | 3.24 | 3.08 | -4.9 |
| typ_1p00V_25C | sg13g2_inv_8 | high | 10.97 | 10.88 | -0.8 |
| typ_1p00V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 9.02 | +2.5 |
| typ_1p00V_25C | sg13g2_inv_8 | low | 9.79 | 10.17 | +3.9 |
| typ_1p00V_25C | sg13g2_nor4_2 | high | 10.18 | 9.91 | -2.6 |
| typ_1p00V_25C | sg13g2_nor4_2 | mid-rail | 8.02 | 7.71 | -3.9 |
| typ_1p00V_25C | sg13g2_nor4_2 | low | 5.94 | 5.95 | +0.1 |
| typ_1p00V_25C | sg13g2_o21ai_1 | high | 4.27 | 4.02 | -5.7 |
| typ_1p00V_25C | sg13g2_o21ai_1 | mid-rail | 3.96 | 3.74 | -5.6 |
| typ_1p00V_25C | sg13g2_o21ai_1 | low | 3.41 | 3.28 | -3.7 |
| slow_0p90V_125C | sg13g2_inv_8 | high | 11.10 | 11.07 | -0.2 |
| slow_0p90V_125C | sg13g2_inv_8 | mid-rail | 8.89 | 9.10 | +2.3 |
| slow_0p90V_125C | sg13g2_inv_8 | low | 9.94 | 10.11 | +1.7 |
| slow_0p90V_125C | sg13g2_nor4_2 | high | 10.32 | 10.14 | -1.7 |
| slow_0p90V_125C | sg13g2_nor4_2 | mid-rail | 7.84 | 7.58 | -3.3 |
| slow_0p90V_125C | sg13g2_nor4_2 | low | 6.05 | 6.06 | +0.0 |
| slow_0p90V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.15 | -4.7 |
| slow_0p90V_125C | sg13g2_o21ai_1 | mid-rail | 3.91 | 3.79 | -3.1 |
| slow_0p90V_125C | sg13g2_o21ai_1 | low | 3.52 | 3.39 | -3.5 |
| slow_1p08V_150C | sg13g2_inv_8 | high | 11.11 | 11.00 | -0.9 |
| slow_1p08V_150C | sg13g2_inv_8 | mid-rail | 8.85 | 9.07 | +2.5 |
| slow_1p08V_150C | sg13g2_inv_8 | low | 9.90 | 10.08 | +1.8 |
| slow_1p08V_150C | sg13g2_nor4_2 | high | 10.31 | 10.08 | -2.3 |
| slow_1p08V_150C | sg13g2_nor4_2 | mid-rail | 9.02 | 8.89 | -1.4 |
| slow_1p08V_150C | sg13g2_nor4_2 | low | 6.07 | 6.07 | +0.0 |
| slow_1p08V_150C | sg13g2_o21ai_1 | high | 4.40 | 4.16 | -5.5 |
| slow_1p08V_150C | sg13g2_o21ai_1 | mid-rail | 4.53 | 4.42 | -2.5 |
| slow_1p08V_150C | sg13g2_o21ai_1 | low | 3.51 | 3.39 | -3.5 |
| slow_1p08V_m55C | sg13g2_inv_8 | high | 10.88 | 10.73 | -1.4 |
| slow_1p08V_m55C | sg13g2_inv_8 | mid-rail | 8.80 | 9.02 | +2.5 |
| slow_1p08V_m55C | sg13g2_inv_8 | low | 9.72 | 10.19 | +4.8 |
| slow_1p08V_m55C | sg13g2_nor4_2 | high | 10.12 | 9.87 | -2.5 |
| slow_1p08V_m55C | sg13g2_nor4_2 | mid-rail | 6.33 | 6.06 | -4.1 |
| slow_1p08V_m55C | sg13g2_nor4_2 | low | 5.93 | 5.94 | +0.3 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | high | 4.26 | 4.00 | -6.1 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | mid-rail | 3.17 | 3.04 | -4.1 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | low | 3.41 | 3.30 | -3.2 |
| fast_1p32V_m55C | sg13g2_inv_8 | high | 10.84 | 10.69 | -1.4 |
| fast_1p32V_m55C | sg13g2_inv_8 | mid-rail | 8.88 | 9.12 | +2.7 |
| fast_1p32V_m55C | sg13g2_inv_8 | low | 9.58 | 10.05 | +4.9 |
| fast_1p32V_m55C | sg13g2_nor4_2 | high | 10.01 | 9.68 | -3.3 |
| fast_1p32V_m55C | sg13g2_nor4_2 | mid-rail | 9.71 | 9.72 | +0.1 |
| fast_1p32V_m55C | sg13g2_nor4_2 | low | 5.87 | 5.93 | +1.0 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | high | 4.22 | 3.93 | -6.8 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | mid-rail | 4.86 | 4.74 | -2.6 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | low | 3.30 | 3.16 | -4.1 |

inv_8 lies 0.2 % to 1.8 % below PSP with its output high and 0.7 % to
2.7 % above it at mid-rail at every corner. With its output low it is
1.7 % to 4.9 % high, past 3 % at typ_1p20V_25C, fast_1p32V_m40C,
typ_1p00V_25C, slow_1p08V_m55C and fast_1p32V_m55C. The stacked o21ai_1 is
4.7 % to 6.8 % low with its output high, 1.1 % to 5.6 % low at mid-rail and
3.2 % to 4.9 % low with it low. nor4_2 lies within 4.1 % at every bias and
corner, and 1.7 % to 3.3 % low with its output high.

The fit takes the drain node with the gate at 0 and at VDD (section 1),
and the drain-node rows of section 2 give its error. The Verilog-A model
takes the lower and the higher of drain and source by branches, not by min
and max, so that at equal drain and source each end keeps its own
derivative and the drain-source conductance does not vanish at zero VDS. A
test in `tests/test_fit.py` compares that conductance in ngspice with the
derivative of the Python model. One in `tests/test_node.py` holds the
nor4_2 node with its output high at typ_1p20V_25C within 10 % of PSP,
where the pMOS stack carries no current and the output sees the inner
nodes only through that conductance.
