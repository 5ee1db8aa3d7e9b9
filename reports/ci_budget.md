# CI budget: measured time on 2 cores

## 1 Runs

Clean clones ran `.ci/run` whole on the 8-core development machine, each
held to two cores by `taskset -c 0,1`, with an empty HOME and `CI=true`,
and under `/usr/bin/time`. All nine runs exited 0. The runs of commits
a901f17, 3a42208, a5db68f, 44348c6, f52d361 and d952124 ended with `SIGNOFF PASS`,
and the three others with `SIGNOFF OPEN`, with `lock`, `rebuilt`,
`reference`, `logic` and `arcs` passed and `liberty` open only on pending
rows.

The nine runs are the following. Commit a901f17 adds the guards of the
build (`reports/reliability.md`, section 1) and leaves the sample, its
libraries and the sign-off as they were at 3a42208. Commit 3a42208 adds the centre check
after the sample rebuild (`reports/typ_1p20V_25C.md`, section 6) and the
two `[[fault]]` entries of the swap within one sense, one of which runs
the `arcs` check of `signoff` at all eleven corners in the planted copy.
Its libraries are those of a5db68f. Commit a5db68f holds the libraries of
the refinement to the arc bound, in which nor4_2 was split at three
corners, and a pending list that names each miss. Its library of
typ_1p20V_25C, which the sample rebuilds, is the same as at 44348c6 to the
byte. Commit 44348c6 adds the device fits, the
playback command and their tests, and leaves the sign-off as it was at
f52d361. Commit f52d361 merges the timing groups
within 2 % or 1 ps, checks the written groups after the sample and plants
the two `when_swap` faults. Commit d952124 holds all eight cells at all
eleven corners, unmerged. Commit b0fd1f9 holds six cells at the eleven
corners on refined grids, and `signoff` judges every corner. Commit bb6ec4f
holds the first build with one pool for every deck, with one corner
written, and commit 991a53d is the last one before that pool. The runs of bb6ec4f and 991a53d were made
one after the other.

The steps of the runs of a901f17, 3a42208, a5db68f, 44348c6 and f52d361 were timed
from the times at which each step wrote its last file (`build/venv/installed`, `.pytest_cache`,
`build/modes/`, `build/signoff/dacorner/report.json`). Those of the older
runs were timed by stamping each line of the output. During the run of
f52d361 a few unit tests of under a second and two runs of under a minute
that read every deck from the cache ran on cores 4 to 7. During the run of
44348c6 model fits of a few seconds each and two single-cell playback runs
of under a minute ran on cores 2 to 7. During the run of a5db68f three
unit-test runs of under a minute each ran beside it, two of them held to
cores 2 to 7 and one of 3 s, which ran no simulator, on any core. During
the run of 3a42208 unit tests of under 10 s each and one ngspice operating
point of under a second ran on cores 2 to 7. During the unit tests and the
first eight minutes of the sample rebuild of a901f17, the reliability
cases of `scripts/reliability.sh` and two unit-test runs of under a minute
ran on cores 2 to 7. In the first minute of
the run of d952124 a test run of about 10 s shared its cores.

## 2 Steps

The time of each step is given in the following table, against the budget
table of the architecture document, section 12. The sample is one whole
corner, typ_1p20V_25C, with every built cell on the grids of `lib/`,
eight cells from d952124 on and six before.

| Step | Wall (s), a901f17 | Wall (s), 3a42208 | Wall (s), a5db68f | Wall (s), 44348c6 | Wall (s), f52d361 | Wall (s), d952124 | Wall (s), b0fd1f9 | Wall (s), bb6ec4f | Wall (s), 991a53d | Budget (CPU-s) |
|---|---|---|---|---|---|---|---|---|---|---|
| install (`make install`, a new venv from PyPI) | 52 | 42 | 43 | 31 | 22 | 17.2 | 15.2 | 18.6 | 20.4 | 300 with the tests |
| tool check and unit tests (`make test`) | 82 | 54 | 59 | 27 | 15 | 12.0 | 10.1 | 11.5 | 9.0 | |
| sample rebuild, one corner (`make sample`) | 2,694 | 2,723 | 2,451 | 1,031 | 1,169 | 1,030.3 | 802.0 | 583.3 | 612.3 | 2,600 for eight cells |
| centre check, within `make sample` | 74 | 81 | not built | not built | not built | not built | not built | not built | not built | |
| written-arcs check (`make written`) | 6 | 6 | with the sample | with the sample | 1 | not built | not built | not built | not built | |
| `signoff run` (`make signoff`), corners judged | 1,021, eleven | 1,040, eleven | 603, eleven | 224, eleven | 231, eleven | 271.3, eleven | 225.5, eleven | 22.5, one | 19.4, one | 1,500 for eleven corners |
| faults, within `signoff run` | 505, four | 491, four | 49, two | 19, two | 10, two | not built | not built | not built | not built | 500 |
| benches | not built | not built | not built | not built | not built | not built | not built | not built | not built | 800 |
| whole `.ci/run` | 3,932 | 3,946 | 3,162.3 | 1,312.8 | 1,437.7 | 1,330.9 | 1,053.6 | 635.9 | 661.0 | |

The whole run of a901f17 took 65.5 minutes and 7,281.1 CPU-seconds,
against 65.8 minutes and 7,347.0 CPU-seconds at 3a42208, so the guards
left the time of CI as it was. Its sample rebuild took 5,243.0 CPU-seconds
in the pool's table, against 5,285.4, and the centre check 143.6 against
158.2. The unit tests took 28 s longer, for 31 more tests, among them one
that copies the project and runs it in a subprocess, and for the runs on
the other cores. The run still misses the limit of 60 minutes, and
`miss:ci_time/two_cores` stays.

The whole run of 3a42208 took 65.8 minutes, past the limit of 60, and
7,347.0 CPU-seconds. Its sample rebuild took 5,285.4 CPU-seconds in the
pool's table, 11 % more than at a5db68f for the same decks, and the centre
check 158.2 CPU-seconds for 1,272 figures. The four faults took 491 s
against 49 s for two, because the planted copy of the swap within one
sense must fail an `arcs` item, and `signoff` then runs its `arcs` check
at all eleven corners in that copy. `logic` and `arcs` of the main run
took 503 s and 549 s. The run stands in `signoff/pending` as
`miss:ci_time/two_cores`.

The whole run of a5db68f took 52.7 minutes against the limit of 60, and
6,145.8 CPU-seconds, with a sample rebuild of 4,755.9 CPU-seconds in the
pool's table against 2,012.2 at 44348c6 for the same decks on the same
grids. The machine took 2.1 to 2.8 times as long a transient as before,
over the eight cells in the first pass of the full build
(`reports/performance.md`, section 6), and `signoff run` took 603 s
against 224, so the rise is the machine's and not the project's. The
margin to 60 minutes is 7.3 minutes.

The whole run of 44348c6 took 21.9 minutes and 2,530.6 CPU-seconds, with
a sample rebuild of 2,012.2 CPU-seconds in the pool's table. The whole run
of f52d361 took 24.0 minutes against the limit of 60 minutes,
and used 2,779.8 CPU-seconds. Its sample rebuild took 2,249.8 CPU-seconds
in the pool's table, against 1,974.6 at d952124 for the same decks on the
same grids, so the machine ran about 14 % slower than in that run. The
merge cut the `arcs` items from 9,902 to 5,206, and `signoff run` took
40 s less, faults included. The sample rebuild of b0fd1f9 took 1,564.7
CPU-seconds, 36 % more than at bb6ec4f, because refinement added points at
typ_1p20V_25C to every cell but inv_8, and mux4_1 went from 9 x 9 to
11 x 10 points. On two cores the pool kept 1.93 cores busy.

## 3 Earlier figures

The edition of this report before that pool gave 2,010.7 s for the whole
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
measurements of 3a42208 and from the budgets of the architecture document,
section 12, for the benches and the vth_scale fault that are not built,
scaled by the 2.4 times that the machine took at a5db68f.

| Step | Wall on 2 cores (s) | Source |
|---|---|---|
| install, unit tests and written-arcs check | 102 | measured |
| sample rebuild, eight cells at typ_1p20V_25C | 2,723 | measured |
| centre check of the sample | 81 | measured |
| `signoff run` at eleven corners, eight cells, with four faults | 1,040 | measured |
| solver, playback and timed-path benches | 960 | budget of 800 CPU-s, times 2.4 |
| vth_scale fault in its copy | 600 | budget of 500 CPU-s, times 2.4 |
| whole `.ci/run` | 5,506 | |

This comes to about 92 minutes, against the limit of 60 that the run of
3a42208 already misses at 65.8. Divided by the same 2.4, the steps come
to about 38 minutes. The four faults alone took
491 s against a budget of 500 CPU-seconds, or 250 s on two cores. The
cost of the sample has to fall, which the architecture document, section
12, allows through the pool, the settling windows and the solver, and
never through a gate. The settling window after each edge is sized from
the slowest edge at the largest slew and applied at every slew, which is
where the largest share of the simulated time goes (73 % in the
architecture document, section 12). A change of the windows can move the
time points of every transient, so it needs a full rebuild of the
libraries, since the written-arcs check, exact to six digits, holds the
sample to the committed tables.
