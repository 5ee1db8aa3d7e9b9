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
starting values within bounds, with at most 4000 evaluations.
The current error of the fit is taken against the measured current or
10 uA, whichever is larger, so that the fit follows the
currents that switch a cell (section 5 gives the smaller floors tried). Every
second bias point of each curve and one whole geometry per type are held
out of the fit (sg13_lv_nmos W = 0.64 um, L = 0.13 um, ng = 1 and sg13_lv_pmos W = 1 um, L = 0.13 um, ng = 1). Held-out points take part in no fit stage. The
form of the model, however, was chosen while looking at the errors over
all points of typ_1p20V_25C and slow_1p08V_m55C and at the playback points
of every corner, so they are not unseen by its design. The parameters are in `models/fitted/CORNER.toml`.

## 2 Residuals

Made by `python -m dacorner fit` at commit 9790d66, with every corner of the locked list and the geometries of 8 cells. The table below gives, for each corner, device type and
quantity, the RMS and the worst relative error in percent with the count
of points, on the fitted points, on the held-out points of the fitted
geometries and on the held-out geometry. Drain current is rated where its
magnitude is above 10 nA, as the plan asks, and again above
10 uA, where a switching cell draws it. The errors above
10 nA come mostly from subthreshold points, which the fit
weighs only as much as an error of 10 uA.

| Corner | Device | Quantity | Fitted | Held-out points | Held-out geometry |
|---|---|---|---|---|---|
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 nA | 77.56 / 1244.69 (1825) | 80.43 / 982.96 (1788) | 45.38 / 398.99 (716) |
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 uA | 3.27 / 18.53 (1514) | 3.31 / 18.84 (1471) | 2.91 / 7.76 (559) |
| fast_1p32V_m40C | sg13_lv_nmos | gate capacitance Cgg | 4.59 / 12.02 (70) | 4.65 / 10.58 (60) | 2.87 / 6.52 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 2.52 / 6.37 (70) | 2.59 / 6.89 (60) | 1.59 / 3.33 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | source junction capacitance | 2.25 / 6.37 (20) | 1.96 / 4.76 (15) | 1.59 / 3.33 (7) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 nA | 15.79 / 155.99 (1835) | 16.01 / 149.34 (1800) | 12.26 / 108.20 (723) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 uA | 2.91 / 14.62 (1527) | 2.94 / 15.31 (1478) | 2.59 / 8.31 (572) |
| fast_1p32V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.73 / 12.11 (70) | 3.43 / 8.30 (60) | 2.05 / 4.06 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 2.36 / 6.79 (70) | 2.44 / 6.99 (60) | 1.43 / 2.98 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | source junction capacitance | 1.67 / 3.63 (20) | 1.63 / 2.74 (15) | 0.69 / 1.03 (7) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 nA | 85.63 / 1271.98 (1814) | 83.22 / 1188.31 (1774) | 46.48 / 512.22 (711) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.38 / 19.55 (1501) | 3.42 / 19.08 (1458) | 2.97 / 8.17 (555) |
| fast_1p32V_m55C | sg13_lv_nmos | gate capacitance Cgg | 4.60 / 11.97 (70) | 4.77 / 10.96 (60) | 2.93 / 7.02 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 2.56 / 6.37 (70) | 2.62 / 6.71 (60) | 1.65 / 3.33 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | source junction capacitance | 2.27 / 6.37 (20) | 1.97 / 4.76 (15) | 1.60 / 3.33 (7) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 nA | 15.55 / 147.44 (1822) | 16.37 / 161.58 (1789) | 12.30 / 101.28 (718) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 uA | 2.90 / 15.55 (1517) | 2.97 / 18.33 (1464) | 2.61 / 9.08 (568) |
| fast_1p32V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.76 / 12.32 (70) | 3.39 / 8.47 (60) | 2.07 / 4.10 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 2.36 / 6.85 (70) | 2.46 / 7.08 (60) | 1.44 / 3.05 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | source junction capacitance | 1.67 / 3.61 (20) | 1.63 / 2.68 (15) | 0.69 / 1.04 (7) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 nA | 75.55 / 1043.08 (1860) | 71.48 / 1160.22 (1823) | 43.52 / 424.56 (732) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 uA | 3.55 / 27.60 (1704) | 3.57 / 24.17 (1666) | 3.30 / 11.75 (659) |
| fast_1p65V_m40C | sg13_lv_nmos | gate capacitance Cgg | 4.71 / 11.66 (70) | 4.52 / 11.76 (60) | 2.70 / 5.57 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 2.89 / 6.99 (70) | 2.90 / 7.44 (60) | 1.91 / 4.02 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | source junction capacitance | 2.44 / 6.83 (20) | 2.15 / 4.96 (15) | 1.75 / 3.59 (7) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 nA | 15.18 / 177.96 (1871) | 15.86 / 192.77 (1832) | 12.36 / 123.48 (738) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.21 / 21.73 (1707) | 3.29 / 25.98 (1663) | 2.92 / 13.22 (665) |
| fast_1p65V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.71 / 10.06 (70) | 4.41 / 15.01 (60) | 2.36 / 6.25 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 2.61 / 7.13 (70) | 2.56 / 7.61 (60) | 1.53 / 3.53 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | source junction capacitance | 1.83 / 4.19 (20) | 1.74 / 2.85 (15) | 0.77 / 1.30 (7) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 nA | 22.66 / 181.45 (1784) | 23.23 / 172.66 (1748) | 19.58 / 97.84 (692) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 uA | 1.87 / 9.50 (947) | 1.88 / 8.85 (893) | 1.75 / 4.82 (302) |
| slow_0p90V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.21 / 7.11 (70) | 3.13 / 6.65 (60) | 1.90 / 3.62 (26) |
| slow_0p90V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 1.64 / 4.16 (70) | 1.79 / 5.23 (60) | 0.99 / 2.23 (26) |
| slow_0p90V_125C | sg13_lv_nmos | source junction capacitance | 1.71 / 4.16 (20) | 1.42 / 3.31 (15) | 1.12 / 2.07 (7) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 nA | 4.81 / 26.10 (1813) | 4.99 / 26.50 (1779) | 4.18 / 17.44 (706) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 uA | 1.82 / 7.17 (925) | 1.81 / 6.30 (859) | 1.57 / 3.65 (292) |
| slow_0p90V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.25 / 8.40 (70) | 3.27 / 8.75 (60) | 1.51 / 2.93 (26) |
| slow_0p90V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 1.81 / 5.66 (70) | 1.76 / 5.27 (60) | 0.86 / 1.96 (26) |
| slow_0p90V_125C | sg13_lv_pmos | source junction capacitance | 1.39 / 2.67 (20) | 1.34 / 2.26 (15) | 0.55 / 0.74 (7) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 nA | 18.87 / 170.93 (1824) | 19.13 / 152.67 (1786) | 15.62 / 102.24 (712) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 uA | 2.18 / 12.01 (1218) | 2.21 / 12.02 (1162) | 1.98 / 5.68 (424) |
| slow_1p08V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.22 / 7.34 (70) | 3.30 / 7.00 (60) | 1.95 / 4.07 (26) |
| slow_1p08V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 1.94 / 4.74 (70) | 2.12 / 5.86 (60) | 1.27 / 3.01 (26) |
| slow_1p08V_125C | sg13_lv_nmos | source junction capacitance | 1.85 / 4.74 (20) | 1.67 / 3.59 (15) | 1.24 / 2.44 (7) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 nA | 5.59 / 36.61 (1847) | 5.68 / 34.59 (1808) | 4.76 / 29.57 (723) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 uA | 2.06 / 8.36 (1198) | 2.05 / 9.07 (1144) | 1.74 / 4.55 (419) |
| slow_1p08V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.58 / 9.37 (70) | 3.59 / 10.10 (60) | 1.71 / 3.29 (26) |
| slow_1p08V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.03 / 6.36 (70) | 2.01 / 5.91 (60) | 1.07 / 2.55 (26) |
| slow_1p08V_125C | sg13_lv_pmos | source junction capacitance | 1.47 / 2.92 (20) | 1.47 / 2.56 (15) | 0.58 / 0.78 (7) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 nA | 18.26 / 142.09 (1852) | 18.60 / 169.87 (1815) | 14.71 / 100.02 (721) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 uA | 2.06 / 10.20 (1249) | 2.13 / 11.62 (1200) | 1.88 / 5.57 (430) |
| slow_1p08V_150C | sg13_lv_nmos | gate capacitance Cgg | 3.12 / 6.92 (70) | 3.22 / 7.27 (60) | 1.89 / 4.24 (26) |
| slow_1p08V_150C | sg13_lv_nmos | drain-node capacitance Cdd | 1.95 / 4.63 (70) | 2.16 / 5.86 (60) | 1.29 / 3.22 (26) |
| slow_1p08V_150C | sg13_lv_nmos | source junction capacitance | 1.83 / 4.63 (20) | 1.71 / 3.54 (15) | 1.22 / 2.32 (7) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 nA | 5.64 / 34.07 (1883) | 5.66 / 35.08 (1844) | 4.99 / 28.27 (733) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 uA | 2.03 / 7.87 (1239) | 2.02 / 8.34 (1181) | 1.74 / 4.43 (432) |
| slow_1p08V_150C | sg13_lv_pmos | gate capacitance Cgg | 3.65 / 10.20 (70) | 3.60 / 9.70 (60) | 1.75 / 3.39 (26) |
| slow_1p08V_150C | sg13_lv_pmos | drain-node capacitance Cdd | 2.02 / 6.34 (70) | 2.02 / 5.79 (60) | 1.09 / 2.64 (26) |
| slow_1p08V_150C | sg13_lv_pmos | source junction capacitance | 1.46 / 2.93 (20) | 1.47 / 2.62 (15) | 0.59 / 0.80 (7) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 nA | 110.37 / 948.00 (1564) | 106.65 / 751.63 (1520) | 59.81 / 325.21 (591) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.00 / 16.53 (1009) | 2.98 / 11.39 (963) | 2.83 / 7.74 (346) |
| slow_1p08V_m55C | sg13_lv_nmos | gate capacitance Cgg | 4.10 / 12.05 (70) | 4.22 / 10.92 (60) | 2.72 / 5.52 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 1.79 / 4.76 (70) | 1.93 / 5.26 (60) | 1.21 / 2.51 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | source junction capacitance | 1.65 / 4.76 (20) | 1.46 / 3.75 (15) | 1.23 / 2.46 (7) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 nA | 7.89 / 49.00 (1559) | 8.25 / 54.89 (1521) | 6.70 / 46.90 (597) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 uA | 2.48 / 12.93 (1000) | 2.46 / 9.78 (948) | 2.04 / 7.08 (351) |
| slow_1p08V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.43 / 10.23 (70) | 3.20 / 7.32 (60) | 1.71 / 2.88 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 2.04 / 6.43 (70) | 2.01 / 6.37 (60) | 1.10 / 2.76 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | source junction capacitance | 1.46 / 2.82 (20) | 1.45 / 2.15 (15) | 0.59 / 0.84 (7) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 nA | 35.58 / 373.74 (1862) | 35.25 / 370.59 (1825) | 25.40 / 194.39 (728) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 uA | 2.54 / 14.54 (1485) | 2.56 / 14.08 (1439) | 2.30 / 6.40 (544) |
| slow_1p35V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.67 / 8.84 (70) | 3.55 / 7.86 (60) | 2.26 / 4.26 (26) |
| slow_1p35V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 2.21 / 5.51 (70) | 2.51 / 6.85 (60) | 1.53 / 3.75 (26) |
| slow_1p35V_125C | sg13_lv_nmos | source junction capacitance | 1.84 / 4.94 (20) | 1.86 / 3.58 (15) | 1.19 / 2.34 (7) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 nA | 11.14 / 84.59 (1880) | 11.59 / 90.15 (1841) | 9.35 / 73.43 (737) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 uA | 2.29 / 11.76 (1471) | 2.32 / 11.79 (1421) | 1.94 / 5.57 (541) |
| slow_1p35V_125C | sg13_lv_pmos | gate capacitance Cgg | 4.14 / 12.97 (70) | 4.02 / 9.51 (60) | 2.11 / 4.12 (26) |
| slow_1p35V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.26 / 6.94 (70) | 2.31 / 6.50 (60) | 1.31 / 3.10 (26) |
| slow_1p35V_125C | sg13_lv_pmos | source junction capacitance | 1.59 / 3.29 (20) | 1.63 / 2.98 (15) | 0.68 / 0.99 (7) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 nA | 39.55 / 415.49 (1771) | 40.50 / 386.19 (1734) | 29.38 / 205.88 (691) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 uA | 2.60 / 14.53 (1131) | 2.56 / 14.25 (1082) | 2.36 / 5.36 (392) |
| typ_1p00V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.00 / 10.34 (70) | 3.80 / 8.45 (60) | 2.28 / 4.53 (26) |
| typ_1p00V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 1.99 / 5.21 (70) | 2.02 / 6.21 (60) | 1.19 / 2.75 (26) |
| typ_1p00V_25C | sg13_lv_nmos | source junction capacitance | 1.88 / 5.21 (20) | 1.62 / 4.00 (15) | 1.36 / 2.75 (7) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 nA | 5.43 / 37.05 (1789) | 5.59 / 37.38 (1747) | 4.51 / 23.30 (700) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 uA | 2.18 / 9.50 (1124) | 2.18 / 8.85 (1064) | 1.87 / 5.06 (396) |
| typ_1p00V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.26 / 8.09 (70) | 3.38 / 9.93 (60) | 1.60 / 2.99 (26) |
| typ_1p00V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.06 / 6.37 (70) | 2.01 / 6.25 (60) | 1.09 / 2.35 (26) |
| typ_1p00V_25C | sg13_lv_pmos | source junction capacitance | 1.49 / 2.98 (20) | 1.44 / 2.37 (15) | 0.59 / 0.79 (7) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 nA | 41.38 / 505.72 (1813) | 40.58 / 423.30 (1774) | 29.21 / 243.57 (710) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 uA | 2.68 / 15.45 (1372) | 2.68 / 15.59 (1325) | 2.57 / 6.41 (493) |
| typ_1p20V_25C | sg13_lv_nmos | gate capacitance Cgg | 3.93 / 9.62 (70) | 4.17 / 10.64 (60) | 2.32 / 4.39 (26) |
| typ_1p20V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 2.24 / 5.80 (70) | 2.36 / 6.92 (60) | 1.44 / 3.06 (26) |
| typ_1p20V_25C | sg13_lv_nmos | source junction capacitance | 2.05 / 5.73 (20) | 1.79 / 4.23 (15) | 1.48 / 3.06 (7) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 nA | 8.52 / 74.58 (1819) | 8.91 / 69.86 (1785) | 6.86 / 47.44 (715) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 uA | 2.48 / 12.33 (1363) | 2.47 / 11.40 (1310) | 2.11 / 6.25 (500) |
| typ_1p20V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.74 / 11.20 (70) | 3.60 / 10.12 (60) | 1.93 / 3.69 (26) |
| typ_1p20V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.18 / 6.90 (70) | 2.28 / 6.77 (60) | 1.24 / 2.93 (26) |
| typ_1p20V_25C | sg13_lv_pmos | source junction capacitance | 1.57 / 3.21 (20) | 1.56 / 2.56 (15) | 0.61 / 0.91 (7) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 nA | 62.71 / 785.19 (1852) | 61.00 / 748.80 (1814) | 39.49 / 392.52 (726) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 uA | 3.17 / 13.83 (1599) | 3.26 / 19.26 (1553) | 2.94 / 6.99 (592) |
| typ_1p50V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.52 / 12.46 (70) | 4.17 / 9.57 (60) | 2.77 / 5.18 (26) |
| typ_1p50V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 2.37 / 6.25 (70) | 2.55 / 7.64 (60) | 1.50 / 3.04 (26) |
| typ_1p50V_25C | sg13_lv_nmos | source junction capacitance | 2.06 / 5.84 (20) | 1.82 / 4.29 (15) | 1.32 / 2.87 (7) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 nA | 12.13 / 109.90 (1862) | 12.00 / 109.01 (1821) | 9.36 / 74.77 (731) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 uA | 2.75 / 16.56 (1587) | 2.77 / 15.22 (1546) | 2.35 / 9.81 (602) |
| typ_1p50V_25C | sg13_lv_pmos | gate capacitance Cgg | 4.02 / 12.43 (70) | 4.09 / 11.40 (60) | 2.19 / 4.40 (26) |
| typ_1p50V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.48 / 7.25 (70) | 2.45 / 7.29 (60) | 1.47 / 3.09 (26) |
| typ_1p50V_25C | sg13_lv_pmos | source junction capacitance | 1.69 / 3.68 (20) | 1.69 / 3.01 (15) | 0.75 / 1.06 (7) |

## 3 Playback

The playback bench is `python -m dacorner playback --cell CELL`, one
`[[bench]]` per cell in `signoff/dacorner.toml` with a delay and a slew
`[[spec]]` row each. For each input, output and sense it takes the first
sensitising side state and simulates six points with both edges, once with
the kit's PSP netlist and once with the fitted model. The points are
(0.031 ns, 4.3 fF) and (0.23 ns, 7.1 fF), and (0.42 ns, 0.09), (1.1 ns,
0.17), (0.075 ns, 0.4) and (1.7 ns, 0.57) of the cell's largest written
load, each checked to lie off every written grid of its corner. The figure
is the worst error of the fitted model against PSP as a share of 5 % or
2 ps, whichever is larger.

The figures below were made by `signoff sim signoff/dacorner.toml
playback_CELL` at commit 9790d66, with its fits, for every cell at the ten
corners of the rows, and with `--corner slow_1p08V_m55C` for the corner
left out of them. The worst figure per corner over the eight cells is
given in the following table.

| Corner | Worst delay | Cell | Worst slew | Cell | Cells within both |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.54 | nand2_1 | 0.79 | mux4_1 | 8 of 8 |
| typ_1p50V_25C | 0.56 | xnor2_1 | 0.76 | inv_8 | 8 of 8 |
| slow_1p08V_125C | 0.60 | o21ai_1 | 0.67 | o21ai_1 | 8 of 8 |
| slow_1p35V_125C | 0.60 | o21ai_1 | 0.82 | inv_8 | 8 of 8 |
| fast_1p32V_m40C | 0.68 | o21ai_1 | 0.89 | mux4_1 | 8 of 8 |
| fast_1p65V_m40C | 0.73 | o21ai_1 | 0.95 | o21ai_1 | 8 of 8 |
| typ_1p00V_25C | 0.70 | o21ai_1 | 0.74 | o21ai_1 | 8 of 8 |
| slow_0p90V_125C | 0.59 | o21ai_1 | 0.74 | o21ai_1 | 8 of 8 |
| slow_1p08V_150C (extrapolated) | 0.54 | o21ai_1 | 0.64 | o21ai_1 | 8 of 8 |
| slow_1p08V_m55C (extrapolated) | 1.35 | o21ai_1 | 1.43 | o21ai_1 | 7 of 8 |
| fast_1p32V_m55C (extrapolated) | 0.77 | o21ai_1 | 0.91 | o21ai_1 | 8 of 8 |

The worst delay and slew figure of every cell at every corner is given in
the following table, as delay / slew.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.38 / 0.79 | 0.53 / 0.54 | 0.53 / 0.51 | 0.53 / 0.69 | 0.20 / 0.61 | 0.20 / 0.75 | 0.54 / 0.50 | 0.24 / 0.35 |
| typ_1p50V_25C | 0.40 / 0.75 | 0.55 / 0.61 | 0.56 / 0.66 | 0.52 / 0.73 | 0.36 / 0.74 | 0.36 / 0.76 | 0.55 / 0.61 | 0.33 / 0.29 |
| slow_1p08V_125C | 0.39 / 0.57 | 0.55 / 0.52 | 0.55 / 0.51 | 0.60 / 0.67 | 0.31 / 0.40 | 0.11 / 0.59 | 0.56 / 0.52 | 0.19 / 0.17 |
| slow_1p35V_125C | 0.40 / 0.56 | 0.55 / 0.58 | 0.55 / 0.59 | 0.60 / 0.70 | 0.29 / 0.54 | 0.25 / 0.82 | 0.55 / 0.58 | 0.20 / 0.23 |
| fast_1p32V_m40C | 0.32 / 0.89 | 0.36 / 0.62 | 0.38 / 0.48 | 0.68 / 0.81 | 0.27 / 0.71 | 0.27 / 0.72 | 0.37 / 0.53 | 0.29 / 0.37 |
| fast_1p65V_m40C | 0.58 / 0.67 | 0.48 / 0.76 | 0.66 / 0.58 | 0.73 / 0.95 | 0.49 / 0.85 | 0.47 / 0.77 | 0.39 / 0.62 | 0.52 / 0.48 |
| typ_1p00V_25C | 0.41 / 0.59 | 0.56 / 0.51 | 0.56 / 0.52 | 0.70 / 0.74 | 0.43 / 0.42 | 0.44 / 0.37 | 0.57 / 0.52 | 0.43 / 0.33 |
| slow_0p90V_125C | 0.32 / 0.45 | 0.46 / 0.41 | 0.46 / 0.41 | 0.59 / 0.74 | 0.43 / 0.29 | 0.29 / 0.30 | 0.47 / 0.42 | 0.30 / 0.18 |
| slow_1p08V_150C | 0.35 / 0.55 | 0.50 / 0.46 | 0.49 / 0.47 | 0.54 / 0.64 | 0.43 / 0.39 | 0.10 / 0.61 | 0.51 / 0.48 | 0.15 / 0.14 |
| slow_1p08V_m55C | 0.66 / 0.68 | 0.85 / 0.78 | 0.88 / 0.78 | 1.35 / 1.43 | 0.79 / 0.40 | 0.50 / 0.36 | 0.86 / 0.78 | 0.49 / 0.38 |
| fast_1p32V_m55C | 0.33 / 0.90 | 0.37 / 0.64 | 0.39 / 0.49 | 0.77 / 0.91 | 0.27 / 0.70 | 0.27 / 0.70 | 0.38 / 0.54 | 0.30 / 0.38 |

The one miss is a falling output through a stack of two nMOS devices of
L = 0.15 um into a heavy load with a fast input, where the fitted model is
slow. o21ai_1 B1 to Y with A1 low and A2 high, input rise at 0.075 ns and
0.12 pF, gives a slew of 1,062.5 ps against 991.7 ps (1.43) and a delay of
873.2 ps against 818.1 ps (1.35) at slow_1p08V_m55C. o21ai_1 is the only
cell with devices of that length, one geometry of each type among six,
and in the same fit the current of the nMOS of L = 0.15 um at VGS of VDD
and no body bias is 9 % to 11 % low below a VDS of 0.1 VDD at that corner,
where the lower device of the stack works. The corner is left out of the
playback rows and stands in `signoff/pending` as
`miss:playback/slow_1p08V_m55C` with that figure. No bound is widened. The
same slew is a strict expected failure in `tests/test_fit.py`.

## 4 Output node

The output-node capacitance is taken by `python -m dacorner node` with an
AC source of 1 MHz on the output, once with PSP and once with the fitted
model. Output high and low hold the inputs at the first vector that gives
that level. Mid-rail holds the output at VDD/2 and the switching input of
the first sensitising arc at VDD/2, with its side inputs at their levels.
The following table was made by `python -m dacorner node` with every corner
of the locked list and the cells inv_8, nor4_2 and o21ai_1 at commit
9790d66, with its fits.

| Corner | Cell | Bias | PSP (fF) | Fitted (fF) | Error (%) |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_8 | high | 10.88 | 10.66 | -2.1 |
| typ_1p20V_25C | sg13g2_inv_8 | mid-rail | 8.78 | 9.12 | +3.9 |
| typ_1p20V_25C | sg13g2_inv_8 | low | 9.68 | 9.62 | -0.6 |
| typ_1p20V_25C | sg13g2_nor4_2 | high | 10.09 | 9.91 | -1.8 |
| typ_1p20V_25C | sg13g2_nor4_2 | mid-rail | 9.14 | 9.30 | +1.8 |
| typ_1p20V_25C | sg13g2_nor4_2 | low | 5.91 | 5.92 | +0.2 |
| typ_1p20V_25C | sg13g2_o21ai_1 | high | 4.26 | 3.95 | -7.4 |
| typ_1p20V_25C | sg13g2_o21ai_1 | mid-rail | 4.55 | 4.48 | -1.5 |
| typ_1p20V_25C | sg13g2_o21ai_1 | low | 3.37 | 3.21 | -4.9 |
| typ_1p50V_25C | sg13g2_inv_8 | high | 10.73 | 10.46 | -2.5 |
| typ_1p50V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 9.06 | +2.9 |
| typ_1p50V_25C | sg13g2_inv_8 | low | 9.51 | 9.43 | -0.9 |
| typ_1p50V_25C | sg13g2_nor4_2 | high | 9.93 | 9.79 | -1.4 |
| typ_1p50V_25C | sg13g2_nor4_2 | mid-rail | 10.14 | 10.67 | +5.2 |
| typ_1p50V_25C | sg13g2_nor4_2 | low | 5.87 | 5.88 | +0.2 |
| typ_1p50V_25C | sg13g2_o21ai_1 | high | 4.23 | 3.91 | -7.7 |
| typ_1p50V_25C | sg13g2_o21ai_1 | mid-rail | 5.07 | 5.07 | -0.0 |
| typ_1p50V_25C | sg13g2_o21ai_1 | low | 3.32 | 3.15 | -5.2 |
| slow_1p08V_125C | sg13g2_inv_8 | high | 11.05 | 10.85 | -1.8 |
| slow_1p08V_125C | sg13g2_inv_8 | mid-rail | 8.83 | 9.19 | +4.1 |
| slow_1p08V_125C | sg13g2_inv_8 | low | 9.86 | 9.71 | -1.5 |
| slow_1p08V_125C | sg13g2_nor4_2 | high | 10.27 | 10.18 | -0.9 |
| slow_1p08V_125C | sg13g2_nor4_2 | mid-rail | 8.71 | 8.73 | +0.2 |
| slow_1p08V_125C | sg13g2_nor4_2 | low | 6.03 | 6.05 | +0.2 |
| slow_1p08V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.07 | -6.6 |
| slow_1p08V_125C | sg13g2_o21ai_1 | mid-rail | 4.38 | 4.33 | -1.2 |
| slow_1p08V_125C | sg13g2_o21ai_1 | low | 3.49 | 3.35 | -4.0 |
| slow_1p35V_125C | sg13g2_inv_8 | high | 10.94 | 10.71 | -2.1 |
| slow_1p35V_125C | sg13g2_inv_8 | mid-rail | 8.78 | 9.11 | +3.8 |
| slow_1p35V_125C | sg13g2_inv_8 | low | 9.72 | 9.51 | -2.2 |
| slow_1p35V_125C | sg13g2_nor4_2 | high | 10.15 | 9.97 | -1.7 |
| slow_1p35V_125C | sg13g2_nor4_2 | mid-rail | 9.78 | 10.09 | +3.1 |
| slow_1p35V_125C | sg13g2_nor4_2 | low | 6.00 | 5.98 | -0.3 |
| slow_1p35V_125C | sg13g2_o21ai_1 | high | 4.35 | 4.04 | -7.1 |
| slow_1p35V_125C | sg13g2_o21ai_1 | mid-rail | 4.93 | 4.91 | -0.3 |
| slow_1p35V_125C | sg13g2_o21ai_1 | low | 3.44 | 3.28 | -4.7 |
| fast_1p32V_m40C | sg13g2_inv_8 | high | 10.83 | 10.57 | -2.4 |
| fast_1p32V_m40C | sg13g2_inv_8 | mid-rail | 8.87 | 9.21 | +3.8 |
| fast_1p32V_m40C | sg13g2_inv_8 | low | 9.59 | 9.63 | +0.5 |
| fast_1p32V_m40C | sg13g2_nor4_2 | high | 10.01 | 9.82 | -1.9 |
| fast_1p32V_m40C | sg13g2_nor4_2 | mid-rail | 9.79 | 10.21 | +4.2 |
| fast_1p32V_m40C | sg13g2_nor4_2 | low | 5.87 | 5.91 | +0.8 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | high | 4.22 | 3.91 | -7.3 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | mid-rail | 4.90 | 4.89 | -0.2 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | low | 3.30 | 3.12 | -5.3 |
| fast_1p65V_m40C | sg13g2_inv_8 | high | 10.65 | 10.38 | -2.6 |
| fast_1p65V_m40C | sg13g2_inv_8 | mid-rail | 8.95 | 9.13 | +2.0 |
| fast_1p65V_m40C | sg13g2_inv_8 | low | 9.40 | 9.36 | -0.4 |
| fast_1p65V_m40C | sg13g2_nor4_2 | high | 9.82 | 9.63 | -2.0 |
| fast_1p65V_m40C | sg13g2_nor4_2 | mid-rail | 10.36 | 10.93 | +5.6 |
| fast_1p65V_m40C | sg13g2_nor4_2 | low | 5.82 | 5.83 | +0.2 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | high | 4.18 | 3.88 | -7.2 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | mid-rail | 5.27 | 5.32 | +1.0 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | low | 3.24 | 3.06 | -5.6 |
| typ_1p00V_25C | sg13g2_inv_8 | high | 10.97 | 10.74 | -2.1 |
| typ_1p00V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 9.14 | +3.8 |
| typ_1p00V_25C | sg13g2_inv_8 | low | 9.79 | 9.80 | +0.1 |
| typ_1p00V_25C | sg13g2_nor4_2 | high | 10.18 | 10.02 | -1.6 |
| typ_1p00V_25C | sg13g2_nor4_2 | mid-rail | 8.02 | 7.95 | -0.8 |
| typ_1p00V_25C | sg13g2_nor4_2 | low | 5.94 | 5.96 | +0.4 |
| typ_1p00V_25C | sg13g2_o21ai_1 | high | 4.27 | 3.97 | -7.0 |
| typ_1p00V_25C | sg13g2_o21ai_1 | mid-rail | 3.96 | 3.88 | -1.9 |
| typ_1p00V_25C | sg13g2_o21ai_1 | low | 3.41 | 3.26 | -4.5 |
| slow_0p90V_125C | sg13g2_inv_8 | high | 11.10 | 10.92 | -1.6 |
| slow_0p90V_125C | sg13g2_inv_8 | mid-rail | 8.89 | 9.22 | +3.6 |
| slow_0p90V_125C | sg13g2_inv_8 | low | 9.94 | 9.86 | -0.8 |
| slow_0p90V_125C | sg13g2_nor4_2 | high | 10.32 | 10.23 | -0.9 |
| slow_0p90V_125C | sg13g2_nor4_2 | mid-rail | 7.84 | 7.77 | -0.8 |
| slow_0p90V_125C | sg13g2_nor4_2 | low | 6.05 | 6.08 | +0.4 |
| slow_0p90V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.10 | -6.0 |
| slow_0p90V_125C | sg13g2_o21ai_1 | mid-rail | 3.91 | 3.89 | -0.5 |
| slow_0p90V_125C | sg13g2_o21ai_1 | low | 3.52 | 3.39 | -3.6 |
| slow_1p08V_150C | sg13g2_inv_8 | high | 11.11 | 10.91 | -1.8 |
| slow_1p08V_150C | sg13g2_inv_8 | mid-rail | 8.85 | 9.22 | +4.2 |
| slow_1p08V_150C | sg13g2_inv_8 | low | 9.90 | 9.73 | -1.7 |
| slow_1p08V_150C | sg13g2_nor4_2 | high | 10.31 | 10.21 | -1.0 |
| slow_1p08V_150C | sg13g2_nor4_2 | mid-rail | 9.02 | 9.09 | +0.7 |
| slow_1p08V_150C | sg13g2_nor4_2 | low | 6.07 | 6.08 | +0.2 |
| slow_1p08V_150C | sg13g2_o21ai_1 | high | 4.40 | 4.13 | -6.2 |
| slow_1p08V_150C | sg13g2_o21ai_1 | mid-rail | 4.53 | 4.50 | -0.8 |
| slow_1p08V_150C | sg13g2_o21ai_1 | low | 3.51 | 3.37 | -4.0 |
| slow_1p08V_m55C | sg13g2_inv_8 | high | 10.88 | 10.63 | -2.3 |
| slow_1p08V_m55C | sg13g2_inv_8 | mid-rail | 8.80 | 9.12 | +3.6 |
| slow_1p08V_m55C | sg13g2_inv_8 | low | 9.72 | 9.78 | +0.6 |
| slow_1p08V_m55C | sg13g2_nor4_2 | high | 10.12 | 9.96 | -1.6 |
| slow_1p08V_m55C | sg13g2_nor4_2 | mid-rail | 6.33 | 6.28 | -0.7 |
| slow_1p08V_m55C | sg13g2_nor4_2 | low | 5.93 | 5.95 | +0.4 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | high | 4.26 | 3.94 | -7.4 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | mid-rail | 3.17 | 3.20 | +0.9 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | low | 3.41 | 3.27 | -4.1 |
| fast_1p32V_m55C | sg13g2_inv_8 | high | 10.84 | 10.57 | -2.4 |
| fast_1p32V_m55C | sg13g2_inv_8 | mid-rail | 8.88 | 9.22 | +3.9 |
| fast_1p32V_m55C | sg13g2_inv_8 | low | 9.58 | 9.65 | +0.7 |
| fast_1p32V_m55C | sg13g2_nor4_2 | high | 10.01 | 9.86 | -1.5 |
| fast_1p32V_m55C | sg13g2_nor4_2 | mid-rail | 9.71 | 10.11 | +4.1 |
| fast_1p32V_m55C | sg13g2_nor4_2 | low | 5.87 | 5.92 | +0.9 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | high | 4.22 | 3.90 | -7.5 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | mid-rail | 4.86 | 4.85 | -0.2 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | low | 3.30 | 3.13 | -5.2 |

inv_8 lies within 3 % of PSP with its output high (1.6 % to 2.6 % low)
and low (within 2.2 %) at every corner. At mid-rail it lies within 3 % at
typ_1p50V_25C (+2.9 %) and fast_1p65V_m40C (+2.0 %) only, and is 3.6 % to
4.2 % high at the nine other corners. The stacked o21ai_1 is 6.0 % to 7.7 %
low with its output high and 3.6 % to 5.6 % low with it low, and nor4_2
lies within 5.2 % at every bias and corner.

With the fits of commit 6617752, which took the drain only with the gate
off, the drain capacitance of the twelve single devices at typ_1p20V_25C
was 5 % to 20 % low with the gate at VDD and within 10 % with it at 0 V,
by a run of the drain-node sweep against those fits outside the project's
commands. The drain-node table of section 2 gives the fit now. The
Verilog-A model also lost all drain-source conductance at exactly zero
VDS, since the lower and the higher of drain and source were taken with
min and max, which follow one terminal at a tie. With a fit of the working
tree before the repair, that put the nor4_2 node 43 % low with its output
high at typ_1p20V_25C, where the pMOS stack carries no current. The model
now takes them by branches. A test in `tests/test_fit.py` compares the
conductance at zero VDS in ngspice with the derivative of the Python
model, and one in `tests/test_node.py` holds that nor4_2 node within 10 %.

## 5 Current weighting

Fits that weigh currents below 10 uA as themselves, with a floor of 10 nA,
follow moderate inversion far better, but the nMOS current above 10 uA
then moves off and the playback of nMOS stacks passes its bound. The
following table gives, for each floor, the nMOS current residual on the
fitted points at typ_1p20V_25C (RMS above 10 nA and above 10 uA, in
percent) and the worst playback figure, delay / slew, at four corners. The
rows were made with the model of commit 9790d66 and the floor changed in
the working tree before that commit was made, through the same playback
routine outside `signoff`.

| Floor | nMOS above 10 nA | nMOS above 10 uA | typ_1p20V_25C | fast_1p32V_m40C | slow_1p08V_m55C | fast_1p32V_m55C |
|---|---|---|---|---|---|---|
| 10 uA, adopted | 41.38 | 2.68 | 0.54 / 0.79 | 0.68 / 0.89 | 1.35 / 1.43 | 0.77 / 0.91 |
| 1 uA | 17.48 | 3.48 | 0.71 / 0.82 | 0.99 / 1.19 | 1.96 / 2.02 | 1.20 / 1.45 |
| 10 nA | 6.16 | 5.40 | 1.35 / 1.54 | 1.59 / 1.90 | 3.60 / 3.98 | 1.93 / 2.34 |

Each lower floor makes the playback worse at every corner run, so the fit
keeps the floor of 10 uA. With the interpolation of the EKV 2.6 model,
ln(1 + exp(v / 2)) squared, in place of the charge-sheet relation, the
same fit at 10 uA gave 1.64 / 1.75 at slow_1p08V_m55C, 0.97 / 1.22 at
fast_1p32V_m55C and 0.82 / 1.03 at fast_1p32V_m40C, in runs of commit
2ad0009 (section 3 of this report at that commit).
