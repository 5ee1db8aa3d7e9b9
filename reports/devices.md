# Device fits at every corner

## 1 Design

`python -m dacorner fit` sweeps every transistor geometry of the eight cells
in ngspice with the kit's PSP models at each corner (`decks/iv.sp`,
`decks/cv.sp`). The transfer curves sweep VGS in 25 steps at five levels
of VDS and three of VBS, and the output curves sweep VDS at six levels of
VGS. Gate capacitance is taken at 1 MHz over 13 levels of VGS at VDS of 0
and VDD, and drain and source capacitance over seven levels of reverse
bias with the device off. It fits one parameter set per device type and corner of
the EKV-style charge-based model of `dacorner/fit/model.py`, whose
equations `models/ekv_fit.va` repeats for OpenVAF. The drain current is
fitted first, then the gate capacitance, then the drain and source
capacitance, each by lmfit's least-squares method from fixed starting
values within bounds, with at most 4000 evaluations. The relative
current error of the fit is taken against the measured current or
1 uA, whichever is larger, so that the fit follows the currents that
switch a cell. Every second bias point of each curve and one whole geometry
per type are held out of the fit (sg13_lv_nmos W = 0.64 um, L = 0.13 um, ng = 1 and sg13_lv_pmos W = 1 um, L = 0.13 um, ng = 1). The parameters are in
`models/fitted/CORNER.toml`.

## 2 Residuals

Made by `python -m dacorner fit` at commit 11e8819, with every corner of the locked list and the geometries of 8 cells. The table below gives, for each corner, device type and
quantity, the RMS and the worst relative error in percent with the count
of points, on the fitted points, on the held-out points of the fitted
geometries and on the held-out geometry. Drain current is rated only where
its magnitude is above 10 nA.

| Corner | Device | Quantity | Fitted | Held-out points | Held-out geometry |
|---|---|---|---|---|---|
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 nA | 22.65 / 92.72 (1105) | 23.06 / 93.11 (1068) | 21.51 / 82.95 (428) |
| fast_1p32V_m40C | sg13_lv_nmos | gate capacitance Cgg | 13.48 / 42.83 (70) | 13.03 / 33.73 (60) | 11.08 / 19.07 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | drain and source capacitance | 10.48 / 26.88 (40) | 10.31 / 23.86 (30) | 7.08 / 8.00 (14) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 nA | 17.12 / 89.91 (1115) | 17.89 / 90.12 (1080) | 15.61 / 79.98 (435) |
| fast_1p32V_m40C | sg13_lv_pmos | gate capacitance Cgg | 8.77 / 24.76 (70) | 9.11 / 24.38 (60) | 6.69 / 15.34 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | drain and source capacitance | 8.58 / 25.51 (40) | 8.25 / 21.44 (30) | 5.55 / 6.97 (14) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 nA | 23.66 / 94.14 (1094) | 23.72 / 93.90 (1054) | 22.27 / 85.93 (423) |
| fast_1p32V_m55C | sg13_lv_nmos | gate capacitance Cgg | 13.51 / 42.94 (70) | 12.96 / 33.89 (60) | 11.12 / 18.98 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | drain and source capacitance | 10.52 / 27.04 (40) | 10.35 / 23.98 (30) | 7.11 / 8.03 (14) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 nA | 17.37 / 93.52 (1102) | 18.24 / 90.78 (1069) | 15.87 / 80.91 (430) |
| fast_1p32V_m55C | sg13_lv_pmos | gate capacitance Cgg | 8.84 / 25.37 (70) | 9.08 / 23.51 (60) | 6.76 / 15.69 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | drain and source capacitance | 8.66 / 25.77 (40) | 8.33 / 21.68 (30) | 5.61 / 7.04 (14) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 nA | 19.67 / 91.29 (1140) | 20.20 / 90.80 (1103) | 19.05 / 87.88 (444) |
| fast_1p65V_m40C | sg13_lv_nmos | gate capacitance Cgg | 13.18 / 38.39 (70) | 14.22 / 50.49 (60) | 10.91 / 18.58 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | drain and source capacitance | 11.20 / 29.96 (40) | 10.98 / 26.29 (30) | 7.56 / 8.67 (14) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 nA | 15.10 / 88.04 (1151) | 15.23 / 90.88 (1112) | 13.69 / 78.21 (450) |
| fast_1p65V_m40C | sg13_lv_pmos | gate capacitance Cgg | 8.86 / 21.53 (70) | 8.98 / 28.17 (60) | 6.68 / 15.99 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | drain and source capacitance | 9.52 / 29.15 (40) | 9.14 / 24.32 (30) | 6.14 / 8.10 (14) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 nA | 6.87 / 35.77 (1064) | 6.80 / 29.42 (1028) | 6.13 / 22.63 (404) |
| slow_0p90V_125C | sg13_lv_nmos | gate capacitance Cgg | 14.15 / 35.22 (70) | 14.15 / 32.16 (60) | 12.18 / 17.08 (26) |
| slow_0p90V_125C | sg13_lv_nmos | drain and source capacitance | 9.10 / 20.74 (40) | 9.06 / 19.37 (30) | 6.10 / 7.20 (14) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 nA | 6.42 / 42.69 (1093) | 6.72 / 43.70 (1059) | 4.48 / 22.20 (418) |
| slow_0p90V_125C | sg13_lv_pmos | gate capacitance Cgg | 8.24 / 18.31 (70) | 8.22 / 17.37 (60) | 5.89 / 10.97 (26) |
| slow_0p90V_125C | sg13_lv_pmos | drain and source capacitance | 6.19 / 16.53 (40) | 6.07 / 14.55 (30) | 3.93 / 4.59 (14) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 nA | 7.81 / 35.55 (1104) | 7.99 / 35.04 (1066) | 7.38 / 30.68 (424) |
| slow_1p08V_125C | sg13_lv_nmos | gate capacitance Cgg | 14.00 / 34.45 (70) | 14.09 / 38.33 (60) | 11.90 / 17.76 (26) |
| slow_1p08V_125C | sg13_lv_nmos | drain and source capacitance | 9.19 / 21.58 (40) | 9.13 / 19.89 (30) | 6.14 / 7.31 (14) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 nA | 6.31 / 45.62 (1127) | 6.32 / 41.93 (1088) | 4.53 / 24.28 (435) |
| slow_1p08V_125C | sg13_lv_pmos | gate capacitance Cgg | 8.27 / 18.66 (70) | 8.21 / 18.43 (60) | 5.94 / 11.83 (26) |
| slow_1p08V_125C | sg13_lv_pmos | drain and source capacitance | 6.48 / 17.97 (40) | 6.31 / 15.56 (30) | 4.12 / 4.86 (14) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 nA | 7.63 / 37.76 (1132) | 7.71 / 36.19 (1095) | 7.15 / 30.61 (433) |
| slow_1p08V_150C | sg13_lv_nmos | gate capacitance Cgg | 13.93 / 34.52 (70) | 13.94 / 37.81 (60) | 11.81 / 17.67 (26) |
| slow_1p08V_150C | sg13_lv_nmos | drain and source capacitance | 9.13 / 21.41 (40) | 9.07 / 19.77 (30) | 6.05 / 7.31 (14) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 nA | 7.64 / 71.38 (1163) | 7.70 / 66.80 (1124) | 4.38 / 23.28 (445) |
| slow_1p08V_150C | sg13_lv_pmos | gate capacitance Cgg | 8.21 / 18.22 (70) | 8.14 / 18.22 (60) | 5.83 / 11.70 (26) |
| slow_1p08V_150C | sg13_lv_pmos | drain and source capacitance | 6.35 / 17.59 (40) | 6.18 / 15.24 (30) | 4.01 / 4.75 (14) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 nA | 18.32 / 68.74 (929) | 18.56 / 66.97 (888) | 16.72 / 57.13 (351) |
| slow_1p08V_m55C | sg13_lv_nmos | gate capacitance Cgg | 14.49 / 38.84 (70) | 14.20 / 31.89 (60) | 12.63 / 18.37 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | drain and source capacitance | 9.88 / 23.52 (40) | 9.78 / 21.46 (30) | 6.85 / 7.68 (14) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 nA | 11.13 / 58.81 (931) | 11.34 / 58.14 (894) | 9.29 / 43.73 (357) |
| slow_1p08V_m55C | sg13_lv_pmos | gate capacitance Cgg | 8.90 / 21.58 (70) | 8.90 / 19.90 (60) | 6.73 / 13.40 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | drain and source capacitance | 7.37 / 20.53 (40) | 7.16 / 17.75 (30) | 4.79 / 5.60 (14) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 nA | 9.03 / 39.88 (1142) | 9.15 / 46.46 (1105) | 8.44 / 33.30 (440) |
| slow_1p35V_125C | sg13_lv_nmos | gate capacitance Cgg | 14.04 / 41.98 (70) | 13.77 / 36.76 (60) | 11.67 / 18.23 (26) |
| slow_1p35V_125C | sg13_lv_nmos | drain and source capacitance | 9.59 / 23.49 (40) | 9.49 / 21.32 (30) | 6.37 / 7.56 (14) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 nA | 6.58 / 50.64 (1160) | 6.45 / 47.70 (1121) | 4.73 / 28.76 (449) |
| slow_1p35V_125C | sg13_lv_pmos | gate capacitance Cgg | 8.44 / 20.55 (70) | 8.42 / 19.53 (60) | 5.99 / 12.98 (26) |
| slow_1p35V_125C | sg13_lv_pmos | drain and source capacitance | 7.01 / 20.31 (40) | 6.77 / 17.28 (30) | 4.45 / 5.31 (14) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 nA | 18.04 / 225.84 (1051) | 17.76 / 164.47 (1014) | 15.39 / 65.31 (403) |
| typ_1p00V_25C | sg13_lv_nmos | gate capacitance Cgg | 14.11 / 36.69 (70) | 14.34 / 40.71 (60) | 11.88 / 18.93 (26) |
| typ_1p00V_25C | sg13_lv_nmos | drain and source capacitance | 10.57 / 25.14 (40) | 10.48 / 23.04 (30) | 7.21 / 7.98 (14) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 nA | 13.18 / 69.41 (1069) | 13.03 / 70.04 (1027) | 11.06 / 50.06 (412) |
| typ_1p00V_25C | sg13_lv_pmos | gate capacitance Cgg | 8.51 / 19.75 (70) | 8.47 / 20.40 (60) | 6.13 / 12.43 (26) |
| typ_1p00V_25C | sg13_lv_pmos | drain and source capacitance | 6.90 / 19.18 (40) | 6.71 / 16.52 (30) | 4.46 / 5.22 (14) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 nA | 17.46 / 79.13 (1093) | 17.66 / 80.16 (1054) | 16.15 / 64.00 (422) |
| typ_1p20V_25C | sg13_lv_nmos | gate capacitance Cgg | 13.86 / 38.64 (70) | 13.70 / 39.09 (60) | 11.64 / 18.29 (26) |
| typ_1p20V_25C | sg13_lv_nmos | drain and source capacitance | 9.88 / 24.22 (40) | 9.77 / 21.86 (30) | 6.69 / 7.55 (14) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 nA | 11.85 / 73.20 (1099) | 12.37 / 68.01 (1065) | 10.24 / 57.81 (427) |
| typ_1p20V_25C | sg13_lv_pmos | gate capacitance Cgg | 8.64 / 22.27 (70) | 8.56 / 20.87 (60) | 6.29 / 13.53 (26) |
| typ_1p20V_25C | sg13_lv_pmos | drain and source capacitance | 7.55 / 21.72 (40) | 7.30 / 18.49 (30) | 4.87 / 5.88 (14) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 nA | 16.84 / 80.42 (1132) | 17.05 / 81.48 (1094) | 15.38 / 67.13 (438) |
| typ_1p50V_25C | sg13_lv_nmos | gate capacitance Cgg | 13.84 / 43.72 (70) | 13.80 / 39.20 (60) | 11.38 / 18.79 (26) |
| typ_1p50V_25C | sg13_lv_nmos | drain and source capacitance | 10.43 / 26.74 (40) | 10.27 / 23.80 (30) | 7.03 / 7.97 (14) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 nA | 11.14 / 67.07 (1142) | 11.16 / 77.05 (1101) | 9.10 / 58.01 (443) |
| typ_1p50V_25C | sg13_lv_pmos | gate capacitance Cgg | 8.73 / 22.92 (70) | 8.89 / 24.47 (60) | 6.40 / 14.30 (26) |
| typ_1p50V_25C | sg13_lv_pmos | drain and source capacitance | 8.31 / 24.81 (40) | 7.99 / 20.87 (30) | 5.34 / 6.65 (14) |

## 3 Playback

`python -m dacorner playback` was run by `signoff run --only spec` at all
eleven corners in a scratch copy of commit 11e8819, whose configuration
had eight `[[bench]]` entries, one per cell, and a delay and a slew
`[[spec]]` row for each with a bound of 1. The committed configuration has
no such entries yet. For each input, output and sense the bench takes the
first sensitising side state, and it simulates three points off the cell's
grid, (0.031 ns, 0.0043 pF), (0.42 ns, 0.027 pF) and (1.7 ns, 0.17 pF),
with both edges. The figure is the worst error of the fitted model against
PSP as a share of 5 % or 2 ps, whichever is larger.

The worst figure per corner over the eight cells is given in the following
table. Two of the 16 rows held at every corner, the slew row of inv_8 and
the delay row of buf_1.

| Corner | Worst delay | Cell | Worst slew | Cell | Cells within both |
|---|---|---|---|---|---|
| typ_1p20V_25C | 1.15 | o21ai_1 | 2.61 | o21ai_1 | 3 of 8 |
| typ_1p50V_25C | 1.46 | inv_8 | 1.42 | xnor2_1 | 2 of 8 |
| slow_1p08V_125C | 1.03 | mux4_1 | 1.20 | xnor2_1 | 4 of 8 |
| slow_1p35V_125C | 1.15 | mux4_1 | 1.31 | nand2_1 | 6 of 8 |
| fast_1p32V_m40C | 1.51 | o21ai_1 | 2.80 | o21ai_1 | 1 of 8 |
| fast_1p65V_m40C | 2.47 | inv_8 | 1.67 | o21ai_1 | 1 of 8 |
| typ_1p00V_25C | 1.65 | o21ai_1 | 3.38 | o21ai_1 | 1 of 8 |
| slow_0p90V_125C | 1.03 | inv_8 | 0.97 | nand2_1 | 6 of 8 |
| slow_1p08V_150C (extrapolated) | 1.03 | mux4_1 | 1.04 | nand2_1 | 5 of 8 |
| slow_1p08V_m55C (extrapolated) | 2.71 | o21ai_1 | 5.07 | o21ai_1 | 1 of 8 |
| fast_1p32V_m55C (extrapolated) | 1.62 | o21ai_1 | 3.03 | o21ai_1 | 1 of 8 |

The worst slew, 5.07 times the bound, is o21ai_1 from A2 with A1 low and B1
high, rising input at 1.7 ns and 0.17 pF, 1,764.7 ps fitted against
1,407.8 ps. At typ_1p20V_25C the fitted nMOS current above 10 uA is off
by 9.2 % RMS. In the linear region at VDS of 0.06 V it goes from 1 % to 4 %
high at VGS of 0.65 V to 0.7 V to 23 % and 24 % low at 1.1 V to 1.15 V, in
the 0.74 um devices of both lengths, which is where a falling output
spends its last part. The nMOS fit ends with phi, theta, clm, dl, cj, mj
and mjsw at a bound. The playback therefore stays out of the sign-off, and
the row `plan:playback` stays in `signoff/pending`, until a model with a better
strong-inversion form meets the bound.
