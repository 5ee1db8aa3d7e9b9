# CI budget: measured time on 2 cores

## 1 Runs

Two clean clones of commit 6a406ac were run side by side on the 8-core
development machine, each held to two cores and each with an empty HOME and
`CI=true`. The first ran the steps of `make check` one by one under
`taskset -c 0,1` and `/usr/bin/time`. The second ran `.ci/run` whole under
`taskset -c 2,3`. Both runs ended with `SIGNOFF OPEN`, and `.ci/run` exited 0.

## 2 Steps

The time of each step is given in the following table, against the budget
table of the architecture document, section 12. The sample of this release
is one corner, typ_1p20V_25C, with six cells on the refined grids of
`lib/`.

| Step | Wall (s) | CPU (s) | Budget (CPU-s) |
|---|---|---|---|
| install (`make install`, a new venv from PyPI) | 54.9 | 54.1 | 300 with the tests |
| tool check (`make tools`) | 0.9 | 1.0 | |
| unit tests (`make test`, 63 tests) | 9.4 | 10.2 | |
| sample rebuild, one corner (`make sample`) | 1,009.2 | 1,949.3 | 1,400 for two corners |
| `signoff run`, one corner written (`make signoff`) | 62.2 | 104.7 | 750 for eleven corners |
| benches and faults | not built | | 1,300 |
| whole `.ci/run` | 1,143.4 | 2,142.1 | |

The whole run took 19.1 minutes against the limit of 60 minutes.

## 3 Outlook

The sample rebuild is the step that sets the CI time. Its one corner already
costs 1,949 CPU-seconds, more than the plan gave for two. The refined grids
account for part of it (mux4 has 9 x 9 points instead of 7 x 7, inv_8 has
14 x 19), and the tighter time-step control of `decks/arc.sp` for the rest.
With the second sample corner of the next issue the rebuild alone comes to
about 3,900 CPU-seconds, or 33 minutes on two cores. Under the rule taken for
case 1 of issue 6 in `doc/design_review.rst`, the benches keep all eleven
corners, and an overrun is met by shrinking the rebuild sample first.
