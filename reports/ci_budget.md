# CI budget: measured time on 2 and 8 cores

## 1 Design

CI runs `.ci/run`, which calls `make check`. Its steps are the
installation of the Python environment, the unit tests, the rebuild of the
sample corner typ_1p20V_25C with the check of its grid-cell centres, the
written-arcs check with the compile of the fitted model by OpenVAF, and
`signoff run signoff/dacorner.toml`. The sign-off judges the committed
Liberty of all eleven corners, plays the fitted models back against PSP
at the ten corners of the playback rows in its `spec` check, and plants
the four faults, each in a copy of the project. It is one step here,
because its checks run side by side and their own clocks overlap.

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

Both runs are of commit c9da7b0 on the development machine, one after the
other with nothing else running. Each ended with 374 tests passed and 2
expected failures, `centre check: PASS` (1,280 figures), `written arcs:
PASS` and `SIGNOFF PASS`, and exit 0. The wall time of each step is given
in the following table.

| Step | Wall on 2 cores (s) | Wall on 8 cores (s) |
|---|---|---|
| install (`make install`, a new venv from PyPI) | 49 | 48 |
| tool check and unit tests (`make test`) | 92 | 95 |
| sample rebuild of typ_1p20V_25C, eight cells, and its centre check (`make sample`) | 2,624 | 588 |
| written-arcs check and the fitted model compiled by OpenVAF | 6 | 4 |
| `signoff run` at eleven corners (`make signoff`) | 1,358 | 400 |
| whole `.ci/run` | 4,129 | 1,135 |

The whole run took 68.8 minutes and 7,782 CPU-seconds on 2 cores, past
the limit of 60 minutes, which stands in `signoff/pending` as
`miss:ci_time/two_cores`. On 8 cores it took 18.9 minutes and 6,898
CPU-seconds, within the limit.

The sample's pool and its centre pool are given in the following table,
as `make sample` printed them.

| Pool | 2 cores | 8 cores |
|---|---|---|
| sample rebuild, wall | 2,542.7 s | 566.1 s |
| sample rebuild, CPU | 4,932.1 CPU-s | 4,392.0 CPU-s |
| centre check, wall | 74.1 s | 15.4 s |
| mux4_1 share of the rebuild's CPU | 73 % (3,599.3 CPU-s) | 78 % (3,421.7 CPU-s) |
| mux4_1, CPU per transient | 251.1 ms | 238.7 ms |

The checks of `signoff run` took the following times on their own clocks
in the 2-core run: `logic` 913 s, `spec` 975 s, `arcs` 993 s and the four
faults 364 s. In the 8-core run they took 190 s, 206 s, 208 s and 190 s.

## 3 Host

The architecture document, section 12, gives 265 ms and 111.5 ms for one
mux4_1 transient of the same deck on two hosts. The runs of section 2 took
251.1 ms on 2 cores and 238.7 ms on 8 cores, the mean of the CPU time of
all 14,336 mux4_1 transients of the sample, so this host runs the deck
about 2.1 to 2.3 times slower than the faster of the two. An earlier clean
clone of commit a5cb92e, which differs from c9da7b0 in one test and the
reliability script, ran the same transients at 193.6 ms on 8 cores, and
its whole run took 16.7 minutes, so runs on this host spread by about
20 % in CPU per transient.

## 4 Outlook

The sample rebuild takes 64 % of the 2-core run, and mux4_1 most of its
CPU. Its settling window is sized from the slowest edge at the largest
slew and applied at every slew, and the transients after each edge take
most of the simulated time (the architecture document, section 12). A
change of the windows moves the time points of every transient and so
needs a full rebuild of the libraries, since the written-arcs check holds
the sample to the committed tables to six digits. The solver and
timed-path benches, the mapping and the vth_scale fault are still to come.
No gate is eased and the sample stays a whole corner.
