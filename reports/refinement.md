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

The table below is the one printed by `make lib` at commit 6aa3546, which
read every deck from the cache of run 5 of `reports/performance.md` and
wrote libraries equal to those of that run. It gives, for each cell and
corner, the passes run, the final grid, the worst predicted rating of an
interval on that grid (above 1 misses), the points that the limit of twelve
left out, and the worst of the centre figures simulated, rated against the
same 2 % or 1 ps.

| Cell | Corner | Passes | Slews | Loads | Worst predicted | Points left out | Worst confirmed centre | Centre figures past 2 % or 1 ps |
|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_1 | fast_1p32V_m40C | 2 | 13 | 12 | 0.55 | 0 | 0.52 | 0 |
| sg13g2_inv_8 | fast_1p32V_m40C | 2 | 15 | 19 | 0.67 | 0 | 0.69 | 0 |
| sg13g2_mux4_1 | fast_1p32V_m40C | 2 | 11 | 11 | 0.87 | 0 | 0.73 | 0 |
| sg13g2_nand2_1 | fast_1p32V_m40C | 2 | 16 | 17 | 0.68 | 0 | 0.62 | 0 |
| sg13g2_o21ai_1 | fast_1p32V_m40C | 2 | 15 | 17 | 0.64 | 0 | 0.70 | 0 |
| sg13g2_xnor2_1 | fast_1p32V_m40C | 2 | 12 | 14 | 0.81 | 0 | 0.65 | 0 |
| sg13g2_buf_1 | fast_1p32V_m55C (extrapolated) | 2 | 13 | 12 | 0.55 | 0 | 0.50 | 0 |
| sg13g2_inv_8 | fast_1p32V_m55C (extrapolated) | 2 | 15 | 19 | 0.68 | 0 | 0.69 | 0 |
| sg13g2_mux4_1 | fast_1p32V_m55C (extrapolated) | 2 | 11 | 11 | 0.88 | 0 | 0.73 | 0 |
| sg13g2_nand2_1 | fast_1p32V_m55C (extrapolated) | 2 | 16 | 17 | 0.68 | 0 | 0.63 | 0 |
| sg13g2_o21ai_1 | fast_1p32V_m55C (extrapolated) | 2 | 15 | 17 | 0.64 | 0 | 0.70 | 0 |
| sg13g2_xnor2_1 | fast_1p32V_m55C (extrapolated) | 2 | 12 | 14 | 0.82 | 0 | 0.66 | 0 |
| sg13g2_buf_1 | fast_1p65V_m40C | 2 | 12 | 12 | 0.60 | 0 | 0.47 | 0 |
| sg13g2_inv_8 | fast_1p65V_m40C | 2 | 15 | 19 | 0.60 | 0 | 0.67 | 0 |
| sg13g2_mux4_1 | fast_1p65V_m40C | 2 | 12 | 11 | 0.66 | 0 | 0.67 | 0 |
| sg13g2_nand2_1 | fast_1p65V_m40C | 2 | 16 | 17 | 0.59 | 0 | 0.68 | 0 |
| sg13g2_o21ai_1 | fast_1p65V_m40C | 2 | 17 | 18 | 0.72 | 0 | 0.64 | 0 |
| sg13g2_xnor2_1 | fast_1p65V_m40C | 2 | 13 | 16 | 0.70 | 0 | 0.60 | 0 |
| sg13g2_buf_1 | slow_0p90V_125C | 2 | 10 | 10 | 0.90 | 0 | 0.78 | 0 |
| sg13g2_inv_8 | slow_0p90V_125C | 1 | 14 | 19 | 0.81 | 0 | 0.74 | 0 |
| sg13g2_mux4_1 | slow_0p90V_125C | 2 | 10 | 9 | 0.67 | 0 | 1.16 | 8 |
| sg13g2_nand2_1 | slow_0p90V_125C | 2 | 16 | 17 | 0.58 | 0 | 0.62 | 0 |
| sg13g2_o21ai_1 | slow_0p90V_125C | 2 | 14 | 15 | 0.61 | 0 | 0.70 | 0 |
| sg13g2_xnor2_1 | slow_0p90V_125C | 2 | 12 | 14 | 0.55 | 0 | 0.56 | 0 |
| sg13g2_buf_1 | slow_1p08V_125C | 2 | 11 | 10 | 0.61 | 0 | 0.53 | 0 |
| sg13g2_inv_8 | slow_1p08V_125C | 1 | 14 | 19 | 0.74 | 0 | 0.77 | 0 |
| sg13g2_mux4_1 | slow_1p08V_125C | 2 | 12 | 10 | 0.56 | 0 | 0.37 | 0 |
| sg13g2_nand2_1 | slow_1p08V_125C | 2 | 15 | 16 | 0.65 | 0 | 0.70 | 0 |
| sg13g2_o21ai_1 | slow_1p08V_125C | 2 | 15 | 16 | 0.64 | 0 | 0.66 | 0 |
| sg13g2_xnor2_1 | slow_1p08V_125C | 2 | 13 | 14 | 0.55 | 0 | 0.58 | 0 |
| sg13g2_buf_1 | slow_1p08V_150C (extrapolated) | 2 | 11 | 10 | 0.60 | 0 | 0.51 | 0 |
| sg13g2_inv_8 | slow_1p08V_150C (extrapolated) | 1 | 14 | 19 | 0.74 | 0 | 0.76 | 0 |
| sg13g2_mux4_1 | slow_1p08V_150C (extrapolated) | 2 | 12 | 10 | 0.57 | 0 | 0.69 | 0 |
| sg13g2_nand2_1 | slow_1p08V_150C (extrapolated) | 2 | 15 | 16 | 0.66 | 0 | 0.72 | 0 |
| sg13g2_o21ai_1 | slow_1p08V_150C (extrapolated) | 2 | 15 | 16 | 0.64 | 0 | 0.67 | 0 |
| sg13g2_xnor2_1 | slow_1p08V_150C (extrapolated) | 2 | 13 | 14 | 0.55 | 0 | 0.61 | 0 |
| sg13g2_buf_1 | slow_1p08V_m55C (extrapolated) | 2 | 10 | 10 | 0.80 | 0 | 0.71 | 0 |
| sg13g2_inv_8 | slow_1p08V_m55C (extrapolated) | 2 | 15 | 19 | 0.71 | 0 | 0.69 | 0 |
| sg13g2_mux4_1 | slow_1p08V_m55C (extrapolated) | 2 | 10 | 9 | 0.65 | 0 | 0.99 | 0 |
| sg13g2_nand2_1 | slow_1p08V_m55C (extrapolated) | 1 | 14 | 15 | 0.71 | 0 | 0.70 | 0 |
| sg13g2_o21ai_1 | slow_1p08V_m55C (extrapolated) | 2 | 14 | 15 | 0.77 | 0 | 0.73 | 0 |
| sg13g2_xnor2_1 | slow_1p08V_m55C (extrapolated) | 2 | 13 | 14 | 0.48 | 0 | 0.59 | 0 |
| sg13g2_buf_1 | slow_1p35V_125C | 2 | 11 | 11 | 0.89 | 0 | 0.70 | 0 |
| sg13g2_inv_8 | slow_1p35V_125C | 1 | 14 | 19 | 0.65 | 0 | 0.73 | 0 |
| sg13g2_mux4_1 | slow_1p35V_125C | 2 | 11 | 11 | 0.86 | 0 | 0.74 | 0 |
| sg13g2_nand2_1 | slow_1p35V_125C | 2 | 15 | 16 | 0.66 | 0 | 0.67 | 0 |
| sg13g2_o21ai_1 | slow_1p35V_125C | 2 | 14 | 16 | 0.78 | 0 | 0.70 | 0 |
| sg13g2_xnor2_1 | slow_1p35V_125C | 2 | 13 | 16 | 0.76 | 0 | 0.65 | 0 |
| sg13g2_buf_1 | typ_1p00V_25C | 2 | 11 | 10 | 0.65 | 0 | 0.58 | 0 |
| sg13g2_inv_8 | typ_1p00V_25C | 1 | 14 | 19 | 0.71 | 0 | 0.84 | 0 |
| sg13g2_mux4_1 | typ_1p00V_25C | 2 | 11 | 9 | 0.70 | 0 | 1.47 | 39 |
| sg13g2_nand2_1 | typ_1p00V_25C | 2 | 15 | 16 | 0.63 | 0 | 0.72 | 0 |
| sg13g2_o21ai_1 | typ_1p00V_25C | 2 | 15 | 16 | 0.62 | 0 | 0.68 | 0 |
| sg13g2_xnor2_1 | typ_1p00V_25C | 2 | 13 | 14 | 0.55 | 0 | 0.58 | 0 |
| sg13g2_buf_1 | typ_1p20V_25C | 2 | 12 | 11 | 0.73 | 0 | 0.55 | 0 |
| sg13g2_inv_8 | typ_1p20V_25C | 1 | 14 | 19 | 0.67 | 0 | 0.73 | 0 |
| sg13g2_mux4_1 | typ_1p20V_25C | 2 | 11 | 10 | 0.53 | 0 | 0.72 | 0 |
| sg13g2_nand2_1 | typ_1p20V_25C | 2 | 16 | 17 | 0.67 | 0 | 0.61 | 0 |
| sg13g2_o21ai_1 | typ_1p20V_25C | 2 | 16 | 17 | 0.64 | 0 | 0.59 | 0 |
| sg13g2_xnor2_1 | typ_1p20V_25C | 2 | 13 | 15 | 0.76 | 0 | 0.64 | 0 |
| sg13g2_buf_1 | typ_1p50V_25C | 2 | 13 | 12 | 0.53 | 0 | 0.60 | 0 |
| sg13g2_inv_8 | typ_1p50V_25C | 2 | 15 | 19 | 0.63 | 0 | 0.69 | 0 |
| sg13g2_mux4_1 | typ_1p50V_25C | 2 | 11 | 11 | 0.81 | 0 | 0.72 | 0 |
| sg13g2_nand2_1 | typ_1p50V_25C | 2 | 15 | 16 | 0.61 | 0 | 0.70 | 0 |
| sg13g2_o21ai_1 | typ_1p50V_25C | 2 | 16 | 18 | 0.62 | 0 | 0.68 | 0 |
| sg13g2_xnor2_1 | typ_1p50V_25C | 2 | 12 | 14 | 0.94 | 0 | 0.65 | 0 |

## 3 Tables that still miss

Every cell and corner ended with no interval predicted to miss, 59 after
two passes and 7 after one, and the limit of twelve points left none out.
The centres confirm this everywhere except for mux4_1 at two low-supply
corners. At typ_1p00V_25C, 39 of its centre figures lie past 2 % or 1 ps,
the worst at 1.47 times that. At slow_0p90V_125C, 8 lie past, the worst at
1.16. Their tables are written as they are and not truncated. The `arcs`
check of `signoff`, whose bound is 5 % or 2 ps, passes every item of both
libraries. The prediction underrates these centres, as it does the listed
miss of `tests/test_refine.py`. Both are misses of the refinement, named
here under the row `miss:*` of `signoff/pending`.
