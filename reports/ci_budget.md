# CI budget: measured time on 2 and 8 cores

## 1 Design

CI runs `.ci/run`, which calls `make check`. Its steps are the
installation of the Python environment, the unit tests, the rebuild of the
sample corner typ_1p20V_25C with the check of its grid-cell centres, the
written-arcs check with the compile of the fitted model by OpenVAF, and
`signoff run signoff/dacorner.toml`. The sign-off judges the committed
Liberty of all eleven corners. In its `spec` check it plays the fitted
models back against PSP and runs the solver bench of every cell at every
corner, and it plants the five faults, each in a copy of the project. It
is one step here, because its checks run side by side and their own clocks
overlap.

The budget of the architecture document, section 12, is given in the
following table.

| Run | Budget |
|---|---|
| whole `.ci/run` on the 8 cores of the machine it runs on | 60 minutes |
| whole `.ci/run` on 2 cores | tracked, and listed in `signoff/pending` while past 60 minutes, with a hard limit of 120 minutes |
| 2-core projection | past 100 minutes, the sample is narrowed to a committed list of cells, which is a change of the plan |

Both runs are measured on a clean clone beside the shared folder, with an
empty HOME and `CI=true`, under `/usr/bin/time`. The 2-core run is held to
cores 0 and 1 by `taskset -c 0,1`. The wall time of each step is taken
from the times at which the step wrote its last file (the clone's `.git`
folder for the start, then `build/venv/installed`, `.pytest_cache`,
`build/modes/`, `build/models/ekv_fit.osdi` and
`build/signoff/dacorner/report.json`).

## 2 Current figures

The 2-core run is of commit bef19c9, and the 8-core run of commit 514521b,
whose code differs from bef19c9 only in an option of the solver bench that
signoff does not use. While the 2-core run went, a second clean clone of
bef19c9 ran on the other six cores, so the two shared the machine's memory.
Each run ended with 401 tests passed and 2 expected failures,
`centre check: PASS` (1,280 figures), `written arcs: PASS` and
`SIGNOFF PASS`, and exit 0. The wall time of each step is given in the
following table.

| Step | Wall on 2 cores (s) | Wall on 8 cores (s) |
|---|---|---|
| install (`make install`, a new venv from PyPI) | 52 | 59 |
| tool check and unit tests (`make test`) | 104 | 116 |
| sample rebuild of typ_1p20V_25C, eight cells, and its centre check (`make sample`) | 2,514 | 666 |
| written-arcs check and the fitted model compiled by OpenVAF | 6 | 6 |
| `signoff run` at eleven corners (`make signoff`) | 2,715 | 1,112 |
| whole `.ci/run` | 5,388 | 1,960 |

The whole run took 89.8 minutes and 10,264 CPU-seconds on 2 cores, past
the limit of 60 minutes, which stands in `signoff/pending` as
`miss:ci_time/two_cores`. It stays below the 100 minutes at which the plan
narrows the sample. On 8 cores it took 32.7 minutes and
11,038 CPU-seconds, within the limit.

The sample's pool and its centre pool are given in the following table,
as `make sample` printed them.

| Pool | 2 cores | 8 cores |
|---|---|---|
| sample rebuild, wall | 2,421.5 s | 638.5 s |
| sample rebuild, CPU | 4,703.4 CPU-s | 4,942.2 CPU-s |
| centre check, wall | 84.5 s | 20.5 s |
| mux4_1 share of the rebuild's CPU | 76 % (3,553.3 CPU-s) | 75 % (3,715.4 CPU-s) |
| mux4_1, CPU per transient | 247.9 ms | 259.2 ms |

The checks of `signoff run` took the following times on their own clocks
in the 2-core run: `logic` 961 s, `arcs` 1,835 s, `spec` 2,182 s and the
five faults 532 s. In the 8-core run they took 259 s, 451 s, 641 s and 469 s.

## 3 Host

The architecture document, section 12, gives 265 ms and 111.5 ms for one
mux4_1 transient of the same deck on two hosts. The runs of section 2 took
247.9 ms on 2 cores and 259.2 ms on 8 cores, the mean of the CPU time
of all 14,336 mux4_1 transients of the sample, so this host runs the deck
about 2.2 to 2.3 times slower than the faster of the two.

## 4 Outlook

The solver benches added about 1,200 s to the 2-core run, the growth of
`spec` from 975 s at c9da7b0 to 2,182 s, and the vth_scale fault about
170 s. The sample rebuild still takes 47 % of the 2-core run, mux4_1 most
of its CPU. Every solver and playback deck runs to the window of its
largest slew, one ns plus four slews, at every point and load, although
the output of a light point settles long before that end. Windows sized
from the committed tables could shorten the light points of both benches.
A change of the sample's windows needs a full rebuild of the libraries,
since the written-arcs check holds the sample to the committed tables to
six digits. The timed-path
bench and the mapping are still to come. No gate is eased and the sample
stays a whole corner.
