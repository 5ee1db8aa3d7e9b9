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
repeats for OpenVAF. The inversion charge is split between drain and
source by the Ward-Dutton rule, and the overlap charge of each edge grows
smoothly as the overlap region accumulates. The drain current is fitted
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

Made by `python -m dacorner fit` at commit f12f4b3, with every corner of the locked list and the geometries of 8 cells. The table below gives, for each corner, device type and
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
