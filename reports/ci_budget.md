# CI budget: measured time on 2 and 8 cores

## 1 Design

CI runs `.ci/run`, which calls `make check`. Its steps are the
installation of the Python environment, the unit tests, the rebuild of the
sample corner typ_1p20V_25C on the sub-grid of its committed grids with
the check of the committed tables at their grid-cell centres, the
written-arcs check of the committed library and the committed sample
library with the compile of the fitted model by OpenVAF, and
`signoff run signoff/dacorner.toml`. The sign-off judges the committed
Liberty of all eleven corners and compares the rebuilt sample library with
the committed one. In its `spec` check it plays the fitted models back
against PSP and runs the solver bench of every cell at every corner, and
it plants the five faults, each in a copy of the project. It is one step
here, because its checks run side by side and their own clocks overlap.

The budget of the architecture document, section 12, is given in the
following table.

| Run | Budget |
|---|---|
| whole `.ci/run` on the 8 cores of the machine it runs on | 60 minutes |
| whole `.ci/run` on 2 cores, before the mapping and timed-path benches | 45 minutes |
| whole `.ci/run` on 2 cores, with them | 60 minutes, listed in `signoff/pending` while past it, with a hard limit of 120 minutes |

Both runs are measured on a clean clone beside the shared folder, with an
empty HOME and `CI=true`, under `/usr/bin/time`, each alone on the
machine. The 2-core run is held to cores 0 and 1 by `taskset -c 0,1`. The
wall time of each step is taken from the times at which the step wrote its
last file (the clone's `.git` folder for the start, then
`build/venv/installed`, `.pytest_cache`, `build/modes/`,
`build/models/ekv_fit.osdi` and `build/signoff/dacorner/report.json`).

## 2 Current figures

Both runs are of commit bc5b74d, one after the other with nothing else
running. Each ended with 436 tests passed and 2 expected failures,
`centre check: PASS` (1,280 figures), `written arcs: PASS` (106 groups),
`SIGNOFF PASS` with `rebuilt` passed and faults 5 of 5, and exit 0. The
wall time of each step is given in the following table.

| Step | Wall on 2 cores (s) | Wall on 8 cores (s) |
|---|---|---|
| install (`make install`, a new venv from PyPI) | 46 | 35 |
| tool check and unit tests (`make test`) | 116 | 72 |
| sample rebuild of typ_1p20V_25C on the sub-grid, eight cells, and its centre check (`make sample`) | 638 | 112 |
| written-arcs check and the fitted model compiled by OpenVAF | 4 | 3 |
| `signoff run` at eleven corners (`make signoff`) | 2,029 | 757 |
| whole `.ci/run` | 2,833 | 979 |

The whole run took 47.2 minutes and 5,254 CPU-seconds on 2 cores. That is
within the limit of 60 minutes, but the 45 minutes that the plan sets
before the mapping and timed-path benches are not reached, by 2.2
minutes. The miss stands in `signoff/pending` as
`miss:ci_time/two_cores`. On 8 cores the run took 16.3 minutes and
4,721 CPU-seconds.

The earlier runs of commit bef19c9 on 2 cores and of 514521b on 8 cores
took 5,388 s and 1,960 s. The 2-core run then shared the machine with a
second CI run on the other six cores, so the steps compare only roughly.
The sample step fell from 2,514 s to 638 s on 2 cores.

The sample's pool and its centre pool are given in the following table,
as `make sample` printed them.

| Pool | 2 cores | 8 cores |
|---|---|---|
| sample rebuild, wall | 533.0 s | 84.7 s |
| sample rebuild, CPU | 1,027.8 CPU-s | 663.4 CPU-s |
| centre check, wall | 95.0 s | 20.9 s |
| centre check, CPU | 186.6 CPU-s | 161.8 CPU-s |
| mux4_1 share of the rebuild's CPU | 80 % (824.2 CPU-s) | 76 % (507.1 CPU-s) |

The checks of `signoff run` took the following times on their own clocks
in the 2-core run: `logic` 667 s, `arcs` 1,420 s, `spec` 1,673 s and the
five faults 354 s. In the 8-core run they took 178 s, 298 s, 411 s and
344 s.

## 3 Host

A mux4_1 transient of the sample took 292.7 ms of CPU on 2 cores and
180.1 ms on 8 cores, as the pool counts it with the start of each deck.
The decks are the same in both runs, so the 2-core run spent 1.6 times
the CPU on each, for a cause that was not measured. The sub-grid puts 20
points in each mux4_1 deck where the whole grid put 110, so each
transient carries a larger share of the start of ngspice and the loading
of the models than the 247.9 ms of the earlier 2-core run, on the whole
grid, did.

## 4 Bench windows

Each playback and solver point now ends at its own window (README,
section 1). `signoff run signoff/dacorner.toml --only spec` was run on a
clean clone of commit fc069a7 and of commit 96f8fef, which differ in the
benches only by their windows. The first run shared the machine with a
build of typ_1p20V_25C, the second ran alone. Every figure of the 80
`[[spec]]` rows at each of their corners, 816 in all, is the same in both
runs, and each of the 167 bench logs is equal to the byte, so no figure
moved. No bench deck was rerun with a doubled window, against 339 before.
The `spec` check took 411 s beside the build and 342 s alone on its own
clock on 8 cores, so these two times do not compare.

A first form of the windows ended light points at their own window of a
few hundred picoseconds. ngspice takes its first time step from a
hundredth of the end time and the step after its first breakpoint from a
fiftieth, so that end changed the steps of the edge itself, and 17
figures moved by more than 0.01 of their bound, the largest
`numerics_o21ai_1_rise_transition` at fast_1p32V_m40C by 0.065. With every
window held at 1 ns or more, none moved. A largest step from the table's
output slew in place of the largest bench slew moved 82 figures by more
than 0.01, at most 0.14, so the step stays as it was.

The windows save little time. Light points end sooner, but a heavy point
now ends at twice the settling time of the grid point above it, which can
lie far above the point (nor4_2 at 0.85 ns and 0.396 pF at
slow_0p90V_125C runs 111 ns, where the first window ran 6.6 ns and
reruns of 13.2 ns and more). With the first form of the windows, every
bench of typ_1p20V_25C and slow_0p90V_125C, run outside `signoff` before
and after the change side by side, took 635.9 and 634.3 CPU-seconds. The
1 ns floor lengthens only the light points of that form.

## 5 Outlook

The sub-grid sample brought the 2-core run from about 90 minutes to
47.2, and `signoff run` is now 72 % of it. Of its checks, `spec` is the
longest, and the solver benches take most of `spec`. The solver of
section 5 of the architecture document is still slower than ngspice on
the same fitted model (`reports/solver.md`, section 5), and its planned
speed-up, at half the time of ngspice, is the next cut in cost. The
mapping and timed-path benches are still to come, and the whole run must
then stay within 60 minutes on 2 cores. No gate is eased and every check
keeps all eleven corners.
