# CI budget: measured time on 2 cores

## 1 Runs

Clean clones of two commits ran `.ci/run` whole, one after the other, on
the 8-core development machine, each held to two cores by
`taskset -c 0,1`, with an empty HOME and `CI=true`, under
`/usr/bin/time`, and with nothing else running. Each line of the output
was stamped with its time, which gives the wall time of each step. Commit
bb6ec4f holds the one pool of issue 9, and commit 991a53d is the last one
before it. Both runs exited 0 and ended with `SIGNOFF OPEN`, with `lock`,
`rebuilt`, `reference`, `logic` and `arcs` passed and `liberty` open only on
the pending corners.

## 2 Steps

The time of each step is given in the following table, against the budget
table of the architecture document, section 12. The sample is one whole
corner, typ_1p20V_25C, with the six built cells on the grids of `lib/`.

| Step | Wall (s), bb6ec4f | Wall (s), 991a53d | Budget (CPU-s) |
|---|---|---|---|
| install (`make install`, a new venv from PyPI) | 18.6 | 20.4 | 300 with the tests |
| tool check (`make tools`) | 0.4 | 0.5 | |
| unit tests (`make test`) | 11.1 | 8.5 | |
| sample rebuild, one corner (`make sample`) | 583.3 | 612.3 | 2,600 for eight cells |
| `signoff run`, one corner written (`make signoff`) | 22.5 | 19.4 | 1,500 for eleven corners |
| benches and faults | not built | not built | 1,300 |
| whole `.ci/run` | 635.9 | 661.0 | |

The whole run of bb6ec4f took 10.6 minutes against the limit of 60 minutes,
and used 1,236.5 CPU-seconds. On two cores the pool shortened the sample
rebuild by 29 s, or 5 %. The 121 tests of bb6ec4f include 27 that 991a53d
did not have. In the sample rebuild the pool kept 1.97 of the 2 cores busy,
and its table gave 1,149.3 CPU-seconds, of which mux4_1 took 1,039.3.

## 3 Earlier figures

The previous edition of this report gave 2,010.7 s for the whole run at
commit f020e06, with 3,579.9 CPU-seconds in the sample rebuild. Those runs
were made with two clones side by side. The pair of one-corner runs in
`reports/performance.md`, section 3, shows that the pool leaves the CPU
time of the sample as it was, and the run of 991a53d in section 2, made
right after that of bb6ec4f on the same two cores, used 1,257.1 CPU-seconds
in all against 1,236.5. The fall to about a third is therefore a difference
in the load of the machine between the two measurements, not a saving of
the project's. The CPU-seconds of section 2 stand as the measure from now
on.

## 4 Outlook

The CI run still to come is projected in the following table from the
measurements above and from the budgets of the architecture document,
section 12, for what is not built. a221oi_1 and nor4_2 added 85.4
CPU-seconds to the 1,312.6 of the six cells at typ_1p20V_25C in the full
build of `reports/performance.md`, 6.5 % more, which is applied to the
sample here. `signoff` at eleven corners is taken at eleven times its
one-corner time.

| Step | Wall on 2 cores (s) | Source |
|---|---|---|
| install and unit tests | 30 | measured, section 2 |
| sample rebuild, eight cells at typ_1p20V_25C | 620 | measured, plus 6.5 % |
| `signoff run` at eleven corners | 250 | measured at one corner, times eleven |
| solver, playback and timed-path benches | 400 | budget of 800 CPU-s |
| faults, each in its copy | 250 | budget of 500 CPU-s |
| whole `.ci/run` | 1,550 | |

This comes to about 26 minutes. If `signoff` at eleven corners takes its
whole budget of 1,500 CPU-seconds, or 750 s, the run comes to about 34
minutes, still within the limit of 60.
