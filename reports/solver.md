# Solver: unseen points, numerics and speed

## 1 Design

The solver (`dacorner/solver/`) simulates a kit cell netlist with the
fitted models of `models/fitted/`. It reads the cell's subcircuit from the
kit's SPICE file and refuses a device kind or geometry that the corner's fit
does not hold. It builds the modified nodal equations of the cell with the
supplies, the held side inputs, the input ramp and the load. Every source
drives a node against ground, so its row is solved first and only the free
nodes are unknown. The model equations are those of `dacorner/fit/model.py`,
with the 1 pS junction leaks of `models/ekv_fit.va`.

Each step is the trapezoidal rule, after one backward Euler step at the
start. Newton iterations are damped so that no node moves more than 0.2 V
in one iteration. The Jacobian comes from forward differences of 1 uV and
is kept from step to step until an iteration shrinks the move by less than
a factor of 20. The step is set from the local truncation error, taken from
third divided differences of the free node voltages, within 2 uV plus
1e-5 of the voltage, and it lands on every corner of the input ramp. The
limits are counts: 40 Newton iterations a step, 400 rejected steps and
200,000 steps an element. Each element of a batch keeps its own time and
step, so one call simulates every point, both edges and every arc of a cell.
The ramp, end time, largest step, thresholds and settling rule are those of
the arc deck, taken from the same job. Each point ends at the bench window
of README section 1, twice the delay plus four output slews of the slower
edge at the written grid point above it and never under 1 ns, in the solver
and in both ngspice runs alike.

The bench is `python -m dacorner solver --cell CELL`, one `[[bench]]` per
cell in `signoff/dacorner.toml`. It takes every written conditional group
of the cell at the corner in the first side state that its condition
covers, and an unconditional group where its pin has no conditional one.
The points are (0.047 ns, 2.9 fF) and (0.37 ns, 5.7 fF), and (0.58 ns,
0.12), (0.13 ns, 0.23), (1.4 ns, 0.37) and (0.85 ns, 0.66) of the cell's
largest written load. Each is checked to lie off every written grid of its
corner, and none is a playback point. The solver runs once, and ngspice
runs the same decks twice, once on the kit's PSP netlist and once on the
fitted model compiled by OpenVAF. The unseen figures are the worst error
against PSP per Liberty table kind as a share of 5 % or 2 ps, and the
numerics figures the worst error against the fitted model as a share of
1 % or 0.2 ps, whichever is larger in each case. The arcs and points come from
the written library of the corner. Where that library lacks the cell, the
points come from the build's starting grid, the window from the build's
probe decks and the arcs are one side state per input, output and sense,
as the playback bench takes them.

## 2 Numerics

The figures of this section and the next come from the CI run of commit
bef19c9 on a clean clone with an empty HOME, on six cores, in its
`signoff run` (build/signoff/dacorner/spec/solver_CELL/CORNER/command.log).
That run ended with SIGNOFF PASS. The bench windows of section 1 came
later, and the 167 bench logs of `signoff run --only spec` at commit
96f8fef equal those of fc069a7 to the byte (`reports/ci_budget.md`,
section 4), so these figures stand. The worst numerics figure of each cell
at each corner, delay / slew, is given in the following table.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.01 / 0.12 | 0.11 / 0.13 | 0.01 / 0.12 | 0.04 / 0.11 | 0.03 / 0.10 | 0.05 / 0.14 | 0.04 / 0.13 | 0.01 / 0.15 |
| typ_1p50V_25C | 0.01 / 0.09 | 0.08 / 0.12 | 0.01 / 0.08 | 0.04 / 0.13 | 0.06 / 0.05 | 0.04 / 0.18 | 0.03 / 0.10 | 0.01 / 0.08 |
| slow_1p08V_125C | 0.01 / 0.08 | 0.03 / 0.14 | 0.02 / 0.08 | 0.03 / 0.11 | 0.03 / 0.12 | 0.03 / 0.13 | 0.06 / 0.13 | 0.01 / 0.12 |
| slow_1p35V_125C | 0.01 / 0.11 | 0.07 / 0.11 | 0.01 / 0.10 | 0.04 / 0.09 | 0.04 / 0.07 | 0.04 / 0.20 | 0.02 / 0.19 | 0.01 / 0.09 |
| fast_1p32V_m40C | 0.01 / 0.12 | 0.05 / 0.14 | 0.01 / 0.12 | 0.04 / 0.19 | 0.05 / 0.07 | 0.04 / 0.16 | 0.03 / 0.16 | 0.01 / 0.10 |
| fast_1p65V_m40C | 0.01 / 0.10 | 0.04 / 0.09 | 0.01 / 0.12 | 0.04 / 0.06 | 0.13 / 0.05 | 0.06 / 0.09 | 0.02 / 0.09 | 0.01 / 0.08 |
| typ_1p00V_25C | 0.01 / 0.08 | 0.03 / 0.14 | 0.01 / 0.10 | 0.05 / 0.11 | 0.12 / 0.10 | 0.04 / 0.08 | 0.03 / 0.10 | 0.01 / 0.07 |
| slow_0p90V_125C | 0.01 / 0.06 | 0.03 / 0.13 | 0.01 / 0.07 | 0.03 / 0.09 | 0.04 / 0.09 | 0.06 / 0.11 | 0.01 / 0.09 | 0.02 / 0.04 |
| slow_1p08V_150C | 0.01 / 0.10 | 0.04 / 0.11 | 0.01 / 0.12 | 0.05 / 0.17 | 0.03 / 0.11 | 0.05 / 0.13 | 0.03 / 0.17 | 0.01 / 0.10 |
| slow_1p08V_m55C | none | 0.03 / 0.10 | 0.02 / 0.08 | 0.03 / 0.10 | 0.02 / 0.11 | 0.11 / 0.12 | 0.03 / 0.06 | 0.01 / 0.05 |
| fast_1p32V_m55C | 0.01 / 0.10 | 0.05 / 0.14 | 0.01 / 0.11 | 0.05 / 0.10 | 0.03 / 0.08 | 0.07 / 0.16 | 0.04 / 0.16 | 0.00 / 0.08 |

The worst figure over all cells and corners is 0.20 of the bound, inv_8
rise_transition at slow_1p35V_125C, 695.44 ps in the solver against
694.06 ps in ngspice at 1.4 ns and 0.888 pF. The numerics rows hold at
every corner but one case. At slow_1p08V_m55C ngspice stops on the fitted
model in the mux4_1 arc S0 to X with A1 and A3 high, S0 falling at
0.047 ns and 2.9 fF, with a time step too small at 39.2 ps into the
transient. The solver runs that point. The stop stays with other values of
trtol, reltol, abstol, vntol, chgtol, gmin, rshunt, cshunt, itl4 and xmu,
with gear integration, and with the largest step at 10, 2 and 0.5 ps. It
also stays with the DIBL term, the accumulation overlap or the pMOS knee
exponent changed in the model card, and with the junction charges or the
inversion and depletion charges taken out of a copy of the Verilog-A
model. It goes only when the overlap charges are taken out of that copy. In the solver's run of that point, S0b
stands at -51 mV at 39 ps. Its cause was not found. The mux4_1 numerics
rows leave that corner out, and it stands in `signoff/pending` as
`miss:numerics/sg13g2_mux4_1/slow_1p08V_m55C`.

## 3 Unseen points

The worst unseen figure of each cell at each corner, delay / slew, is given
in the following table. The mux4_1 figures at slow_1p08V_m55C come from
`python -m dacorner solver --cell sg13g2_mux4_1 --reference unseen` with
the header and netlist that signoff gives that corner, at bef19c9 with the
option of the following commit, since the bench with both references stops
there on the case of section 2.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.36 / 0.85 | 0.46 / 0.58 | 0.45 / 0.54 | 0.48 / 0.69 | 0.23 / 0.62 | 0.29 / 0.79 | 0.45 / 0.49 | 0.23 / 0.38 |
| typ_1p50V_25C | 0.36 / 0.84 | 0.45 / 0.70 | 0.54 / 0.63 | 0.43 / 0.82 | 0.36 / 0.78 | 0.35 / 0.96 | 0.44 / 0.60 | 0.36 / 0.35 |
| slow_1p08V_125C | 0.38 / 0.60 | 0.50 / 0.52 | 0.48 / 0.52 | 0.53 / 0.67 | 0.32 / 0.46 | 0.14 / 0.62 | 0.50 / 0.52 | 0.19 / 0.27 |
| slow_1p35V_125C | 0.37 / 0.62 | 0.47 / 0.58 | 0.48 / 0.59 | 0.51 / 0.70 | 0.23 / 0.62 | 0.18 / 0.89 | 0.47 / 0.58 | 0.18 / 0.25 |
| fast_1p32V_m40C | 0.33 / 1.00 | 0.29 / 0.65 | 0.34 / 0.52 | 0.58 / 0.95 | 0.33 / 0.72 | 0.30 / 0.90 | 0.30 / 0.56 | 0.30 / 0.43 |
| fast_1p65V_m40C | 0.55 / 0.65 | 0.65 / 0.85 | 0.64 / 0.51 | 0.72 / 1.11 | 0.47 / 0.93 | 0.44 / 0.99 | 0.32 / 0.74 | 0.61 / 0.40 |
| typ_1p00V_25C | 0.39 / 0.61 | 0.50 / 0.90 | 0.48 / 0.52 | 0.60 / 0.74 | 0.32 / 0.42 | 0.34 / 0.44 | 0.49 / 0.52 | 0.37 / 0.41 |
| slow_0p90V_125C | 0.32 / 0.47 | 0.43 / 0.64 | 0.42 / 0.42 | 0.57 / 0.74 | 0.45 / 0.34 | 0.24 / 0.34 | 0.43 / 0.42 | 0.28 / 0.22 |
| slow_1p08V_150C | 0.34 / 0.60 | 0.45 / 0.47 | 0.44 / 0.47 | 0.48 / 0.65 | 0.45 / 0.45 | 0.14 / 0.66 | 0.45 / 0.47 | 0.16 / 0.24 |
| slow_1p08V_m55C | 0.63 / 0.78 | 0.77 / 1.21 | 0.80 / 0.78 | 1.20 / 1.43 | 0.84 / 0.39 | 0.40 / 0.37 | 0.76 / 0.78 | 0.43 / 0.44 |
| fast_1p32V_m55C | 0.34 / 1.00 | 0.30 / 0.64 | 0.35 / 0.53 | 0.67 / 0.97 | 0.32 / 0.69 | 0.32 / 0.88 | 0.31 / 0.56 | 0.30 / 0.44 |

A cell's unseen rows leave out a corner where its solver figure or the
corner's playback figure misses. The misses are listed in the following
table with the playback figure of the same cell and corner, delay / slew,
from `reports/devices.md`, section 3.

| Cell | Corner | Worst unseen case | Solver | PSP | Unseen | Playback |
|---|---|---|---|---|---|---|
| mux4_1 | fast_1p32V_m40C | A3 to X with S0 and S1 high, input fall at 0.37 ns and 5.7 fF, fall_transition | 38.99 ps | 36.99 ps | 1.0003 | 0.32 / 0.89 |
| mux4_1 | fast_1p32V_m55C | A2 to X with S1 high, input fall at 0.37 ns and 5.7 fF, fall_transition | 38.41 ps | 36.41 ps | 1.0019 | 0.33 / 0.90 |
| o21ai_1 | fast_1p65V_m40C | B1 to Y with A1 and A2 high, input fall at 0.37 ns and 5.7 fF, rise_transition | 77.66 ps | 73.56 ps | 1.1135 | 0.73 / 0.95 |
| every cell | slow_1p08V_m55C | o21ai_1 A2 to Y with A1 low and B1 high, input rise at 0.85 ns and 0.198 pF, fall_transition | 1,738.6 ps | 1,622.4 ps | 1.4333 | 1.35 / 1.43 (o21ai_1) |

Each of these corners stands in `signoff/pending` as a `miss:solver` row
with both figures. The three misses at the fast corners are slews into the
light load of 5.7 fF, where the solver's output edge is slow by 5.4 % to
5.6 %. The numerics figures there stay within 0.2 of their bound, so the
error is the fitted model's and not the solver's. Every other unseen row
holds, the closest being inv_8 at typ_1p50V_25C (0.96) and at
fast_1p65V_m40C (0.99).

## 4 Fault

`tests/faults/vth_scale.patch` scales vto of the nMOS fit of typ_1p20V_25C
by 1.038, the least factor in steps of 0.001 that moves the cell_fall
figure of inv_8 past the unseen bound. `tests/faults/vth_scale.py` found it
by bisection with the bench's own comparison, 0.2921 of the bound with the
committed fit, 0.9679 at 1.037 and 1.0012 at 1.038. In the CI run of
section 2 the fault was caught by `spec:unseen_inv_8_cell_fall` at
1.0012 of the bound at typ_1p20V_25C.

## 5 Speed

`scripts/solver_speed.py` times one whole table, every grid point of the
mode A0 to X of mux4_1 with every other input low at typ_1p20V_25C, 11
slews by 10 loads and both edges (220 transients). It ran on the code of
commit bef19c9 on the development machine with nothing else running, and
printed the times in the following table.

| Run | Wall (s) | CPU (s) | Solver over it |
|---|---|---|---|
| solver, one call | 21.6 | 21.6 | |
| ngspice, kit PSP netlist | 52.4 | 51.5 | 0.41 |
| ngspice, fitted model by OSDI | 16.6 | 15.5 | 1.30 |

The solver takes 0.41 of ngspice's time on the PSP netlist and 1.30 of its
time on the same fitted model. In the CI run of section 2 the solver
benches took 2,507 s over all cells and corners, by the times of the files
in their run folders, against 2,107 s for the playback benches.
