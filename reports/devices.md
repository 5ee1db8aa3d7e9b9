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

Made by `python -m dacorner fit` at commit c33c2aa, with every corner of the locked list and the geometries of 8 cells. The table below gives, for each corner, device type and
quantity, the RMS and the worst relative error in percent with the count
of points, on the fitted points, on the held-out points of the fitted
geometries and on the held-out geometry. Drain current is rated where its
magnitude is above 10 nA, as the plan asks, and again above
10 uA, where a switching cell draws it. The errors above
10 nA come mostly from subthreshold points, which the fit
weighs only as much as an error of 10 uA.

| Corner | Device | Quantity | Fitted | Held-out points | Held-out geometry |
|---|---|---|---|---|---|
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 nA | 86.81 / 1328.15 (1825) | 90.30 / 1075.19 (1788) | 52.52 / 458.66 (716) |
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 uA | 3.32 / 17.95 (1514) | 3.33 / 17.52 (1471) | 3.00 / 7.64 (559) |
| fast_1p32V_m40C | sg13_lv_nmos | gate capacitance Cgg | 4.57 / 10.99 (70) | 4.66 / 10.49 (60) | 2.88 / 6.55 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 2.61 / 7.08 (70) | 2.71 / 7.40 (60) | 1.70 / 3.22 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | source junction capacitance | 2.22 / 6.27 (20) | 1.96 / 4.73 (15) | 1.55 / 3.22 (7) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 nA | 22.38 / 204.82 (1835) | 22.68 / 196.88 (1800) | 17.95 / 153.02 (723) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.12 / 15.65 (1527) | 3.15 / 16.72 (1478) | 2.76 / 8.83 (572) |
| fast_1p32V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.37 / 9.93 (70) | 3.13 / 6.17 (60) | 1.79 / 3.15 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 2.57 / 7.34 (70) | 2.64 / 7.33 (60) | 1.70 / 3.78 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | source junction capacitance | 1.71 / 3.60 (20) | 1.70 / 2.86 (15) | 0.75 / 1.16 (7) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 nA | 100.95 / 1473.52 (1814) | 98.22 / 1367.39 (1774) | 56.12 / 612.95 (711) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.47 / 18.42 (1501) | 3.47 / 17.93 (1458) | 3.11 / 8.19 (555) |
| fast_1p32V_m55C | sg13_lv_nmos | gate capacitance Cgg | 4.58 / 11.15 (70) | 4.79 / 10.50 (60) | 2.95 / 7.04 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 2.64 / 6.80 (70) | 2.72 / 7.15 (60) | 1.73 / 3.26 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | source junction capacitance | 2.24 / 6.28 (20) | 1.97 / 4.74 (15) | 1.56 / 3.22 (7) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 nA | 22.88 / 202.90 (1822) | 24.11 / 220.76 (1789) | 18.63 / 149.61 (718) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 uA | 3.10 / 16.56 (1517) | 3.19 / 21.76 (1464) | 2.79 / 9.69 (568) |
| fast_1p32V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.42 / 10.31 (70) | 3.12 / 6.23 (60) | 1.84 / 3.15 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 2.56 / 7.38 (70) | 2.66 / 7.41 (60) | 1.70 / 3.80 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | source junction capacitance | 1.70 / 3.57 (20) | 1.69 / 2.80 (15) | 0.74 / 1.16 (7) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 nA | 76.79 / 996.24 (1860) | 73.02 / 1128.88 (1823) | 46.29 / 442.51 (732) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 uA | 3.78 / 26.62 (1704) | 3.79 / 20.30 (1666) | 3.57 / 12.33 (659) |
| fast_1p65V_m40C | sg13_lv_nmos | gate capacitance Cgg | 4.68 / 10.98 (70) | 4.58 / 10.72 (60) | 2.76 / 5.26 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | drain-node capacitance Cdd | 3.04 / 7.94 (70) | 3.05 / 8.22 (60) | 2.05 / 4.03 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | source junction capacitance | 2.42 / 6.74 (20) | 2.15 / 4.87 (15) | 1.70 / 3.48 (7) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 nA | 21.74 / 235.09 (1871) | 22.64 / 259.32 (1832) | 17.95 / 176.38 (738) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.50 / 23.20 (1707) | 3.57 / 25.08 (1663) | 3.21 / 13.84 (665) |
| fast_1p65V_m40C | sg13_lv_pmos | gate capacitance Cgg | 3.38 / 7.14 (70) | 3.96 / 12.94 (60) | 1.96 / 4.85 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | drain-node capacitance Cdd | 2.74 / 7.07 (70) | 2.68 / 8.13 (60) | 1.70 / 3.55 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | source junction capacitance | 1.84 / 4.09 (20) | 1.73 / 2.47 (15) | 0.74 / 1.18 (7) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 nA | 21.69 / 131.62 (1784) | 22.13 / 121.23 (1748) | 20.31 / 89.05 (692) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 uA | 2.16 / 10.14 (947) | 2.15 / 8.53 (893) | 2.01 / 5.37 (302) |
| slow_0p90V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.20 / 7.22 (70) | 3.11 / 6.21 (60) | 1.88 / 3.71 (26) |
| slow_0p90V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 1.76 / 4.49 (70) | 1.87 / 5.32 (60) | 1.09 / 2.16 (26) |
| slow_0p90V_125C | sg13_lv_nmos | source junction capacitance | 1.86 / 4.22 (20) | 1.45 / 3.35 (15) | 1.21 / 2.14 (7) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 nA | 6.02 / 26.40 (1813) | 6.13 / 26.74 (1779) | 5.72 / 20.61 (706) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 uA | 2.04 / 7.88 (925) | 2.01 / 8.09 (859) | 1.81 / 4.48 (292) |
| slow_0p90V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.24 / 7.51 (70) | 3.23 / 7.60 (60) | 1.52 / 2.98 (26) |
| slow_0p90V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 1.99 / 6.40 (70) | 1.91 / 5.55 (60) | 1.06 / 2.40 (26) |
| slow_0p90V_125C | sg13_lv_pmos | source junction capacitance | 1.48 / 2.79 (20) | 1.43 / 2.36 (15) | 0.67 / 0.92 (7) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 nA | 22.53 / 169.81 (1824) | 22.83 / 157.04 (1786) | 19.71 / 116.30 (712) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 uA | 2.52 / 13.08 (1218) | 2.52 / 11.46 (1162) | 2.23 / 7.16 (424) |
| slow_1p08V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.37 / 8.48 (70) | 3.36 / 7.44 (60) | 2.08 / 4.24 (26) |
| slow_1p08V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 2.09 / 5.26 (70) | 2.24 / 6.14 (60) | 1.40 / 3.10 (26) |
| slow_1p08V_125C | sg13_lv_nmos | source junction capacitance | 1.92 / 4.78 (20) | 1.75 / 3.59 (15) | 1.30 / 2.47 (7) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 nA | 5.37 / 28.87 (1847) | 5.50 / 28.05 (1808) | 5.01 / 24.11 (723) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 uA | 2.26 / 8.88 (1198) | 2.25 / 8.70 (1144) | 1.93 / 5.34 (419) |
| slow_1p08V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.39 / 7.66 (70) | 3.37 / 7.78 (60) | 1.59 / 3.25 (26) |
| slow_1p08V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.26 / 7.06 (70) | 2.24 / 6.28 (60) | 1.38 / 3.27 (26) |
| slow_1p08V_125C | sg13_lv_pmos | source junction capacitance | 1.56 / 3.05 (20) | 1.59 / 2.79 (15) | 0.75 / 1.04 (7) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 nA | 21.25 / 140.56 (1852) | 21.60 / 161.57 (1815) | 18.18 / 114.06 (721) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 uA | 2.37 / 11.57 (1249) | 2.42 / 11.70 (1200) | 2.09 / 6.69 (430) |
| slow_1p08V_150C | sg13_lv_nmos | gate capacitance Cgg | 3.30 / 8.12 (70) | 3.29 / 7.30 (60) | 2.04 / 4.27 (26) |
| slow_1p08V_150C | sg13_lv_nmos | drain-node capacitance Cdd | 2.10 / 5.30 (70) | 2.29 / 6.17 (60) | 1.42 / 3.31 (26) |
| slow_1p08V_150C | sg13_lv_nmos | source junction capacitance | 1.89 / 4.65 (20) | 1.80 / 3.54 (15) | 1.27 / 2.35 (7) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 nA | 5.24 / 52.24 (1883) | 5.18 / 49.15 (1844) | 4.21 / 21.02 (733) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 uA | 2.23 / 8.63 (1239) | 2.21 / 8.37 (1181) | 1.90 / 5.00 (432) |
| slow_1p08V_150C | sg13_lv_pmos | gate capacitance Cgg | 3.39 / 7.88 (70) | 3.34 / 6.96 (60) | 1.58 / 3.35 (26) |
| slow_1p08V_150C | sg13_lv_pmos | drain-node capacitance Cdd | 2.27 / 7.04 (70) | 2.27 / 6.16 (60) | 1.42 / 3.36 (26) |
| slow_1p08V_150C | sg13_lv_pmos | source junction capacitance | 1.55 / 3.04 (20) | 1.61 / 2.91 (15) | 0.77 / 1.07 (7) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 nA | 127.27 / 1053.71 (1564) | 123.28 / 845.58 (1520) | 70.46 / 380.57 (591) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.67 / 16.77 (1009) | 3.67 / 13.89 (963) | 3.40 / 10.55 (346) |
| slow_1p08V_m55C | sg13_lv_nmos | gate capacitance Cgg | 4.05 / 11.33 (70) | 4.19 / 10.48 (60) | 2.72 / 5.46 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | drain-node capacitance Cdd | 1.83 / 5.12 (70) | 2.00 / 5.44 (60) | 1.27 / 2.59 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | source junction capacitance | 1.65 / 4.74 (20) | 1.45 / 3.70 (15) | 1.22 / 2.45 (7) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 nA | 16.21 / 87.92 (1559) | 16.50 / 87.85 (1521) | 14.15 / 67.91 (597) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 uA | 2.81 / 14.20 (1000) | 2.84 / 10.86 (948) | 2.46 / 8.83 (351) |
| slow_1p08V_m55C | sg13_lv_pmos | gate capacitance Cgg | 3.54 / 10.44 (70) | 3.31 / 7.18 (60) | 1.88 / 3.60 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | drain-node capacitance Cdd | 2.20 / 7.24 (70) | 2.14 / 6.85 (60) | 1.27 / 3.28 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | source junction capacitance | 1.50 / 2.82 (20) | 1.49 / 2.30 (15) | 0.62 / 0.89 (7) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 nA | 32.06 / 287.31 (1862) | 31.93 / 293.53 (1825) | 24.97 / 176.12 (728) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 uA | 2.70 / 14.43 (1485) | 2.71 / 13.93 (1439) | 2.45 / 6.47 (544) |
| slow_1p35V_125C | sg13_lv_nmos | gate capacitance Cgg | 3.85 / 9.48 (70) | 3.64 / 8.70 (60) | 2.51 / 5.28 (26) |
| slow_1p35V_125C | sg13_lv_nmos | drain-node capacitance Cdd | 2.53 / 6.38 (70) | 2.87 / 7.49 (60) | 1.86 / 4.49 (26) |
| slow_1p35V_125C | sg13_lv_nmos | source junction capacitance | 1.93 / 5.05 (20) | 2.13 / 3.93 (15) | 1.34 / 2.46 (7) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 nA | 10.01 / 64.97 (1880) | 10.34 / 66.81 (1841) | 9.28 / 61.22 (737) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 uA | 2.50 / 12.07 (1471) | 2.52 / 11.43 (1421) | 2.12 / 6.35 (541) |
| slow_1p35V_125C | sg13_lv_pmos | gate capacitance Cgg | 3.72 / 9.71 (70) | 3.67 / 7.92 (60) | 1.83 / 3.49 (26) |
| slow_1p35V_125C | sg13_lv_pmos | drain-node capacitance Cdd | 2.46 / 7.34 (70) | 2.49 / 7.04 (60) | 1.53 / 3.10 (26) |
| slow_1p35V_125C | sg13_lv_pmos | source junction capacitance | 1.68 / 3.46 (20) | 1.69 / 2.94 (15) | 0.80 / 1.15 (7) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 nA | 43.03 / 393.69 (1771) | 44.13 / 370.00 (1734) | 33.80 / 217.68 (691) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 uA | 2.94 / 14.60 (1131) | 2.90 / 14.26 (1082) | 2.70 / 6.99 (392) |
| typ_1p00V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.00 / 9.79 (70) | 3.81 / 8.62 (60) | 2.33 / 4.39 (26) |
| typ_1p00V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 2.05 / 5.79 (70) | 2.09 / 6.43 (60) | 1.26 / 2.78 (26) |
| typ_1p00V_25C | sg13_lv_nmos | source junction capacitance | 1.91 / 5.24 (20) | 1.63 / 3.96 (15) | 1.36 / 2.78 (7) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 nA | 10.51 / 65.04 (1789) | 10.45 / 66.07 (1747) | 9.25 / 45.36 (700) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 uA | 2.49 / 9.96 (1124) | 2.50 / 9.66 (1064) | 2.23 / 6.63 (396) |
| typ_1p00V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.26 / 7.40 (70) | 3.36 / 9.15 (60) | 1.65 / 3.18 (26) |
| typ_1p00V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.24 / 7.11 (70) | 2.16 / 6.60 (60) | 1.30 / 3.00 (26) |
| typ_1p00V_25C | sg13_lv_pmos | source junction capacitance | 1.54 / 3.04 (20) | 1.50 / 2.45 (15) | 0.67 / 0.90 (7) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 nA | 47.87 / 542.65 (1813) | 47.03 / 451.99 (1774) | 35.02 / 282.03 (710) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 uA | 2.93 / 13.37 (1372) | 2.95 / 16.38 (1325) | 2.74 / 7.27 (493) |
| typ_1p20V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.05 / 10.66 (70) | 4.21 / 10.15 (60) | 2.46 / 4.14 (26) |
| typ_1p20V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 2.37 / 6.54 (70) | 2.48 / 7.27 (60) | 1.56 / 3.13 (26) |
| typ_1p20V_25C | sg13_lv_nmos | source junction capacitance | 2.10 / 5.81 (20) | 1.83 / 4.19 (15) | 1.50 / 3.13 (7) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 nA | 9.07 / 74.16 (1819) | 9.40 / 70.74 (1785) | 7.89 / 52.05 (715) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 uA | 2.69 / 12.42 (1363) | 2.69 / 12.29 (1310) | 2.30 / 7.13 (500) |
| typ_1p20V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.43 / 8.85 (70) | 3.31 / 7.25 (60) | 1.71 / 3.29 (26) |
| typ_1p20V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.39 / 7.51 (70) | 2.52 / 7.13 (60) | 1.55 / 3.58 (26) |
| typ_1p20V_25C | sg13_lv_pmos | source junction capacitance | 1.62 / 3.26 (20) | 1.63 / 2.74 (15) | 0.72 / 1.06 (7) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 nA | 60.94 / 687.43 (1852) | 59.69 / 679.56 (1814) | 40.73 / 391.37 (726) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 uA | 3.32 / 15.02 (1599) | 3.42 / 19.03 (1553) | 3.07 / 7.99 (592) |
| typ_1p50V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.51 / 10.96 (70) | 4.27 / 10.54 (60) | 2.91 / 4.86 (26) |
| typ_1p50V_25C | sg13_lv_nmos | drain-node capacitance Cdd | 2.55 / 6.94 (70) | 2.77 / 8.19 (60) | 1.71 / 3.71 (26) |
| typ_1p50V_25C | sg13_lv_nmos | source junction capacitance | 2.06 / 5.76 (20) | 1.83 / 4.17 (15) | 1.28 / 2.79 (7) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 nA | 15.98 / 127.77 (1862) | 15.75 / 123.30 (1821) | 12.96 / 101.16 (731) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 uA | 3.01 / 15.64 (1587) | 3.02 / 16.18 (1546) | 2.58 / 10.38 (602) |
| typ_1p50V_25C | sg13_lv_pmos | gate capacitance Cgg | 3.67 / 9.71 (70) | 3.72 / 9.46 (60) | 1.92 / 3.27 (26) |
| typ_1p50V_25C | sg13_lv_pmos | drain-node capacitance Cdd | 2.63 / 7.45 (70) | 2.57 / 7.81 (60) | 1.61 / 3.43 (26) |
| typ_1p50V_25C | sg13_lv_pmos | source junction capacitance | 1.75 / 3.74 (20) | 1.69 / 2.66 (15) | 0.76 / 1.13 (7) |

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
playback_CELL` at commit f3e29ab, with its fits, for every cell at the
eight corners of the rows, and with `--corner` for each of the three
corners left out of them. The worst figure per corner over the eight cells
is given in the following table.

| Corner | Worst delay | Cell | Worst slew | Cell | Cells within both |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.79 | o21ai_1 | 0.91 | o21ai_1 | 8 of 8 |
| typ_1p50V_25C | 0.65 | nand2_1 | 0.86 | mux4_1 | 8 of 8 |
| slow_1p08V_125C | 0.85 | o21ai_1 | 0.92 | o21ai_1 | 8 of 8 |
| slow_1p35V_125C | 0.73 | o21ai_1 | 0.87 | o21ai_1 | 8 of 8 |
| fast_1p32V_m40C | 0.82 | o21ai_1 | 1.03 | o21ai_1 | 7 of 8 |
| fast_1p65V_m40C | 0.75 | xnor2_1 | 0.97 | o21ai_1 | 8 of 8 |
| typ_1p00V_25C | 0.93 | o21ai_1 | 0.99 | o21ai_1 | 8 of 8 |
| slow_0p90V_125C | 0.73 | o21ai_1 | 0.89 | o21ai_1 | 8 of 8 |
| slow_1p08V_150C (extrapolated) | 0.79 | o21ai_1 | 0.87 | o21ai_1 | 8 of 8 |
| slow_1p08V_m55C (extrapolated) | 1.64 | o21ai_1 | 1.75 | o21ai_1 | 4 of 8 |
| fast_1p32V_m55C (extrapolated) | 0.97 | o21ai_1 | 1.22 | o21ai_1 | 7 of 8 |

The worst delay and slew figure of every cell at every corner is given in
the following table, as delay / slew.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.56 / 0.76 | 0.75 / 0.77 | 0.75 / 0.78 | 0.79 / 0.91 | 0.27 / 0.49 | 0.27 / 0.65 | 0.76 / 0.77 | 0.33 / 0.42 |
| typ_1p50V_25C | 0.50 / 0.86 | 0.64 / 0.71 | 0.65 / 0.76 | 0.63 / 0.82 | 0.38 / 0.70 | 0.38 / 0.67 | 0.65 / 0.72 | 0.36 / 0.33 |
| slow_1p08V_125C | 0.55 / 0.56 | 0.73 / 0.71 | 0.73 / 0.71 | 0.85 / 0.92 | 0.46 / 0.35 | 0.21 / 0.40 | 0.74 / 0.71 | 0.35 / 0.26 |
| slow_1p35V_125C | 0.51 / 0.62 | 0.65 / 0.69 | 0.65 / 0.70 | 0.73 / 0.87 | 0.34 / 0.52 | 0.28 / 0.74 | 0.66 / 0.70 | 0.23 / 0.27 |
| fast_1p32V_m40C | 0.42 / 0.93 | 0.52 / 0.55 | 0.55 / 0.67 | 0.82 / 1.03 | 0.29 / 0.60 | 0.22 / 0.65 | 0.53 / 0.58 | 0.32 / 0.45 |
| fast_1p65V_m40C | 0.64 / 0.81 | 0.52 / 0.76 | 0.75 / 0.68 | 0.66 / 0.97 | 0.54 / 0.86 | 0.50 / 0.78 | 0.48 / 0.65 | 0.57 / 0.52 |
| typ_1p00V_25C | 0.58 / 0.72 | 0.69 / 0.66 | 0.70 / 0.66 | 0.93 / 0.99 | 0.63 / 0.47 | 0.64 / 0.48 | 0.70 / 0.66 | 0.63 / 0.48 |
| slow_0p90V_125C | 0.39 / 0.51 | 0.52 / 0.47 | 0.52 / 0.47 | 0.73 / 0.89 | 0.59 / 0.34 | 0.44 / 0.30 | 0.52 / 0.47 | 0.43 / 0.29 |
| slow_1p08V_150C | 0.51 / 0.54 | 0.67 / 0.66 | 0.67 / 0.66 | 0.79 / 0.87 | 0.59 / 0.34 | 0.14 / 0.48 | 0.68 / 0.66 | 0.31 / 0.23 |
| slow_1p08V_m55C | 0.82 / 0.89 | 1.04 / 0.98 | 1.07 / 1.00 | 1.64 / 1.75 | 0.72 / 0.56 | 0.73 / 0.56 | 1.05 / 0.98 | 0.72 / 0.57 |
| fast_1p32V_m55C | 0.44 / 0.92 | 0.55 / 0.58 | 0.59 / 0.71 | 0.97 / 1.22 | 0.30 / 0.57 | 0.24 / 0.65 | 0.56 / 0.59 | 0.33 / 0.50 |

The misses are all falling outputs through a stack of two nMOS devices
into a heavy load with a fast input, where the fitted model is slow. The
worst, o21ai_1 B1 to Y with A1 low and A2 high, input rise at 0.075 ns and
0.12 pF, gives a slew of 1,078.3 ps against 991.7 ps at slow_1p08V_m55C
(1.75), 488.3 ps against 460.3 ps at fast_1p32V_m55C (1.22) and 490.9 ps
against 466.8 ps at fast_1p32V_m40C (1.03). In the same fit the nMOS
output curve at VGS of VDD and no body bias is 9 % to 10 % low below a
VDS of 0.1 VDD and 5 % low in saturation at slow_1p08V_m55C, and the lower
device of a stack works there. These three corners are left out of the
playback rows and stand in `signoff/pending` as
`miss:playback/CORNER` with the figures above. No bound is widened. The
o21ai_1 slew at slow_1p08V_m55C is also a strict expected failure in
`tests/test_fit.py`.

## 4 Output node

The output-node capacitance is taken by `python -m dacorner node` with an
AC source of 1 MHz on the output, once with PSP and once with the fitted
model. Output high and low hold the inputs at the first vector that gives
that level. Mid-rail holds the output at VDD/2 and the switching input of
the first sensitising arc at VDD/2, with its side inputs at their levels.
The following table was made by `python -m dacorner node` with every corner
of the locked list and the cells inv_8, nor4_2 and o21ai_1 at commit
f3e29ab, with its fits.

| Corner | Cell | Bias | PSP (fF) | Fitted (fF) | Error (%) |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_8 | high | 10.88 | 10.56 | -3.0 |
| typ_1p20V_25C | sg13g2_inv_8 | mid-rail | 8.78 | 9.13 | +4.0 |
| typ_1p20V_25C | sg13g2_inv_8 | low | 9.68 | 9.59 | -1.0 |
| typ_1p20V_25C | sg13g2_nor4_2 | high | 10.09 | 9.85 | -2.3 |
| typ_1p20V_25C | sg13g2_nor4_2 | mid-rail | 9.14 | 9.33 | +2.1 |
| typ_1p20V_25C | sg13g2_nor4_2 | low | 5.91 | 5.92 | +0.2 |
| typ_1p20V_25C | sg13g2_o21ai_1 | high | 4.26 | 3.96 | -7.1 |
| typ_1p20V_25C | sg13g2_o21ai_1 | mid-rail | 4.55 | 4.48 | -1.6 |
| typ_1p20V_25C | sg13g2_o21ai_1 | low | 3.37 | 3.20 | -5.2 |
| typ_1p50V_25C | sg13g2_inv_8 | high | 10.73 | 10.41 | -3.0 |
| typ_1p50V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 9.02 | +2.6 |
| typ_1p50V_25C | sg13g2_inv_8 | low | 9.51 | 9.34 | -1.8 |
| typ_1p50V_25C | sg13g2_nor4_2 | high | 9.93 | 9.70 | -2.3 |
| typ_1p50V_25C | sg13g2_nor4_2 | mid-rail | 10.14 | 10.80 | +6.5 |
| typ_1p50V_25C | sg13g2_nor4_2 | low | 5.87 | 5.86 | -0.1 |
| typ_1p50V_25C | sg13g2_o21ai_1 | high | 4.23 | 3.91 | -7.7 |
| typ_1p50V_25C | sg13g2_o21ai_1 | mid-rail | 5.07 | 5.14 | +1.5 |
| typ_1p50V_25C | sg13g2_o21ai_1 | low | 3.32 | 3.13 | -5.7 |
| slow_1p08V_125C | sg13g2_inv_8 | high | 11.05 | 10.76 | -2.6 |
| slow_1p08V_125C | sg13g2_inv_8 | mid-rail | 8.83 | 9.21 | +4.4 |
| slow_1p08V_125C | sg13g2_inv_8 | low | 9.86 | 9.70 | -1.7 |
| slow_1p08V_125C | sg13g2_nor4_2 | high | 10.27 | 10.05 | -2.1 |
| slow_1p08V_125C | sg13g2_nor4_2 | mid-rail | 8.71 | 8.73 | +0.2 |
| slow_1p08V_125C | sg13g2_nor4_2 | low | 6.03 | 6.06 | +0.3 |
| slow_1p08V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.05 | -7.3 |
| slow_1p08V_125C | sg13g2_o21ai_1 | mid-rail | 4.38 | 4.32 | -1.4 |
| slow_1p08V_125C | sg13g2_o21ai_1 | low | 3.49 | 3.34 | -4.3 |
| slow_1p35V_125C | sg13g2_inv_8 | high | 10.94 | 10.64 | -2.8 |
| slow_1p35V_125C | sg13g2_inv_8 | mid-rail | 8.78 | 9.10 | +3.7 |
| slow_1p35V_125C | sg13g2_inv_8 | low | 9.72 | 9.41 | -3.2 |
| slow_1p35V_125C | sg13g2_nor4_2 | high | 10.15 | 9.90 | -2.4 |
| slow_1p35V_125C | sg13g2_nor4_2 | mid-rail | 9.78 | 10.14 | +3.6 |
| slow_1p35V_125C | sg13g2_nor4_2 | low | 6.00 | 5.97 | -0.5 |
| slow_1p35V_125C | sg13g2_o21ai_1 | high | 4.35 | 4.06 | -6.8 |
| slow_1p35V_125C | sg13g2_o21ai_1 | mid-rail | 4.93 | 4.96 | +0.6 |
| slow_1p35V_125C | sg13g2_o21ai_1 | low | 3.44 | 3.26 | -5.1 |
| fast_1p32V_m40C | sg13g2_inv_8 | high | 10.83 | 10.48 | -3.3 |
| fast_1p32V_m40C | sg13g2_inv_8 | mid-rail | 8.87 | 9.20 | +3.7 |
| fast_1p32V_m40C | sg13g2_inv_8 | low | 9.59 | 9.59 | -0.0 |
| fast_1p32V_m40C | sg13g2_nor4_2 | high | 10.01 | 9.72 | -2.9 |
| fast_1p32V_m40C | sg13g2_nor4_2 | mid-rail | 9.79 | 10.32 | +5.4 |
| fast_1p32V_m40C | sg13g2_nor4_2 | low | 5.87 | 5.90 | +0.5 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | high | 4.22 | 3.89 | -7.9 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | mid-rail | 4.90 | 4.93 | +0.7 |
| fast_1p32V_m40C | sg13g2_o21ai_1 | low | 3.30 | 3.11 | -5.8 |
| fast_1p65V_m40C | sg13g2_inv_8 | high | 10.65 | 10.33 | -3.0 |
| fast_1p65V_m40C | sg13g2_inv_8 | mid-rail | 8.95 | 9.12 | +1.9 |
| fast_1p65V_m40C | sg13g2_inv_8 | low | 9.40 | 9.27 | -1.3 |
| fast_1p65V_m40C | sg13g2_nor4_2 | high | 9.82 | 9.55 | -2.8 |
| fast_1p65V_m40C | sg13g2_nor4_2 | mid-rail | 10.36 | 11.07 | +6.9 |
| fast_1p65V_m40C | sg13g2_nor4_2 | low | 5.82 | 5.81 | -0.2 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | high | 4.18 | 3.86 | -7.8 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | mid-rail | 5.27 | 5.43 | +3.0 |
| fast_1p65V_m40C | sg13g2_o21ai_1 | low | 3.24 | 3.04 | -6.2 |
| typ_1p00V_25C | sg13g2_inv_8 | high | 10.97 | 10.69 | -2.6 |
| typ_1p00V_25C | sg13g2_inv_8 | mid-rail | 8.80 | 9.15 | +3.9 |
| typ_1p00V_25C | sg13g2_inv_8 | low | 9.79 | 9.77 | -0.2 |
| typ_1p00V_25C | sg13g2_nor4_2 | high | 10.18 | 9.98 | -2.0 |
| typ_1p00V_25C | sg13g2_nor4_2 | mid-rail | 8.02 | 7.94 | -1.0 |
| typ_1p00V_25C | sg13g2_nor4_2 | low | 5.94 | 5.97 | +0.5 |
| typ_1p00V_25C | sg13g2_o21ai_1 | high | 4.27 | 3.94 | -7.6 |
| typ_1p00V_25C | sg13g2_o21ai_1 | mid-rail | 3.96 | 3.88 | -1.9 |
| typ_1p00V_25C | sg13g2_o21ai_1 | low | 3.41 | 3.25 | -4.7 |
| slow_0p90V_125C | sg13g2_inv_8 | high | 11.10 | 10.87 | -2.0 |
| slow_0p90V_125C | sg13g2_inv_8 | mid-rail | 8.89 | 9.25 | +4.0 |
| slow_0p90V_125C | sg13g2_inv_8 | low | 9.94 | 9.86 | -0.8 |
| slow_0p90V_125C | sg13g2_nor4_2 | high | 10.32 | 10.20 | -1.1 |
| slow_0p90V_125C | sg13g2_nor4_2 | mid-rail | 7.84 | 7.83 | -0.0 |
| slow_0p90V_125C | sg13g2_nor4_2 | low | 6.05 | 6.10 | +0.8 |
| slow_0p90V_125C | sg13g2_o21ai_1 | high | 4.36 | 4.09 | -6.0 |
| slow_0p90V_125C | sg13g2_o21ai_1 | mid-rail | 3.91 | 3.91 | +0.2 |
| slow_0p90V_125C | sg13g2_o21ai_1 | low | 3.52 | 3.39 | -3.8 |
| slow_1p08V_150C | sg13g2_inv_8 | high | 11.11 | 10.81 | -2.7 |
| slow_1p08V_150C | sg13g2_inv_8 | mid-rail | 8.85 | 9.25 | +4.5 |
| slow_1p08V_150C | sg13g2_inv_8 | low | 9.90 | 9.72 | -1.9 |
| slow_1p08V_150C | sg13g2_nor4_2 | high | 10.31 | 10.10 | -2.1 |
| slow_1p08V_150C | sg13g2_nor4_2 | mid-rail | 9.02 | 9.10 | +0.9 |
| slow_1p08V_150C | sg13g2_nor4_2 | low | 6.07 | 6.09 | +0.3 |
| slow_1p08V_150C | sg13g2_o21ai_1 | high | 4.40 | 4.09 | -7.0 |
| slow_1p08V_150C | sg13g2_o21ai_1 | mid-rail | 4.53 | 4.49 | -1.0 |
| slow_1p08V_150C | sg13g2_o21ai_1 | low | 3.51 | 3.36 | -4.3 |
| slow_1p08V_m55C | sg13g2_inv_8 | high | 10.88 | 10.59 | -2.7 |
| slow_1p08V_m55C | sg13g2_inv_8 | mid-rail | 8.80 | 9.12 | +3.6 |
| slow_1p08V_m55C | sg13g2_inv_8 | low | 9.72 | 9.75 | +0.3 |
| slow_1p08V_m55C | sg13g2_nor4_2 | high | 10.12 | 9.88 | -2.3 |
| slow_1p08V_m55C | sg13g2_nor4_2 | mid-rail | 6.33 | 6.38 | +0.8 |
| slow_1p08V_m55C | sg13g2_nor4_2 | low | 5.93 | 5.95 | +0.4 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | high | 4.26 | 3.91 | -8.1 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | mid-rail | 3.17 | 3.26 | +2.7 |
| slow_1p08V_m55C | sg13g2_o21ai_1 | low | 3.41 | 3.26 | -4.4 |
| fast_1p32V_m55C | sg13g2_inv_8 | high | 10.84 | 10.49 | -3.2 |
| fast_1p32V_m55C | sg13g2_inv_8 | mid-rail | 8.88 | 9.22 | +3.8 |
| fast_1p32V_m55C | sg13g2_inv_8 | low | 9.58 | 9.61 | +0.2 |
| fast_1p32V_m55C | sg13g2_nor4_2 | high | 10.01 | 9.79 | -2.2 |
| fast_1p32V_m55C | sg13g2_nor4_2 | mid-rail | 9.71 | 10.22 | +5.2 |
| fast_1p32V_m55C | sg13g2_nor4_2 | low | 5.87 | 5.91 | +0.7 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | high | 4.22 | 3.92 | -7.1 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | mid-rail | 4.86 | 4.89 | +0.4 |
| fast_1p32V_m55C | sg13g2_o21ai_1 | low | 3.30 | 3.11 | -5.7 |

inv_8 lies within 3 % of PSP at all three biases at typ_1p50V_25C and
fast_1p65V_m40C only. At mid-rail the fitted node is 3.6 % to 4.5 % high at
the nine other corners. Output high is 3.3 % low at fast_1p32V_m40C and
3.2 % low at fast_1p32V_m55C, and output low 3.2 % low at slow_1p35V_125C.
The stacked o21ai_1 is 6.0 % to 8.1 % low with its output high and 3.8 %
to 6.2 % low with it low.

With the fits of commit 6617752, which took the drain only with the gate
off, the drain capacitance of the twelve single devices at typ_1p20V_25C
was 5 % to 20 % low with the gate at VDD and within 10 % with it at 0 V,
by a run of the drain-node sweep against those fits outside the project's
commands. The drain-node table of section 2 gives the fit now. The Verilog-A model also lost all drain-source
conductance at exactly zero VDS, since the lower and the higher of drain
and source were taken with min and max, which follow one terminal at a
tie. With a fit of the working tree before the repair, that put the
nor4_2 node 43 % low with its output high at typ_1p20V_25C, where the pMOS
stack carries no current. The model now takes them by branches, and a
test in `tests/test_fit.py` compares the conductance at zero VDS in ngspice
with the derivative of the Python model.

## 5 Current weighting

Fits that weigh currents below 10 uA as themselves, with a floor of 10 nA,
follow moderate inversion far better, but the nMOS current above 10 uA
then moves off and the playback of nMOS stacks passes its bound. The
following table gives, for each floor, the nMOS current residual on the
fitted points at typ_1p20V_25C (RMS above 10 nA and above 10 uA, in
percent) and the worst playback figure, delay / slew, at three corners.
The rows of 1 uA, 100 nA and 10 nA were made with the floor changed in the
working tree of commit f3e29ab before it was made, through the same
playback routine outside `signoff`. The 10 nA row was run at
typ_1p20V_25C only.

| Floor | nMOS above 10 nA | nMOS above 10 uA | typ_1p20V_25C | slow_1p08V_m55C | fast_1p32V_m55C |
|---|---|---|---|---|---|
| 10 uA, adopted | 47.87 | 2.93 | 0.79 / 0.91 | 1.64 / 1.75 | 0.97 / 1.22 |
| 1 uA | 19.55 | 4.22 | 1.09 / 1.27 | 2.41 / 2.55 | 1.62 / 2.03 |
| 100 nA | 8.08 | 5.90 | 1.60 / 1.91 | 3.85 / 4.22 | 2.27 / 2.89 |
| 10 nA | 7.36 | 6.64 | 1.87 / 2.24 | not run | not run |

Each lower floor makes the playback worse at every corner run, so the fit
keeps the floor of 10 uA. The model's form cannot follow both moderate
inversion and the triode region of strong inversion with one parameter
set, and a form that can is open under `miss:playback/slow_1p08V_m55C`.
