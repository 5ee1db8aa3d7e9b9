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
numerics rows and the playback benches at the seven corners of theirs, and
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

Both runs are on 2 cores, of commit c6a3bb5 and of commit d816625, which
adds the playback benches of the spread points at typ_1p50V_25C and
slow_1p35V_125C, 16 runs of a cell at a corner. Commit d816625 has the
code, fits and sign-off configuration of the commits that follow it,
which change documents and `signoff/pending` only. Each run was alone on
the machine but for edits of documents. Each ended with 501 tests passed
and 1 expected failure, `centre check: PASS` (1,280 figures),
`written arcs: PASS` (106 groups), `SIGNOFF PASS` with `rebuilt` passed,
`spec` 168 of 168 and faults 5 of 5, and exit 0. The wall time of each
step is given in the following table.

| Step | c6a3bb5 (s) | d816625 (s) |
|---|---|---|
| install (`make install`, a new venv from PyPI) | 23 | 21 |
| tool check and unit tests (`make test`) | 59 | 59 |
| sample rebuild of typ_1p20V_25C on the sub-grid, eight cells, and its centre check (`make sample`) | 307 | 275 |
| written-arcs check and the fitted model compiled by OpenVAF | 2 | 2 |
| `signoff run` at eleven corners (`make signoff`) | 1,645 | 1,488 |
| whole `.ci/run` | 2,037 | 1,846 |

The run of d816625 took 30.8 minutes and 3,419 CPU-seconds, within the 45
minutes that the plan sets before the mapping and timed-path benches, and
that of c6a3bb5 took 33.9 minutes and 3,798 CPU-seconds. Neither commit
was run on 8 cores.

The sample's pool and its centre pool are given in the following table,
as `make sample` printed them.

| Pool | c6a3bb5 | d816625 |
|---|---|---|
| sample rebuild, wall | 246.5 s | 216.9 s |
| sample rebuild, CPU | 486.3 CPU-s | 427.8 CPU-s |
| centre check, wall | 56.4 s | 54.1 s |
| centre check, CPU | 111.0 CPU-s | 106.4 CPU-s |

The checks of `signoff run` took the following times on their own clocks,
which overlap.

| Check | c6a3bb5 (s) | d816625 (s) |
|---|---|---|
| `logic` | 741 | 495 |
| `arcs` | 908 | 806 |
| `spec` | 1,419 | 1,281 |
| faults | 226 | 199 |

## 3 Host

A mux4_1 transient of the sample took 134.6 ms of CPU in the run of
c6a3bb5 and 117.3 ms in that of d816625, as the pool counts it with the
start of each deck, for the same 2,816 transients in 129 decks. The
2-core run of commit aebd585, whose sample decks are the same, took
205.6 ms a transient and 56.9 minutes in all, and the runs of commit
bc5b74d took 292.7 ms on 2 cores and 180.1 ms on 8. The CPU of one
transient on this machine so varies by up to 2.5 times between runs, for a
cause that was not measured, and the 30.8 minutes of d816625 may be well
past 45 minutes on a slower host. The run of d816625 was faster than that
of c6a3bb5 although it holds 16 more bench runs, which is the host's
variation, not the change.

## 4 Outlook

`signoff run` is 81 % of the 2-core run, and `spec` the longest of its
checks. The solver is slower than ngspice on the same fitted model
(`reports/solver.md`, section 5, listed as `miss:solver_speed/sg13g2_mux4_1`),
and its planned speed-up, to half of ngspice's time, is the next cut in
cost. The mapping and timed-path benches are still to come, and the whole
run must then stay within 60 minutes on 2 cores. No gate is eased.
