# Grid refinement at every corner

## 1 Design

`make lib` starts each cell at each corner on the kit's grid with the
points of `cells/cells.toml` added. Each prediction pass merges the modes
into the groups that the library will hold (`reports/merge.md`) and
predicts the bilinear interpolation error of every slew and load interval
from the second differences of the merged tables and of every mode's own
four tables. The modes are rated as well as the merged tables because
between grid points the slowest mode of a merged group, against which
`signoff` holds it, may be any of its sources. An interval whose
prediction exceeds 2 % or 1 ps, whichever is larger, gets its midpoint,
and its quarter points too where the prediction is more than four times
that. A grid-cell centre whose predicted error, the sum of both axes,
misses while neither of its intervals does marks both intervals. At most
three prediction passes run, and at most twelve points are added per axis
over the kit's grid.

On the grid that the prediction leaves, the three centres of each written
group predicted worst on its tables, and every centre whose rating ties
the third to six significant digits, are simulated for every mode that
the group stands for. The written groups are the merged conditional groups
and the topological groups of the select inputs of mux4. Two figures are
kept at each centre and table. The first rates the interpolated table
against the largest value simulated over those modes by 2 % or 1 ps, the
refinement's own target. The second rates it against each of those modes
by the arc bound of the specification, 5 % or 2 ps, so that it holds the
error of interpolation and merge together. A topological group holds at
each point the slowest mode of its sense with that mode's slew, so both
of its figures rate it against that mode alone. The CI sample runs the
same routine on the same list of groups (`reports/typ_1p20V_25C.md`,
section 6).

A centre past the arc bound splits both of its intervals. The cell is
simulated at the new points alone, and its groups are confirmed again at
their three centres predicted worst on the new grid, with their ties, and
at the centres of the new grid cells that lie inside the failed one. At most six split
passes run, and at most sixteen points are added per axis over the kit's
grid. A cell whose groups still lie past the arc bound after that is left
out of its corner's library, and the build prints its row for
`signoff/pending`. Every added index, of a prediction pass or of a split,
is rounded to the six significant digits that the Liberty writer keeps
before it is simulated.

Each pass after the first simulates only the points that it adds, new
slews over every load and new loads over the earlier slews, and keeps the
results of the passes before it. The decks of a pass depend only on the
grids before and after it, so a build that stops resumes from the cache
in any pass.

## 2 Run

The table below is the one printed by the full build of commit 3a42208
(`make lib`), the first to confirm the topological groups. It read every
ngspice deck of its passes and splits from the cache of the build of commit
64f2468 (`reports/performance.md`, section 6), and simulated only the
centre decks of mux4 whose modes gained centres from a topological group,
at six corners. The libraries that it wrote equal those of 64f2468 to
the byte. For each cell and corner the table gives the prediction
passes run, the split passes, the final grid, the worst predicted rating
of an interval on the grid that the prediction left (above 1 misses), the
points that the limits left out, the worst centre figure against 2 % or
1 ps with the count past it, and the worst figure of interpolation and
merge against 5 % or 2 ps with the count past it. The centre figures are
those of the last confirmation of each cell.

That build confirmed three centres of each group without their ties, and
no full build has run since the ties were added. Rated with the tie rule
(`worst_centres` of `dacorner/cells/refine.py`) on the written tables of
the committed libraries at commit c9da7b0, 8 of the 579 written groups
have a fourth centre that ties the third: three a221oi_1 groups at
fast_1p65V_m40C and three at typ_1p50V_25C, one o21ai_1 group at
slow_1p08V_m55C and one xnor2_1 group at typ_1p20V_25C. The CI sample
confirms the last of these (`reports/typ_1p20V_25C.md`, section 6). The
other seven have not been simulated.

| Cell | Corner | Passes | Splits | Slews | Loads | Worst predicted | Points left out | Worst confirmed centre | Centre figures past 2 % or 1 ps | Worst with merge | Centre figures past the arc bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 | fast_1p32V_m40C | 3 | 0 | 17 | 15 | 1.14 | 0 | 1.19 | 3 | 0.48 | 0 |
| sg13g2_buf_1 | fast_1p32V_m40C | 2 | 0 | 13 | 12 | 0.55 | 0 | 0.52 | 0 | 0.25 | 0 |
| sg13g2_inv_8 | fast_1p32V_m40C | 2 | 0 | 15 | 19 | 0.67 | 0 | 0.69 | 0 | 0.27 | 0 |
| sg13g2_mux4_1 | fast_1p32V_m40C | 2 | 0 | 11 | 11 | 0.87 | 0 | 0.73 | 0 | 0.29 | 0 |
| sg13g2_nand2_1 | fast_1p32V_m40C | 2 | 0 | 16 | 17 | 0.68 | 0 | 0.62 | 0 | 0.28 | 0 |
| sg13g2_nor4_2 | fast_1p32V_m40C | 3 | 1 | 16 | 16 | 1.66 | 0 | 0.79 | 0 | 0.39 | 0 |
| sg13g2_o21ai_1 | fast_1p32V_m40C | 2 | 0 | 15 | 17 | 0.64 | 0 | 0.70 | 0 | 0.28 | 0 |
| sg13g2_xnor2_1 | fast_1p32V_m40C | 2 | 0 | 12 | 14 | 0.81 | 0 | 0.65 | 0 | 0.26 | 0 |
| sg13g2_a221oi_1 | fast_1p32V_m55C (extrapolated) | 3 | 0 | 16 | 13 | 1.42 | 0 | 2.21 | 50 | 0.88 | 0 |
| sg13g2_buf_1 | fast_1p32V_m55C (extrapolated) | 2 | 0 | 13 | 12 | 0.55 | 0 | 0.50 | 0 | 0.24 | 0 |
| sg13g2_inv_8 | fast_1p32V_m55C (extrapolated) | 2 | 0 | 15 | 19 | 0.68 | 0 | 0.69 | 0 | 0.27 | 0 |
| sg13g2_mux4_1 | fast_1p32V_m55C (extrapolated) | 2 | 0 | 11 | 11 | 0.88 | 0 | 0.73 | 0 | 0.29 | 0 |
| sg13g2_nand2_1 | fast_1p32V_m55C (extrapolated) | 2 | 0 | 16 | 17 | 0.68 | 0 | 0.63 | 0 | 0.28 | 0 |
| sg13g2_nor4_2 | fast_1p32V_m55C (extrapolated) | 3 | 0 | 15 | 15 | 1.57 | 0 | 2.16 | 3 | 0.86 | 0 |
| sg13g2_o21ai_1 | fast_1p32V_m55C (extrapolated) | 2 | 0 | 15 | 17 | 0.64 | 0 | 0.70 | 0 | 0.28 | 0 |
| sg13g2_xnor2_1 | fast_1p32V_m55C (extrapolated) | 2 | 0 | 12 | 14 | 0.82 | 0 | 0.66 | 0 | 0.26 | 0 |
| sg13g2_a221oi_1 | fast_1p65V_m40C | 3 | 0 | 17 | 17 | 1.04 | 0 | 1.14 | 10 | 0.57 | 0 |
| sg13g2_buf_1 | fast_1p65V_m40C | 2 | 0 | 12 | 12 | 0.60 | 0 | 0.47 | 0 | 0.20 | 0 |
| sg13g2_inv_8 | fast_1p65V_m40C | 2 | 0 | 15 | 19 | 0.60 | 0 | 0.67 | 0 | 0.27 | 0 |
| sg13g2_mux4_1 | fast_1p65V_m40C | 2 | 0 | 12 | 11 | 0.66 | 0 | 0.67 | 0 | 0.27 | 0 |
| sg13g2_nand2_1 | fast_1p65V_m40C | 2 | 0 | 16 | 17 | 0.59 | 0 | 0.68 | 0 | 0.27 | 0 |
| sg13g2_nor4_2 | fast_1p65V_m40C | 3 | 0 | 17 | 18 | 1.18 | 1 | 0.92 | 0 | 0.46 | 0 |
| sg13g2_o21ai_1 | fast_1p65V_m40C | 2 | 0 | 17 | 18 | 0.72 | 0 | 0.64 | 0 | 0.26 | 0 |
| sg13g2_xnor2_1 | fast_1p65V_m40C | 2 | 0 | 13 | 16 | 0.70 | 0 | 0.60 | 0 | 0.24 | 0 |
| sg13g2_a221oi_1 | slow_0p90V_125C | 3 | 0 | 15 | 12 | 1.24 | 0 | 2.22 | 37 | 0.89 | 0 |
| sg13g2_buf_1 | slow_0p90V_125C | 2 | 0 | 10 | 10 | 0.90 | 0 | 0.78 | 0 | 0.31 | 0 |
| sg13g2_inv_8 | slow_0p90V_125C | 1 | 0 | 14 | 19 | 0.81 | 0 | 0.74 | 0 | 0.35 | 0 |
| sg13g2_mux4_1 | slow_0p90V_125C | 2 | 0 | 10 | 9 | 0.67 | 0 | 1.16 | 2 | 0.46 | 0 |
| sg13g2_nand2_1 | slow_0p90V_125C | 2 | 0 | 16 | 17 | 0.58 | 0 | 0.62 | 0 | 0.25 | 0 |
| sg13g2_nor4_2 | slow_0p90V_125C | 3 | 0 | 15 | 12 | 1.13 | 0 | 2.22 | 15 | 0.89 | 0 |
| sg13g2_o21ai_1 | slow_0p90V_125C | 2 | 0 | 14 | 15 | 0.61 | 0 | 0.70 | 0 | 0.28 | 0 |
| sg13g2_xnor2_1 | slow_0p90V_125C | 2 | 0 | 12 | 14 | 0.55 | 0 | 0.56 | 0 | 0.22 | 0 |
| sg13g2_a221oi_1 | slow_1p08V_125C | 3 | 0 | 14 | 11 | 1.15 | 0 | 1.63 | 57 | 0.73 | 0 |
| sg13g2_buf_1 | slow_1p08V_125C | 2 | 0 | 11 | 10 | 0.61 | 0 | 0.53 | 0 | 0.21 | 0 |
| sg13g2_inv_8 | slow_1p08V_125C | 1 | 0 | 14 | 19 | 0.74 | 0 | 0.77 | 0 | 0.31 | 0 |
| sg13g2_mux4_1 | slow_1p08V_125C | 2 | 0 | 12 | 10 | 0.56 | 0 | 0.37 | 0 | 0.26 | 0 |
| sg13g2_nand2_1 | slow_1p08V_125C | 2 | 0 | 15 | 16 | 0.65 | 0 | 0.70 | 0 | 0.28 | 0 |
| sg13g2_nor4_2 | slow_1p08V_125C | 3 | 0 | 14 | 12 | 1.37 | 0 | 2.27 | 25 | 0.91 | 0 |
| sg13g2_o21ai_1 | slow_1p08V_125C | 2 | 0 | 15 | 16 | 0.64 | 0 | 0.66 | 0 | 0.26 | 0 |
| sg13g2_xnor2_1 | slow_1p08V_125C | 2 | 0 | 13 | 14 | 0.55 | 0 | 0.58 | 0 | 0.23 | 0 |
| sg13g2_a221oi_1 | slow_1p08V_150C (extrapolated) | 3 | 0 | 15 | 12 | 1.18 | 0 | 1.62 | 45 | 0.73 | 0 |
| sg13g2_buf_1 | slow_1p08V_150C (extrapolated) | 2 | 0 | 11 | 10 | 0.60 | 0 | 0.51 | 0 | 0.20 | 0 |
| sg13g2_inv_8 | slow_1p08V_150C (extrapolated) | 1 | 0 | 14 | 19 | 0.74 | 0 | 0.76 | 0 | 0.31 | 0 |
| sg13g2_mux4_1 | slow_1p08V_150C (extrapolated) | 2 | 0 | 12 | 10 | 0.57 | 0 | 0.69 | 0 | 0.27 | 0 |
| sg13g2_nand2_1 | slow_1p08V_150C (extrapolated) | 2 | 0 | 15 | 16 | 0.66 | 0 | 0.72 | 0 | 0.29 | 0 |
| sg13g2_nor4_2 | slow_1p08V_150C (extrapolated) | 3 | 0 | 15 | 14 | 1.10 | 0 | 1.13 | 3 | 0.45 | 0 |
| sg13g2_o21ai_1 | slow_1p08V_150C (extrapolated) | 2 | 0 | 15 | 16 | 0.64 | 0 | 0.67 | 0 | 0.27 | 0 |
| sg13g2_xnor2_1 | slow_1p08V_150C (extrapolated) | 2 | 0 | 13 | 14 | 0.55 | 0 | 0.61 | 0 | 0.24 | 0 |
| sg13g2_a221oi_1 | slow_1p08V_m55C (extrapolated) | 3 | 0 | 15 | 12 | 1.23 | 0 | 2.42 | 36 | 0.97 | 0 |
| sg13g2_buf_1 | slow_1p08V_m55C (extrapolated) | 2 | 0 | 10 | 10 | 0.80 | 0 | 0.71 | 0 | 0.29 | 0 |
| sg13g2_inv_8 | slow_1p08V_m55C (extrapolated) | 2 | 0 | 15 | 19 | 0.71 | 0 | 0.69 | 0 | 0.30 | 0 |
| sg13g2_mux4_1 | slow_1p08V_m55C (extrapolated) | 2 | 0 | 10 | 9 | 0.65 | 0 | 0.99 | 0 | 0.40 | 0 |
| sg13g2_nand2_1 | slow_1p08V_m55C (extrapolated) | 1 | 0 | 14 | 15 | 0.71 | 0 | 0.70 | 0 | 0.31 | 0 |
| sg13g2_nor4_2 | slow_1p08V_m55C (extrapolated) | 3 | 0 | 14 | 11 | 1.07 | 0 | 1.98 | 17 | 0.79 | 0 |
| sg13g2_o21ai_1 | slow_1p08V_m55C (extrapolated) | 2 | 0 | 14 | 15 | 0.77 | 0 | 0.73 | 0 | 0.33 | 0 |
| sg13g2_xnor2_1 | slow_1p08V_m55C (extrapolated) | 2 | 0 | 13 | 14 | 0.48 | 0 | 0.59 | 0 | 0.24 | 0 |
| sg13g2_a221oi_1 | slow_1p35V_125C | 3 | 0 | 15 | 14 | 1.08 | 0 | 1.35 | 4 | 0.54 | 0 |
| sg13g2_buf_1 | slow_1p35V_125C | 2 | 0 | 11 | 11 | 0.89 | 0 | 0.70 | 0 | 0.28 | 0 |
| sg13g2_inv_8 | slow_1p35V_125C | 1 | 0 | 14 | 19 | 0.65 | 0 | 0.73 | 0 | 0.29 | 0 |
| sg13g2_mux4_1 | slow_1p35V_125C | 2 | 0 | 11 | 11 | 0.86 | 0 | 0.74 | 0 | 0.29 | 0 |
| sg13g2_nand2_1 | slow_1p35V_125C | 2 | 0 | 15 | 16 | 0.66 | 0 | 0.67 | 0 | 0.27 | 0 |
| sg13g2_nor4_2 | slow_1p35V_125C | 3 | 1 | 16 | 15 | 2.12 | 0 | 1.23 | 5 | 0.61 | 0 |
| sg13g2_o21ai_1 | slow_1p35V_125C | 2 | 0 | 14 | 16 | 0.78 | 0 | 0.70 | 0 | 0.28 | 0 |
| sg13g2_xnor2_1 | slow_1p35V_125C | 2 | 0 | 13 | 16 | 0.76 | 0 | 0.65 | 0 | 0.26 | 0 |
| sg13g2_a221oi_1 | typ_1p00V_25C | 3 | 0 | 15 | 12 | 1.13 | 0 | 1.72 | 54 | 0.74 | 0 |
| sg13g2_buf_1 | typ_1p00V_25C | 2 | 0 | 11 | 10 | 0.65 | 0 | 0.58 | 0 | 0.23 | 0 |
| sg13g2_inv_8 | typ_1p00V_25C | 1 | 0 | 14 | 19 | 0.71 | 0 | 0.84 | 0 | 0.33 | 0 |
| sg13g2_mux4_1 | typ_1p00V_25C | 2 | 0 | 11 | 9 | 0.70 | 0 | 1.47 | 9 | 0.59 | 0 |
| sg13g2_nand2_1 | typ_1p00V_25C | 2 | 0 | 15 | 16 | 0.63 | 0 | 0.72 | 0 | 0.29 | 0 |
| sg13g2_nor4_2 | typ_1p00V_25C | 3 | 0 | 14 | 12 | 1.21 | 0 | 2.10 | 23 | 0.84 | 0 |
| sg13g2_o21ai_1 | typ_1p00V_25C | 2 | 0 | 15 | 16 | 0.62 | 0 | 0.68 | 0 | 0.27 | 0 |
| sg13g2_xnor2_1 | typ_1p00V_25C | 2 | 0 | 13 | 14 | 0.55 | 0 | 0.58 | 0 | 0.23 | 0 |
| sg13g2_a221oi_1 | typ_1p20V_25C | 3 | 0 | 15 | 12 | 1.13 | 0 | 1.82 | 50 | 0.73 | 0 |
| sg13g2_buf_1 | typ_1p20V_25C | 2 | 0 | 12 | 11 | 0.73 | 0 | 0.55 | 0 | 0.22 | 0 |
| sg13g2_inv_8 | typ_1p20V_25C | 1 | 0 | 14 | 19 | 0.67 | 0 | 0.73 | 0 | 0.29 | 0 |
| sg13g2_mux4_1 | typ_1p20V_25C | 2 | 0 | 11 | 10 | 0.53 | 0 | 0.71 | 0 | 0.28 | 0 |
| sg13g2_nand2_1 | typ_1p20V_25C | 2 | 0 | 16 | 17 | 0.67 | 0 | 0.61 | 0 | 0.24 | 0 |
| sg13g2_nor4_2 | typ_1p20V_25C | 3 | 0 | 15 | 14 | 1.07 | 0 | 1.34 | 2 | 0.53 | 0 |
| sg13g2_o21ai_1 | typ_1p20V_25C | 2 | 0 | 16 | 17 | 0.64 | 0 | 0.59 | 0 | 0.24 | 0 |
| sg13g2_xnor2_1 | typ_1p20V_25C | 2 | 0 | 13 | 15 | 0.76 | 0 | 0.64 | 0 | 0.25 | 0 |
| sg13g2_a221oi_1 | typ_1p50V_25C | 3 | 0 | 16 | 14 | 1.15 | 0 | 1.63 | 17 | 0.81 | 0 |
| sg13g2_buf_1 | typ_1p50V_25C | 2 | 0 | 13 | 12 | 0.53 | 0 | 0.60 | 0 | 0.29 | 0 |
| sg13g2_inv_8 | typ_1p50V_25C | 2 | 0 | 15 | 19 | 0.63 | 0 | 0.69 | 0 | 0.28 | 0 |
| sg13g2_mux4_1 | typ_1p50V_25C | 2 | 0 | 11 | 11 | 0.81 | 0 | 0.88 | 0 | 0.35 | 0 |
| sg13g2_nand2_1 | typ_1p50V_25C | 2 | 0 | 15 | 16 | 0.61 | 0 | 0.70 | 0 | 0.28 | 0 |
| sg13g2_nor4_2 | typ_1p50V_25C | 3 | 1 | 17 | 16 | 1.54 | 0 | 1.14 | 3 | 0.57 | 0 |
| sg13g2_o21ai_1 | typ_1p50V_25C | 2 | 0 | 16 | 18 | 0.62 | 0 | 0.68 | 0 | 0.27 | 0 |
| sg13g2_xnor2_1 | typ_1p50V_25C | 2 | 0 | 12 | 14 | 0.94 | 0 | 0.65 | 0 | 0.26 | 0 |

## 3 Splits

Three cells were split, all nor4_2 and each once. At commit f52d361 their
input D `cell_fall` tables lay past the arc bound at the centre of
1.8852 ns to 2.5074 ns and 0.001 pF to 0.006725 pF, by 1.29 times at
slow_1p35V_125C, 1.10 at fast_1p32V_m40C and 1.05 at typ_1p50V_25C, and
the cell was written all the same. The split added one slew and one load
at each of these corners, and the worst figure against the arc bound is
now 0.61, 0.39 and 0.57 of it. No cell was left out. The first
confirmation simulated 1,122 decks, the split 36 and the second
confirmation 12.

The grids of every other cell and corner equal those of commit f52d361,
and their libraries are unchanged to the byte. The passes after the first
read no earlier point again, yet gave the same tables as the build of
f52d361, which simulated every point again in each pass.

## 4 Tables that still miss their own target

Against the refinement's own 2 % or 1 ps, the six cells built first ended
with no interval predicted to miss, 59 cell and corner pairs after two
passes and 7 after one. Their centres confirm this except for mux4_1 at
typ_1p00V_25C, where 9 centre figures lie past with the worst at 1.47, and
at slow_0p90V_125C, where 2 lie past with the worst at 1.16. The
topological groups added 4 and 1 of these, and no figure of a topological
group lies past the arc bound at any corner. a221oi_1 and nor4_2 ran all
three prediction passes at every corner and still miss. Their worst
predicted rating lies between 1.04 and 2.12, and the limit of twelve
points left one point out, for nor4_2 at fast_1p65V_m40C. Their centres
lie past 2 % or 1 ps at every corner except for nor4_2 at fast_1p32V_m40C
and fast_1p65V_m40C, up to 2.42 times that for a221oi_1 at
slow_1p08V_m55C. In all, 470 centre figures of the 88 pairs lie past,
against 465 at 64f2468, which confirmed no topological group, and 474 at
f52d361, before nor4_2 was split at three corners.

Each written cell and corner with centre figures past 2 % or 1 ps stands
in `signoff/pending` as a row `miss:refine/CELL/CORNER` with its count and
worst figure, 22 rows in all. These tables are written as they are,
because all of them lie within the arc bound at every confirmed centre.
The prediction underrates these centres, as it does the listed miss
`miss:refine/sg13g2_inv_8/prediction` of `tests/test_refine.py`, where
inv_8 into 2.4 pF predicts 4.35 ps at 1.8852 ns against 13.09 ps
simulated.
