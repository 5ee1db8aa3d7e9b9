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

The slow-input bench, `python -m dacorner slow --cell CELL` or the
`[[bench]]` `slow_CELL` (README section 1), runs the solver at its two
slow-input points in every side state of each arc, five for o21ai_1 and 64
for mux4_1, in one call, beside ngspice with PSP and with the fitted model.
Its points take a window and largest step of their own, and it prints
unseen and numerics figures with the names and bounds of this bench.

## 2 Numerics

The figures of this section and the next were made on the tree of commit
aebd585, with its fits and model, by `signoff run signoff/dacorner.toml
--only spec` (run A), whose bench logs are
`build/signoff/dacorner/spec/BENCH/CORNER/command.log`. Run A was made
before that commit's corner lists were set, and its rows left out mux4_1 at
slow_1p08V_m55C, so its solver benches hold every cell at every corner but
that one. That bench was run by `signoff sim signoff/dacorner.toml
solver_mux4_1 --corner slow_1p08V_m55C` on the same tree. The worst
numerics figure of each cell at each corner, delay / slew, is given in the
following table from run A's `solver_CELL` logs, with the mux4_1 entry at
slow_1p08V_m55C from that `signoff sim` run.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.01 / 0.13 | 0.02 / 0.11 | 0.01 / 0.09 | 0.01 / 0.19 | 0.02 / 0.11 | 0.01 / 0.09 | 0.01 / 0.10 | 0.01 / 0.08 |
| typ_1p50V_25C | 0.01 / 0.14 | 0.02 / 0.11 | 0.01 / 0.11 | 0.01 / 0.09 | 0.02 / 0.05 | 0.01 / 0.18 | 0.01 / 0.13 | 0.01 / 0.09 |
| slow_1p08V_125C | 0.01 / 0.07 | 0.03 / 0.10 | 0.02 / 0.05 | 0.01 / 0.11 | 0.02 / 0.10 | 0.02 / 0.22 | 0.01 / 0.08 | 0.02 / 0.05 |
| slow_1p35V_125C | 0.01 / 0.11 | 0.02 / 0.27 | 0.01 / 0.08 | 0.01 / 0.18 | 0.02 / 0.16 | 0.01 / 0.17 | 0.01 / 0.16 | 0.01 / 0.10 |
| fast_1p32V_m40C | 0.01 / 0.09 | 0.02 / 0.12 | 0.01 / 0.21 | 0.02 / 0.22 | 0.02 / 0.10 | 0.01 / 0.16 | 0.01 / 0.17 | 0.01 / 0.12 |
| fast_1p65V_m40C | 0.01 / 0.13 | 0.02 / 0.06 | 0.01 / 0.13 | 0.02 / 0.08 | 0.02 / 0.05 | 0.02 / 0.14 | 0.01 / 0.11 | 0.01 / 0.12 |
| typ_1p00V_25C | 0.01 / 0.06 | 0.02 / 0.11 | 0.02 / 0.05 | 0.02 / 0.09 | 0.02 / 0.14 | 0.02 / 0.08 | 0.01 / 0.10 | 0.01 / 0.04 |
| slow_0p90V_125C | 0.01 / 0.05 | 0.02 / 0.15 | 0.01 / 0.08 | 0.01 / 0.07 | 0.02 / 0.07 | 0.02 / 0.10 | 0.01 / 0.08 | 0.04 / 0.06 |
| slow_1p08V_150C | 0.02 / 0.08 | 0.02 / 0.14 | 0.01 / 0.10 | 0.02 / 0.15 | 0.02 / 0.10 | 0.03 / 0.24 | 0.01 / 0.11 | 0.02 / 0.06 |
| slow_1p08V_m55C | 0.01 / 0.07 | 0.04 / 0.11 | 0.03 / 0.07 | 0.01 / 0.10 | 0.03 / 0.07 | 0.03 / 0.08 | 0.01 / 0.07 | 0.02 / 0.07 |
| fast_1p32V_m55C | 0.01 / 0.10 | 0.02 / 0.13 | 0.01 / 0.09 | 0.01 / 0.18 | 0.02 / 0.11 | 0.02 / 0.07 | 0.02 / 0.15 | 0.01 / 0.05 |

The worst numerics figure of each cell at each corner at the slow-input
points, delay / slew, is given in the following table from run A's
`slow_CELL` logs.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.01 / 0.26 | 0.04 / 0.13 | 0.02 / 0.15 | 0.03 / 0.18 | 0.02 / 0.07 | 0.02 / 0.01 | 0.03 / 0.12 | 0.00 / 0.06 |
| typ_1p50V_25C | 0.01 / 0.11 | 0.16 / 0.06 | 0.02 / 0.05 | 0.11 / 0.05 | 0.11 / 0.04 | 0.02 / 0.03 | 0.03 / 0.04 | 0.00 / 0.02 |
| slow_1p08V_125C | 0.01 / 0.25 | 0.02 / 0.17 | 0.02 / 0.15 | 0.04 / 0.23 | 0.02 / 0.11 | 0.03 / 0.01 | 0.03 / 0.16 | 0.01 / 0.07 |
| slow_1p35V_125C | 0.01 / 0.14 | 0.06 / 0.12 | 0.02 / 0.08 | 0.04 / 0.08 | 0.11 / 0.04 | 0.02 / 0.02 | 0.03 / 0.05 | 0.01 / 0.04 |
| fast_1p32V_m40C | 0.01 / 0.20 | 0.03 / 0.12 | 0.02 / 0.07 | 0.04 / 0.10 | 0.09 / 0.05 | 0.03 / 0.02 | 0.06 / 0.07 | 0.01 / 0.04 |
| fast_1p65V_m40C | 0.01 / 0.08 | 0.10 / 0.10 | 0.02 / 0.06 | 0.07 / 0.09 | 0.03 / 0.04 | 0.03 / 0.01 | 0.15 / 0.06 | 0.01 / 0.02 |
| typ_1p00V_25C | 0.01 / 0.24 | 0.02 / 0.35 | 0.05 / 0.18 | 0.04 / 0.27 | 0.02 / 0.12 | 0.01 / 0.07 | 0.05 / 0.22 | 0.01 / 0.07 |
| slow_0p90V_125C | 0.01 / 0.22 | 0.03 / 0.18 | 0.05 / 0.20 | 0.04 / 0.23 | 0.02 / 0.11 | 0.02 / 0.21 | 0.06 / 0.26 | 0.01 / 0.20 |
| slow_1p08V_150C | 0.01 / 0.28 | 0.03 / 0.22 | 0.03 / 0.19 | 0.05 / 0.23 | 0.02 / 0.16 | 0.01 / 0.05 | 0.04 / 0.18 | 0.01 / 0.12 |
| slow_1p08V_m55C | 0.01 / 0.07 | 0.02 / 0.18 | 0.03 / 0.19 | 0.03 / 0.18 | 0.02 / 0.08 | 0.02 / 0.06 | 0.03 / 0.16 | 0.01 / 0.07 |
| fast_1p32V_m55C | 0.01 / 0.16 | 0.03 / 0.09 | 0.02 / 0.13 | 0.03 / 0.13 | 0.03 / 0.05 | 0.02 / 0.03 | 0.05 / 0.08 | 0.01 / 0.04 |

The worst figure over all cells and corners is 0.27 of the bound at the
spread points, a221oi_1 fall_transition at slow_1p35V_125C, C1 to Y with
A1, A2 and B1 low and B2 high, input rise at 0.047 ns and 2.9 fF, 22.975 ps
in the solver against 22.913 ps in ngspice. At the slow-input points it is
0.35, a221oi_1 rise_transition at typ_1p00V_25C, C1 to Y with A1, A2, B1
and B2 low, input fall at 2.352 ns and 2.4 fF, 376.798 ps against
378.114 ps. The numerics rows of both benches hold every corner.

ngspice runs the mux4_1 bench at slow_1p08V_m55C on the fitted model. The
`signoff sim` run above printed a worst numerics figure of 0.0651 of the
bound, numerics_rise_transition_excess, and unseen figures of 0.22, 0.23,
0.18 and 0.19 for cell_rise, rise_transition, cell_fall and
fall_transition. The charge function of `models/ekv_fit.va` takes the
tail ln(1 + exp(-x)) of its starting value as exp(-x) past x = 30, since
the logarithm rounds to zero past x = 37 in double precision and a zero
charge makes the Newton step not a number. The message of commit aebd585
gives the stop of ngspice that the rounding caused at that corner.

## 3 Unseen points

The worst unseen figure of each cell at each corner at the spread points,
delay / slew, is given in the following table from run A's `solver_CELL`
logs, with the mux4_1 entry at slow_1p08V_m55C from the `signoff sim` run
of section 2.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.26 / 0.55 | 0.38 / 0.66 | 0.38 / 0.57 | 0.63 / 0.65 | 0.36 / 0.63 | 0.32 / 0.58 | 0.38 / 0.57 | 0.11 / 0.12 |
| typ_1p50V_25C | 0.17 / 0.30 | 0.30 / 0.29 | 0.25 / 0.34 | 0.67 / 0.39 | 0.31 / 0.26 | 0.27 / 0.36 | 0.25 / 0.31 | 0.23 / 0.13 |
| slow_1p08V_125C | 0.24 / 0.23 | 0.28 / 0.34 | 0.24 / 0.32 | 0.49 / 0.40 | 0.33 / 0.36 | 0.18 / 0.24 | 0.26 / 0.33 | 0.13 / 0.10 |
| slow_1p35V_125C | 0.19 / 0.35 | 0.27 / 0.38 | 0.26 / 0.34 | 0.60 / 0.38 | 0.21 / 0.39 | 0.19 / 0.47 | 0.26 / 0.36 | 0.17 / 0.17 |
| fast_1p32V_m40C | 0.21 / 0.47 | 0.35 / 0.50 | 0.35 / 0.53 | 0.67 / 0.79 | 0.31 / 0.43 | 0.31 / 0.43 | 0.35 / 0.51 | 0.17 / 0.11 |
| fast_1p65V_m40C | 0.14 / 0.33 | 0.31 / 0.20 | 0.27 / 0.18 | 0.63 / 0.42 | 0.35 / 0.29 | 0.21 / 0.27 | 0.19 / 0.16 | 0.32 / 0.17 |
| typ_1p00V_25C | 0.19 / 0.19 | 0.31 / 0.34 | 0.19 / 0.21 | 0.49 / 0.41 | 0.40 / 0.31 | 0.37 / 0.22 | 0.23 / 0.23 | 0.16 / 0.07 |
| slow_0p90V_125C | 0.26 / 0.12 | 0.37 / 0.38 | 0.24 / 0.16 | 0.48 / 0.37 | 0.41 / 0.28 | 0.34 / 0.14 | 0.24 / 0.20 | 0.17 / 0.21 |
| slow_1p08V_150C | 0.21 / 0.26 | 0.31 / 0.36 | 0.24 / 0.31 | 0.53 / 0.36 | 0.32 / 0.37 | 0.16 / 0.33 | 0.26 / 0.31 | 0.13 / 0.10 |
| slow_1p08V_m55C | 0.22 / 0.23 | 0.79 / 0.46 | 0.31 / 0.34 | 0.81 / 1.05 | 1.01 / 0.32 | 0.32 / 0.32 | 0.28 / 0.27 | 0.17 / 0.08 |
| fast_1p32V_m55C | 0.24 / 0.54 | 0.40 / 0.61 | 0.40 / 0.60 | 0.78 / 0.95 | 0.35 / 0.48 | 0.36 / 0.50 | 0.40 / 0.58 | 0.19 / 0.12 |

The worst unseen figure of each cell at each corner at the slow-input
points, delay / slew, is given in the following table from run A's
`slow_CELL` logs.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.22 / 0.56 | 0.41 / 0.37 | 0.35 / 0.25 | 0.62 / 0.59 | 0.90 / 0.29 | 0.50 / 0.61 | 0.36 / 0.25 | 0.37 / 0.47 |
| typ_1p50V_25C | 0.21 / 0.34 | 0.70 / 0.36 | 0.47 / 0.32 | 1.43 / 0.93 | 0.95 / 0.43 | 0.40 / 1.00 | 0.51 / 0.40 | 0.55 / 0.35 |
| slow_1p08V_125C | 0.17 / 0.34 | 0.23 / 0.27 | 0.25 / 0.24 | 0.63 / 0.12 | 0.33 / 0.32 | 0.15 / 0.10 | 0.20 / 0.20 | 0.36 / 0.40 |
| slow_1p35V_125C | 0.27 / 0.45 | 0.57 / 0.31 | 0.41 / 0.32 | 1.17 / 0.34 | 1.52 / 0.26 | 0.43 / 0.66 | 0.39 / 0.36 | 0.34 / 0.19 |
| fast_1p32V_m40C | 0.23 / 0.51 | 0.72 / 0.30 | 0.62 / 0.36 | 0.83 / 1.10 | 2.12 / 0.22 | 0.43 / 1.00 | 0.51 / 0.39 | 0.80 / 0.44 |
| fast_1p65V_m40C | 0.31 / 0.67 | 0.95 / 0.37 | 0.82 / 0.47 | 1.94 / 1.03 | 0.27 / 0.43 | 0.54 / 0.66 | 0.66 / 0.25 | 0.96 / 0.65 |
| typ_1p00V_25C | 0.21 / 0.48 | 0.30 / 0.42 | 0.23 / 0.48 | 0.40 / 0.20 | 0.46 / 0.47 | 0.25 / 0.34 | 0.18 / 0.32 | 0.32 / 0.62 |
| slow_0p90V_125C | 0.19 / 0.40 | 0.21 / 0.38 | 0.17 / 0.46 | 0.26 / 0.49 | 0.32 / 0.51 | 0.34 / 0.21 | 0.04 / 0.39 | 0.28 / 0.44 |
| slow_1p08V_150C | 0.17 / 0.30 | 0.26 / 0.30 | 0.28 / 0.18 | 0.69 / 0.17 | 0.37 / 0.41 | 0.20 / 0.24 | 0.23 / 0.15 | 0.35 / 0.32 |
| slow_1p08V_m55C | 0.22 / 0.69 | 0.74 / 1.55 | 0.25 / 0.64 | 0.58 / 0.76 | 0.84 / 1.18 | 0.88 / 0.96 | 0.20 / 0.88 | 0.25 / 0.72 |
| fast_1p32V_m55C | 0.22 / 0.53 | 0.53 / 0.35 | 0.61 / 0.37 | 0.72 / 1.13 | 2.01 / 0.15 | 0.47 / 0.97 | 0.46 / 0.41 | 0.81 / 0.43 |

The unseen rows of both benches hold the five corners typ_1p20V_25C,
slow_1p08V_125C, typ_1p00V_25C, slow_0p90V_125C and slow_1p08V_150C. There
the worst figure is 0.66 at the spread points, a221oi_1 slew at
typ_1p20V_25C, and 0.90 at the slow-input points, nor4_2 delay at
typ_1p20V_25C. At each of the six other corners the slow-input points
miss, with 12 figures past 1 in all, among them the slew of inv_8 at
typ_1p50V_25C, 1.0026, which the table shows as 1.00 as it does the
0.9957 of inv_8 at fast_1p32V_m40C. The spread points
miss twice at slow_1p08V_m55C. One is o21ai_1 A2 to Y with A1 low and B1
high, input rise at 0.85 ns and 0.198 pF, fall_transition 1,707.296 ps in
the solver against 1,622.360 ps in PSP (1.0471). The other is nor4_2 A to
Y with B, C and D low, input fall at 0.047 ns and 2.9 fF, cell_rise
178.018 ps against 187.508 ps (1.0123).

The six corners stand in `signoff/pending` as `miss:solver/CORNER`, left
out of the unseen rows with their playback misses (`reports/devices.md`,
section 3). The worst slow-input case of each is given in the following
table as the pending rows give it.

| Corner | Worst slow-input case | Solver | PSP | Unseen |
|---|---|---|---|---|
| typ_1p50V_25C | o21ai_1 A2 to Y with A1 low and B1 high, input rise at 2.43 ns and 1.18 fF, delay | -10.958 ps | -8.095 ps | 1.4316 |
| slow_1p35V_125C | nor4_2 D to Y with A, B and C low, input rise at 2.43 ns and 1.72 fF, delay | 10.793 ps | 13.839 ps | 1.5231 |
| fast_1p32V_m40C | nor4_2 D to Y with A, B and C low, input rise at 2.43 ns and 1.72 fF, delay | 13.573 ps | 17.813 ps | 2.1202 |
| fast_1p65V_m40C | o21ai_1 A1 to Y with A2 low and B1 high, input rise at 2.43 ns and 1.18 fF, delay | 11.390 ps | 15.261 ps | 1.9354 |
| slow_1p08V_m55C | a221oi_1 A1 to Y with A2 high and B1, B2 and C1 low, input fall at 2.352 ns and 2.4 fF, slew | 262.932 ps | 244.021 ps | 1.55 |
| fast_1p32V_m55C | nor4_2 D to Y with A, B and C low, input rise at 2.352 ns and 2.43 fF, delay | 38.879 ps | 43.213 ps | 2.0058 |

The numerics figures at these six corners lie within 0.27 of their bound
in both tables of section 2, so these misses are the fitted model's and
not the solver's.

## 4 Fault

`tests/faults/vth_scale.patch` scales vto of the nMOS fit of typ_1p20V_25C
by 1.057, the least factor in steps of 0.001 that moves the cell_fall
figure of inv_8 past the unseen bound. `tests/faults/vth_scale.py` found it
by bisection with the bench's own comparison, 0.3232 of the bound with the
committed fit, 0.9915 at 1.056 and 1.0124 at 1.057, as the patch header
gives them. Run A gives the same 0.3232 for that figure with the committed
fit. The `[[fault]]` of `signoff/dacorner.toml` expects the row
`spec:unseen_inv_8_cell_fall` to fail with the patch. The CI run of commit
aebd585 is in `reports/ci_budget.md`.

## 5 Speed

`scripts/solver_speed.py` times one whole table, every grid point of the
mode A0 to X of mux4_1 with every other input low at typ_1p20V_25C, 11
slews by 10 loads and both edges (220 transients). It ran as
`taskset -c 5 build/venv/bin/python scripts/solver_speed.py` on commit
aebd585, on one core, with cores 4 to 7 free of other work and a CI run on
cores 0 and 1, and printed the times in the following table.

| Run | Wall (s) | CPU (s) | Solver over it |
|---|---|---|---|
| solver, one call | 17.9 | 17.9 | |
| ngspice, kit PSP netlist | 44.9 | 44.3 | 0.40 |
| ngspice, fitted model by OSDI | 11.8 | 11.2 | 1.51 |

The solver takes 0.40 of ngspice's time on the PSP netlist and 1.51 of its
time on the same fitted model. An earlier run of the same command, with
short file reads running beside it, printed 26.5 s, 51.7 s and 13.4 s
wall, so the times of a single run on this machine can differ by up to
half. By the times of the files in run A's folders, from `command.log.cmd`
to `command.log` of each bench and corner, the solver benches took 2,096 s
over 87 runs of a cell at a corner, the slow-input benches 1,886 s over 88
and the playback benches 789 s over 80.
