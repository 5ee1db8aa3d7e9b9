# Merged timing groups at every corner

## 1 Design

Each side-input state of an arc is first a mode with its own four tables
(cell rise, rise transition, cell fall, fall transition). `python -m
dacorner lib` then merges the modes of one related pin, output and sense
whose every entry agrees within a tolerance, by default 2 % of the smaller
entry or 1 ps, whichever is larger (`--merge PERCENT,PS`). The groups are
taken in order of the sum of their entries, ties broken by condition, and
each joins the first cluster whose every member it agrees with, so the
clusters do not depend on the order in which the modes come. Each merged
table is the entry-by-entry maximum of its sources. Groups of different
sense are never merged.

The conditions of a cluster are joined by OR and minimised, with the side
states under which the output does not depend on the pin as don't-cares.
States of the other sense are not don't-cares, so two groups of one pin and
output never share a state in which the arc exists. `sdf_cond` carries the
same sum of products in the Verilog form. A cluster whose condition
minimises to true is written without `when`, as the data pins of mux4_1
are. The unconditional topological groups of the mux4 select pins are built
from the modes, never from merged tables, and keep the slew of the mode
that gave each delay. A library merged at a tolerance other than the
default says so in its header comment.

## 2 Group counts

The table below is the merge table printed by the full build of commit
64f2468 (`make lib`), equal entry for entry to that of commit f52d361.
nor4_2 at three corners has a finer grid than at f52d361 and merges
nothing on either. For each cell and corner it gives the modes, which are
the groups before merging, the conditional and plain groups written after
merging, the topological groups, and the largest amount by which a merged
entry exceeds its smallest source, in ps and in percent of that source.
The two largest amounts are taken over all entries independently, so they
can come from different entries. The percentage can pass 2 % where the
1 ps floor allowed it, on entries under 50 ps.

| Cell | Corner | Groups before | Groups after | Topological groups | Largest excess (ps) | Largest excess (%) |
|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 | fast_1p32V_m40C | 21 | 20 | 0 | 0.001 | 0.00 |
| sg13g2_buf_1 | fast_1p32V_m40C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | fast_1p32V_m40C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | fast_1p32V_m40C | 64 | 13 | 4 | 5.156 | 2.08 |
| sg13g2_nand2_1 | fast_1p32V_m40C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | fast_1p32V_m40C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | fast_1p32V_m40C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | fast_1p32V_m40C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | fast_1p32V_m55C | 21 | 20 | 0 | 0.002 | 0.00 |
| sg13g2_buf_1 | fast_1p32V_m55C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | fast_1p32V_m55C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | fast_1p32V_m55C | 64 | 13 | 4 | 5.276 | 1.92 |
| sg13g2_nand2_1 | fast_1p32V_m55C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | fast_1p32V_m55C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | fast_1p32V_m55C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | fast_1p32V_m55C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | fast_1p65V_m40C | 21 | 20 | 0 | 0.016 | 0.00 |
| sg13g2_buf_1 | fast_1p65V_m40C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | fast_1p65V_m40C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | fast_1p65V_m40C | 64 | 13 | 4 | 3.257 | 1.69 |
| sg13g2_nand2_1 | fast_1p65V_m40C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | fast_1p65V_m40C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | fast_1p65V_m40C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | fast_1p65V_m40C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | slow_0p90V_125C | 21 | 20 | 0 | 0.010 | 0.00 |
| sg13g2_buf_1 | slow_0p90V_125C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | slow_0p90V_125C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | slow_0p90V_125C | 64 | 10 | 4 | 16.770 | 1.58 |
| sg13g2_nand2_1 | slow_0p90V_125C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | slow_0p90V_125C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | slow_0p90V_125C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | slow_0p90V_125C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | slow_1p08V_125C | 21 | 20 | 0 | 0.014 | 0.00 |
| sg13g2_buf_1 | slow_1p08V_125C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | slow_1p08V_125C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | slow_1p08V_125C | 64 | 10 | 4 | 11.515 | 1.82 |
| sg13g2_nand2_1 | slow_1p08V_125C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | slow_1p08V_125C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | slow_1p08V_125C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | slow_1p08V_125C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | slow_1p08V_150C | 21 | 20 | 0 | 0.020 | 0.00 |
| sg13g2_buf_1 | slow_1p08V_150C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | slow_1p08V_150C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | slow_1p08V_150C | 64 | 11 | 4 | 10.754 | 1.82 |
| sg13g2_nand2_1 | slow_1p08V_150C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | slow_1p08V_150C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | slow_1p08V_150C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | slow_1p08V_150C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | slow_1p08V_m55C | 21 | 20 | 0 | 0.150 | 0.01 |
| sg13g2_buf_1 | slow_1p08V_m55C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | slow_1p08V_m55C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | slow_1p08V_m55C | 64 | 11 | 4 | 12.332 | 1.57 |
| sg13g2_nand2_1 | slow_1p08V_m55C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | slow_1p08V_m55C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | slow_1p08V_m55C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | slow_1p08V_m55C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | slow_1p35V_125C | 21 | 20 | 0 | 0.010 | 0.00 |
| sg13g2_buf_1 | slow_1p35V_125C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | slow_1p35V_125C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | slow_1p35V_125C | 64 | 12 | 4 | 6.931 | 2.31 |
| sg13g2_nand2_1 | slow_1p35V_125C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | slow_1p35V_125C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | slow_1p35V_125C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | slow_1p35V_125C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | typ_1p00V_25C | 21 | 20 | 0 | 0.011 | 0.01 |
| sg13g2_buf_1 | typ_1p00V_25C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | typ_1p00V_25C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | typ_1p00V_25C | 64 | 10 | 4 | 12.898 | 1.84 |
| sg13g2_nand2_1 | typ_1p00V_25C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | typ_1p00V_25C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | typ_1p00V_25C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | typ_1p00V_25C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | typ_1p20V_25C | 21 | 20 | 0 | 0.002 | 0.00 |
| sg13g2_buf_1 | typ_1p20V_25C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | typ_1p20V_25C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | typ_1p20V_25C | 64 | 12 | 4 | 7.485 | 1.81 |
| sg13g2_nand2_1 | typ_1p20V_25C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | typ_1p20V_25C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | typ_1p20V_25C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | typ_1p20V_25C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_a221oi_1 | typ_1p50V_25C | 21 | 20 | 0 | 0.010 | 0.00 |
| sg13g2_buf_1 | typ_1p50V_25C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_inv_8 | typ_1p50V_25C | 1 | 1 | 0 | 0.000 | 0.00 |
| sg13g2_mux4_1 | typ_1p50V_25C | 64 | 13 | 4 | 4.390 | 1.73 |
| sg13g2_nand2_1 | typ_1p50V_25C | 2 | 2 | 0 | 0.000 | 0.00 |
| sg13g2_nor4_2 | typ_1p50V_25C | 4 | 4 | 0 | 0.000 | 0.00 |
| sg13g2_o21ai_1 | typ_1p50V_25C | 5 | 5 | 0 | 0.000 | 0.00 |
| sg13g2_xnor2_1 | typ_1p50V_25C | 4 | 4 | 0 | 0.000 | 0.00 |

At typ_1p20V_25C the 64 modes of mux4_1 become 12 groups and its four
topological groups. Each data input keeps one group without a condition,
S0 keeps two positive and four negative groups, and S1 one of each sense.
a221oi_1 merges two of its 21 modes, the C1 arcs under A1&B2 and A2&B1.
The other six cells keep one group per mode, because their modes differ by
more than the tolerance, but their conditions are minimised. nand2_1, for
instance, now has no `when`, since each input has a single sensitising
state.

## 3 Checks

`python -m dacorner written`, run by `make check` after the CI sample,
compares every group of the committed library of typ_1p20V_25C and of the
committed sample library with the modes that the sample measured on the
sub-grid of the committed grids. At every sub-grid point, a conditional or
plain group must equal the maximum over the modes its condition covers,
and a topological group the slowest mode of its sense with that mode's
slew, to the six digits written. Each mode must be covered by exactly one
conditional group, and no group may cover a mode of the other sense. The
CI run of commit bc5b74d gave `written arcs: PASS, 106 groups equal their
modes at every point of the modes`, 53 groups in each library.

Two `[[fault]]` entries of `signoff/dacorner.toml` plant
`tests/faults/when_swap.patch`, which exchanges the conditions of the
positive S0 group `(!A0&!A2)|(A1&A3)` and the negative S0 group
`A0&!A1&A2&!A3` of mux4_1 at typ_1p20V_25C, written by
`tests/faults/when_swap.py`. The negative group is the slower by 45 % at the
smallest slew and load. In the planted copy `signoff` fails the item
`liberty:sg13g2_mux4_1/typ_1p20V_25C/senses`, and the written-arcs check
prints `covers a negative_unate state`. The `faults` check of the CI run
of commit f52d361 caught both.

That swap is caught by the sense of the groups alone. Two more entries
plant `tests/faults/when_swap_sense.patch`, written by the same script,
which exchanges the conditions of the negative S0 groups
`(!A0&A1&!A3&S1)|(!A1&!A2&A3&!S1)` and `A0&!A1&A2&!A3`, whose `cell_rise`
is 154.3 ps and 167.1 ps at the smallest slew and load. Each group then
keeps its sense and holds the tables of the other's modes. The
written-arcs check prints `cell_rise differs from its modes`, and
`signoff` fails the item
`arcs:sg13g2_mux4_1/typ_1p20V_25C/delay/S0-X@A0&!A1&A2&!A3/rise`, 251.6 ps
in the table against 275.2 ps from ngspice. The `faults` check of the CI
run of commit 3a42208 caught all four, and that of commit bc5b74d, whose
written-arcs check compares the sub-grid alone, caught all four again.
