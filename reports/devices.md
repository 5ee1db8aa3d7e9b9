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
10 uA, whichever is larger, so that the fit follows the currents that
switch a cell. Every second bias point of each curve and one whole geometry
per type are held out of the fit (sg13_lv_nmos W = 0.64 um, L = 0.13 um, ng = 1 and sg13_lv_pmos W = 1 um, L = 0.13 um, ng = 1). Held-out points take part in no
fit stage. The form of the model, however, was chosen while looking at the
errors over all points of typ_1p20V_25C, fast_1p65V_m40C and
slow_1p08V_m55C, so they are not unseen by its design. The parameters are
in `models/fitted/CORNER.toml`.

## 2 Residuals

Made by `python -m dacorner fit` at commit 200a0bb, with every corner of the locked list and the geometries of 8 cells. The table below gives, for each corner, device type and
quantity, the RMS and the worst relative error in percent with the count
of points, on the fitted points, on the held-out points of the fitted
geometries and on the held-out geometry. Drain current is rated where its
magnitude is above 10 nA, as the plan asks, and again above
10 uA, where a switching cell draws it. The errors above
10 nA come mostly from subthreshold points, which the fit
weights only as much as an error of the floor of 10 uA.

| Corner | Device | Quantity | Fitted | Held-out points | Held-out geometry |
|---|---|---|---|---|---|
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 nA | 90.27 / 1018.50 (1105) | 95.19 / 903.95 (1068) | 55.34 / 374.70 (428) |
| fast_1p32V_m40C | sg13_lv_nmos | drain current above 10 uA | 3.40 / 19.94 (887) | 3.45 / 22.50 (848) | 3.09 / 9.51 (322) |
| fast_1p32V_m40C | sg13_lv_nmos | gate capacitance Cgg | 6.03 / 15.65 (70) | 5.58 / 10.97 (60) | 4.68 / 9.89 (26) |
| fast_1p32V_m40C | sg13_lv_nmos | drain and source capacitance | 2.86 / 7.60 (40) | 2.62 / 5.34 (30) | 0.97 / 1.60 (14) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 nA | 20.97 / 154.28 (1115) | 21.35 / 133.87 (1080) | 16.67 / 108.91 (435) |
| fast_1p32V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.14 / 17.64 (895) | 3.20 / 20.46 (854) | 2.82 / 11.05 (335) |
| fast_1p32V_m40C | sg13_lv_pmos | gate capacitance Cgg | 5.42 / 12.54 (70) | 5.33 / 12.43 (60) | 4.52 / 8.13 (26) |
| fast_1p32V_m40C | sg13_lv_pmos | drain and source capacitance | 4.18 / 12.31 (40) | 3.77 / 8.81 (30) | 2.15 / 3.28 (14) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 nA | 107.62 / 1190.41 (1094) | 106.03 / 1119.91 (1054) | 60.70 / 506.92 (423) |
| fast_1p32V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.55 / 21.22 (877) | 3.58 / 20.94 (839) | 3.16 / 9.55 (318) |
| fast_1p32V_m55C | sg13_lv_nmos | gate capacitance Cgg | 6.06 / 16.27 (70) | 5.61 / 11.51 (60) | 4.71 / 10.29 (26) |
| fast_1p32V_m55C | sg13_lv_nmos | drain and source capacitance | 2.90 / 7.75 (40) | 2.66 / 5.45 (30) | 1.00 / 1.63 (14) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 nA | 21.91 / 167.14 (1102) | 23.35 / 157.28 (1069) | 17.66 / 104.55 (430) |
| fast_1p32V_m55C | sg13_lv_pmos | drain current above 10 uA | 3.18 / 19.01 (889) | 3.28 / 20.91 (843) | 2.84 / 12.06 (331) |
| fast_1p32V_m55C | sg13_lv_pmos | gate capacitance Cgg | 5.53 / 13.26 (70) | 5.36 / 12.09 (60) | 4.60 / 8.02 (26) |
| fast_1p32V_m55C | sg13_lv_pmos | drain and source capacitance | 4.25 / 12.53 (40) | 3.84 / 9.00 (30) | 2.19 / 3.35 (14) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 nA | 90.73 / 907.04 (1140) | 86.70 / 1018.35 (1103) | 54.58 / 402.11 (444) |
| fast_1p65V_m40C | sg13_lv_nmos | drain current above 10 uA | 4.01 / 27.34 (992) | 3.95 / 21.90 (956) | 3.58 / 12.62 (378) |
| fast_1p65V_m40C | sg13_lv_nmos | gate capacitance Cgg | 6.23 / 12.64 (70) | 6.77 / 16.91 (60) | 5.28 / 11.06 (26) |
| fast_1p65V_m40C | sg13_lv_nmos | drain and source capacitance | 3.29 / 9.13 (40) | 3.00 / 6.42 (30) | 1.27 / 1.86 (14) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 nA | 27.01 / 238.57 (1151) | 28.35 / 253.50 (1112) | 22.22 / 171.36 (450) |
| fast_1p65V_m40C | sg13_lv_pmos | drain current above 10 uA | 3.61 / 23.81 (998) | 3.70 / 25.50 (957) | 3.26 / 14.60 (384) |
| fast_1p65V_m40C | sg13_lv_pmos | gate capacitance Cgg | 5.85 / 13.17 (70) | 6.42 / 18.23 (60) | 5.17 / 11.60 (26) |
| fast_1p65V_m40C | sg13_lv_pmos | drain and source capacitance | 5.07 / 15.29 (40) | 4.62 / 11.12 (30) | 2.78 / 4.35 (14) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 nA | 23.71 / 126.33 (1064) | 24.42 / 117.22 (1028) | 20.52 / 85.70 (404) |
| slow_0p90V_125C | sg13_lv_nmos | drain current above 10 uA | 2.15 / 11.85 (555) | 2.19 / 10.48 (512) | 2.03 / 4.90 (170) |
| slow_0p90V_125C | sg13_lv_nmos | gate capacitance Cgg | 4.29 / 9.57 (70) | 4.33 / 9.39 (60) | 3.31 / 6.86 (26) |
| slow_0p90V_125C | sg13_lv_nmos | drain and source capacitance | 1.73 / 3.64 (40) | 1.67 / 2.81 (30) | 0.27 / 0.51 (14) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 nA | 6.29 / 28.66 (1093) | 6.46 / 29.63 (1059) | 5.89 / 21.35 (418) |
| slow_0p90V_125C | sg13_lv_pmos | drain current above 10 uA | 2.02 / 7.32 (535) | 2.02 / 6.82 (488) | 1.83 / 4.80 (163) |
| slow_0p90V_125C | sg13_lv_pmos | gate capacitance Cgg | 4.11 / 9.42 (70) | 4.14 / 10.60 (60) | 2.86 / 4.36 (26) |
| slow_0p90V_125C | sg13_lv_pmos | drain and source capacitance | 2.37 / 6.01 (40) | 2.21 / 4.45 (30) | 0.75 / 1.03 (14) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 nA | 27.87 / 163.72 (1104) | 28.48 / 154.25 (1066) | 23.91 / 111.90 (424) |
| slow_1p08V_125C | sg13_lv_nmos | drain current above 10 uA | 2.41 / 14.62 (714) | 2.47 / 12.94 (668) | 2.20 / 6.59 (241) |
| slow_1p08V_125C | sg13_lv_nmos | gate capacitance Cgg | 4.70 / 10.90 (70) | 4.86 / 10.87 (60) | 3.78 / 8.11 (26) |
| slow_1p08V_125C | sg13_lv_nmos | drain and source capacitance | 1.90 / 4.26 (40) | 1.82 / 3.18 (30) | 0.33 / 0.67 (14) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 nA | 6.67 / 34.83 (1127) | 6.83 / 32.90 (1088) | 6.22 / 26.37 (435) |
| slow_1p08V_125C | sg13_lv_pmos | drain current above 10 uA | 2.23 / 10.04 (701) | 2.26 / 9.70 (659) | 1.92 / 5.19 (238) |
| slow_1p08V_125C | sg13_lv_pmos | gate capacitance Cgg | 4.49 / 11.27 (70) | 4.47 / 9.91 (60) | 3.22 / 5.36 (26) |
| slow_1p08V_125C | sg13_lv_pmos | drain and source capacitance | 2.69 / 7.14 (40) | 2.47 / 5.18 (30) | 0.94 / 1.36 (14) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 nA | 26.96 / 140.13 (1132) | 27.59 / 158.66 (1095) | 22.78 / 112.11 (433) |
| slow_1p08V_150C | sg13_lv_nmos | drain current above 10 uA | 2.28 / 12.90 (732) | 2.34 / 13.13 (692) | 2.06 / 6.23 (245) |
| slow_1p08V_150C | sg13_lv_nmos | gate capacitance Cgg | 4.72 / 10.99 (70) | 4.85 / 11.25 (60) | 3.81 / 8.21 (26) |
| slow_1p08V_150C | sg13_lv_nmos | drain and source capacitance | 1.90 / 4.14 (40) | 1.82 / 3.12 (30) | 0.33 / 0.59 (14) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 nA | 6.47 / 50.26 (1163) | 6.39 / 47.61 (1124) | 5.40 / 22.79 (445) |
| slow_1p08V_150C | sg13_lv_pmos | drain current above 10 uA | 2.18 / 8.86 (726) | 2.17 / 9.32 (680) | 1.89 / 4.93 (248) |
| slow_1p08V_150C | sg13_lv_pmos | gate capacitance Cgg | 4.45 / 11.02 (70) | 4.41 / 10.07 (60) | 3.16 / 5.36 (26) |
| slow_1p08V_150C | sg13_lv_pmos | drain and source capacitance | 2.63 / 6.96 (40) | 2.42 / 5.05 (30) | 0.89 / 1.28 (14) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 nA | 126.88 / 1101.22 (929) | 123.56 / 878.33 (888) | 92.79 / 392.24 (351) |
| slow_1p08V_m55C | sg13_lv_nmos | drain current above 10 uA | 3.60 / 17.52 (598) | 3.58 / 13.52 (557) | 3.32 / 9.06 (204) |
| slow_1p08V_m55C | sg13_lv_nmos | gate capacitance Cgg | 5.18 / 15.85 (70) | 4.88 / 12.29 (60) | 3.98 / 9.25 (26) |
| slow_1p08V_m55C | sg13_lv_nmos | drain and source capacitance | 2.00 / 5.05 (40) | 1.86 / 3.63 (30) | 0.52 / 1.06 (14) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 nA | 23.80 / 109.60 (931) | 24.53 / 106.69 (894) | 22.72 / 92.89 (357) |
| slow_1p08V_m55C | sg13_lv_pmos | drain current above 10 uA | 2.72 / 14.62 (593) | 2.76 / 11.95 (551) | 2.30 / 6.88 (207) |
| slow_1p08V_m55C | sg13_lv_pmos | gate capacitance Cgg | 5.11 / 13.29 (70) | 4.88 / 10.98 (60) | 3.97 / 6.69 (26) |
| slow_1p08V_m55C | sg13_lv_pmos | drain and source capacitance | 3.09 / 8.49 (40) | 2.81 / 6.14 (30) | 1.24 / 1.78 (14) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 nA | 31.68 / 208.30 (1142) | 31.73 / 216.69 (1105) | 25.14 / 134.98 (440) |
| slow_1p35V_125C | sg13_lv_nmos | drain current above 10 uA | 2.74 / 17.68 (865) | 2.76 / 16.59 (826) | 2.51 / 6.00 (311) |
| slow_1p35V_125C | sg13_lv_nmos | gate capacitance Cgg | 5.64 / 13.14 (70) | 5.39 / 13.43 (60) | 4.51 / 10.27 (26) |
| slow_1p35V_125C | sg13_lv_nmos | drain and source capacitance | 2.18 / 5.27 (40) | 2.05 / 3.81 (30) | 0.44 / 0.90 (14) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 nA | 10.14 / 54.73 (1160) | 10.49 / 57.22 (1121) | 9.47 / 47.49 (449) |
| slow_1p35V_125C | sg13_lv_pmos | drain current above 10 uA | 2.51 / 13.96 (858) | 2.56 / 14.54 (814) | 2.14 / 6.56 (310) |
| slow_1p35V_125C | sg13_lv_pmos | gate capacitance Cgg | 5.08 / 12.15 (70) | 5.06 / 12.92 (60) | 3.79 / 6.74 (26) |
| slow_1p35V_125C | sg13_lv_pmos | drain and source capacitance | 3.14 / 8.80 (40) | 2.84 / 6.29 (30) | 1.25 / 1.83 (14) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 nA | 48.01 / 361.46 (1051) | 49.75 / 337.88 (1014) | 34.86 / 200.99 (403) |
| typ_1p00V_25C | sg13_lv_nmos | drain current above 10 uA | 2.95 / 15.76 (660) | 2.91 / 15.90 (618) | 2.71 / 7.32 (228) |
| typ_1p00V_25C | sg13_lv_nmos | gate capacitance Cgg | 4.90 / 12.39 (70) | 4.91 / 11.32 (60) | 3.75 / 6.97 (26) |
| typ_1p00V_25C | sg13_lv_nmos | drain and source capacitance | 2.05 / 4.86 (40) | 1.93 / 3.52 (30) | 0.47 / 0.98 (14) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 nA | 10.67 / 63.26 (1069) | 10.63 / 64.63 (1027) | 9.00 / 41.63 (412) |
| typ_1p00V_25C | sg13_lv_pmos | drain current above 10 uA | 2.49 / 11.28 (657) | 2.51 / 11.21 (613) | 2.21 / 6.57 (227) |
| typ_1p00V_25C | sg13_lv_pmos | gate capacitance Cgg | 4.55 / 10.60 (70) | 4.67 / 12.34 (60) | 3.50 / 5.53 (26) |
| typ_1p00V_25C | sg13_lv_pmos | drain and source capacitance | 2.92 / 7.97 (40) | 2.66 / 5.72 (30) | 1.17 / 1.70 (14) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 nA | 59.63 / 516.05 (1093) | 58.91 / 433.53 (1054) | 43.54 / 271.09 (422) |
| typ_1p20V_25C | sg13_lv_nmos | drain current above 10 uA | 2.94 / 15.62 (805) | 2.93 / 18.17 (765) | 2.71 / 7.70 (291) |
| typ_1p20V_25C | sg13_lv_nmos | gate capacitance Cgg | 5.30 / 11.11 (70) | 5.56 / 13.32 (60) | 4.22 / 8.12 (26) |
| typ_1p20V_25C | sg13_lv_nmos | drain and source capacitance | 2.29 / 5.71 (40) | 2.13 / 4.05 (30) | 0.60 / 1.19 (14) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 nA | 11.93 / 78.59 (1099) | 12.50 / 74.72 (1065) | 10.31 / 54.41 (427) |
| typ_1p20V_25C | sg13_lv_pmos | drain current above 10 uA | 2.64 / 14.41 (802) | 2.64 / 14.15 (761) | 2.23 / 6.28 (293) |
| typ_1p20V_25C | sg13_lv_pmos | gate capacitance Cgg | 5.04 / 12.96 (70) | 4.89 / 10.68 (60) | 3.90 / 6.49 (26) |
| typ_1p20V_25C | sg13_lv_pmos | drain and source capacitance | 3.37 / 9.53 (40) | 3.05 / 6.80 (30) | 1.49 / 2.14 (14) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 nA | 63.57 / 535.62 (1132) | 62.80 / 546.27 (1094) | 43.06 / 320.21 (438) |
| typ_1p50V_25C | sg13_lv_nmos | drain current above 10 uA | 3.33 / 17.95 (941) | 3.41 / 23.42 (900) | 3.05 / 7.73 (350) |
| typ_1p50V_25C | sg13_lv_nmos | gate capacitance Cgg | 6.15 / 13.72 (70) | 5.81 / 13.56 (60) | 4.88 / 10.40 (26) |
| typ_1p50V_25C | sg13_lv_nmos | drain and source capacitance | 2.70 / 7.17 (40) | 2.48 / 5.06 (30) | 0.83 / 1.45 (14) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 nA | 17.23 / 106.57 (1142) | 17.04 / 113.28 (1101) | 13.85 / 85.62 (443) |
| typ_1p50V_25C | sg13_lv_pmos | drain current above 10 uA | 3.01 / 19.85 (937) | 3.04 / 19.18 (901) | 2.62 / 12.65 (356) |
| typ_1p50V_25C | sg13_lv_pmos | gate capacitance Cgg | 5.53 / 11.89 (70) | 5.71 / 15.45 (60) | 4.52 / 8.68 (26) |
| typ_1p50V_25C | sg13_lv_pmos | drain and source capacitance | 4.01 / 11.74 (40) | 3.61 / 8.39 (30) | 1.95 / 2.93 (14) |

## 3 Playback

`python -m dacorner playback` was run by `signoff run --only spec` at all
eleven corners in a scratch copy of commit 200a0bb and its fits, whose configuration
had eight `[[bench]]` entries, one per cell, and a delay and a slew
`[[spec]]` row for each with a bound of 1. The committed configuration has
no such entries yet. For each input, output and sense the bench takes the
first sensitising side state, and it simulates three points off the cell's
grid, (0.031 ns, 0.0043 pF), (0.42 ns, 0.027 pF) and (1.7 ns, 0.17 pF),
with both edges, once with the kit's PSP netlist and once with the fitted
model. The figure is the worst error of the fitted model against PSP as a
share of 5 % or 2 ps, whichever is larger. The model's form was changed
between runs of this bench, so its points are not unseen by the design of
the model, although no parameter is fitted to them.

The worst figure per corner over the eight cells is given in the following
table. 13 of the 16 rows held at every corner, and 170 of the 176 figures
are within the bound.

| Corner | Worst delay | Cell | Worst slew | Cell | Cells within both |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.81 | nor4_2 | 0.77 | nand2_1 | 8 of 8 |
| typ_1p50V_25C | 0.99 | nor4_2 | 0.78 | xnor2_1 | 8 of 8 |
| slow_1p08V_125C | 0.46 | mux4_1 | 0.74 | nand2_1 | 8 of 8 |
| slow_1p35V_125C | 0.61 | a221oi_1 | 0.85 | nand2_1 | 8 of 8 |
| fast_1p32V_m40C | 1.00 | nor4_2 | 0.74 | xnor2_1 | 8 of 8 |
| fast_1p65V_m40C | 1.21 | nor4_2 | 0.87 | a221oi_1 | 6 of 8 |
| typ_1p00V_25C | 0.63 | nor4_2 | 0.74 | o21ai_1 | 8 of 8 |
| slow_0p90V_125C | 0.39 | o21ai_1 | 0.62 | o21ai_1 | 8 of 8 |
| slow_1p08V_150C (extrapolated) | 0.48 | o21ai_1 | 0.74 | nand2_1 | 8 of 8 |
| slow_1p08V_m55C (extrapolated) | 1.29 | nor4_2 | 1.36 | o21ai_1 | 5 of 8 |
| fast_1p32V_m55C (extrapolated) | 1.01 | nor4_2 | 0.80 | o21ai_1 | 7 of 8 |

The six figures past the bound are listed in the following table.

| Row | Corner | Figure | Worst arc |
|---|---|---|---|
| o21ai_1 slew | slow_1p08V_m55C | 1.36 | A2 to Y, A1 low, B1 high, input rise at 1.7 ns and 0.17 pF, 1,503.3 ps against 1,407.8 ps |
| nor4_2 delay | slow_1p08V_m55C | 1.29 | A to Y, B, C, D low, input fall at 0.031 ns and 0.0043 pF, 180.9 ps against 193.4 ps |
| nor4_2 delay | fast_1p65V_m40C | 1.21 | same arc and point, 54.6 ps against 58.1 ps |
| a221oi_1 delay | fast_1p65V_m40C | 1.14 | A1 to Y, A2 high, B1, B2, C1 low, input fall at 0.031 ns and 0.0043 pF, 51.1 ps against 54.2 ps |
| a221oi_1 delay | slow_1p08V_m55C | 1.12 | same arc and point, 160.8 ps against 170.4 ps |
| nor4_2 delay | fast_1p32V_m55C | 1.01 | A to Y, B, C, D low, input fall at 0.031 ns and 0.0043 pF, 77.0 ps against 81.1 ps |

The delays past the bound are rising outputs through a stack of pMOS
devices into a small load, where the fitted model is fast. At
fast_1p65V_m40C the fitted pMOS current above 10 uA at VDS of -0.41 V is
on average 2.9 % high under body bias of 0.41 V and 4.8 % high under
0.82 V, against 1.5 % low without body bias, and the upper devices of a
stack see body bias. Two of the
three corners with misses lie outside the temperature range of the kit's
models. The playback therefore stays out of the sign-off, and the row
`plan:playback` stays in `signoff/pending`, until the misses are closed.
No bound is widened for them. `tests/test_fit.py` holds the nor4_2 miss at
fast_1p65V_m40C as a listed miss (a strict xfail), which stands in
`signoff/pending` as `miss:playback/sg13g2_nor4_2/fast_1p65V_m40C`.
