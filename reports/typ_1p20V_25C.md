# Library report: typ_1p20V_25C

## 1 Library

`lib/dacorner_typ_1p20V_25C.lib` holds eight cells of the kit at the shipped
corner typ_1p20V_25C (tt, 1.20 V, 25 C), written by
`python -m dacorner lib` from its own ngspice 45 runs of the kit's netlists
with `cornerMOSlv.lib` section `mos_tt`. Units, the 50 % delay thresholds,
the 20 % to 80 % slew thresholds and `slew_derate_from_library : 1` are
those of the kit's Liberty header.

The cells, their timing groups and their grids are listed in the following
table. Each side-input state under which the output depends on the input
is a mode. Modes of one input, output and sense whose tables agree within
2 % or 1 ps are merged into one group (`reports/merge.md`). A conditional
group has a `when` and an equal `sdf_cond`. A plain group needs no
condition, because its input has one sensitising state or all its states
merged. A topological group is the unconditional group of a control input
for one sense.

| Cell | Modes | Conditional groups | Plain groups | Topological groups | Slew indexes | Load indexes |
|---|---|---|---|---|---|---|
| sg13g2_inv_8 | 1 | 0 | 1 | 0 | 14 | 19 |
| sg13g2_buf_1 | 1 | 0 | 1 | 0 | 12 | 11 |
| sg13g2_nand2_1 | 2 | 0 | 2 | 0 | 16 | 17 |
| sg13g2_o21ai_1 | 5 | 3 | 2 | 0 | 16 | 17 |
| sg13g2_xnor2_1 | 4 | 4 | 0 | 0 | 13 | 15 |
| sg13g2_mux4_1 | 64 | 8 | 4 | 4 | 11 | 10 |
| sg13g2_a221oi_1 | 21 | 20 | 0 | 0 | 15 | 12 |
| sg13g2_nor4_2 | 4 | 0 | 4 | 0 | 15 | 14 |

The control inputs S0 and S1 of mux4 each carry one `positive_unate` and one
`negative_unate` topological group. At every grid point each holds the
largest delay over the modes of its sense and the slew of the mode that gave
it. The `liberty` check of `signoff` accepted these unate groups on the
binate select pins, so the `non_unate` fallback of the architecture,
section 7, is not used.

## 2 Stimulus

Each edge is a transient of its own, which starts from the operating point
of its initial vector. The input is a straight ramp from rail to rail whose
20 % to 80 % time equals the slew index, and the side inputs hold their
levels from time zero. Leakage is the power that VDD and every input source
deliver at the operating point of each input vector.

The settling window of each cell comes from a first deck that runs every
mode at the largest slew and at the least and largest load. At each of the
two loads the window is the slowest delay plus four output slews, and the
points between take it by linear interpolation in load. A point not within
2 % of its rail when its window ends is rerun with the window doubled, at
most three times. In the builds of commits 6aa3546 and d952124 no point of
this corner was rerun. The
largest time step is never below 20 ps, and `trtol` is 0.005.
`reports/step_check.md` compares this deck with a 0.1 ps fixed-step run of
every mode at the four grid corners.

## 3 Grid

Every timing table of a cell shares one grid and one `lu_table_template`.
The grid is refined by `make lib` at every corner, starting from the kit's
grid of the cell with the points of `cells/cells.toml` added
(`reports/refinement.md`). At this corner inv_8 kept its starting grid, the
second pass added points to buf_1, nand2_1, o21ai_1, xnor2_1 and mux4_1,
and a221oi_1 and nor4_2 ran all three passes, giving the indexes of
section 1. On the kit's 7 x 7 grids, the first `signoff run`
found the mux4 slew tables 5 % to 13 % off ngspice between the slew indexes
0.6408 ns, 1.263 ns and 2.5074 ns, and the o21ai_1 and xnor2_1 tables 6 % to
11 % off between the first two load indexes.

The points of `cells/cells.toml` come from `python -m dacorner midpoints --corner
typ_1p20V_25C`, which simulates every mode at all interval midpoints and
grid-cell centres. The worst interval of each cell, as a multiple of 2 % or
1 ps, is given in the following table for the kit's grid and for the grid
before the last pass.

| Cell | Kit grid, slew | Kit grid, load | Before last pass, slew | Before last pass, load |
|---|---|---|---|---|
| sg13g2_inv_8 | 1.65 | 8.94 | 1.03 | 1.30 |
| sg13g2_buf_1 | 0.78 | 2.92 | 1.01 | 1.01 |
| sg13g2_nand2_1 | 2.55 | 5.94 | 1.24 | 1.24 |
| sg13g2_o21ai_1 | 3.13 | 5.68 | 1.05 | 1.05 |
| sg13g2_xnor2_1 | 2.97 | 4.83 | 1.14 | 1.14 |
| sg13g2_mux4_1 | 0.63 | 3.69 | 0.63 | 2.50 |

The mux4 kit-grid figures already include its two added slew points. The
midpoint runs were made with the arc deck of commit 6a406ac, which ran the
falling edge after the rising one in one transient. The points of the last
pass were not confirmed by a further midpoint run. The `arcs` check of
`signoff`, which compares one grid point and one point between grid points
of every table with ngspice, is their check.

## 4 Leakage

The table below is the output of `python -m dacorner leakage --corner
typ_1p20V_25C` on the library of commit d952124, which gives the same
figures for the first six cells as that of commit f020e06. For each cell it
gives the
input vector at which the written leakage and the kit's table differ most,
as the larger of their two ratios.

| Cell | Vector | Written (pW) | Kit (pW) | Ratio |
|---|---|---:|---:|---:|
| sg13g2_inv_8 | !A | 321.3 | 348.3 | 1.08 |
| sg13g2_buf_1 | A | 100.9 | 106.6 | 1.06 |
| sg13g2_nand2_1 | A&!B | 38.3 | 43.4 | 1.13 |
| sg13g2_o21ai_1 | !A1&!A2&B1 | 92.5 | 99.9 | 1.08 |
| sg13g2_xnor2_1 | !A&!B | 111.0 | 120.3 | 1.08 |
| sg13g2_mux4_1 | !A0&!A1&!A2&!A3&!S0&!S1 | 318.5 | 346.8 | 1.09 |
| sg13g2_a221oi_1 | !A1&!A2&B1&!B2&!C1 | 126.2 | 154.7 | 1.23 |
| sg13g2_nor4_2 | A&!B&!C&!D | 138.2 | 156.6 | 1.13 |

Before the input sources were counted, o21ai_1 with A1, A2 and B1 high was
written as 41.8 pW against 162.4 pW in the kit, a ratio of 3.89.

## 5 Sign-off figures

The figures below come from the `signoff run signoff/dacorner.toml` of the
CI run of commit f52d361, on two cores of the development machine, which
judged all eleven corners and ended with SIGNOFF PASS. The worst `arcs`
share was computed from the figures printed in the items of
`build/signoff/dacorner/report.json`. Where an item gives a range over the
side states that a group's `when` allows, the share is taken against the
largest value of the range, since the group must give the slowest state.

| Figure | Value | Bound |
|---|---|---|
| kit median error, plain netlists | 3.31 % over 37,128 entries, inv_8 furthest at 8.3 % (`reports/corners.md`) | 25 % |
| `arcs` items passed at this corner | 477 of 477 | all |
| worst `arcs` delay or slew, as a share of 5 % or 2 ps | 0.43 (mux4_1 S0 to X, positive topological group, rise slew between grid points) | 1 |
| `logic` items passed at all corners | 88 of 88 | all |
| `rebuilt` | 1 of 1 passed | 1 % or 0.5 ps |
| `faults` | 2 of 2 caught, both plant `when_swap` | all |

## 6 Centres in CI

After the sample rebuild on the sub-grids of the committed grids,
`make sample` predicts, on the committed tables of this corner, the
centres of every written group with the routine and the list of groups of
`make lib` (`reports/refinement.md`, section 1). It takes twice as many
centres as `make lib` confirms, the six predicted worst and every centre
whose rating ties the sixth to six significant digits, so that the first
of them are those that `make lib` confirmed. It simulates every mode of
the group there and interpolates the committed table alone, which it
rates against the modes of its group by 5 % or 2 ps, a topological group
against the slowest mode of its sense with that mode's slew. The rebuilt
tables lie on the sub-grid and are not interpolated. One figure past 1
fails CI.

The table below gives the figures that `make sample` printed in the CI
run of commit bc5b74d on 2 cores. For
each cell it gives the written groups, the centres simulated, the figures,
the worst figure as a share of 5 % or 2 ps, and the centre and table of
the worst.

| Cell | Corner | Groups | Centres | Figures | Worst | Worst case | Figures past 5 % or 2 ps |
|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 | typ_1p20V_25C | 20 | 120 | 480 | 0.73 | C1 to Y when A2&B2 cell_fall at 2.1963 ns, 0.0038 pF | 0 |
| sg13g2_buf_1 | typ_1p20V_25C | 1 | 6 | 24 | 0.22 | A to X cell_fall at 0.1353 ns, 0.0017 pF | 0 |
| sg13g2_inv_8 | typ_1p20V_25C | 1 | 6 | 24 | 0.31 | A to Y cell_rise at 1.5741 ns, 0.0039095 pF | 0 |
| sg13g2_mux4_1 | typ_1p20V_25C | 16 | 96 | 384 | 0.31 | S1 to X positive_unate topological rise_transition at 0.79635 ns, 0.0024 pF | 0 |
| sg13g2_nand2_1 | typ_1p20V_25C | 2 | 12 | 48 | 0.24 | A to Y cell_rise at 2.1963 ns, 0.144 pF | 0 |
| sg13g2_nor4_2 | typ_1p20V_25C | 4 | 24 | 96 | 0.53 | D to Y cell_fall at 2.1963 ns, 0.0038625 pF | 0 |
| sg13g2_o21ai_1 | typ_1p20V_25C | 5 | 30 | 120 | 0.24 | B1 to Y when A1&A2 cell_fall at 2.1963 ns, 0.144 pF | 0 |
| sg13g2_xnor2_1 | typ_1p20V_25C | 4 | 26 | 104 | 0.25 | B to Y when !A cell_rise at 1.5741 ns, 0.0519 pF | 0 |

No figure lies past the bound, and the worst is 0.73 of it, for the C1
group of a221oi_1 when A2&B2, at the centre that `make lib` confirmed
worst. The 1,280 figures equal in count those of the earlier check, which
rated the rebuilt and the committed tables at three centres a group. The
xnor2_1 group of B when !A has a fourth centre that ties the third in
`make lib`, so it gets eight here.

## 7 Sample library

A full build of this corner writes `lib/sample/dacorner_typ_1p20V_25C.lib`
beside the library, with the same cells and modes on the sub-grid of each
grid. The build of commit af3887e ran `python -m dacorner lib` for this
corner and all eight cells into `lib/`. It rewrote
`lib/dacorner_typ_1p20V_25C.lib` equal to the byte to the committed file
and wrote the committed sample library. The CI sample of the same commit,
run with an empty result cache, wrote a sample library equal to it to the
byte.

The decks and logs of both runs were then read side by side. Each of the
2,535 points of the sample's decks over the eight cells, a mode at one
slew and one load, has in the full build's decks the same end time and the
same largest step, and ngspice printed the same two lines for its edges in
both logs, every printed digit of delay, slew, charge and final level
alike. A sub-grid
point is therefore simulated exactly as in the full build, since each edge
is a transient of its own and its window comes from probes at the largest
slew and the least and largest load, which every sub-grid keeps.
