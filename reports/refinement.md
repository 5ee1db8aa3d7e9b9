# Grid refinement at every corner

## 1 Design

`make lib` starts each cell at each corner on the kit's grid with the
points of `cells/cells.toml` added. Each pass simulates every mode on the
grid and predicts the bilinear interpolation error of every slew and load
interval from the second differences of every mode's four tables. An
interval whose prediction exceeds 2 % or 1 ps, whichever is larger, gets
its midpoint, and its quarter points too where the prediction is more than
four times that. A grid-cell centre whose predicted error, the sum of both
axes, misses while neither of its intervals does marks both intervals. At
most three passes run, and at most twelve points are added per axis over
the kit's grid. The three centres of each mode predicted worst on the final
grid are then simulated and compared with the interpolated tables.

## 2 Run

The table below is the one printed by `make lib` with the eight cells of
commit d952124. It read from the cache every deck of the six cells built
before, as in run 5 of `reports/performance.md`, and every first-pass deck
of a221oi_1 and nor4_2 from run 3. Their second and third passes and the
centres of all eight cells were simulated or read from the cache. It gives,
for each cell and corner, the passes run, the final grid, the worst
predicted rating of an interval on that grid (above 1 misses), the points
that the limit of twelve left out, and the worst of the centre figures
simulated, rated against the same 2 % or 1 ps.

| Cell | Corner | Passes | Slews | Loads | Worst predicted | Points left out | Worst confirmed centre | Centre figures past 2 % or 1 ps |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 | fast_1p32V_m40C | 3 | 17 | 15 | 1.14 | 0 | 1.19 | 3 |
| sg13g2_buf_1 | fast_1p32V_m40C | 2 | 13 | 12 | 0.55 | 0 | 0.52 | 0 |
| sg13g2_inv_8 | fast_1p32V_m40C | 2 | 15 | 19 | 0.67 | 0 | 0.69 | 0 |
| sg13g2_mux4_1 | fast_1p32V_m40C | 2 | 11 | 11 | 0.87 | 0 | 0.73 | 0 |
| sg13g2_nand2_1 | fast_1p32V_m40C | 2 | 16 | 17 | 0.68 | 0 | 0.62 | 0 |
| sg13g2_nor4_2 | fast_1p32V_m40C | 3 | 15 | 15 | 1.66 | 0 | 2.64 | 3 |
| sg13g2_o21ai_1 | fast_1p32V_m40C | 2 | 15 | 17 | 0.64 | 0 | 0.70 | 0 |
| sg13g2_xnor2_1 | fast_1p32V_m40C | 2 | 12 | 14 | 0.81 | 0 | 0.65 | 0 |
| sg13g2_a221oi_1 | fast_1p32V_m55C (extrapolated) | 3 | 16 | 13 | 1.42 | 0 | 2.21 | 54 |
| sg13g2_buf_1 | fast_1p32V_m55C (extrapolated) | 2 | 13 | 12 | 0.55 | 0 | 0.50 | 0 |
| sg13g2_inv_8 | fast_1p32V_m55C (extrapolated) | 2 | 15 | 19 | 0.68 | 0 | 0.69 | 0 |
| sg13g2_mux4_1 | fast_1p32V_m55C (extrapolated) | 2 | 11 | 11 | 0.88 | 0 | 0.73 | 0 |
| sg13g2_nand2_1 | fast_1p32V_m55C (extrapolated) | 2 | 16 | 17 | 0.68 | 0 | 0.63 | 0 |
| sg13g2_nor4_2 | fast_1p32V_m55C (extrapolated) | 3 | 15 | 15 | 1.57 | 0 | 2.16 | 3 |
| sg13g2_o21ai_1 | fast_1p32V_m55C (extrapolated) | 2 | 15 | 17 | 0.64 | 0 | 0.70 | 0 |
| sg13g2_xnor2_1 | fast_1p32V_m55C (extrapolated) | 2 | 12 | 14 | 0.82 | 0 | 0.66 | 0 |
| sg13g2_a221oi_1 | fast_1p65V_m40C | 3 | 17 | 17 | 1.04 | 0 | 1.14 | 10 |
| sg13g2_buf_1 | fast_1p65V_m40C | 2 | 12 | 12 | 0.60 | 0 | 0.47 | 0 |
| sg13g2_inv_8 | fast_1p65V_m40C | 2 | 15 | 19 | 0.60 | 0 | 0.67 | 0 |
| sg13g2_mux4_1 | fast_1p65V_m40C | 2 | 12 | 11 | 0.66 | 0 | 0.67 | 0 |
| sg13g2_nand2_1 | fast_1p65V_m40C | 2 | 16 | 17 | 0.59 | 0 | 0.68 | 0 |
| sg13g2_nor4_2 | fast_1p65V_m40C | 3 | 17 | 18 | 1.18 | 1 | 0.92 | 0 |
| sg13g2_o21ai_1 | fast_1p65V_m40C | 2 | 17 | 18 | 0.72 | 0 | 0.64 | 0 |
| sg13g2_xnor2_1 | fast_1p65V_m40C | 2 | 13 | 16 | 0.70 | 0 | 0.60 | 0 |
| sg13g2_a221oi_1 | slow_0p90V_125C | 3 | 15 | 12 | 1.24 | 0 | 2.22 | 41 |
| sg13g2_buf_1 | slow_0p90V_125C | 2 | 10 | 10 | 0.90 | 0 | 0.78 | 0 |
| sg13g2_inv_8 | slow_0p90V_125C | 1 | 14 | 19 | 0.81 | 0 | 0.74 | 0 |
| sg13g2_mux4_1 | slow_0p90V_125C | 2 | 10 | 9 | 0.67 | 0 | 1.16 | 8 |
| sg13g2_nand2_1 | slow_0p90V_125C | 2 | 16 | 17 | 0.58 | 0 | 0.62 | 0 |
| sg13g2_nor4_2 | slow_0p90V_125C | 3 | 15 | 12 | 1.13 | 0 | 2.22 | 15 |
| sg13g2_o21ai_1 | slow_0p90V_125C | 2 | 14 | 15 | 0.61 | 0 | 0.70 | 0 |
| sg13g2_xnor2_1 | slow_0p90V_125C | 2 | 12 | 14 | 0.55 | 0 | 0.56 | 0 |
| sg13g2_a221oi_1 | slow_1p08V_125C | 3 | 14 | 11 | 1.15 | 0 | 1.63 | 60 |
| sg13g2_buf_1 | slow_1p08V_125C | 2 | 11 | 10 | 0.61 | 0 | 0.53 | 0 |
| sg13g2_inv_8 | slow_1p08V_125C | 1 | 14 | 19 | 0.74 | 0 | 0.77 | 0 |
| sg13g2_mux4_1 | slow_1p08V_125C | 2 | 12 | 10 | 0.56 | 0 | 0.37 | 0 |
| sg13g2_nand2_1 | slow_1p08V_125C | 2 | 15 | 16 | 0.65 | 0 | 0.70 | 0 |
| sg13g2_nor4_2 | slow_1p08V_125C | 3 | 14 | 12 | 1.37 | 0 | 2.27 | 25 |
| sg13g2_o21ai_1 | slow_1p08V_125C | 2 | 15 | 16 | 0.64 | 0 | 0.66 | 0 |
| sg13g2_xnor2_1 | slow_1p08V_125C | 2 | 13 | 14 | 0.55 | 0 | 0.58 | 0 |
| sg13g2_a221oi_1 | slow_1p08V_150C (extrapolated) | 3 | 15 | 12 | 1.18 | 0 | 1.62 | 48 |
| sg13g2_buf_1 | slow_1p08V_150C (extrapolated) | 2 | 11 | 10 | 0.60 | 0 | 0.51 | 0 |
| sg13g2_inv_8 | slow_1p08V_150C (extrapolated) | 1 | 14 | 19 | 0.74 | 0 | 0.76 | 0 |
| sg13g2_mux4_1 | slow_1p08V_150C (extrapolated) | 2 | 12 | 10 | 0.57 | 0 | 0.69 | 0 |
| sg13g2_nand2_1 | slow_1p08V_150C (extrapolated) | 2 | 15 | 16 | 0.66 | 0 | 0.72 | 0 |
| sg13g2_nor4_2 | slow_1p08V_150C (extrapolated) | 3 | 15 | 14 | 1.10 | 0 | 1.13 | 3 |
| sg13g2_o21ai_1 | slow_1p08V_150C (extrapolated) | 2 | 15 | 16 | 0.64 | 0 | 0.67 | 0 |
| sg13g2_xnor2_1 | slow_1p08V_150C (extrapolated) | 2 | 13 | 14 | 0.55 | 0 | 0.61 | 0 |
| sg13g2_a221oi_1 | slow_1p08V_m55C (extrapolated) | 3 | 15 | 12 | 1.23 | 0 | 2.42 | 39 |
| sg13g2_buf_1 | slow_1p08V_m55C (extrapolated) | 2 | 10 | 10 | 0.80 | 0 | 0.71 | 0 |
| sg13g2_inv_8 | slow_1p08V_m55C (extrapolated) | 2 | 15 | 19 | 0.71 | 0 | 0.69 | 0 |
| sg13g2_mux4_1 | slow_1p08V_m55C (extrapolated) | 2 | 10 | 9 | 0.65 | 0 | 0.99 | 0 |
| sg13g2_nand2_1 | slow_1p08V_m55C (extrapolated) | 1 | 14 | 15 | 0.71 | 0 | 0.70 | 0 |
| sg13g2_nor4_2 | slow_1p08V_m55C (extrapolated) | 3 | 14 | 11 | 1.07 | 0 | 1.98 | 17 |
| sg13g2_o21ai_1 | slow_1p08V_m55C (extrapolated) | 2 | 14 | 15 | 0.77 | 0 | 0.73 | 0 |
| sg13g2_xnor2_1 | slow_1p08V_m55C (extrapolated) | 2 | 13 | 14 | 0.48 | 0 | 0.59 | 0 |
| sg13g2_a221oi_1 | slow_1p35V_125C | 3 | 15 | 14 | 1.08 | 0 | 1.35 | 4 |
| sg13g2_buf_1 | slow_1p35V_125C | 2 | 11 | 11 | 0.89 | 0 | 0.70 | 0 |
| sg13g2_inv_8 | slow_1p35V_125C | 1 | 14 | 19 | 0.65 | 0 | 0.73 | 0 |
| sg13g2_mux4_1 | slow_1p35V_125C | 2 | 11 | 11 | 0.86 | 0 | 0.74 | 0 |
| sg13g2_nand2_1 | slow_1p35V_125C | 2 | 15 | 16 | 0.66 | 0 | 0.67 | 0 |
| sg13g2_nor4_2 | slow_1p35V_125C | 3 | 15 | 14 | 2.12 | 0 | 3.22 | 8 |
| sg13g2_o21ai_1 | slow_1p35V_125C | 2 | 14 | 16 | 0.78 | 0 | 0.70 | 0 |
| sg13g2_xnor2_1 | slow_1p35V_125C | 2 | 13 | 16 | 0.76 | 0 | 0.65 | 0 |
| sg13g2_a221oi_1 | typ_1p00V_25C | 3 | 15 | 12 | 1.13 | 0 | 1.72 | 58 |
| sg13g2_buf_1 | typ_1p00V_25C | 2 | 11 | 10 | 0.65 | 0 | 0.58 | 0 |
| sg13g2_inv_8 | typ_1p00V_25C | 1 | 14 | 19 | 0.71 | 0 | 0.84 | 0 |
| sg13g2_mux4_1 | typ_1p00V_25C | 2 | 11 | 9 | 0.70 | 0 | 1.47 | 39 |
| sg13g2_nand2_1 | typ_1p00V_25C | 2 | 15 | 16 | 0.63 | 0 | 0.72 | 0 |
| sg13g2_nor4_2 | typ_1p00V_25C | 3 | 14 | 12 | 1.21 | 0 | 2.10 | 23 |
| sg13g2_o21ai_1 | typ_1p00V_25C | 2 | 15 | 16 | 0.62 | 0 | 0.68 | 0 |
| sg13g2_xnor2_1 | typ_1p00V_25C | 2 | 13 | 14 | 0.55 | 0 | 0.58 | 0 |
| sg13g2_a221oi_1 | typ_1p20V_25C | 3 | 15 | 12 | 1.13 | 0 | 1.82 | 53 |
| sg13g2_buf_1 | typ_1p20V_25C | 2 | 12 | 11 | 0.73 | 0 | 0.55 | 0 |
| sg13g2_inv_8 | typ_1p20V_25C | 1 | 14 | 19 | 0.67 | 0 | 0.73 | 0 |
| sg13g2_mux4_1 | typ_1p20V_25C | 2 | 11 | 10 | 0.53 | 0 | 0.72 | 0 |
| sg13g2_nand2_1 | typ_1p20V_25C | 2 | 16 | 17 | 0.67 | 0 | 0.61 | 0 |
| sg13g2_nor4_2 | typ_1p20V_25C | 3 | 15 | 14 | 1.07 | 0 | 1.34 | 2 |
| sg13g2_o21ai_1 | typ_1p20V_25C | 2 | 16 | 17 | 0.64 | 0 | 0.59 | 0 |
| sg13g2_xnor2_1 | typ_1p20V_25C | 2 | 13 | 15 | 0.76 | 0 | 0.64 | 0 |
| sg13g2_a221oi_1 | typ_1p50V_25C | 3 | 16 | 14 | 1.15 | 0 | 1.63 | 17 |
| sg13g2_buf_1 | typ_1p50V_25C | 2 | 13 | 12 | 0.53 | 0 | 0.60 | 0 |
| sg13g2_inv_8 | typ_1p50V_25C | 2 | 15 | 19 | 0.63 | 0 | 0.69 | 0 |
| sg13g2_mux4_1 | typ_1p50V_25C | 2 | 11 | 11 | 0.81 | 0 | 0.72 | 0 |
| sg13g2_nand2_1 | typ_1p50V_25C | 2 | 15 | 16 | 0.61 | 0 | 0.70 | 0 |
| sg13g2_nor4_2 | typ_1p50V_25C | 3 | 16 | 15 | 1.54 | 0 | 2.21 | 6 |
| sg13g2_o21ai_1 | typ_1p50V_25C | 2 | 16 | 18 | 0.62 | 0 | 0.68 | 0 |
| sg13g2_xnor2_1 | typ_1p50V_25C | 2 | 12 | 14 | 0.94 | 0 | 0.65 | 0 |

## 3 Tables that still miss

The six cells built first ended with no interval predicted to miss, 59
cell and corner pairs after two passes and 7 after one. Their centres
confirm this except for mux4_1 at typ_1p00V_25C, where 39 centre figures
lie past 2 % or 1 ps with the worst at 1.47 times that, and at
slow_0p90V_125C, where 8 lie past with the worst at 1.16.

a221oi_1 and nor4_2 ran all three passes at every corner and still miss.
Their worst predicted rating lies between 1.04 and 2.12, and the limit of
twelve points left one point out, for nor4_2 at fast_1p65V_m40C. Their
centres lie past 2 % or 1 ps at every corner except for nor4_2 at
fast_1p65V_m40C, up to 3.22 times that for nor4_2 at slow_1p35V_125C. In all, 539 centre figures of the 88 pairs lie
past.

These tables are written as they are and not truncated. The `arcs` check
of `signoff`, whose bound is 5 % or 2 ps, passes every one of its 9,902
items at the eleven corners. The prediction underrates these centres, as
it does the listed miss of `tests/test_refine.py`. They are misses of the
refinement, named here under the row `miss:*` of `signoff/pending`.
