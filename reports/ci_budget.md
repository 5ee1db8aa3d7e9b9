# CI budget: measured time on 2 cores

## 1 Runs

Clean clones ran `.ci/run` whole on the 8-core development machine, each
held to two cores by `taskset -c 0,1`, with an empty HOME and `CI=true`,
under `/usr/bin/time`, and with nothing else running but the one test run
named below. Each line of the output was stamped with its time, which gives
the wall time of each step. All four runs exited 0. The run of commit
d952124 ended with `SIGNOFF PASS`, and the three others with `SIGNOFF
OPEN`, with `lock`, `rebuilt`, `reference`, `logic` and `arcs` passed and
`liberty` open only on pending rows. In the first minute of the run of
d952124 a test run of about 10 s on the same machine shared its cores.

The four runs are the following. Commit d952124 holds all eight cells at
all eleven corners. Commit b0fd1f9 holds six cells at the eleven corners
on refined grids, and `signoff` judges every corner. Commit bb6ec4f holds
the one pool of issue 9, with one corner written, and commit 991a53d is the
last one before that pool. The runs of bb6ec4f and 991a53d were made one
after the other.

## 2 Steps

The time of each step is given in the following table, against the budget
table of the architecture document, section 12. The sample is one whole
corner, typ_1p20V_25C, with every built cell on the grids of `lib/`,
eight cells at d952124 and six before.

| Step | Wall (s), d952124 | Wall (s), b0fd1f9 | Wall (s), bb6ec4f | Wall (s), 991a53d | Budget (CPU-s) |
|---|---|---|---|---|---|
| install (`make install`, a new venv from PyPI) | 17.2 | 15.2 | 18.6 | 20.4 | 300 with the tests |
| tool check (`make tools`) | 0.5 | 0.4 | 0.4 | 0.5 | |
| unit tests (`make test`) | 11.5 | 9.7 | 11.1 | 8.5 | |
| sample rebuild, one corner (`make sample`) | 1,030.3 | 802.0 | 583.3 | 612.3 | 2,600 for eight cells |
| `signoff run` (`make signoff`), corners judged | 271.3, eleven | 225.5, eleven | 22.5, one | 19.4, one | 1,500 for eleven corners |
| benches and faults | not built | not built | not built | not built | 1,300 |
| whole `.ci/run` | 1,330.9 | 1,053.6 | 635.9 | 661.0 | |

The whole run of d952124 took 22.2 minutes against the limit of 60 minutes,
and used 2,566.3 CPU-seconds. Its sample rebuild took 1,974.6 CPU-seconds
in the pool's table, of which a221oi_1 and nor4_2 took 309.1. The sample
rebuild of b0fd1f9 took 1,564.7 CPU-seconds, 36 % more than at bb6ec4f,
because refinement added points at typ_1p20V_25C to every cell but inv_8,
and mux4_1 went from 9 x 9 to 11 x 10 points. On two cores the pool kept
1.95 cores busy, and between bb6ec4f and 991a53d it shortened the sample
rebuild by 29 s, or 5 %.

## 3 Earlier figures

The edition of this report before issue 9 gave 2,010.7 s for the whole
run at commit f020e06, with 3,579.9 CPU-seconds in the sample rebuild.
Those runs were made with two clones side by side. The pair of one-corner
runs in `reports/performance.md`, section 3, shows that the pool leaves the
CPU time of the sample as it was, and the run of 991a53d, made right after
that of bb6ec4f on the same two cores, used 1,257.1 CPU-seconds in all
against 1,236.5. The fall to about a third is therefore a difference in the
load of the machine between the two measurements, not a saving of the
project's. The CPU-seconds of section 2 stand as the measure from now on.

## 4 Outlook

The CI run still to come is projected in the following table from the
measurements of d952124 and from the budgets of the architecture document,
section 12, for the benches and faults that are not built.

| Step | Wall on 2 cores (s) | Source |
|---|---|---|
| install and unit tests | 30 | measured |
| sample rebuild, eight cells at typ_1p20V_25C | 1,030 | measured |
| `signoff run` at eleven corners, eight cells | 271 | measured |
| solver, playback and timed-path benches | 400 | budget of 800 CPU-s |
| faults, each in its copy | 250 | budget of 500 CPU-s |
| whole `.ci/run` | 1,981 | |

This comes to about 33 minutes, within the limit of 60.
