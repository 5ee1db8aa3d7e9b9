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
smoothly as the overlap region accumulates. The drain current is fitted
first, then every capacitance parameter at once, each by lmfit's
least-squares method from fixed starting values within bounds, with at
most 4000 evaluations. A sweep point's current error is taken against the
measured current or 10 uA, whichever is larger, and the points at full
gate drive weigh 8. A switching point's current error is taken against
its current or 0.1 uA and weighs 4 on average, and its conductance and
transconductance errors are taken against the slope or 1 uS and weigh
1 each. The capacitance fit takes the gate, drain-node and source
tables and the drain and source node at the switching points, which weigh
1 each. The switching points of each geometry weigh as much in sum as
another's in every term. Every second bias point of each curve, every second
output level of the switching points and one whole geometry per type are
held out of the fit (sg13_lv_nmos W = 0.64 um, L = 0.13 um, ng = 1 and sg13_lv_pmos W = 1 um, L = 0.13 um, ng = 1). Held-out points take part in no fit stage. The
form of the model and the weights, however, were chosen while looking at
the errors over all points of several corners and at the figures of the
playback and slow benches at every corner, so they are not unseen by its
design. The parameters are in `models/fitted/CORNER.toml`.

## 2 Residuals

The residuals were made by `python -m dacorner fit` on the tree that became commit c6a3bb5, with every corner of the locked list and the geometries of 8 cells. The table below gives, for each corner, device type and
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
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 nA | 20.26 / 257.41 (1825) | 21.35 / 242.30 (1788) | 12.14 / 109.11 (716) |
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 uA | 3.12 / 22.08 (1514) | 3.20 / 26.68 (1471) | 1.96 / 9.01 (559) |
| fast_1p32V_m40C | sg13_lv_nmos | gate capacitance Cgg | 4.38 / 11.19 (70) | 4.72 / 11.79 (60) | 2.83 / 5.81 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 3.96 / 8.73 (70) | 3.96 / 8.25 (60) | 3.31 / 5.66 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | source junction capacitance | 2.62 / 5.43 (20) | 2.46 / 4.74 (15) | 1.68 / 2.72 (7) |
| fast_1p32V_m40C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.54 / 12.58 (841) | 2.83 / 13.17 (687) | 3.83 / 17.89 (1739) |
| fast_1p32V_m40C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 7.01 / 29.23 (637) | 8.79 / 26.05 (519) | 6.20 / 26.71 (1391) |
| fast_1p32V_m40C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 6.60 / 19.25 (825) | 6.44 / 19.26 (682) | 7.89 / 23.54 (1756) |
| fast_1p32V_m40C | sg13_lv_nmos | drain-node capacitance at the switching points | 2.30 / 6.57 (1008) | 2.32 / 6.78 (816) | 2.91 / 7.48 (4271) |
| fast_1p32V_m40C | sg13_lv_nmos | source-node capacitance at the switching points | 2.15 / 6.83 (1008) | 2.09 / 6.62 (816) | 2.42 / 8.22 (4271) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 nA | 7.02 / 71.76 (1835) | 7.26 / 90.01 (1800) | 5.91 / 60.06 (723) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.00 / 21.33 (1527) | 2.97 / 23.11 (1478) | 2.01 / 14.20 (572) |
| fast_1p32V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.26 / 9.21 (70) | 3.16 / 7.74 (60) | 2.20 / 4.54 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 2.80 / 6.80 (70) | 3.09 / 8.48 (60) | 2.24 / 4.96 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | source junction capacitance | 2.16 / 5.20 (20) | 1.60 / 3.45 (15) | 1.28 / 3.02 (7) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.42 / 10.95 (1137) | 1.22 / 10.62 (917) | 3.01 / 12.29 (1770) |
| fast_1p32V_m40C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.66 / 19.88 (996) | 5.27 / 21.35 (790) | 3.80 / 22.23 (1369) |
| fast_1p32V_m40C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.83 / 14.21 (1073) | 2.78 / 12.71 (867) | 4.84 / 15.24 (1665) |
| fast_1p32V_m40C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.43 / 7.54 (1520) | 1.81 / 7.55 (1224) | 1.52 / 4.48 (4131) |
| fast_1p32V_m40C | sg13_lv_pmos | source-node capacitance at the switching points | 1.20 / 5.04 (1520) | 1.18 / 4.93 (1224) | 0.89 / 4.16 (4131) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 nA | 18.49 / 230.06 (1814) | 18.40 / 210.55 (1774) | 10.21 / 101.20 (711) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.43 / 23.88 (1501) | 3.52 / 28.53 (1458) | 2.19 / 10.51 (555) |
| fast_1p32V_m55C | sg13_lv_nmos | gate capacitance Cgg | 4.54 / 11.89 (70) | 5.01 / 13.12 (60) | 2.99 / 6.55 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 4.02 / 9.09 (70) | 4.12 / 8.54 (60) | 3.44 / 5.93 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | source junction capacitance | 2.85 / 5.97 (20) | 2.52 / 4.97 (15) | 1.83 / 3.31 (7) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.87 / 14.78 (814) | 3.08 / 15.48 (677) | 4.08 / 18.79 (1720) |
| fast_1p32V_m55C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 6.85 / 22.82 (617) | 6.46 / 20.28 (497) | 5.36 / 23.76 (1368) |
| fast_1p32V_m55C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 7.54 / 21.44 (802) | 7.25 / 21.17 (672) | 8.69 / 25.68 (1742) |
| fast_1p32V_m55C | sg13_lv_nmos | drain-node capacitance at the switching points | 2.50 / 6.96 (980) | 2.46 / 6.56 (808) | 3.18 / 8.07 (4304) |
| fast_1p32V_m55C | sg13_lv_nmos | source-node capacitance at the switching points | 2.29 / 7.00 (980) | 2.23 / 6.83 (808) | 2.53 / 8.63 (4304) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 nA | 7.40 / 80.53 (1822) | 8.28 / 112.24 (1789) | 5.85 / 54.09 (718) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 uA | 2.92 / 22.12 (1517) | 2.92 / 23.18 (1464) | 2.00 / 15.09 (568) |
| fast_1p32V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.36 / 9.68 (70) | 3.14 / 7.12 (60) | 2.30 / 4.92 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 2.84 / 6.82 (70) | 3.11 / 8.60 (60) | 2.26 / 5.08 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | source junction capacitance | 2.18 / 5.26 (20) | 1.61 / 3.48 (15) | 1.30 / 3.08 (7) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.61 / 9.41 (1118) | 1.31 / 9.25 (909) | 2.61 / 11.44 (1760) |
| fast_1p32V_m55C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.97 / 20.22 (967) | 5.40 / 23.85 (781) | 3.93 / 19.42 (1362) |
| fast_1p32V_m55C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.90 / 13.97 (1053) | 2.87 / 12.55 (862) | 4.64 / 13.24 (1656) |
| fast_1p32V_m55C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.43 / 7.36 (1503) | 1.82 / 7.69 (1219) | 1.53 / 4.58 (4145) |
| fast_1p32V_m55C | sg13_lv_pmos | source-node capacitance at the switching points | 1.20 / 5.04 (1503) | 1.17 / 4.90 (1219) | 0.88 / 4.30 (4145) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 nA | 36.63 / 462.14 (1860) | 34.73 / 493.43 (1823) | 21.10 / 197.05 (732) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 uA | 2.49 / 28.15 (1704) | 2.60 / 29.98 (1666) | 1.97 / 12.47 (659) |
| fast_1p65V_m40C | sg13_lv_nmos | gate capacitance Cgg | 5.36 / 12.90 (70) | 4.98 / 10.73 (60) | 3.39 / 7.51 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 3.53 / 7.61 (70) | 3.54 / 8.05 (60) | 2.92 / 4.56 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | source junction capacitance | 3.20 / 6.49 (20) | 3.23 / 6.09 (15) | 2.53 / 3.35 (7) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current at the switching points above 1 uA | 1.91 / 8.37 (831) | 1.87 / 10.11 (657) | 5.63 / 25.16 (1980) |
| fast_1p65V_m40C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 4.65 / 13.99 (760) | 7.68 / 22.93 (628) | 6.17 / 28.32 (1874) |
| fast_1p65V_m40C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 3.24 / 22.81 (820) | 3.09 / 14.06 (647) | 7.77 / 30.50 (1847) |
| fast_1p65V_m40C | sg13_lv_nmos | drain-node capacitance at the switching points | 2.36 / 7.25 (990) | 2.57 / 8.31 (770) | 3.38 / 9.76 (4276) |
| fast_1p65V_m40C | sg13_lv_nmos | source-node capacitance at the switching points | 2.47 / 7.75 (990) | 2.34 / 7.55 (770) | 2.79 / 9.59 (4276) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 nA | 8.61 / 62.72 (1871) | 8.60 / 52.15 (1832) | 8.49 / 51.76 (738) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.64 / 30.89 (1707) | 3.73 / 40.56 (1663) | 3.17 / 20.45 (665) |
| fast_1p65V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.36 / 7.91 (70) | 3.80 / 11.75 (60) | 2.12 / 5.82 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 3.02 / 7.44 (70) | 2.94 / 7.21 (60) | 2.37 / 5.50 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | source junction capacitance | 2.39 / 5.78 (20) | 1.80 / 3.86 (15) | 1.42 / 3.32 (7) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.73 / 23.78 (1115) | 1.68 / 21.57 (900) | 6.61 / 27.98 (2058) |
| fast_1p65V_m40C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.18 / 18.56 (1126) | 3.48 / 22.60 (909) | 4.44 / 29.82 (1859) |
| fast_1p65V_m40C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.54 / 19.66 (1088) | 2.55 / 24.45 (872) | 6.60 / 28.34 (1858) |
| fast_1p65V_m40C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.68 / 7.08 (1502) | 1.54 / 6.96 (1210) | 1.75 / 5.13 (4152) |
| fast_1p65V_m40C | sg13_lv_pmos | source-node capacitance at the switching points | 1.31 / 5.42 (1502) | 1.30 / 5.56 (1210) | 0.99 / 4.42 (4152) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 nA | 4.99 / 27.87 (1784) | 5.17 / 33.03 (1748) | 4.17 / 18.95 (692) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 uA | 2.29 / 16.01 (947) | 2.39 / 15.86 (893) | 1.72 / 4.52 (302) |
| slow_0p90V_125C | sg13_lv_nmos | gate capacitance Cgg | 2.92 / 7.56 (70) | 2.79 / 6.16 (60) | 1.83 / 4.83 (26) |
| slow_0p90V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 3.00 / 6.31 (70) | 2.94 / 6.11 (60) | 2.32 / 4.12 (26) |
| slow_0p90V_125C | sg13_lv_nmos | source junction capacitance | 1.92 / 4.64 (20) | 1.70 / 4.12 (15) | 1.65 / 2.70 (7) |
| slow_0p90V_125C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.83 / 11.15 (443) | 2.94 / 9.28 (356) | 2.65 / 5.34 (715) |
| slow_0p90V_125C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 5.29 / 13.97 (295) | 6.00 / 13.78 (242) | 2.85 / 8.65 (1055) |
| slow_0p90V_125C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.18 / 10.65 (446) | 4.29 / 8.78 (365) | 5.48 / 8.21 (640) |
| slow_0p90V_125C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.27 / 3.59 (962) | 1.31 / 3.74 (765) | 1.48 / 2.72 (4005) |
| slow_0p90V_125C | sg13_lv_nmos | source-node capacitance at the switching points | 1.34 / 4.28 (962) | 1.27 / 4.13 (765) | 1.48 / 3.91 (4005) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 nA | 3.25 / 21.02 (1813) | 3.21 / 16.64 (1779) | 3.07 / 13.34 (706) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 uA | 1.70 / 13.54 (925) | 1.67 / 12.91 (859) | 1.19 / 3.62 (292) |
| slow_0p90V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.30 / 6.51 (70) | 3.26 / 6.72 (60) | 2.30 / 3.45 (26) |
| slow_0p90V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 1.91 / 5.44 (70) | 1.98 / 4.64 (60) | 1.37 / 3.36 (26) |
| slow_0p90V_125C | sg13_lv_pmos | source junction capacitance | 1.47 / 3.54 (20) | 1.18 / 2.60 (15) | 0.76 / 1.77 (7) |
| slow_0p90V_125C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.21 / 4.66 (712) | 1.28 / 3.75 (569) | 1.47 / 2.70 (688) |
| slow_0p90V_125C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.49 / 14.36 (556) | 4.75 / 19.27 (454) | 2.18 / 10.67 (1037) |
| slow_0p90V_125C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 3.00 / 7.23 (638) | 2.65 / 7.30 (533) | 3.42 / 5.47 (580) |
| slow_0p90V_125C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.05 / 4.07 (1434) | 0.96 / 3.93 (1147) | 0.95 / 2.66 (3860) |
| slow_0p90V_125C | sg13_lv_pmos | source-node capacitance at the switching points | 0.91 / 3.69 (1434) | 0.91 / 3.77 (1147) | 0.66 / 2.63 (3860) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 nA | 7.46 / 53.54 (1824) | 7.74 / 66.76 (1786) | 6.17 / 37.96 (712) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 uA | 2.21 / 16.17 (1218) | 2.28 / 18.05 (1162) | 1.51 / 3.94 (424) |
| slow_1p08V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.44 / 8.01 (70) | 3.42 / 8.86 (60) | 2.23 / 5.44 (26) |
| slow_1p08V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 3.09 / 6.35 (70) | 2.98 / 6.05 (60) | 2.39 / 4.16 (26) |
| slow_1p08V_125C | sg13_lv_nmos | source junction capacitance | 2.16 / 4.91 (20) | 1.91 / 4.25 (15) | 1.63 / 2.80 (7) |
| slow_1p08V_125C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.21 / 10.74 (644) | 2.14 / 10.45 (519) | 1.91 / 4.74 (928) |
| slow_1p08V_125C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 4.50 / 12.63 (397) | 4.47 / 9.10 (306) | 2.66 / 9.34 (1127) |
| slow_1p08V_125C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.14 / 13.16 (672) | 3.63 / 12.80 (556) | 4.34 / 9.16 (988) |
| slow_1p08V_125C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.46 / 3.53 (982) | 1.48 / 4.09 (787) | 1.77 / 3.12 (4179) |
| slow_1p08V_125C | sg13_lv_nmos | source-node capacitance at the switching points | 1.67 / 5.29 (982) | 1.56 / 5.05 (787) | 1.93 / 4.98 (4179) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 nA | 4.37 / 26.17 (1847) | 4.32 / 22.38 (1808) | 4.26 / 19.87 (723) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 uA | 1.95 / 14.17 (1198) | 1.92 / 16.47 (1144) | 1.31 / 6.50 (419) |
| slow_1p08V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.16 / 7.66 (70) | 3.06 / 6.05 (60) | 2.01 / 3.17 (26) |
| slow_1p08V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.35 / 6.15 (70) | 2.27 / 5.72 (60) | 1.71 / 4.11 (26) |
| slow_1p08V_125C | sg13_lv_pmos | source junction capacitance | 1.73 / 4.15 (20) | 1.34 / 2.95 (15) | 0.99 / 2.29 (7) |
| slow_1p08V_125C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.29 / 6.29 (971) | 1.28 / 5.12 (778) | 1.05 / 3.11 (923) |
| slow_1p08V_125C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 3.32 / 15.31 (672) | 4.48 / 16.94 (521) | 2.37 / 10.17 (1142) |
| slow_1p08V_125C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.37 / 7.04 (862) | 2.06 / 6.95 (717) | 3.25 / 8.68 (1054) |
| slow_1p08V_125C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.15 / 4.93 (1496) | 1.11 / 4.85 (1207) | 1.20 / 3.47 (4087) |
| slow_1p08V_125C | sg13_lv_pmos | source-node capacitance at the switching points | 1.01 / 4.11 (1496) | 1.01 / 4.08 (1207) | 0.80 / 3.34 (4087) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 nA | 7.72 / 51.60 (1852) | 7.93 / 58.87 (1815) | 6.20 / 40.70 (721) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 uA | 2.23 / 15.31 (1249) | 2.22 / 17.19 (1200) | 1.45 / 4.35 (430) |
| slow_1p08V_150C | sg13_lv_nmos | gate capacitance Cgg | 3.52 / 8.05 (70) | 3.45 / 8.29 (60) | 2.24 / 5.26 (26) |
| slow_1p08V_150C | sg13_lv_nmos | drain-node capacitance Cdd | 3.03 / 6.04 (70) | 2.90 / 6.08 (60) | 2.32 / 3.95 (26) |
| slow_1p08V_150C | sg13_lv_nmos | source junction capacitance | 2.11 / 4.90 (20) | 1.90 / 4.24 (15) | 1.59 / 2.74 (7) |
| slow_1p08V_150C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.07 / 9.81 (701) | 2.07 / 9.83 (587) | 1.83 / 5.16 (1031) |
| slow_1p08V_150C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 4.95 / 13.55 (433) | 4.44 / 10.91 (325) | 2.49 / 10.85 (1170) |
| slow_1p08V_150C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 3.86 / 12.95 (711) | 3.45 / 12.98 (583) | 3.96 / 8.78 (1183) |
| slow_1p08V_150C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.45 / 3.48 (989) | 1.44 / 3.78 (811) | 1.75 / 3.17 (4262) |
| slow_1p08V_150C | sg13_lv_nmos | source-node capacitance at the switching points | 1.67 / 5.28 (989) | 1.57 / 5.11 (811) | 1.96 / 5.02 (4262) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 nA | 4.85 / 58.07 (1883) | 4.69 / 50.55 (1844) | 4.01 / 21.19 (733) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 uA | 1.99 / 16.53 (1239) | 1.93 / 14.83 (1181) | 1.26 / 7.29 (432) |
| slow_1p08V_150C | sg13_lv_pmos | gate capacitance Cgg | 3.25 / 7.92 (70) | 3.16 / 6.67 (60) | 2.10 / 3.31 (26) |
| slow_1p08V_150C | sg13_lv_pmos | drain-node capacitance Cdd | 2.36 / 5.77 (70) | 2.32 / 6.06 (60) | 1.74 / 4.05 (26) |
| slow_1p08V_150C | sg13_lv_pmos | source junction capacitance | 1.79 / 4.28 (20) | 1.39 / 3.04 (15) | 1.04 / 2.40 (7) |
| slow_1p08V_150C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.23 / 6.19 (1040) | 1.17 / 5.30 (847) | 1.10 / 4.64 (1066) |
| slow_1p08V_150C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 3.03 / 14.40 (696) | 4.34 / 14.98 (550) | 2.23 / 9.11 (1172) |
| slow_1p08V_150C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.07 / 6.85 (886) | 1.93 / 7.46 (743) | 2.93 / 8.40 (1238) |
| slow_1p08V_150C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.11 / 5.01 (1516) | 1.14 / 4.83 (1231) | 1.22 / 3.43 (4182) |
| slow_1p08V_150C | sg13_lv_pmos | source-node capacitance at the switching points | 1.02 / 4.00 (1516) | 1.01 / 3.98 (1231) | 0.76 / 3.26 (4182) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 nA | 13.06 / 85.44 (1564) | 13.00 / 89.61 (1520) | 8.54 / 45.51 (591) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.77 / 17.32 (1009) | 3.97 / 17.98 (963) | 3.44 / 14.51 (346) |
| slow_1p08V_m55C | sg13_lv_nmos | gate capacitance Cgg | 4.06 / 11.52 (70) | 4.09 / 11.26 (60) | 2.13 / 4.64 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 3.69 / 7.65 (70) | 3.50 / 7.40 (60) | 2.85 / 5.12 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | source junction capacitance | 1.90 / 4.73 (20) | 1.62 / 3.99 (15) | 1.54 / 2.79 (7) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current at the switching points above 1 uA | 6.01 / 17.88 (434) | 5.74 / 17.26 (357) | 6.16 / 16.51 (751) |
| slow_1p08V_m55C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 8.52 / 26.67 (291) | 9.33 / 22.73 (248) | 6.94 / 19.76 (1016) |
| slow_1p08V_m55C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 7.42 / 16.56 (447) | 8.41 / 25.42 (380) | 10.63 / 18.31 (768) |
| slow_1p08V_m55C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.88 / 6.44 (922) | 1.98 / 5.61 (738) | 2.18 / 4.60 (3835) |
| slow_1p08V_m55C | sg13_lv_nmos | source-node capacitance at the switching points | 1.58 / 4.66 (922) | 1.48 / 4.65 (738) | 2.03 / 5.24 (3835) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 nA | 7.24 / 42.50 (1559) | 7.15 / 41.21 (1521) | 5.97 / 32.95 (597) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 uA | 2.87 / 26.12 (1000) | 2.78 / 19.41 (948) | 1.95 / 12.41 (351) |
| slow_1p08V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.44 / 6.38 (70) | 3.46 / 6.40 (60) | 2.33 / 3.46 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 2.09 / 6.11 (70) | 2.32 / 5.85 (60) | 1.58 / 4.32 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | source junction capacitance | 1.31 / 3.50 (20) | 1.11 / 2.56 (15) | 0.59 / 1.43 (7) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current at the switching points above 1 uA | 2.15 / 8.32 (687) | 2.17 / 7.16 (551) | 2.25 / 3.95 (721) |
| slow_1p08V_m55C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 7.99 / 29.06 (581) | 7.91 / 28.18 (462) | 4.89 / 18.65 (1007) |
| slow_1p08V_m55C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 5.50 / 13.26 (626) | 5.09 / 13.47 (521) | 6.10 / 11.02 (838) |
| slow_1p08V_m55C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.19 / 4.31 (1349) | 1.13 / 4.89 (1076) | 0.84 / 3.00 (3718) |
| slow_1p08V_m55C | sg13_lv_pmos | source-node capacitance at the switching points | 0.96 / 4.51 (1349) | 0.94 / 4.45 (1076) | 0.76 / 3.67 (3718) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 nA | 7.72 / 74.06 (1862) | 7.60 / 63.98 (1825) | 6.09 / 43.88 (728) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 uA | 2.69 / 20.57 (1485) | 2.75 / 21.01 (1439) | 1.63 / 5.69 (544) |
| slow_1p35V_125C | sg13_lv_nmos | gate capacitance Cgg | 4.17 / 10.76 (70) | 4.09 / 9.60 (60) | 2.83 / 6.76 (26) |
| slow_1p35V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 3.09 / 7.49 (70) | 3.02 / 8.40 (60) | 2.41 / 4.69 (26) |
| slow_1p35V_125C | sg13_lv_nmos | source junction capacitance | 2.36 / 5.50 (20) | 2.19 / 4.77 (15) | 1.81 / 3.04 (7) |
| slow_1p35V_125C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.32 / 9.12 (835) | 2.54 / 9.20 (675) | 3.74 / 13.35 (1701) |
| slow_1p35V_125C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 5.99 / 27.06 (563) | 9.30 / 28.64 (477) | 4.76 / 26.87 (1353) |
| slow_1p35V_125C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.12 / 10.98 (802) | 3.98 / 10.78 (657) | 5.97 / 13.38 (1671) |
| slow_1p35V_125C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.55 / 3.65 (1020) | 1.60 / 4.24 (819) | 2.09 / 4.63 (4370) |
| slow_1p35V_125C | sg13_lv_nmos | source-node capacitance at the switching points | 1.59 / 5.34 (1020) | 1.48 / 4.91 (819) | 2.09 / 6.28 (4370) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 nA | 6.03 / 46.83 (1880) | 6.20 / 51.79 (1841) | 5.63 / 38.43 (737) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 uA | 2.73 / 20.25 (1471) | 2.70 / 22.56 (1421) | 1.78 / 10.00 (541) |
| slow_1p35V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.48 / 9.47 (70) | 3.52 / 9.79 (60) | 2.10 / 4.01 (26) |
| slow_1p35V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.45 / 6.10 (70) | 2.63 / 6.55 (60) | 1.89 / 4.35 (26) |
| slow_1p35V_125C | sg13_lv_pmos | source junction capacitance | 1.87 / 4.76 (20) | 1.46 / 3.34 (15) | 1.09 / 2.53 (7) |
| slow_1p35V_125C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.23 / 11.38 (1160) | 1.11 / 10.03 (928) | 2.62 / 12.07 (1745) |
| slow_1p35V_125C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 3.46 / 16.31 (871) | 4.19 / 13.83 (700) | 2.41 / 12.45 (1368) |
| slow_1p35V_125C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 1.94 / 10.75 (1026) | 2.14 / 10.57 (830) | 3.91 / 15.04 (1587) |
| slow_1p35V_125C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.25 / 5.43 (1559) | 1.44 / 5.43 (1246) | 1.23 / 3.76 (4285) |
| slow_1p35V_125C | sg13_lv_pmos | source-node capacitance at the switching points | 1.08 / 4.06 (1559) | 1.08 / 4.18 (1246) | 0.77 / 3.52 (4285) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 nA | 7.07 / 54.95 (1771) | 7.43 / 54.35 (1734) | 5.40 / 32.26 (691) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 uA | 2.72 / 18.79 (1131) | 2.66 / 16.12 (1082) | 2.31 / 7.56 (392) |
| typ_1p00V_25C | sg13_lv_nmos | gate capacitance Cgg | 3.55 / 7.94 (70) | 3.55 / 10.23 (60) | 1.94 / 4.12 (26) |
| typ_1p00V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 3.60 / 7.71 (70) | 3.56 / 7.45 (60) | 2.87 / 4.76 (26) |
| typ_1p00V_25C | sg13_lv_nmos | source junction capacitance | 2.30 / 5.27 (20) | 1.97 / 4.40 (15) | 1.70 / 3.14 (7) |
| typ_1p00V_25C | sg13_lv_nmos | drain current at the switching points above 1 uA | 3.16 / 9.00 (507) | 3.16 / 9.42 (406) | 3.64 / 7.64 (815) |
| typ_1p00V_25C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 8.85 / 23.25 (360) | 11.20 / 24.66 (281) | 5.78 / 24.42 (1064) |
| typ_1p00V_25C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.50 / 10.71 (568) | 4.46 / 9.46 (457) | 5.38 / 10.27 (794) |
| typ_1p00V_25C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.74 / 5.83 (963) | 1.77 / 5.43 (771) | 2.07 / 3.92 (4018) |
| typ_1p00V_25C | sg13_lv_nmos | source-node capacitance at the switching points | 1.78 / 5.56 (963) | 1.67 / 5.35 (771) | 2.07 / 5.44 (4018) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 nA | 4.69 / 23.21 (1789) | 4.67 / 21.38 (1747) | 4.62 / 21.48 (700) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 uA | 2.05 / 16.69 (1124) | 1.98 / 14.61 (1064) | 1.52 / 7.86 (396) |
| typ_1p00V_25C | sg13_lv_pmos | gate capacitance Cgg | 2.95 / 6.11 (70) | 2.95 / 7.20 (60) | 1.93 / 2.79 (26) |
| typ_1p00V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.29 / 6.51 (70) | 2.24 / 5.60 (60) | 1.70 / 4.29 (26) |
| typ_1p00V_25C | sg13_lv_pmos | source junction capacitance | 1.62 / 4.02 (20) | 1.24 / 2.85 (15) | 0.92 / 2.16 (7) |
| typ_1p00V_25C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.63 / 5.88 (801) | 1.63 / 6.22 (636) | 1.45 / 3.60 (797) |
| typ_1p00V_25C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.30 / 20.14 (630) | 5.05 / 19.62 (494) | 2.87 / 11.79 (1061) |
| typ_1p00V_25C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 3.33 / 7.62 (765) | 2.99 / 7.47 (624) | 4.11 / 7.09 (870) |
| typ_1p00V_25C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.15 / 4.38 (1469) | 1.08 / 5.08 (1163) | 1.15 / 3.35 (3909) |
| typ_1p00V_25C | sg13_lv_pmos | source-node capacitance at the switching points | 0.99 / 4.37 (1469) | 0.98 / 4.33 (1163) | 0.84 / 3.47 (3909) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 nA | 11.78 / 113.16 (1813) | 11.49 / 84.65 (1774) | 8.59 / 73.40 (710) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 uA | 2.83 / 20.04 (1372) | 2.77 / 18.45 (1325) | 2.21 / 6.62 (493) |
| typ_1p20V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.40 / 11.40 (70) | 4.38 / 10.40 (60) | 2.75 / 5.13 (26) |
| typ_1p20V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 3.39 / 7.72 (70) | 3.45 / 7.84 (60) | 2.78 / 4.64 (26) |
| typ_1p20V_25C | sg13_lv_nmos | source junction capacitance | 2.50 / 5.67 (20) | 2.15 / 4.58 (15) | 1.67 / 3.33 (7) |
| typ_1p20V_25C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.60 / 10.70 (773) | 2.59 / 8.87 (621) | 3.05 / 12.23 (1545) |
| typ_1p20V_25C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 5.75 / 17.18 (495) | 3.89 / 11.57 (388) | 3.34 / 14.26 (1231) |
| typ_1p20V_25C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 5.13 / 17.38 (750) | 4.50 / 17.27 (601) | 5.38 / 12.95 (1526) |
| typ_1p20V_25C | sg13_lv_nmos | drain-node capacitance at the switching points | 2.09 / 5.03 (979) | 2.09 / 4.97 (801) | 2.64 / 5.87 (4230) |
| typ_1p20V_25C | sg13_lv_nmos | source-node capacitance at the switching points | 1.99 / 6.36 (979) | 1.85 / 5.91 (801) | 2.45 / 6.87 (4230) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 nA | 5.32 / 28.83 (1819) | 5.39 / 34.07 (1785) | 5.16 / 26.55 (715) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 uA | 2.48 / 20.57 (1363) | 2.33 / 19.59 (1310) | 1.75 / 11.04 (500) |
| typ_1p20V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.23 / 9.01 (70) | 3.06 / 6.01 (60) | 2.11 / 4.31 (26) |
| typ_1p20V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.63 / 6.23 (70) | 2.64 / 7.21 (60) | 1.97 / 4.40 (26) |
| typ_1p20V_25C | sg13_lv_pmos | source junction capacitance | 1.76 / 4.35 (20) | 1.35 / 3.00 (15) | 0.98 / 2.32 (7) |
| typ_1p20V_25C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.48 / 8.70 (1097) | 1.31 / 7.83 (874) | 1.75 / 7.62 (1583) |
| typ_1p20V_25C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 3.60 / 18.34 (792) | 4.46 / 16.57 (642) | 2.68 / 12.81 (1248) |
| typ_1p20V_25C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.64 / 9.88 (976) | 2.39 / 8.40 (786) | 3.79 / 11.53 (1474) |
| typ_1p20V_25C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.23 / 5.93 (1519) | 1.41 / 6.32 (1220) | 1.24 / 3.84 (4127) |
| typ_1p20V_25C | sg13_lv_pmos | source-node capacitance at the switching points | 1.08 / 4.56 (1519) | 1.07 / 4.45 (1220) | 0.87 / 3.81 (4127) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 nA | 17.82 / 177.29 (1852) | 17.39 / 202.34 (1814) | 11.68 / 122.64 (726) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 uA | 2.88 / 25.59 (1599) | 2.81 / 24.07 (1553) | 1.74 / 9.19 (592) |
| typ_1p50V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.55 / 10.09 (70) | 4.72 / 10.25 (60) | 3.10 / 5.31 (26) |
| typ_1p50V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 3.28 / 7.43 (70) | 3.21 / 8.26 (60) | 2.62 / 4.59 (26) |
| typ_1p50V_25C | sg13_lv_nmos | source junction capacitance | 2.71 / 5.86 (20) | 2.61 / 5.24 (15) | 2.03 / 3.10 (7) |
| typ_1p50V_25C | sg13_lv_nmos | drain current at the switching points above 1 uA | 2.23 / 10.71 (850) | 2.52 / 11.06 (700) | 4.26 / 18.96 (1900) |
| typ_1p50V_25C | sg13_lv_nmos | drain conductance at the switching points above 10 uS | 5.95 / 26.81 (689) | 9.75 / 30.20 (582) | 6.61 / 29.49 (1522) |
| typ_1p50V_25C | sg13_lv_nmos | transconductance at the switching points above 10 uS | 4.24 / 17.65 (840) | 3.99 / 14.38 (690) | 6.63 / 21.66 (1830) |
| typ_1p50V_25C | sg13_lv_nmos | drain-node capacitance at the switching points | 1.95 / 6.07 (1006) | 2.04 / 5.88 (817) | 2.61 / 7.00 (4391) |
| typ_1p50V_25C | sg13_lv_nmos | source-node capacitance at the switching points | 1.85 / 6.27 (1006) | 1.78 / 5.97 (817) | 2.31 / 7.61 (4391) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 nA | 7.43 / 77.34 (1862) | 7.15 / 57.74 (1821) | 6.75 / 43.42 (731) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 uA | 3.27 / 30.18 (1587) | 3.16 / 24.10 (1546) | 2.24 / 16.71 (602) |
| typ_1p50V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.32 / 8.49 (70) | 3.57 / 10.99 (60) | 1.90 / 5.01 (26) |
| typ_1p50V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.67 / 6.82 (70) | 2.77 / 6.13 (60) | 2.06 / 4.95 (26) |
| typ_1p50V_25C | sg13_lv_pmos | source junction capacitance | 1.95 / 5.03 (20) | 1.52 / 3.45 (15) | 1.12 / 2.64 (7) |
| typ_1p50V_25C | sg13_lv_pmos | drain current at the switching points above 1 uA | 1.45 / 16.29 (1156) | 1.36 / 14.78 (939) | 4.23 / 18.00 (1909) |
| typ_1p50V_25C | sg13_lv_pmos | drain conductance at the switching points above 10 uS | 4.22 / 18.23 (1062) | 3.95 / 12.70 (865) | 3.31 / 20.22 (1506) |
| typ_1p50V_25C | sg13_lv_pmos | transconductance at the switching points above 10 uS | 2.29 / 14.51 (1081) | 2.38 / 12.26 (885) | 5.29 / 20.77 (1736) |
| typ_1p50V_25C | sg13_lv_pmos | drain-node capacitance at the switching points | 1.45 / 5.85 (1551) | 1.50 / 6.57 (1246) | 1.38 / 4.21 (4242) |
| typ_1p50V_25C | sg13_lv_pmos | source-node capacitance at the switching points | 1.18 / 4.84 (1551) | 1.17 / 4.81 (1246) | 0.89 / 4.07 (4242) |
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

The figures of this section were made on the tree that became commit
c6a3bb5, with its fits and model, by two runs. Run A is `signoff run
signoff/dacorner.toml --only spec`, made when the playback rows of the
spread points held the five corners typ_1p20V_25C, slow_1p08V_125C,
typ_1p00V_25C, slow_0p90V_125C and slow_1p08V_150C and the slow-input and
solver benches ran at every corner for their numerics rows. Its bench logs
are `build/signoff/dacorner/spec/BENCH/CORNER/command.log`. Run B is
`signoff sim signoff/dacorner.toml playback_CELL --corner CORNER` for every
cell at the six other corners.

The worst figure of every cell at every corner at the spread points is
given in the following table, as delay / slew, from run A at the five
corners and from run B at the six others.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.16 / 0.20 | 0.45 / 0.45 | 0.43 / 0.46 | 0.57 / 0.50 | 0.51 / 0.41 | 0.26 / 0.40 | 0.44 / 0.45 | 0.23 / 0.21 |
| typ_1p50V_25C | 0.24 / 0.29 | 0.35 / 0.26 | 0.31 / 0.23 | 0.58 / 0.27 | 0.40 / 0.21 | 0.21 / 0.23 | 0.28 / 0.22 | 0.24 / 0.27 |
| slow_1p08V_125C | 0.21 / 0.21 | 0.37 / 0.39 | 0.35 / 0.39 | 0.46 / 0.42 | 0.41 / 0.29 | 0.19 / 0.20 | 0.37 / 0.39 | 0.21 / 0.22 |
| slow_1p35V_125C | 0.16 / 0.21 | 0.32 / 0.37 | 0.27 / 0.34 | 0.52 / 0.33 | 0.39 / 0.26 | 0.19 / 0.35 | 0.30 / 0.34 | 0.18 / 0.25 |
| fast_1p32V_m40C | 0.31 / 0.28 | 0.38 / 0.28 | 0.31 / 0.24 | 0.59 / 0.60 | 0.49 / 0.27 | 0.24 / 0.29 | 0.27 / 0.24 | 0.29 / 0.21 |
| fast_1p65V_m40C | 0.37 / 0.38 | 0.39 / 0.17 | 0.45 / 0.17 | 0.67 / 0.35 | 0.36 / 0.18 | 0.20 / 0.15 | 0.33 / 0.11 | 0.40 / 0.26 |
| typ_1p00V_25C | 0.25 / 0.17 | 0.35 / 0.30 | 0.27 / 0.24 | 0.45 / 0.40 | 0.44 / 0.32 | 0.39 / 0.27 | 0.41 / 0.28 | 0.29 / 0.18 |
| slow_0p90V_125C | 0.21 / 0.11 | 0.33 / 0.23 | 0.23 / 0.21 | 0.27 / 0.23 | 0.40 / 0.25 | 0.33 / 0.10 | 0.35 / 0.21 | 0.22 / 0.23 |
| slow_1p08V_150C | 0.18 / 0.20 | 0.36 / 0.35 | 0.31 / 0.35 | 0.50 / 0.35 | 0.41 / 0.27 | 0.19 / 0.22 | 0.36 / 0.36 | 0.19 / 0.23 |
| slow_1p08V_m55C | 0.27 / 0.20 | 0.66 / 0.48 | 0.36 / 0.44 | 0.87 / 0.97 | 0.82 / 0.41 | 0.32 / 0.28 | 0.38 / 0.20 | 0.28 / 0.27 |
| fast_1p32V_m55C | 0.30 / 0.28 | 0.40 / 0.31 | 0.32 / 0.28 | 0.67 / 0.79 | 0.51 / 0.32 | 0.27 / 0.33 | 0.26 / 0.28 | 0.28 / 0.22 |

The worst figure of every cell at every corner at the slow-input points,
`delay_excess` / `slew_excess` of the `slow_CELL` benches in run A, is
given in the following table.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.35 / 0.81 | 0.53 / 0.29 | 0.46 / 0.58 | 0.47 / 0.22 | 0.80 / 0.30 | 0.60 / 0.33 | 0.38 / 0.26 | 0.49 / 0.96 |
| typ_1p50V_25C | 0.34 / 0.66 | 0.55 / 0.20 | 0.63 / 0.53 | 0.88 / 0.37 | 0.48 / 0.34 | 0.68 / 0.57 | 0.73 / 0.22 | 0.66 / 0.80 |
| slow_1p08V_125C | 0.30 / 0.52 | 0.25 / 0.25 | 0.34 / 0.42 | 0.55 / 0.34 | 0.22 / 0.35 | 0.22 / 0.20 | 0.26 / 0.21 | 0.48 / 0.67 |
| slow_1p35V_125C | 0.28 / 0.60 | 0.47 / 0.30 | 0.38 / 0.41 | 0.95 / 0.37 | 0.90 / 0.25 | 0.47 / 0.46 | 0.34 / 0.24 | 0.37 / 0.65 |
| fast_1p32V_m40C | 0.40 / 0.96 | 0.87 / 0.29 | 0.77 / 0.79 | 0.92 / 0.47 | 1.74 / 0.21 | 0.28 / 0.41 | 0.73 / 0.12 | 0.90 / 1.11 |
| fast_1p65V_m40C | 0.64 / 0.91 | 0.63 / 0.28 | 1.12 / 0.63 | 0.72 / 0.50 | 0.95 / 0.42 | 1.29 / 0.46 | 1.17 / 0.21 | 1.20 / 0.85 |
| typ_1p00V_25C | 0.38 / 0.66 | 0.34 / 0.33 | 0.39 / 0.57 | 0.21 / 0.13 | 0.33 / 0.37 | 0.18 / 0.36 | 0.27 / 0.34 | 0.49 / 0.81 |
| slow_0p90V_125C | 0.27 / 0.61 | 0.19 / 0.48 | 0.30 / 0.47 | 0.21 / 0.51 | 0.20 / 0.48 | 0.23 / 0.27 | 0.22 / 0.40 | 0.38 / 0.66 |
| slow_1p08V_150C | 0.28 / 0.49 | 0.25 / 0.35 | 0.35 / 0.38 | 0.64 / 0.35 | 0.24 / 0.44 | 0.25 / 0.11 | 0.29 / 0.23 | 0.45 / 0.62 |
| slow_1p08V_m55C | 0.35 / 1.07 | 0.76 / 1.31 | 0.41 / 0.92 | 0.60 / 0.43 | 0.83 / 1.03 | 0.77 / 0.84 | 0.28 / 0.78 | 0.41 / 1.11 |
| fast_1p32V_m55C | 0.40 / 1.01 | 0.73 / 0.34 | 0.76 / 0.81 | 0.73 / 0.49 | 1.80 / 0.29 | 0.41 / 0.41 | 0.49 / 0.13 | 0.91 / 1.12 |

The spread points meet the bound at every corner, 0.97 at worst, the slew
of o21ai_1 at slow_1p08V_m55C. Its case, B1 to Y with A1 low and A2 high,
input rise at 0.075 ns and 0.12 pF, was 1.04 with the fits of aebd585, and
`test_o21ai_stack_slew_within_the_bound` in `tests/test_fit.py` holds it
within the bound. The slow-input points meet the bound at seven corners,
0.96 at worst, buf_1 slew at typ_1p20V_25C, and the playback rows of both
benches hold those seven. At the four other corners the slow-input points
miss, with 13 of the table's figures past 1. Each of these corners stands in `signoff/pending` as `miss:playback/CORNER` with its
worst slow-input case, given in the following table as the pending rows
give it.

| Corner | Worst slow-input case | Fitted | PSP | Figure |
|---|---|---|---|---|
| fast_1p32V_m40C | nor4_2 D to Y with A, B and C low, input rise at 2.43 ns and 1.72 fF, delay | 14.33 ps | 17.81 ps | 1.74 |
| fast_1p65V_m40C | inv_8 A to Y, input fall at 2.352 ns and 2.45 fF, delay | 30.05 ps | 32.64 ps | 1.29 |
| slow_1p08V_m55C | a221oi_1 A1 to Y with A2 high and B1, B2 and C1 low, input fall at 2.352 ns and 2.4 fF, slew | 260.05 ps | 244.02 ps | 1.31 |
| fast_1p32V_m55C | nor4_2 D to Y with A, B and C low, input rise at 2.352 ns and 2.43 fF, delay | 39.32 ps | 43.21 ps | 1.80 |

With the fits of aebd585 these figures were 2.13, 1.94, 1.56 and 2.00, and
typ_1p50V_25C and slow_1p35V_125C missed with 1.44 and 1.53.

The benches `case_CELL_PIN` of `signoff/dacorner.toml` run the slow-input
bench on the seven side states that met the bound with the fits of dc21387
and missed it with those of aebd585, each at the corners where that
happened. Their worst figures over the bench's two points are given in the
following table, from run A and from the same benches run on the fits of
aebd585.

| Bench | Corner | Quantity | aebd585 | This commit |
|---|---|---|---|---|
| case_o21ai_1_a1, A1 with A2 low and B1 high | fast_1p65V_m40C | delay | 1.94 | 0.44 |
| case_o21ai_1_a1 | typ_1p50V_25C | delay | 1.20 | 0.30 |
| case_o21ai_1_a2, A2 with A1 low and B1 high | typ_1p50V_25C | delay | 1.44 | 0.88 |
| case_o21ai_1_a2 | slow_1p35V_125C | delay | 1.18 | 0.95 |
| case_a221oi_1_a1, A1 with A2 high and B1, B2 and C1 low | slow_1p08V_m55C | slew | 1.56 | 1.31 |
| case_a221oi_1_a2, A2 with A1 high and B1, B2 and C1 low | slow_1p08V_m55C | slew | 1.39 | 1.10 |
| case_a221oi_1_a1_b2, A1 with A2 and B2 high and B1 and C1 low | slow_1p08V_m55C | slew | 1.22 | 0.93 |

Five of the seven meet the bound. The two a221oi_1 states at
slow_1p08V_m55C miss and stand in `signoff/pending` as
`miss:playback_case/...`, with stretch rows that gate nothing while they
miss. The repair of the fitted models took nine slow-input figures at the
four missing corners past the bound that had met it with the fits of
aebd585, the buf_1 slew at fast_1p32V_m40C, slow_1p08V_m55C and
fast_1p32V_m55C, the delay of buf_1, inv_8, nand2_1 and xnor2_1 at
fast_1p65V_m40C and the mux4_1 slew at slow_1p08V_m55C and fast_1p32V_m55C.
Each stands in `signoff/pending` as `miss:refit/CELL/CORNER` with a stretch
row `refit_slow_CELL_QUANTITY`.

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
became commit c6a3bb5, with its fits (run C).

| Corner | Cell | Bias | PSP (fF) | Fitted (fF) | Error (%) |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_8 | high | 10.88 | 11.09 | +1.9 |
| typ_1p20V_25C | sg13g2_inv_8 | mid-rail | 8.78 | 8.87 | +1.1 |
| typ_1p20V_25C | sg13g2_inv_8 | low | 9.68 | 10.34 | +6.8 |
| typ_1p20V_25C | sg13g2_nor4_2 | high | 10.09 | 10.14 | +0.5 |
| typ_1p20V_25C | sg13g2_nor4_2 | mid-rail | 9.14 | 9.12 | -0.2 |
| typ_1p20V_25C | sg13g2_nor4_2 | low | 5.91 | 6.02 | +1.9 |
| typ_1p20V_25C | sg13g2_o21ai_1 | high | 4.26 | 4.15 | -2.7 |
| typ_1p20V_25C | sg13g2_o21ai_1 | mid-rail | 4.55 | 4.41 | -3.2 |
| typ_1p20V_25C | sg13g2_o21ai_1 | low | 3.37 | 3.32 | -1.5 |
| typ_1p50V_25C | sg13g2_inv_8 | high | 10.73 | 10.81 | +0.7 |
| typ_1p50V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 8.88 | +1.0 |
| typ_1p50V_25C | sg13g2_inv_8 | low | 9.51 | 10.03 | +5.4 |
| typ_1p50V_25C | sg13g2_nor4_2 | high | 9.93 | 9.95 | +0.3 |
| typ_1p50V_25C | sg13g2_nor4_2 | mid-rail | 10.14 | 10.39 | +2.5 |
| typ_1p50V_25C | sg13g2_nor4_2 | low | 5.87 | 5.98 | +1.9 |
| typ_1p50V_25C | sg13g2_o21ai_1 | high | 4.23 | 4.08 | -3.6 |
| typ_1p50V_25C | sg13g2_o21ai_1 | mid-rail | 5.07 | 5.07 | -0.1 |
| typ_1p50V_25C | sg13g2_o21ai_1 | low | 3.32 | 3.25 | -2.1 |
| slow_1p08V_125C | sg13g2_inv_8 | high | 11.05 | 11.28 | +2.1 |
| slow_1p08V_125C | sg13g2_inv_8 | mid-rail | 8.83 | 8.90 | +0.9 |
| slow_1p08V_125C | sg13g2_inv_8 | low | 9.86 | 10.33 | +4.7 |
| slow_1p08V_125C | sg13g2_nor4_2 | high | 10.27 | 10.34 | +0.7 |
| slow_1p08V_125C | sg13g2_nor4_2 | mid-rail | 8.71 | 8.64 | -0.9 |
| slow_1p08V_125C | sg13g2_nor4_2 | low | 6.03 | 6.08 | +0.8 |
| slow_1p08V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.26 | -2.3 |
| slow_1p08V_125C | sg13g2_o21ai_1 | mid-rail | 4.38 | 4.30 | -1.9 |
| slow_1p08V_125C | sg13g2_o21ai_1 | low | 3.49 | 3.44 | -1.6 |
| slow_1p35V_125C | sg13g2_inv_8 | high | 10.94 | 11.05 | +1.0 |
| slow_1p35V_125C | sg13g2_inv_8 | mid-rail | 8.78 | 8.85 | +0.9 |
| slow_1p35V_125C | sg13g2_inv_8 | low | 9.72 | 10.19 | +4.9 |
| slow_1p35V_125C | sg13g2_nor4_2 | high | 10.15 | 10.22 | +0.7 |
| slow_1p35V_125C | sg13g2_nor4_2 | mid-rail | 9.78 | 9.98 | +2.0 |
| slow_1p35V_125C | sg13g2_nor4_2 | low | 6.00 | 6.09 | +1.6 |
| slow_1p35V_125C | sg13g2_o21ai_1 | high | 4.35 | 4.22 | -3.0 |
| slow_1p35V_125C | sg13g2_o21ai_1 | mid-rail | 4.93 | 4.93 | +0.1 |
| slow_1p35V_125C | sg13g2_o21ai_1 | low | 3.44 | 3.38 | -1.7 |
| fast_1p32V_m40C | sg13g2_inv_8 | high | 10.83 | 11.00 | +1.5 |
| fast_1p32V_m40C | sg13g2_inv_8 | mid-rail | 8.87 | 8.98 | +1.2 |
| fast_1p32V_m40C | sg13g2_inv_8 | low | 9.59 | 10.25 | +6.9 |
| fast_1p32V_m40C | sg13g2_nor4_2 | high | 10.01 | 10.00 | -0.1 |
| fast_1p32V_m40C | sg13g2_nor4_2 | mid-rail | 9.79 | 9.90 | +1.1 |
| fast_1p32V_m40C | sg13g2_nor4_2 | low | 5.87 | 6.01 | +2.4 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | high | 4.22 | 4.09 | -2.9 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | mid-rail | 4.90 | 4.83 | -1.4 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | low | 3.30 | 3.25 | -1.5 |
| fast_1p65V_m40C | sg13g2_inv_8 | high | 10.65 | 10.75 | +1.0 |
| fast_1p65V_m40C | sg13g2_inv_8 | mid-rail | 8.95 | 9.04 | +0.9 |
| fast_1p65V_m40C | sg13g2_inv_8 | low | 9.40 | 9.97 | +6.1 |
| fast_1p65V_m40C | sg13g2_nor4_2 | high | 9.82 | 9.81 | -0.1 |
| fast_1p65V_m40C | sg13g2_nor4_2 | mid-rail | 10.36 | 10.65 | +2.9 |
| fast_1p65V_m40C | sg13g2_nor4_2 | low | 5.82 | 5.97 | +2.5 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | high | 4.18 | 4.03 | -3.7 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | mid-rail | 5.27 | 5.25 | -0.5 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | low | 3.24 | 3.15 | -2.7 |
| typ_1p00V_25C | sg13g2_inv_8 | high | 10.97 | 11.19 | +2.0 |
| typ_1p00V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 8.88 | +0.9 |
| typ_1p00V_25C | sg13g2_inv_8 | low | 9.79 | 10.33 | +5.5 |
| typ_1p00V_25C | sg13g2_nor4_2 | high | 10.18 | 10.24 | +0.6 |
| typ_1p00V_25C | sg13g2_nor4_2 | mid-rail | 8.02 | 7.79 | -2.9 |
| typ_1p00V_25C | sg13g2_nor4_2 | low | 5.94 | 5.97 | +0.6 |
| typ_1p00V_25C | sg13g2_o21ai_1 | high | 4.27 | 4.16 | -2.6 |
| typ_1p00V_25C | sg13g2_o21ai_1 | mid-rail | 3.96 | 3.79 | -4.3 |
| typ_1p00V_25C | sg13g2_o21ai_1 | low | 3.41 | 3.36 | -1.5 |
| slow_0p90V_125C | sg13g2_inv_8 | high | 11.10 | 11.30 | +1.9 |
| slow_0p90V_125C | sg13g2_inv_8 | mid-rail | 8.89 | 8.96 | +0.8 |
| slow_0p90V_125C | sg13g2_inv_8 | low | 9.94 | 10.30 | +3.6 |
| slow_0p90V_125C | sg13g2_nor4_2 | high | 10.32 | 10.43 | +1.1 |
| slow_0p90V_125C | sg13g2_nor4_2 | mid-rail | 7.84 | 7.71 | -1.7 |
| slow_0p90V_125C | sg13g2_nor4_2 | low | 6.05 | 6.08 | +0.4 |
| slow_0p90V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.25 | -2.5 |
| slow_0p90V_125C | sg13g2_o21ai_1 | mid-rail | 3.91 | 3.82 | -2.1 |
| slow_0p90V_125C | sg13g2_o21ai_1 | low | 3.52 | 3.46 | -1.7 |
| slow_1p08V_150C | sg13g2_inv_8 | high | 11.11 | 11.32 | +2.0 |
| slow_1p08V_150C | sg13g2_inv_8 | mid-rail | 8.85 | 8.93 | +0.9 |
| slow_1p08V_150C | sg13g2_inv_8 | low | 9.90 | 10.38 | +4.8 |
| slow_1p08V_150C | sg13g2_nor4_2 | high | 10.31 | 10.40 | +0.8 |
| slow_1p08V_150C | sg13g2_nor4_2 | mid-rail | 9.02 | 9.01 | -0.1 |
| slow_1p08V_150C | sg13g2_nor4_2 | low | 6.07 | 6.13 | +1.0 |
| slow_1p08V_150C | sg13g2_o21ai_1 | high | 4.40 | 4.30 | -2.3 |
| slow_1p08V_150C | sg13g2_o21ai_1 | mid-rail | 4.53 | 4.47 | -1.4 |
| slow_1p08V_150C | sg13g2_o21ai_1 | low | 3.51 | 3.46 | -1.6 |
| slow_1p08V_m55C | sg13g2_inv_8 | high | 10.88 | 10.96 | +0.8 |
| slow_1p08V_m55C | sg13g2_inv_8 | mid-rail | 8.80 | 8.88 | +0.8 |
| slow_1p08V_m55C | sg13g2_inv_8 | low | 9.72 | 10.26 | +5.5 |
| slow_1p08V_m55C | sg13g2_nor4_2 | high | 10.12 | 10.13 | +0.1 |
| slow_1p08V_m55C | sg13g2_nor4_2 | mid-rail | 6.33 | 6.11 | -3.5 |
| slow_1p08V_m55C | sg13g2_nor4_2 | low | 5.93 | 5.96 | +0.5 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | high | 4.26 | 4.12 | -3.2 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | mid-rail | 3.17 | 3.03 | -4.6 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | low | 3.41 | 3.38 | -1.0 |
| fast_1p32V_m55C | sg13g2_inv_8 | high | 10.84 | 11.03 | +1.8 |
| fast_1p32V_m55C | sg13g2_inv_8 | mid-rail | 8.88 | 8.99 | +1.3 |
| fast_1p32V_m55C | sg13g2_inv_8 | low | 9.58 | 10.31 | +7.6 |
| fast_1p32V_m55C | sg13g2_nor4_2 | high | 10.01 | 10.03 | +0.2 |
| fast_1p32V_m55C | sg13g2_nor4_2 | mid-rail | 9.71 | 9.80 | +0.9 |
| fast_1p32V_m55C | sg13g2_nor4_2 | low | 5.87 | 6.02 | +2.7 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | high | 4.22 | 4.10 | -2.8 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | mid-rail | 4.86 | 4.77 | -1.9 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | low | 3.30 | 3.25 | -1.4 |

inv_8 lies 0.7 % to 2.1 % above PSP with its output high and 0.8 % to
1.3 % above it at mid-rail at every corner. With its output low it is
3.6 % to 7.6 % high, past 5 % at seven corners, where with the fits of
aebd585 it was 1.7 % to 4.9 % high. o21ai_1 lies 2.3 % to 3.7 % low with
its output high, from 4.6 % low to 0.1 % high at mid-rail and 1.0 % to
2.7 % low with it low. nor4_2 lies within 3.5 % at every bias and corner,
and from 0.1 % low to 1.1 % high with its output high.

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
