# CI budget: measured time on 2 cores

## 1 Runs

Two clean clones of commit f020e06 were run side by side on the 8-core
development machine, each held to two cores and each with an empty HOME and
`CI=true`. The first ran the steps of `make check` one by one under
`taskset -c 0,1` and `/usr/bin/time`. The second ran `.ci/run` whole under
`taskset -c 2,3`. Both runs ended with `SIGNOFF OPEN`, and `.ci/run` exited 0.

## 2 Steps

The time of each step is given in the following table, against the budget
table of the architecture document, section 12. The sample of this release
is one corner, typ_1p20V_25C, with six cells on the refined grids of
`lib/`. The figures of the previous release, from clones of commit 6a406ac,
stand beside them.

| Step | Wall (s) | CPU (s) | CPU (s), 6a406ac | Budget (CPU-s) |
|---|---|---|---|---|
| install (`make install`, a new venv from PyPI) | 58.6 | 57.3 | 54.1 | 300 with the tests |
| tool check (`make tools`) | 1.5 | 1.6 | 1.0 | |
| unit tests (`make test`, 94 tests) | 26.4 | 30.0 | 10.2 | |
| sample rebuild, one corner (`make sample`) | 1,857.6 | 3,579.9 | 1,949.3 | 2,600 for eight cells |
| `signoff run`, one corner written (`make signoff`) | 69.8 | 118.5 | 104.7 | 1,500 for eleven corners |
| benches and faults | not built | | | 1,300 |
| whole `.ci/run` | 2,010.7 | 3,785.3 | 2,142.1 | |

The whole run took 33.5 minutes against the limit of 60 minutes.

## 3 Sample rebuild

The sample rebuild costs 1.84 times what it did, because the arc deck now
keeps each delay and slew within 0.5 % or 0.2 ps of a 0.1 ps fixed-step run
(`reports/step_check.md`). A scratch script timed one mux4_1 data arc over
its whole 9 x 9 grid, each run on a core of its own. The old deck took 28.2
CPU-seconds. The new deck, with each edge from its operating point and the
sized windows, took 28.4 at `trtol=0.05`, 39.7 at 0.01 and 44.3 at 0.005,
the value that the deck uses. The second edge transient and its operating
point therefore cost nothing measurable, and the tighter truncation-error
control costs the rest.

## 4 Outlook

With a221oi_1 and nor4_2 in the sample, taken here as a fifth more sample
cost, and with `signoff` at eleven corners, the benches and the faults as
the architecture document budgets them in section 12, CI comes to about
7,200 CPU-seconds, or 60 minutes on two cores. That leaves no margin. Under the rule
taken for case 1 of issue 6 in `doc/design_review.rst`, the benches keep
all eleven corners and the sample stays a whole corner, so the cost of the
sample rebuild itself must come down in the throughput work of issue 9.
