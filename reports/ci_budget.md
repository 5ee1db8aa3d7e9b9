# CI budget: measured time on 2 and 8 cores

## 1 Design

CI runs `.ci/run`, which calls `make check`. Its steps are the
installation of the Python environment, the unit tests, the rebuild of the
sample corner typ_1p20V_25C with the check of its grid-cell centres, the
written-arcs check and `signoff run signoff/dacorner.toml`. The sign-off
judges the committed Liberty of all eleven corners, plays the fitted models
back against PSP at every corner of the playback rows in its `spec` check,
and plants the four faults, each in a copy of the project. Its checks run
side by side, so their own clocks add up to more than its wall time.

CI must end within 60 minutes on the machine it runs on, which has 8 cores
(the architecture document, section 12). The time on 2 cores stands in
`signoff/pending` as `miss:ci_time/two_cores` while it is past 60 minutes.
Both are measured on a clean clone beside the shared folder, with an empty
HOME and `CI=true`, under `/usr/bin/time`. The 2-core run is held to cores
0 and 1 by `taskset -c 0,1`.

## 2 Runs

The current figures come from runs of commit 9abc7ab on the 8-core
development machine. The 2-core run ended with `SIGNOFF PASS` and exit 0
in 74.3 minutes (4,460 s) and 8,297 CPU-seconds, past the limit of 60
minutes. A second clean clone of the same commit ran `.ci/run` on cores 2
to 7 beside it for its first 31 minutes, and ended with `SIGNOFF PASS` and
exit 0 in 30.6 minutes. The 8-core run is given in section 3.

The wall time of each step of the 2-core run is given in the following
table, from the times at which each step wrote its last file
(`build/venv/installed`, `.pytest_cache`, `build/modes/`,
`build/models/ekv_fit.osdi`, `build/signoff/dacorner/report.json`), against
the budgets of the architecture document, section 12.

| Step | Wall on 2 cores (s) | Budget (CPU-s) |
|---|---|---|
| install (`make install`, a new venv from PyPI) | 51 | 300 with the tests |
| tool check and unit tests (`make test`), 334 passed and 2 expected failures | 93 | |
| sample rebuild of typ_1p20V_25C, eight cells (pool 2,595.6 s and 5,036.5 CPU-s), and its centre check (77.0 s, 149.9 CPU-s) | 2,681 | 2,600 for eight cells |
| written-arcs check and the fitted model compiled by OpenVAF | 7 | |
| `signoff run` (`make signoff`) at eleven corners | 1,626 | 1,500, with 800 for benches and 500 for faults |
| whole `.ci/run` | 4,460 | |

The checks of `signoff run` took the following times on their own clocks:
`logic` 1,004 s, `spec` 1,098 s, `arcs` 1,117 s and the four faults 509 s.
The `spec` check is the playback of eight cells at six points each and at
the ten corners of its rows, which this run adds. The sign-off took 1,626 s against
1,040 s at commit 3a42208 without the playback, and the whole run 74.3
minutes against 65.8.

## 3 Eight cores

A clean clone of commit 9abc7ab ran `.ci/run` on all 8 cores alone after
the 2-core run. It ended with `SIGNOFF PASS` and exit 0 in 21.6 minutes
(1,294 s) and 7,736 CPU-seconds, within the limit of 60 minutes. The pool
of the sample took 582.8 s and 4,515.8 CPU-seconds with 7.75 cores busy,
and the checks of `signoff run` took `logic` 239 s, `spec` 266 s, `arcs`
267 s and the faults 277 s on their own clocks. Its steps, timed as in
section 2, are given in the following table.

| Step | Wall on 8 cores (s) |
|---|---|
| install | 45 |
| tool check and unit tests | 83 |
| sample rebuild and centre check | 614 |
| written-arcs check and OpenVAF | 6 |
| `signoff run` | 545 |
| whole `.ci/run` | 1,294 |

## 4 Outlook

The sample rebuild takes 60 % of the 2-core run, and mux4_1 74 % of the
CPU time of its pool (3,733.0 of 5,036.5 CPU-seconds).
Its settling window is sized from the slowest edge at the largest slew and
applied at every slew, and the transients after each edge take most of the
simulated time (the architecture document, section 12). A change of the
windows moves the time points of every transient and so needs a full
rebuild of the libraries, since the written-arcs check holds the sample to
the committed tables to six digits. The solver and timed-path benches and
the vth_scale fault are still to come, at about 800 and 500 CPU-seconds by
the budget. No gate is eased and the sample stays a whole corner.
