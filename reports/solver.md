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

The figures of this section and the next were made on the tree that became commit
c6a3bb5, with its fits and model, by `signoff run
signoff/dacorner.toml --only spec` (run A of `reports/devices.md`, section
3), whose bench logs are
`build/signoff/dacorner/spec/BENCH/CORNER/command.log`. Its solver and
slow-input benches ran at every corner for their numerics rows. The worst
numerics figure of each cell at each corner, delay / slew, is given in the
following table from run A's `solver_CELL` logs.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.01 / 0.11 | 0.02 / 0.11 | 0.01 / 0.10 | 0.02 / 0.13 | 0.02 / 0.10 | 0.02 / 0.12 | 0.01 / 0.17 | 0.01 / 0.07 |
| typ_1p50V_25C | 0.01 / 0.14 | 0.02 / 0.10 | 0.01 / 0.10 | 0.01 / 0.13 | 0.03 / 0.06 | 0.02 / 0.18 | 0.01 / 0.09 | 0.01 / 0.10 |
| slow_1p08V_125C | 0.01 / 0.08 | 0.08 / 0.14 | 0.02 / 0.07 | 0.01 / 0.11 | 0.04 / 0.09 | 0.07 / 0.14 | 0.01 / 0.12 | 0.01 / 0.07 |
| slow_1p35V_125C | 0.01 / 0.12 | 0.02 / 0.23 | 0.01 / 0.19 | 0.02 / 0.17 | 0.02 / 0.11 | 0.02 / 0.19 | 0.01 / 0.14 | 0.01 / 0.11 |
| fast_1p32V_m40C | 0.01 / 0.09 | 0.02 / 0.13 | 0.01 / 0.08 | 0.02 / 0.19 | 0.02 / 0.09 | 0.03 / 0.14 | 0.01 / 0.13 | 0.01 / 0.07 |
| fast_1p65V_m40C | 0.01 / 0.14 | 0.02 / 0.06 | 0.01 / 0.08 | 0.02 / 0.08 | 0.02 / 0.05 | 0.02 / 0.11 | 0.01 / 0.09 | 0.01 / 0.08 |
| typ_1p00V_25C | 0.01 / 0.07 | 0.06 / 0.19 | 0.02 / 0.10 | 0.03 / 0.10 | 0.09 / 0.08 | 0.07 / 0.11 | 0.02 / 0.15 | 0.05 / 0.05 |
| slow_0p90V_125C | 0.01 / 0.06 | 0.02 / 0.06 | 0.02 / 0.07 | 0.01 / 0.09 | 0.02 / 0.08 | 0.02 / 0.08 | 0.02 / 0.07 | 0.03 / 0.03 |
| slow_1p08V_150C | 0.01 / 0.09 | 0.03 / 0.13 | 0.01 / 0.12 | 0.01 / 0.12 | 0.03 / 0.09 | 0.02 / 0.17 | 0.01 / 0.22 | 0.01 / 0.13 |
| slow_1p08V_m55C | 0.01 / 0.08 | 0.02 / 0.09 | 0.04 / 0.06 | 0.02 / 0.17 | 0.02 / 0.07 | 0.02 / 0.08 | 0.02 / 0.08 | 0.01 / 0.04 |
| fast_1p32V_m55C | 0.01 / 0.11 | 0.02 / 0.15 | 0.01 / 0.09 | 0.01 / 0.13 | 0.01 / 0.09 | 0.02 / 0.14 | 0.01 / 0.16 | 0.01 / 0.06 |

The worst numerics figure of each cell at each corner at the slow-input
points, delay / slew, is given in the following table from run A's
`slow_CELL` logs.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.01 / 0.25 | 0.05 / 0.17 | 0.03 / 0.17 | 0.04 / 0.18 | 0.02 / 0.10 | 0.02 / 0.05 | 0.03 / 0.19 | 0.00 / 0.07 |
| typ_1p50V_25C | 0.01 / 0.15 | 0.18 / 0.09 | 0.01 / 0.06 | 0.07 / 0.06 | 0.03 / 0.05 | 0.02 / 0.03 | 0.04 / 0.04 | 0.01 / 0.04 |
| slow_1p08V_125C | 0.01 / 0.26 | 0.02 / 0.16 | 0.02 / 0.20 | 0.05 / 0.24 | 0.01 / 0.08 | 0.01 / 0.06 | 0.03 / 0.25 | 0.01 / 0.06 |
| slow_1p35V_125C | 0.01 / 0.16 | 0.06 / 0.13 | 0.02 / 0.09 | 0.07 / 0.17 | 0.20 / 0.05 | 0.02 / 0.02 | 0.04 / 0.07 | 0.00 / 0.06 |
| fast_1p32V_m40C | 0.01 / 0.17 | 0.07 / 0.15 | 0.02 / 0.14 | 0.07 / 0.14 | 0.16 / 0.07 | 0.01 / 0.03 | 0.08 / 0.07 | 0.01 / 0.03 |
| fast_1p65V_m40C | 0.01 / 0.12 | 0.10 / 0.11 | 0.02 / 0.07 | 0.13 / 0.08 | 0.05 / 0.06 | 0.01 / 0.03 | 0.12 / 0.08 | 0.00 / 0.03 |
| typ_1p00V_25C | 0.01 / 0.21 | 0.02 / 0.23 | 0.03 / 0.15 | 0.04 / 0.21 | 0.01 / 0.12 | 0.00 / 0.07 | 0.05 / 0.21 | 0.01 / 0.05 |
| slow_0p90V_125C | 0.01 / 0.19 | 0.03 / 0.17 | 0.05 / 0.25 | 0.04 / 0.25 | 0.01 / 0.24 | 0.02 / 0.06 | 0.05 / 0.21 | 0.01 / 0.06 |
| slow_1p08V_150C | 0.01 / 0.29 | 0.03 / 0.14 | 0.02 / 0.19 | 0.04 / 0.25 | 0.02 / 0.13 | 0.04 / 0.04 | 0.05 / 0.24 | 0.01 / 0.07 |
| slow_1p08V_m55C | 0.01 / 0.10 | 0.03 / 0.15 | 0.02 / 0.19 | 0.03 / 0.20 | 0.02 / 0.05 | 0.02 / 0.05 | 0.03 / 0.18 | 0.01 / 0.07 |
| fast_1p32V_m55C | 0.01 / 0.16 | 0.03 / 0.17 | 0.02 / 0.11 | 0.06 / 0.15 | 0.01 / 0.03 | 0.04 / 0.02 | 0.03 / 0.23 | 0.00 / 0.04 |

The worst figure over all cells and corners is 0.23 of the bound at the
spread points, a221oi_1 fall_transition at slow_1p35V_125C, C1 to Y with
A2 high and A1, B1 and B2 low, input rise at 0.047 ns and 2.9 fF,
23.028 ps in the solver against 22.976 ps in ngspice. At the slow-input
points it is 0.29, mux4_1 rise_transition at slow_1p08V_150C, S0 to X with
A0, A1, A3 and S1 high and A2 low, input rise at 2.352 ns and 1.7 fF,
106.774 ps against 107.082 ps. The numerics rows of both benches hold every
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
| typ_1p20V_25C | 0.16 / 0.27 | 0.50 / 0.45 | 0.36 / 0.46 | 0.60 / 0.49 | 0.52 / 0.40 | 0.29 / 0.36 | 0.37 / 0.45 | 0.19 / 0.27 |
| typ_1p50V_25C | 0.22 / 0.42 | 0.43 / 0.24 | 0.31 / 0.23 | 0.64 / 0.27 | 0.37 / 0.22 | 0.21 / 0.29 | 0.30 / 0.22 | 0.26 / 0.37 |
| slow_1p08V_125C | 0.20 / 0.20 | 0.40 / 0.40 | 0.30 / 0.39 | 0.50 / 0.43 | 0.43 / 0.27 | 0.23 / 0.18 | 0.34 / 0.40 | 0.20 / 0.19 |
| slow_1p35V_125C | 0.15 / 0.22 | 0.41 / 0.38 | 0.26 / 0.34 | 0.54 / 0.32 | 0.39 / 0.29 | 0.17 / 0.36 | 0.27 / 0.34 | 0.17 / 0.37 |
| fast_1p32V_m40C | 0.30 / 0.39 | 0.47 / 0.27 | 0.32 / 0.24 | 0.60 / 0.59 | 0.45 / 0.27 | 0.23 / 0.28 | 0.27 / 0.23 | 0.35 / 0.34 |
| fast_1p65V_m40C | 0.35 / 0.46 | 0.47 / 0.23 | 0.44 / 0.19 | 0.70 / 0.34 | 0.36 / 0.25 | 0.24 / 0.23 | 0.31 / 0.12 | 0.42 / 0.32 |
| typ_1p00V_25C | 0.27 / 0.16 | 0.41 / 0.32 | 0.28 / 0.24 | 0.49 / 0.41 | 0.47 / 0.35 | 0.40 / 0.19 | 0.37 / 0.26 | 0.25 / 0.20 |
| slow_0p90V_125C | 0.22 / 0.11 | 0.34 / 0.31 | 0.26 / 0.21 | 0.32 / 0.23 | 0.41 / 0.24 | 0.37 / 0.25 | 0.34 / 0.24 | 0.19 / 0.25 |
| slow_1p08V_150C | 0.19 / 0.21 | 0.42 / 0.36 | 0.30 / 0.35 | 0.53 / 0.35 | 0.43 / 0.26 | 0.20 / 0.18 | 0.34 / 0.36 | 0.17 / 0.20 |
| slow_1p08V_m55C | 0.26 / 0.19 | 0.73 / 0.69 | 0.39 / 0.45 | 0.78 / 0.97 | 0.88 / 0.55 | 0.30 / 0.53 | 0.38 / 0.17 | 0.23 / 0.23 |
| fast_1p32V_m55C | 0.29 / 0.37 | 0.49 / 0.32 | 0.32 / 0.28 | 0.60 / 0.77 | 0.47 / 0.31 | 0.28 / 0.33 | 0.29 / 0.28 | 0.35 / 0.33 |

The worst unseen figure of each cell at each corner at the slow-input
points, delay / slew, is given in the following table from run A's
`slow_CELL` logs.

| Corner | mux4_1 | a221oi_1 | xnor2_1 | o21ai_1 | nor4_2 | inv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.35 / 0.82 | 0.52 / 0.32 | 0.46 / 0.59 | 0.46 / 0.24 | 0.80 / 0.31 | 0.60 / 0.34 | 0.37 / 0.27 | 0.49 / 0.97 |
| typ_1p50V_25C | 0.34 / 0.66 | 0.54 / 0.20 | 0.63 / 0.54 | 0.87 / 0.36 | 0.48 / 0.33 | 0.68 / 0.57 | 0.73 / 0.21 | 0.66 / 0.80 |
| slow_1p08V_125C | 0.30 / 0.53 | 0.24 / 0.25 | 0.33 / 0.44 | 0.55 / 0.36 | 0.22 / 0.35 | 0.22 / 0.19 | 0.26 / 0.26 | 0.48 / 0.68 |
| slow_1p35V_125C | 0.28 / 0.61 | 0.46 / 0.30 | 0.38 / 0.41 | 0.94 / 0.39 | 0.88 / 0.24 | 0.47 / 0.46 | 0.34 / 0.23 | 0.37 / 0.66 |
| fast_1p32V_m40C | 0.40 / 0.97 | 0.86 / 0.30 | 0.77 / 0.80 | 0.91 / 0.46 | 1.73 / 0.21 | 0.28 / 0.41 | 0.72 / 0.14 | 0.90 / 1.11 |
| fast_1p65V_m40C | 0.64 / 0.91 | 0.63 / 0.28 | 1.12 / 0.64 | 0.71 / 0.49 | 0.95 / 0.42 | 1.29 / 0.47 | 1.17 / 0.23 | 1.20 / 0.86 |
| typ_1p00V_25C | 0.38 / 0.67 | 0.34 / 0.34 | 0.39 / 0.59 | 0.21 / 0.15 | 0.33 / 0.39 | 0.18 / 0.35 | 0.27 / 0.34 | 0.49 / 0.81 |
| slow_0p90V_125C | 0.27 / 0.61 | 0.19 / 0.48 | 0.29 / 0.48 | 0.21 / 0.55 | 0.20 / 0.48 | 0.23 / 0.27 | 0.22 / 0.43 | 0.38 / 0.66 |
| slow_1p08V_150C | 0.28 / 0.50 | 0.25 / 0.38 | 0.35 / 0.40 | 0.63 / 0.36 | 0.24 / 0.44 | 0.26 / 0.10 | 0.29 / 0.23 | 0.45 / 0.63 |
| slow_1p08V_m55C | 0.35 / 1.08 | 0.76 / 1.31 | 0.41 / 0.93 | 0.60 / 0.45 | 0.82 / 1.02 | 0.76 / 0.85 | 0.28 / 0.81 | 0.40 / 1.12 |
| fast_1p32V_m55C | 0.40 / 1.01 | 0.72 / 0.33 | 0.76 / 0.81 | 0.73 / 0.48 | 1.80 / 0.29 | 0.41 / 0.41 | 0.49 / 0.16 | 0.91 / 1.13 |

The spread points meet the bound at every corner, 0.97 at worst, o21ai_1
A2 to Y with A1 low and B1 high at slow_1p08V_m55C, input rise at 0.85 ns
and 0.198 pF, fall_transition 1,701.114 ps in the solver against
1,622.360 ps in PSP. The unseen rows of both benches hold the seven corners
typ_1p20V_25C, slow_1p08V_125C, typ_1p00V_25C, slow_0p90V_125C,
slow_1p08V_150C, typ_1p50V_25C and slow_1p35V_125C, where the worst figure
is 0.94 at the slow-input points, o21ai_1 delay at slow_1p35V_125C. At the
four other corners the slow-input points miss. Each stands in
`signoff/pending` as `miss:solver/CORNER`, left out of the unseen rows with
its playback miss (`reports/devices.md`, section 3), and its worst
slow-input case is given in the following table as the pending rows give
it.

| Corner | Worst slow-input case | Solver | PSP | Unseen |
|---|---|---|---|---|
| fast_1p32V_m40C | nor4_2 D to Y with A, B and C low, input rise at 2.43 ns and 1.72 fF, delay | 14.363 ps | 17.813 ps | 1.7252 |
| fast_1p65V_m40C | inv_8 A to Y, input fall at 2.352 ns and 2.45 fF, delay | 30.051 ps | 32.638 ps | 1.2935 |
| slow_1p08V_m55C | a221oi_1 A1 to Y with A2 high and B1, B2 and C1 low, input fall at 2.352 ns and 2.4 fF, slew | 259.965 ps | 244.021 ps | 1.3068 |
| fast_1p32V_m55C | nor4_2 D to Y with A, B and C low, input rise at 2.352 ns and 2.43 fF, delay | 39.323 ps | 43.213 ps | 1.8004 |

The numerics figures at these four corners lie within 0.29 of their bound
in both tables of section 2, so these misses are the fitted model's and
not the solver's.

## 4 Fault

`tests/faults/vth_scale.patch` scales vto of the nMOS fit of typ_1p20V_25C
by 1.068, the least factor in steps of 0.001 that moves the cell_fall
figure of inv_8 past the unseen bound. `tests/faults/vth_scale.py` found it
by bisection with the bench's own comparison, 0.2892 of the bound with the
committed fit, 0.9870 at 1.067 and 1.0061 at 1.068, as the patch header
gives them. Run A gives the same 0.2892 for that figure with the committed
fit. The `[[fault]]` of `signoff/dacorner.toml` expects the row
`spec:unseen_inv_8_cell_fall` to fail with the patch. The CI run of commit
aebd585 is in `reports/ci_budget.md`.

## 5 Speed

`scripts/solver_speed.py` times one whole table, every grid point of the
mode A0 to X of mux4_1 with every other input low at typ_1p20V_25C, 11
slews by 10 loads and both edges (220 transients). It ran as
`taskset -c 5 build/venv/bin/python scripts/solver_speed.py` on the tree that
became commit c6a3bb5, on one core, with no bench or test started beside
it, and printed the times in the following table.

| Run | Wall (s) | CPU (s) | Solver over it |
|---|---|---|---|
| solver, one call | 11.1 | 11.1 | |
| ngspice, kit PSP netlist | 30.2 | 29.9 | 0.37 |
| ngspice, fitted model by OSDI | 7.8 | 7.4 | 1.43 |

The solver takes 0.37 of ngspice's time on the PSP netlist and 1.43 of its
time on the same fitted model, past the 0.5 that the plan sets, which
stands in `signoff/pending` as `miss:solver_speed/sg13g2_mux4_1`. A run of
the same command a few minutes earlier, with the fault script of section 4
and the node command running beside it, printed 12.1 s, 30.6 s and 8.8 s
wall. The PSP run, which no fit changes, took 44.9 s on commit aebd585, so
the times of a single run on this machine can differ by half between runs.
