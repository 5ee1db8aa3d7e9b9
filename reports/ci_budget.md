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
the committed one. In its `spec` check it runs the playback, solver and
slow-input benches of every cell, each at the corners that its rows hold,
so the solver and slow-input benches run at all eleven corners for their
numerics rows and the playback benches at the five corners of theirs, and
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

Both runs are of commit aebd585, whose code, fits and sign-off
configuration are those of the commits that follow it, which change
documents only. The 2-core run came first and the 8-core run after it,
each alone on the machine but for edits of documents. Each ended with 479
tests passed and 2 expected failures, `centre check: PASS` (1,280
figures), `written arcs: PASS` (106 groups), `SIGNOFF PASS` with `rebuilt`
passed, `spec` 160 of 160 and faults 5 of 5, and exit 0. The wall time of
each step is given in the following table.

| Step | Wall on 2 cores (s) | Wall on 8 cores (s) |
|---|---|---|
| install (`make install`, a new venv from PyPI) | 54 | 49 |
| tool check and unit tests (`make test`) | 122 | 101 |
| sample rebuild of typ_1p20V_25C on the sub-grid, eight cells, and its centre check (`make sample`) | 470 | 151 |
| written-arcs check and the fitted model compiled by OpenVAF | 4 | 5 |
| `signoff run` at eleven corners (`make signoff`) | 2,765 | 1,064 |
| whole `.ci/run` | 3,415 | 1,371 |

The whole run took 56.9 minutes and 6,348 CPU-seconds on 2 cores. That is
within the limit of 60 minutes, by 3.1 minutes, but past the 45 minutes
that the plan sets before the mapping and timed-path benches, by 11.9
minutes. The miss stands in `signoff/pending` as `miss:ci_time/two_cores`.
On 8 cores the run took 22.9 minutes and 7,560 CPU-seconds.

The sample's pool and its centre pool are given in the following table,
as `make sample` printed them.

| Pool | 2 cores | 8 cores |
|---|---|---|
| sample rebuild, wall | 373.4 s | 113.8 s |
| sample rebuild, CPU | 733.9 CPU-s | 887.3 CPU-s |
| centre check, wall | 88.9 s | 30.4 s |
| centre check, CPU | 174.4 CPU-s | 235.8 CPU-s |

The checks of `signoff run` took the following times on their own clocks,
which overlap.

| Check | 2 cores (s) | 8 cores (s) |
|---|---|---|
| `logic` | 1,138 | 331 |
| `arcs` | 1,507 | 405 |
| `spec` | 2,370 | 729 |
| faults | 394 | 334 |

By the file times of its bench folders, a `signoff run --only spec` of the
same tree on 8 cores ran the slow-input benches for 1,886 s over their 88
runs of a cell at a corner, against 2,096 s for the solver benches and
789 s for the playback benches (`reports/solver.md`, section 5).

## 3 Host

A mux4_1 transient of the sample took 205.6 ms of CPU in the 2-core run
and 243.8 ms in the 8-core run, as the pool counts it with the start of
each deck, for the same 2,816 transients in 129 decks. The earlier runs
of commit bc5b74d took 292.7 ms and 180.1 ms. The decks are the same in
all four, so the CPU of one transient on this machine varies by up to 1.6
times between runs, for a cause that was not measured, and a single run
of the whole CI on 2 cores can differ from another by several minutes.

## 4 Outlook

`signoff run` is 81 % of the 2-core run, and `spec` the longest of its
checks. The solver is slower than ngspice on the same fitted model
(`reports/solver.md`, section 5, listed as `miss:solver_speed/sg13g2_mux4_1`),
and its planned speed-up, to half of ngspice's time, is the next cut in
cost. The mapping and timed-path benches are still to come, and the whole
run must then stay within 60 minutes on 2 cores, which leaves 3.1 minutes
today. No gate is eased.
