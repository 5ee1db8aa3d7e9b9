# dacorner

dacorner re-characterises IHP SG13G2 standard cells with ngspice 45 at the
kit's corners and at PVT points that the kit does not ship. It writes NLDM
Liberty for eight cells at eleven corners. Each side-input state under
which the output depends on an input is measured as a mode, modes whose
tables agree within 2 % or 1 ps share one conditional timing group, and
each select input of mux4 also carries one topological group per sense.
Every number in the libraries comes from the project's own ngspice runs of
the kit's netlists.

## 1 Commands

The two commands below build and check the project.

| Command | What it does |
|---|---|
| `make lib` | installs the Python packages and writes every Liberty file under `lib/` |
| `make check` | installs the packages, runs the tests, rebuilds the CI sample into `build/lib/sample/` and checks the centres of the committed tables, checks the written groups of the committed library of its corner and of the committed sample library against the modes it measured, and runs `signoff run signoff/dacorner.toml` whole |

`make check` fails when any of its steps fails. CI runs it through
`.ci/run`, which also prints `signoff/pending`.

`make install` makes the Python environment `build/venv` with the
packages of `pyproject.toml`. `make tools` runs it and then checks for the
tools of section 2, and `make lib`, `fit`, `sample`, `written` and `test`
run `make tools` first. `make signoff` runs `make install` and the OSDI
target `build/models/ekv_fit.osdi` first, without the tool check. The OSDI
target needs only `models/ekv_fit.va` and OpenVAF, and runs neither
`make install` nor the tool check. The project's commands are run with
that environment's python, as `build/venv/bin/python -m dacorner`,
because the system's python lacks `lmfit` and the other packages. The
kit is read from `$PDK_ROOT/ihp-sg13g2`, and PDK_ROOT is `/opt/pdk` when
it is not set.

One cell at one corner is one command, written to a folder of its own.

    build/venv/bin/python -m dacorner lib --corner typ_1p20V_25C --cell sg13g2_nand2_1 --out build/one

`build/venv/bin/python -m dacorner lib --help` explains each option. A
library already in the output folder is only replaced by a build of all
its cells, so the command above refuses `--out lib` and names the seven
cells that it would drop. A library meant for Yosys must hold an inverter
and a buffer. ABC stops on a library without either of them ("ABC failed
with status B") and on a library of fewer than three kinds of cell
(`reports/reliability.md`, section 5).

The full build writes one library for each of the eleven corners of the
locked list. It starts each cell on the kit's grid with the points of
`cells/cells.toml` added and refines that grid at each corner. Each pass
predicts the interpolation error of every interval from the second
differences of every mode's tables and adds a point where the prediction
exceeds 2 % or 1 ps, whichever is larger, for at most three passes and
twelve points per axis over the kit's grid. The three grid-cell centres
predicted worst in each written group are then simulated for each of its
modes and compared with the tables. A centre past the arc bound of 5 % or
2 ps splits both of its intervals, and the centres of the new grid cells
inside it are confirmed again, for at most six split passes and sixteen
points per axis over the kit's grid. A pass simulates only the points that
it adds. Every added index is rounded to the six significant digits that
the Liberty writer keeps, so the written grid is the simulated one.

The libraries set no `max_transition`. Past the last slew index of every
table, 2.5074 ns, OpenSTA extrapolates without a warning and no figure is
checked, so a flow should set its own limit there (for example
`set_max_transition 2.5074`).

A cell whose groups still lie past the arc bound after the split passes is
left out of that corner's library. The build still exits 0, since only a
failed run stops it, and it never edits `signoff/pending`. It prints the
row to add, `dacorner:liberty:CELL/CORNER/present` with the worst figure,
and a `miss:refine/CELL/CORNER` row for each written cell whose centres lie
past 2 % or 1 ps. `make lib` prints a table of the passes, grids and
centres.

A conditional or merged group is rated at a centre against each of its
modes. A topological group holds at each point the slowest mode of its
sense with that mode's slew, so it is rated against that mode alone.

A full build of typ_1p20V_25C also writes the sample library
`lib/sample/dacorner_typ_1p20V_25C.lib`. It holds the same cells and modes
on the sub-grid of each cell's grid, the first and the last index of each
axis and every third index between them, with the groups merged and the
pin capacitance taken on that sub-grid.

The CI sample, `make sample`, rebuilds typ_1p20V_25C on the sub-grids of
the committed library, every mode of the cells that library holds, and
writes `build/lib/sample/dacorner_typ_1p20V_25C.lib`, which the
`[[rebuilt]]` entry of the sign-off compares with the committed sample
library. Its window probes take the largest slew and the least and largest
load, which every sub-grid keeps, so each of its points is simulated with
the window and step of the full build. It then predicts, with the routine
of `make lib`, the centres of every written group of the committed
typ_1p20V_25C library that are worst on the committed tables, twice as
many as `make lib` confirms (six, or eight where a fourth centre ties the
third), the first of them those that `make lib` confirmed. It simulates
every mode of the group there and interpolates only the committed tables,
since the sub-grid cannot be interpolated at the committed centres. It
prints a table of the worst figure of each cell and fails on any figure
past 5 % or 2 ps.

The side states of one related pin, output and sense whose four tables
agree at every entry within 2 % or 1 ps, whichever is larger, share one
timing group. Its tables are the entry-by-entry maximum of its modes, and
its `when` is the OR of their states, minimised with the states in which
the arc does not exist as don't-cares. `--merge PERCENT,PS` of `lib` sets
another tolerance, which the library's header comment then names, but
only the default is signed off. `lib` prints the groups before and after
merging for each cell and corner (`reports/merge.md`). The measured modes
of each corner are written to `build/modes/` for the written-arcs check.

Each command puts every deck of its cells and corners into one pool with
one worker per core. Decks of an earlier stage run first (truth table, then
settling window, then grid), and within a stage the largest deck runs
first. A cell with few modes has its grid cut into decks of whole slew rows,
at least eight decks a cell. `lib` ends with a table of the decks,
transients and CPU-seconds of each cell and corner and the cores kept busy.

The log of every deck that passed is kept under `build/cache/`, keyed on
the deck text, the start-up file, the digest of every file that the deck
reads through its `.lib` and `.include` cards, the OSDI models and the
ngspice program. A deck with the same key is not simulated again, so a
build that stopped resumes where it stopped, and a changed deck, model or
netlist is simulated afresh. Each entry records the key of the deck that
made it and the SHA-256 of key and log, both checked on every read, and
its log must hold exactly the deck's points. An entry that fails either
check is named on stderr, moved aside with the suffix `.rejected` and its
deck simulated again. The full build of eight cells at eleven
corners left 580 MB in the cache and took 2.05 hours on 8 cores
(`reports/performance.md`, section 6). Deleting
`build/cache/` forces every deck to be simulated again. `DACORNER_CACHE`
names another cache folder, and `DACORNER_WORKERS` another number of
workers, a whole number of at least 1.

A build locks its work, modes and output folders with an flock on the
file `.dacorner.lock` in each, which the kernel releases however the
build ends, and a second build on any of them is refused at once, naming
the process that holds it. Its pool workers and their ngspice runs are
killed by the kernel when the build ends, by any means. A bad worker
count, an output, work or cache folder that cannot be written, a garbled
`cells/cells.toml`, named with the line of its fault, a value of it of
the wrong type or range, and a control input that the cell does not have
each stop the build with one line before its first simulation. A full
build that leaves every cell of a corner out removes that corner's
library from its output folder, names it and prints the corner's row
`dacorner:liberty:CORNER/present`.

The tests in `tests/test_reliability.py`, `tests/test_cache.py` and
`tests/test_cells.py` hold the refused builds, the lock released when its
holder is killed, the spoiled entries and the entries of other decks, the
wrong-typed values and the corner left empty. They run as root, who writes through any file
mode, so a sysfs folder, where no process may make a file, stands for a
read-only one. The output folder on a read-only bind mount and the
signals sent to a running build run only in `scripts/reliability.sh`, as
root on a clean clone (`reports/reliability.md`, sections 2 and 3).

Six more commands measure the method itself and its libraries. In the
table below, `python` is the environment's `build/venv/bin/python`.
`written`, `leakage`, `corners` and `histogram` run no simulator and need
none of the tools of section 2.

| Command | What it prints |
|---|---|
| `python -m dacorner midpoints --corner CORNER --cell CELL` | each grid interval rated against 2 % or 1 ps by simulated midpoints |
| `python -m dacorner stepcheck --corner CORNER --cell CELL` | every mode at the four grid corners against a 0.1 ps fixed-step run, rated against 0.5 % or 0.2 ps |
| `python -m dacorner leakage --corner CORNER` | the input vector of each written cell whose leakage lies furthest from the kit's |
| `python -m dacorner histogram --corner CORNER` | writes `reports/kit_CORNER.md` and `build/histograms/kit_CORNER.png`, the error against the kit's tables per arc class, from the last `signoff run` |
| `python -m dacorner corners` | every corner with its PVT and whether it is extrapolated |
| `python -m dacorner written --lib LIB --modes JSON` | every group of each written library (`--lib` repeats) against the measured modes of its corner, at every point of the modes, which lie on the written grid or on its sub-grid, failing on a cell of the library without measured modes |

`make fit` sweeps every transistor geometry of the eight cells with the
kit's PSP models at each corner and fits one EKV-style model per device
type and corner (`dacorner/fit/`). The fit takes the drain current at three
body biases and the drain-node capacitance with the gate at 0 and at VDD,
the biases that a stack and a switching output pass. It also takes each
transistor's PSP current at the biases where its cell switches, read from
every side state of the eight cells under the last slew of the starting
grid into its first load, where the output crosses each tenth of VDD,
since a cell's switching threshold follows the balance of its pull-up and
pull-down currents to a few tenths of a percent. At the same biases it
takes the drain conductance, the transconductance and the capacitance of
the drain and the source node, which set how far the output lags its
transfer curve under a slow input. A last current stage fits both device
types at once and also takes the DC switching threshold of every side
state, found by a PSP sweep of the input (`decks/threshold.sp`), as the
model's currents at PSP's node voltages there move it. It writes
`models/fitted/CORNER.toml`, which is committed, and `reports/devices.md`
with the residuals on fitted and held-out points. The same equations are in
`models/ekv_fit.va`, which `make build/models/ekv_fit.osdi` compiles with
OpenVAF.

`python -m dacorner playback --cell CELL` is a `[[bench]]` of
`signoff/dacorner.toml`. It simulates the cell at six points off every
written grid of its corner, two light loads below 10 fF and four at shares
of its largest load, once with the kit's PSP netlist and once with every
transistor replaced by the fitted model. It prints the worst delay and slew
error as a share of 5 % or 2 ps, which `[[spec]]` rows hold to 1 at every
corner whose fitted model meets that bound. A corner whose model misses is
left out of those rows and stands in `signoff/pending` with its worst
figure. `python -m dacorner node --corner CORNER --cell CELL` prints the
output-node capacitance of a cell with output high, at mid-rail and low,
with both models (`reports/devices.md`, section 4).

The project's own transient solver (`dacorner/solver/`) simulates a kit
cell netlist with the fitted models of `models/fitted/`. It builds the
modified nodal equations of the cell, its supplies, held side inputs, input
ramp and load, and integrates them by the trapezoidal rule after one
backward Euler step, with damped Newton iterations and a time step set by
the truncation error. One call simulates a whole batch of slews, loads and
arcs. `python -m dacorner solver --cell CELL` is a `[[bench]]` of
`signoff/dacorner.toml`. It runs every written conditional arc of the cell
at six points off every written grid and off the playback points, in the
solver, in ngspice on the kit's PSP netlist and in ngspice on the fitted
model, with the deck's ramp, thresholds and largest step. It prints the
worst error of each Liberty table kind against PSP as a share of 5 % or
2 ps (the unseen figures) and against the fitted model as a share of 1 % or
0.2 ps (the numerics figures). `scripts/solver_speed.py` times one whole
table of mux4_1 in the solver and in ngspice. The figures and times are in
`reports/solver.md`.

Both benches end each point at its own window, in ngspice and in the
solver alike. The window is twice the delay plus four output slews of the
slower edge over every written group of the cell, at the grid point above
the point (the least slew and the least load index at or past it), and
never shorter than 1 ns, since ngspice takes its first steps from the end
time. A point past the last index of either axis is refused. Where the
corner's library lacks the cell, the bench takes its points from the
build's starting grid and its window from the build's probe decks. The
largest step stays a twentieth of the largest bench slew. A point whose
output has not settled is rerun with its window doubled, as in the arc
deck.

`python -m dacorner slow --cell CELL` is the `[[bench]]` `slow_CELL` of
`signoff/dacorner.toml`. It takes two points in the last slew interval and
the first load interval of the grid that the two benches above take their
points from. The first lies at half of each interval, and the second at
three quarters of the slew interval and a quarter of the load interval,
with slews rounded to four significant digits and loads to three. A point
that the rounding puts on an index or outside its interval is refused.
There the delay is a few ps of a ramp several ns long and is set by the
balance of the cell's pull-up and pull-down currents near its switching
threshold, which the points of the other two benches do not reach. The bench runs both points in every side state of each arc,
five for o21ai_1 and 64 for mux4_1, in ngspice with PSP and with the
fitted model and in the solver, with the window and largest step of its
own points. It prints the figures of the playback bench and of the solver
bench, under their names and bounds, and the playback figures again by
the Liberty table of the output's edge, as `playback_cell_fall_excess` and
the like. With `--arc PIN WHEN`, repeated for
more, it runs only the named side states, each given as Liberty's `when`
over every other input, and stops on one that is no side state of the
cell. The benches whose names begin with `case_` run it so on the seven
side states whose playback figures the refit of the fitted models at
commit aebd585 took past the bound, each at the corners where that
happened. The rows `refit_slow_CELL_QUANTITY` hold the figures that the
later repair of the fits took past the bound, each at the corners where it
holds. The corners where one still misses are a stretch row, printed and
gating nothing, with its row in `signoff/pending` (`reports/devices.md`,
section 3). With `--point SLEW LOAD`, in ns and pF and repeated for more, it
runs the named points in place of its own, each refused on an index of the
cell's grid or outside it. The bench `case_o21ai_1_heavy` runs so the
falling output of o21ai_1 into 0.24 pF at slow_1p08V_m55C, which the
threshold stage of the fit took past the bound.

Its ngspice runs are one deck per input, output and sense,
`decks/states.sp`, eight for mux4_1 with each model. The deck holds the
side inputs as DC sources and sets them before each point, so each edge
starts from the operating point of its own initial vector, as in the arc
deck. Each result line names its point by index, and a stray, repeated or
missing point or an unreadable line stops the bench. A point whose output
has not settled is rerun with its window doubled, as in the arc deck. At
fast_1p65V_m40C and typ_1p20V_25C, every delay and slew of o21ai_1 and
mux4_1 from these decks equals that of one arc deck per side state.

## 2 Tools

The project needs the following tools of the machine image. `make tools`
stops with a message naming any of them but `signoff` that is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, configured in `signoff/dacorner.toml` |
| ngspice 45 | every simulation, with the kit's `.spiceinit` and `cornerMOSlv.lib` |
| OpenSTA (`sta`), Yosys | read the written Liberty inside `signoff` |
| Icarus Verilog | truth tables of the kit's Verilog models |
| OpenVAF | the fitted Verilog-A model, played back in ngspice inside `signoff` |

Only the last line `SIGNOFF PASS` of `signoff run` means that the libraries
are signed off. `SIGNOFF OPEN` means that everything that failed stands on
the pending list `signoff/pending`, which names what is not built or not met
yet. No release is made while that list holds a row.

## 3 Layout

The stages of the flow are Python packages under `dacorner/`, following the
plan in the architecture document, section 1. Deck templates are in
`decks/`, the control inputs of each cell in `cells/cells.toml`, the written
libraries in `lib/`, the fitted model and its parameters in `models/`, short
reports in `reports/`, the scripts of the reliability cases and of the
solver's speed in `scripts/` and the design review table in
`doc/design_review.rst`. The solver is the package `dacorner/solver/`, and
its benches are in `dacorner/checks/solver.py`, and the slow-input bench
is in `dacorner/checks/slow.py`. Everything generated goes to `build/`.
