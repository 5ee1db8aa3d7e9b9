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

The figures of this section and the next were made on the tree that became
the commit after 86bfaf3 that adds the threshold stage of the fit, with its
fits and model, by `signoff run
signoff/dacorner.toml --only spec` (run A of `reports/devices.md`, section
3), whose bench logs are
`build/signoff/dacorner/spec/BENCH/CORNER/command.log`. Its solver and
slow-input benches ran at every corner for their numerics rows. The rows of
slow_1p08V_m55C in this section and the next come from run D of
`reports/devices.md`, section 3, with the fit of that corner made on the
tree that became the commit after 5bd53ee. The worst
numerics figure of each cell at each corner, delay / slew, is given in the
following table from run A's `solver_CELL` logs.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.01 / 0.09 | 0.02 / 0.11 | 0.01 / 0.09 | 0.02 / 0.12 | 0.02 / 0.10 | 0.02 / 0.12 | 0.01 / 0.14 | 0.01 / 0.05 |
| typ_1p50V_25C | 0.01 / 0.13 | 0.03 / 0.10 | 0.01 / 0.11 | 0.01 / 0.15 | 0.03 / 0.07 | 0.02 / 0.18 | 0.01 / 0.11 | 0.01 / 0.10 |
| slow_1p08V_125C | 0.01 / 0.08 | 0.07 / 0.15 | 0.02 / 0.09 | 0.01 / 0.10 | 0.04 / 0.09 | 0.07 / 0.15 | 0.01 / 0.09 | 0.01 / 0.06 |
| slow_1p35V_125C | 0.01 / 0.11 | 0.02 / 0.23 | 0.01 / 0.14 | 0.02 / 0.17 | 0.02 / 0.11 | 0.02 / 0.19 | 0.01 / 0.14 | 0.01 / 0.11 |
| fast_1p32V_m40C | 0.01 / 0.10 | 0.02 / 0.13 | 0.01 / 0.09 | 0.02 / 0.19 | 0.01 / 0.10 | 0.01 / 0.14 | 0.01 / 0.13 | 0.01 / 0.09 |
| fast_1p65V_m40C | 0.01 / 0.13 | 0.02 / 0.06 | 0.01 / 0.08 | 0.02 / 0.12 | 0.02 / 0.04 | 0.03 / 0.11 | 0.02 / 0.09 | 0.01 / 0.07 |
| typ_1p00V_25C | 0.01 / 0.08 | 0.06 / 0.19 | 0.01 / 0.11 | 0.03 / 0.11 | 0.09 / 0.08 | 0.07 / 0.13 | 0.02 / 0.12 | 0.02 / 0.04 |
| slow_0p90V_125C | 0.01 / 0.07 | 0.02 / 0.07 | 0.02 / 0.11 | 0.01 / 0.08 | 0.02 / 0.08 | 0.02 / 0.10 | 0.01 / 0.06 | 0.03 / 0.06 |
| slow_1p08V_150C | 0.01 / 0.08 | 0.03 / 0.12 | 0.01 / 0.12 | 0.01 / 0.11 | 0.03 / 0.09 | 0.02 / 0.17 | 0.01 / 0.22 | 0.01 / 0.13 |
| slow_1p08V_m55C | 0.02 / 0.08 | 0.05 / 0.09 | 0.02 / 0.08 | 0.01 / 0.10 | 0.02 / 0.06 | 0.03 / 0.11 | 0.01 / 0.11 | 0.02 / 0.04 |
| fast_1p32V_m55C | 0.01 / 0.10 | 0.02 / 0.11 | 0.01 / 0.08 | 0.01 / 0.12 | 0.01 / 0.09 | 0.02 / 0.13 | 0.01 / 0.15 | 0.01 / 0.11 |

The worst numerics figure of each cell at each corner at the slow-input
points, delay / slew, is given in the following table from run A's
`slow_CELL` logs.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.01 / 0.23 | 0.05 / 0.18 | 0.03 / 0.17 | 0.04 / 0.18 | 0.02 / 0.10 | 0.02 / 0.05 | 0.04 / 0.21 | 0.00 / 0.07 |
| typ_1p50V_25C | 0.01 / 0.15 | 0.19 / 0.09 | 0.02 / 0.06 | 0.05 / 0.06 | 0.03 / 0.05 | 0.02 / 0.02 | 0.03 / 0.05 | 0.01 / 0.04 |
| slow_1p08V_125C | 0.01 / 0.26 | 0.02 / 0.18 | 0.02 / 0.20 | 0.05 / 0.23 | 0.01 / 0.08 | 0.01 / 0.07 | 0.03 / 0.24 | 0.01 / 0.06 |
| slow_1p35V_125C | 0.01 / 0.15 | 0.06 / 0.13 | 0.02 / 0.10 | 0.09 / 0.18 | 0.20 / 0.05 | 0.02 / 0.02 | 0.04 / 0.07 | 0.00 / 0.06 |
| fast_1p32V_m40C | 0.01 / 0.18 | 0.06 / 0.16 | 0.02 / 0.12 | 0.06 / 0.12 | 0.24 / 0.08 | 0.01 / 0.03 | 0.09 / 0.07 | 0.01 / 0.03 |
| fast_1p65V_m40C | 0.01 / 0.12 | 0.10 / 0.11 | 0.02 / 0.07 | 0.12 / 0.07 | 0.04 / 0.04 | 0.03 / 0.03 | 0.11 / 0.09 | 0.01 / 0.03 |
| typ_1p00V_25C | 0.01 / 0.21 | 0.02 / 0.21 | 0.04 / 0.15 | 0.04 / 0.22 | 0.01 / 0.13 | 0.01 / 0.09 | 0.05 / 0.22 | 0.01 / 0.05 |
| slow_0p90V_125C | 0.01 / 0.26 | 0.04 / 0.17 | 0.06 / 0.26 | 0.06 / 0.24 | 0.01 / 0.25 | 0.01 / 0.05 | 0.05 / 0.20 | 0.01 / 0.07 |
| slow_1p08V_150C | 0.01 / 0.29 | 0.03 / 0.15 | 0.02 / 0.18 | 0.04 / 0.25 | 0.02 / 0.12 | 0.04 / 0.04 | 0.05 / 0.24 | 0.01 / 0.07 |
| slow_1p08V_m55C | 0.01 / 0.07 | 0.04 / 0.17 | 0.04 / 0.17 | 0.05 / 0.17 | 0.01 / 0.07 | 0.02 / 0.07 | 0.04 / 0.20 | 0.01 / 0.06 |
| fast_1p32V_m55C | 0.01 / 0.17 | 0.03 / 0.15 | 0.02 / 0.12 | 0.05 / 0.15 | 0.03 / 0.05 | 0.03 / 0.02 | 0.03 / 0.22 | 0.01 / 0.04 |

The worst figure over all cells and corners is 0.23 of the bound at the
spread points, a221oi_1 fall_transition at slow_1p35V_125C, C1 to Y with
A2 high and A1, B1 and B2 low, input rise at 0.047 ns and 2.9 fF,
23.029 ps in the solver against 22.977 ps in ngspice. At the slow-input
points it is 0.29, mux4_1 rise_transition at slow_1p08V_150C, S0 to X with
A0, A1, A3 and S1 high and A2 low, input rise at 2.352 ns and 1.7 fF,
106.796 ps against 107.102 ps. The numerics rows of both benches hold every
corner.

The charge function of `models/ekv_fit.va` takes the tail ln(1 + exp(-x))
of its starting value as exp(-x) past x = 30, since the logarithm rounds to
zero past x = 37 in double precision and a zero charge makes the Newton
step not a number. The message of commit aebd585 gives the stop of ngspice
that the rounding caused at slow_1p08V_m55C.

## 3 Unseen points

The worst unseen figure of each cell at each corner at the spread points,
delay / slew, is given in the following table from run A's `solver_CELL`
logs.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.16 / 0.27 | 0.50 / 0.46 | 0.37 / 0.46 | 0.60 / 0.50 | 0.52 / 0.40 | 0.27 / 0.36 | 0.38 / 0.46 | 0.20 / 0.27 |
| typ_1p50V_25C | 0.23 / 0.43 | 0.44 / 0.25 | 0.32 / 0.23 | 0.64 / 0.27 | 0.38 / 0.20 | 0.19 / 0.27 | 0.31 / 0.23 | 0.21 / 0.37 |
| slow_1p08V_125C | 0.20 / 0.19 | 0.39 / 0.39 | 0.30 / 0.39 | 0.51 / 0.44 | 0.42 / 0.28 | 0.23 / 0.18 | 0.34 / 0.39 | 0.19 / 0.19 |
| slow_1p35V_125C | 0.15 / 0.21 | 0.40 / 0.38 | 0.26 / 0.34 | 0.54 / 0.32 | 0.38 / 0.29 | 0.17 / 0.36 | 0.26 / 0.34 | 0.17 / 0.37 |
| fast_1p32V_m40C | 0.30 / 0.39 | 0.49 / 0.27 | 0.31 / 0.25 | 0.60 / 0.60 | 0.46 / 0.27 | 0.24 / 0.28 | 0.28 / 0.23 | 0.30 / 0.33 |
| fast_1p65V_m40C | 0.38 / 0.48 | 0.48 / 0.26 | 0.46 / 0.20 | 0.69 / 0.35 | 0.37 / 0.20 | 0.14 / 0.19 | 0.33 / 0.12 | 0.35 / 0.32 |
| typ_1p00V_25C | 0.28 / 0.16 | 0.41 / 0.32 | 0.28 / 0.24 | 0.49 / 0.42 | 0.46 / 0.35 | 0.42 / 0.20 | 0.37 / 0.26 | 0.26 / 0.20 |
| slow_0p90V_125C | 0.21 / 0.14 | 0.32 / 0.33 | 0.26 / 0.22 | 0.31 / 0.23 | 0.43 / 0.26 | 0.36 / 0.27 | 0.34 / 0.23 | 0.21 / 0.22 |
| slow_1p08V_150C | 0.19 / 0.21 | 0.42 / 0.36 | 0.31 / 0.36 | 0.54 / 0.36 | 0.43 / 0.27 | 0.19 / 0.18 | 0.34 / 0.36 | 0.17 / 0.20 |
| slow_1p08V_m55C | 0.33 / 0.21 | 0.72 / 0.59 | 0.43 / 0.36 | 0.70 / 0.82 | 0.85 / 0.45 | 0.32 / 0.50 | 0.42 / 0.28 | 0.31 / 0.20 |
| fast_1p32V_m55C | 0.30 / 0.37 | 0.50 / 0.32 | 0.32 / 0.29 | 0.61 / 0.79 | 0.48 / 0.31 | 0.26 / 0.33 | 0.29 / 0.29 | 0.33 / 0.32 |

The worst unseen figure of each cell at each corner at the slow-input
points, delay / slew, is given in the following table from run A's
`slow_CELL` logs.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.33 / 0.81 | 0.47 / 0.32 | 0.49 / 0.58 | 0.40 / 0.24 | 0.73 / 0.31 | 0.51 / 0.35 | 0.34 / 0.26 | 0.53 / 0.97 |
| typ_1p50V_25C | 0.46 / 0.67 | 0.80 / 0.18 | 0.47 / 0.54 | 0.62 / 0.37 | 0.61 / 0.31 | 0.36 / 0.56 | 0.47 / 0.20 | 0.42 / 0.81 |
| slow_1p08V_125C | 0.30 / 0.52 | 0.25 / 0.25 | 0.34 / 0.44 | 0.42 / 0.35 | 0.23 / 0.35 | 0.22 / 0.20 | 0.26 / 0.26 | 0.47 / 0.68 |
| slow_1p35V_125C | 0.29 / 0.61 | 0.50 / 0.30 | 0.36 / 0.41 | 0.93 / 0.39 | 0.95 / 0.24 | 0.41 / 0.46 | 0.32 / 0.23 | 0.35 / 0.65 |
| fast_1p32V_m40C | 0.37 / 0.98 | 0.75 / 0.31 | 0.67 / 0.80 | 0.62 / 0.46 | 1.49 / 0.22 | 0.35 / 0.42 | 0.82 / 0.14 | 0.75 / 1.12 |
| fast_1p65V_m40C | 0.73 / 0.92 | 0.41 / 0.22 | 0.62 / 0.64 | 0.69 / 0.51 | 0.33 / 0.34 | 0.52 / 0.42 | 0.74 / 0.21 | 0.63 / 0.88 |
| typ_1p00V_25C | 0.40 / 0.66 | 0.37 / 0.36 | 0.37 / 0.58 | 0.21 / 0.14 | 0.36 / 0.40 | 0.24 / 0.33 | 0.27 / 0.33 | 0.52 / 0.80 |
| slow_0p90V_125C | 0.31 / 0.60 | 0.26 / 0.56 | 0.29 / 0.48 | 0.25 / 0.54 | 0.25 / 0.53 | 0.06 / 0.31 | 0.18 / 0.42 | 0.43 / 0.64 |
| slow_1p08V_150C | 0.27 / 0.50 | 0.23 / 0.37 | 0.36 / 0.40 | 0.61 / 0.36 | 0.21 / 0.44 | 0.27 / 0.10 | 0.31 / 0.23 | 0.44 / 0.62 |
| slow_1p08V_m55C | 0.38 / 0.87 | 0.64 / 1.06 | 0.43 / 0.68 | 0.34 / 0.51 | 0.70 / 0.96 | 0.56 / 0.95 | 0.34 / 0.85 | 0.40 / 0.92 |
| fast_1p32V_m55C | 0.40 / 1.01 | 0.63 / 0.34 | 0.74 / 0.81 | 0.54 / 0.48 | 1.59 / 0.29 | 0.31 / 0.42 | 0.60 / 0.16 | 0.88 / 1.13 |

The spread points meet the bound at every corner, 0.85 at worst, the
nor4_2 delay at slow_1p08V_m55C. The unseen rows of both benches hold the eight corners
typ_1p20V_25C, slow_1p08V_125C, typ_1p00V_25C, slow_0p90V_125C,
slow_1p08V_150C, typ_1p50V_25C, slow_1p35V_125C and fast_1p65V_m40C, where
the worst figure is 0.97 at the slow-input points, buf_1 fall_transition
at typ_1p20V_25C. At the three other corners the slow-input points miss.
Each stands in `signoff/pending` as `miss:solver/CORNER`, left out of the
unseen rows with its playback miss (`reports/devices.md`, section 3), and
its worst case is given in the following table as the pending rows give it.

| Corner | Worst case | Solver | PSP | Unseen |
|---|---|---|---|---|
| fast_1p32V_m40C | nor4_2 D to Y with A, B and C low, input rise at 2.43 ns and 1.72 fF, delay | 14.830 ps | 17.813 ps | 1.4915 |
| slow_1p08V_m55C | a221oi_1 C1 to Y with A1 and B1 high and A2 and B2 low, input rise at 2.352 ns and 2.4 fF, slew | 429.325 ps | 453.417 ps | 1.0627 |
| fast_1p32V_m55C | nor4_2 D to Y with A, B and C low, input rise at 2.352 ns and 2.43 fF, delay | 39.778 ps | 43.213 ps | 1.5899 |

The numerics figures at these three corners lie within 0.29 of their bound
in both tables of section 2, so these misses are the fitted model's and
not the solver's.

## 4 Fault

`tests/faults/vth_scale.patch` scales vto of the nMOS fit of typ_1p20V_25C
by 1.067, the least factor in steps of 0.001 that moves the cell_fall
figure of inv_8 past the unseen bound. `tests/faults/vth_scale.py` found it
by bisection with the bench's own comparison, 0.2728 of the bound with the
committed fit, 0.9946 at 1.066 and 1.0137 at 1.067, as the patch header
gives them. Run A gives the same 0.2728 for that figure with the committed
fit. The `[[fault]]` of `signoff/dacorner.toml` expects the row
`spec:unseen_inv_8_cell_fall` to fail with the patch. The CI run of commit
aebd585 is in `reports/ci_budget.md`.

## 5 Speed

`scripts/solver_speed.py` times one whole table, every grid point of the
mode A0 to X of mux4_1 with every other input low at typ_1p20V_25C, 11
slews by 10 loads and both edges (220 transients). It ran as
`taskset -c 5 build/venv/bin/python scripts/solver_speed.py` on the tree that
became the commit after 86bfaf3 that adds the threshold stage of the fit,
on one core, with no bench or test started beside it, and printed the
times in the following table.

| Run | Wall (s) | CPU (s) | Solver over it |
|---|---|---|---|
| solver, one call | 10.0 | 10.0 | |
| ngspice, kit PSP netlist | 35.1 | 34.8 | 0.28 |
| ngspice, fitted model by OSDI | 7.6 | 7.3 | 1.31 |

The solver takes 0.28 of ngspice's time on the PSP netlist and 1.31 of its
time on the same fitted model, past the 0.5 that the plan sets, which
stands in `signoff/pending` as `miss:solver_speed/sg13g2_mux4_1`. The PSP
run, which no fit changes, took 30.2 s with the fits of c6a3bb5 and 44.9 s
on commit aebd585, so the times of a single run on this machine can differ
by half between runs.
