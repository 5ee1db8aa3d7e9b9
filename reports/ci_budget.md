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
the committed one. In its `spec` check it plays the fitted models back
against PSP and runs the solver bench of every cell at every corner, and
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

Both runs are of commit bc5b74d, one after the other with nothing else
running. Each ended with 436 tests passed and 2 expected failures,
`centre check: PASS` (1,280 figures), `written arcs: PASS` (106 groups),
`SIGNOFF PASS` with `rebuilt` passed and faults 5 of 5, and exit 0. The
wall time of each step is given in the following table.

| Step | Wall on 2 cores (s) | Wall on 8 cores (s) |
|---|---|---|
| install (`make install`, a new venv from PyPI) | 46 | 35 |
| tool check and unit tests (`make test`) | 116 | 72 |
| sample rebuild of typ_1p20V_25C on the sub-grid, eight cells, and its centre check (`make sample`) | 638 | 112 |
| written-arcs check and the fitted model compiled by OpenVAF | 4 | 3 |
| `signoff run` at eleven corners (`make signoff`) | 2,029 | 757 |
| whole `.ci/run` | 2,833 | 979 |

The whole run took 47.2 minutes and 5,254 CPU-seconds on 2 cores. That is
within the limit of 60 minutes, but the 45 minutes that the plan sets
before the mapping and timed-path benches are not reached, by 2.2
minutes. The miss stands in `signoff/pending` as
`miss:ci_time/two_cores`. On 8 cores the run took 16.3 minutes and
4,721 CPU-seconds.

The earlier runs of commit bef19c9 on 2 cores and of 514521b on 8 cores
took 5,388 s and 1,960 s. The 2-core run then shared the machine with a
second CI run on the other six cores, so the steps compare only roughly.
The sample step fell from 2,514 s to 638 s on 2 cores.

The sample's pool and its centre pool are given in the following table,
as `make sample` printed them.

| Pool | 2 cores | 8 cores |
|---|---|---|
| sample rebuild, wall | 533.0 s | 84.7 s |
| sample rebuild, CPU | 1,027.8 CPU-s | 663.4 CPU-s |
| centre check, wall | 95.0 s | 20.9 s |
| centre check, CPU | 186.6 CPU-s | 161.8 CPU-s |
| mux4_1 share of the rebuild's CPU | 80 % (824.2 CPU-s) | 76 % (507.1 CPU-s) |

The checks of `signoff run` took the following times on their own clocks
in the 2-core run: `logic` 667 s, `arcs` 1,420 s, `spec` 1,673 s and the
five faults 354 s. In the 8-core run they took 178 s, 298 s, 411 s and
344 s.

## 3 Host

A mux4_1 transient of the sample took 292.7 ms of CPU on 2 cores and
180.1 ms on 8 cores, as the pool counts it with the start of each deck.
The decks are the same in both runs, so the 2-core run spent 1.6 times
the CPU on each, for a cause that was not measured. The sub-grid puts 20
points in each mux4_1 deck where the whole grid put 110, so each
transient carries a larger share of the start of ngspice and the loading
of the models than the 247.9 ms of the earlier 2-core run, on the whole
grid, did.

## 4 Bench windows

Each playback and solver point now ends at its own window (README,
section 1). `signoff run signoff/dacorner.toml --only spec` was run on a
clean clone of commit fc069a7 and of commit 96f8fef, which differ in the
benches only by their windows. The first run shared the machine with a
build of typ_1p20V_25C, the second ran alone. Every figure of the 80
`[[spec]]` rows at each of their corners, 816 in all, is the same in both
runs, and each of the 167 bench logs is equal to the byte, so no figure
moved. No bench deck was rerun with a doubled window, against 339 before.
The `spec` check took 411 s beside the build and 342 s alone on its own
clock on 8 cores, so these two times do not compare.

Every figure is given in the following table, before / after, as the two
runs wrote it to `build/signoff/dacorner/spec/values.csv`, in shares of
each row's bound. A blank lies at a corner that the row leaves out, and
each such corner stands in `signoff/pending`.

| Row | typ_1p20V_25C | typ_1p50V_25C | slow_1p08V_125C | slow_1p35V_125C | fast_1p32V_m40C | fast_1p65V_m40C | typ_1p00V_25C | slow_0p90V_125C | slow_1p08V_150C | slow_1p08V_m55C | fast_1p32V_m55C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| playback_mux4_1_delay | 0.378 / 0.378 | 0.4011 / 0.4011 | 0.3896 / 0.3896 | 0.3971 / 0.3971 | 0.3226 / 0.3226 | 0.5768 / 0.5768 | 0.4108 / 0.4108 | 0.3242 / 0.3242 | 0.3502 / 0.3502 |  | 0.3294 / 0.3294 |
| playback_mux4_1_slew | 0.7924 / 0.7924 | 0.7515 / 0.7515 | 0.5679 / 0.5679 | 0.5613 / 0.5613 | 0.8856 / 0.8856 | 0.6682 / 0.6682 | 0.5868 / 0.5868 | 0.4471 / 0.4471 | 0.5521 / 0.5521 |  | 0.896 / 0.896 |
| playback_a221oi_1_delay | 0.5292 / 0.5292 | 0.5473 / 0.5473 | 0.55 / 0.55 | 0.5459 / 0.5459 | 0.3565 / 0.3565 | 0.4755 / 0.4755 | 0.5591 / 0.5591 | 0.4582 / 0.4582 | 0.497 / 0.497 |  | 0.3662 / 0.3662 |
| playback_a221oi_1_slew | 0.5413 / 0.5413 | 0.6145 / 0.6145 | 0.5164 / 0.5164 | 0.5764 / 0.5764 | 0.6187 / 0.6187 | 0.7593 / 0.7593 | 0.5113 / 0.5113 | 0.4125 / 0.4125 | 0.4633 / 0.4633 |  | 0.6387 / 0.6387 |
| playback_xnor2_1_delay | 0.5303 / 0.5303 | 0.5598 / 0.5598 | 0.5474 / 0.5474 | 0.5455 / 0.5455 | 0.3778 / 0.3778 | 0.6555 / 0.6555 | 0.5561 / 0.5561 | 0.456 / 0.456 | 0.495 / 0.495 |  | 0.3874 / 0.3874 |
| playback_xnor2_1_slew | 0.5149 / 0.5149 | 0.6574 / 0.6574 | 0.5141 / 0.5141 | 0.5939 / 0.5939 | 0.4796 / 0.4796 | 0.5794 / 0.5794 | 0.5171 / 0.5171 | 0.4131 / 0.4131 | 0.4668 / 0.4668 |  | 0.4859 / 0.4859 |
| playback_o21ai_1_delay | 0.5282 / 0.5282 | 0.5191 / 0.5191 | 0.5954 / 0.5954 | 0.604 / 0.604 | 0.676 / 0.676 | 0.7271 / 0.7271 | 0.6984 / 0.6984 | 0.5943 / 0.5943 | 0.5445 / 0.5445 |  | 0.7702 / 0.7702 |
| playback_o21ai_1_slew | 0.693 / 0.693 | 0.7329 / 0.7329 | 0.6677 / 0.6677 | 0.7033 / 0.7033 | 0.8104 / 0.8104 | 0.9466 / 0.9466 | 0.7434 / 0.7434 | 0.7399 / 0.7399 | 0.6448 / 0.6448 |  | 0.9082 / 0.9082 |
| playback_nor4_2_delay | 0.2026 / 0.2026 | 0.3636 / 0.3636 | 0.3071 / 0.3071 | 0.2896 / 0.2896 | 0.267 / 0.267 | 0.4917 / 0.4917 | 0.4273 / 0.4273 | 0.4328 / 0.4328 | 0.4285 / 0.4285 |  | 0.2715 / 0.2715 |
| playback_nor4_2_slew | 0.6123 / 0.6123 | 0.7363 / 0.7363 | 0.4014 / 0.4014 | 0.5393 / 0.5393 | 0.7051 / 0.7051 | 0.8518 / 0.8518 | 0.4189 / 0.4189 | 0.2865 / 0.2865 | 0.3948 / 0.3948 |  | 0.7024 / 0.7024 |
| playback_inv_8_delay | 0.1975 / 0.1975 | 0.3598 / 0.3598 | 0.1066 / 0.1066 | 0.2463 / 0.2463 | 0.2674 / 0.2674 | 0.4692 / 0.4692 | 0.4376 / 0.4376 | 0.2907 / 0.2907 | 0.0957 / 0.0957 |  | 0.2664 / 0.2664 |
| playback_inv_8_slew | 0.7481 / 0.7481 | 0.7628 / 0.7628 | 0.5867 / 0.5867 | 0.8181 / 0.8181 | 0.7222 / 0.7222 | 0.7724 / 0.7724 | 0.3673 / 0.3673 | 0.3004 / 0.3004 | 0.611 / 0.611 |  | 0.7028 / 0.7028 |
| playback_nand2_1_delay | 0.5381 / 0.5381 | 0.5547 / 0.5547 | 0.5589 / 0.5589 | 0.5541 / 0.5541 | 0.3653 / 0.3653 | 0.3858 / 0.3858 | 0.5668 / 0.5668 | 0.4666 / 0.4666 | 0.5061 / 0.5061 |  | 0.3752 / 0.3752 |
| playback_nand2_1_slew | 0.503 / 0.503 | 0.6075 / 0.6075 | 0.5185 / 0.5185 | 0.5836 / 0.5836 | 0.5279 / 0.5279 | 0.6194 / 0.6194 | 0.5204 / 0.5204 | 0.4163 / 0.4163 | 0.48 / 0.48 |  | 0.541 / 0.541 |
| playback_buf_1_delay | 0.2416 / 0.2416 | 0.3347 / 0.3347 | 0.188 / 0.188 | 0.1986 / 0.1986 | 0.2917 / 0.2917 | 0.5242 / 0.5242 | 0.4305 / 0.4305 | 0.2975 / 0.2975 | 0.1528 / 0.1528 |  | 0.3017 / 0.3017 |
| playback_buf_1_slew | 0.3545 / 0.3545 | 0.2892 / 0.2892 | 0.1686 / 0.1686 | 0.2251 / 0.2251 | 0.3727 / 0.3727 | 0.4847 / 0.4847 | 0.3273 / 0.3273 | 0.1809 / 0.1809 | 0.1406 / 0.1406 |  | 0.3825 / 0.3825 |
| unseen_mux4_1_cell_rise | 0.3555 / 0.3555 | 0.3594 / 0.3594 | 0.3803 / 0.3803 | 0.3734 / 0.3734 |  | 0.3821 / 0.3821 | 0.3886 / 0.3886 | 0.316 / 0.316 | 0.3419 / 0.3419 |  |  |
| unseen_mux4_1_rise_transition | 0.5654 / 0.5654 | 0.6433 / 0.6433 | 0.4826 / 0.4826 | 0.6047 / 0.6047 |  | 0.5592 / 0.5592 | 0.5811 / 0.5811 | 0.3338 / 0.3338 | 0.4778 / 0.4778 |  |  |
| unseen_mux4_1_cell_fall | 0.2637 / 0.2637 | 0.3125 / 0.3125 | 0.152 / 0.152 | 0.172 / 0.172 |  | 0.5542 / 0.5542 | 0.3222 / 0.3222 | 0.2327 / 0.2327 | 0.1367 / 0.1367 |  |  |
| unseen_mux4_1_fall_transition | 0.8477 / 0.8477 | 0.8404 / 0.8404 | 0.602 / 0.602 | 0.6151 / 0.6151 |  | 0.6494 / 0.6494 | 0.6138 / 0.6138 | 0.4717 / 0.4717 | 0.6006 / 0.6006 |  |  |
| numerics_mux4_1_cell_rise | 0.0083 / 0.0083 | 0.0107 / 0.0107 | 0.0126 / 0.0126 | 0.0074 / 0.0074 | 0.008 / 0.008 | 0.0064 / 0.0064 | 0.0116 / 0.0116 | 0.0093 / 0.0093 | 0.0093 / 0.0093 |  | 0.0104 / 0.0104 |
| numerics_mux4_1_rise_transition | 0.1231 / 0.1231 | 0.0784 / 0.0784 | 0.0806 / 0.0806 | 0.1085 / 0.1085 | 0.1224 / 0.1224 | 0.0997 / 0.0997 | 0.0792 / 0.0792 | 0.0625 / 0.0625 | 0.1027 / 0.1027 |  | 0.1042 / 0.1042 |
| numerics_mux4_1_cell_fall | 0.0078 / 0.0078 | 0.0094 / 0.0094 | 0.0079 / 0.0079 | 0.0105 / 0.0105 | 0.0089 / 0.0089 | 0.012 / 0.012 | 0.0085 / 0.0085 | 0.0076 / 0.0076 | 0.0134 / 0.0134 |  | 0.0076 / 0.0076 |
| numerics_mux4_1_fall_transition | 0.057 / 0.057 | 0.0879 / 0.0879 | 0.0278 / 0.0278 | 0.0431 / 0.0431 | 0.0524 / 0.0524 | 0.0749 / 0.0749 | 0.035 / 0.035 | 0.0462 / 0.0462 | 0.0537 / 0.0537 |  | 0.0538 / 0.0538 |
| unseen_a221oi_1_cell_rise | 0.1937 / 0.1937 | 0.1881 / 0.1881 | 0.1906 / 0.1906 | 0.1398 / 0.1398 | 0.2415 / 0.2415 | 0.2787 / 0.2787 | 0.2427 / 0.2427 | 0.2378 / 0.2378 | 0.1995 / 0.1995 |  | 0.2515 / 0.2515 |
| unseen_a221oi_1_rise_transition | 0.2257 / 0.2257 | 0.3004 / 0.3004 | 0.1517 / 0.1517 | 0.2014 / 0.2014 | 0.4134 / 0.4134 | 0.3537 / 0.3537 | 0.2184 / 0.2184 | 0.1919 / 0.1919 | 0.1463 / 0.1463 |  | 0.4076 / 0.4076 |
| unseen_a221oi_1_cell_fall | 0.4561 / 0.4561 | 0.4492 / 0.4492 | 0.5014 / 0.5014 | 0.4694 / 0.4694 | 0.2937 / 0.2937 | 0.6524 / 0.6524 | 0.5022 / 0.5022 | 0.4315 / 0.4315 | 0.4544 / 0.4544 |  | 0.3031 / 0.3031 |
| unseen_a221oi_1_fall_transition | 0.5797 / 0.5797 | 0.7032 / 0.7032 | 0.5162 / 0.5162 | 0.5779 / 0.5779 | 0.6499 / 0.6499 | 0.8451 / 0.8451 | 0.8959 / 0.8959 | 0.6351 / 0.6351 | 0.4683 / 0.4683 |  | 0.6393 / 0.6393 |
| numerics_a221oi_1_cell_rise | 0.0464 / 0.0464 | 0.0119 / 0.0119 | 0.0131 / 0.0131 | 0.015 / 0.015 | 0.0163 / 0.0163 | 0.0121 / 0.0121 | 0.0104 / 0.0104 | 0.0099 / 0.0099 | 0.0087 / 0.0087 | 0.0252 / 0.0252 | 0.0195 / 0.0195 |
| numerics_a221oi_1_rise_transition | 0.0654 / 0.0654 | 0.1151 / 0.1151 | 0.1399 / 0.1399 | 0.1122 / 0.1122 | 0.1355 / 0.1355 | 0.0756 / 0.0756 | 0.1379 / 0.1379 | 0.1253 / 0.1253 | 0.1105 / 0.1105 | 0.0759 / 0.0759 | 0.114 / 0.114 |
| numerics_a221oi_1_cell_fall | 0.1072 / 0.1072 | 0.0778 / 0.0778 | 0.0349 / 0.0349 | 0.0709 / 0.0709 | 0.0544 / 0.0544 | 0.0356 / 0.0356 | 0.032 / 0.032 | 0.0301 / 0.0301 | 0.0413 / 0.0413 | 0.0284 / 0.0284 | 0.0529 / 0.0529 |
| numerics_a221oi_1_fall_transition | 0.1284 / 0.1284 | 0.0822 / 0.0822 | 0.1051 / 0.1051 | 0.0957 / 0.0957 | 0.0968 / 0.0968 | 0.0886 / 0.0886 | 0.1025 / 0.1025 | 0.0693 / 0.0693 | 0.1108 / 0.1108 | 0.0975 / 0.0975 | 0.1434 / 0.1434 |
| unseen_xnor2_1_cell_rise | 0.3557 / 0.3557 | 0.3193 / 0.3193 | 0.3781 / 0.3781 | 0.3332 / 0.3332 | 0.294 / 0.294 | 0.441 / 0.441 | 0.4071 / 0.4071 | 0.3432 / 0.3432 | 0.3468 / 0.3468 |  | 0.3069 / 0.3069 |
| unseen_xnor2_1_rise_transition | 0.263 / 0.263 | 0.2784 / 0.2784 | 0.1467 / 0.1467 | 0.2501 / 0.2501 | 0.3617 / 0.3617 | 0.3571 / 0.3571 | 0.2388 / 0.2388 | 0.1476 / 0.1476 | 0.1701 / 0.1701 |  | 0.3583 / 0.3583 |
| unseen_xnor2_1_cell_fall | 0.4526 / 0.4526 | 0.5386 / 0.5386 | 0.4844 / 0.4844 | 0.4847 / 0.4847 | 0.3422 / 0.3422 | 0.6408 / 0.6408 | 0.4816 / 0.4816 | 0.4153 / 0.4153 | 0.4392 / 0.4392 |  | 0.3495 / 0.3495 |
| unseen_xnor2_1_fall_transition | 0.5365 / 0.5365 | 0.6307 / 0.6307 | 0.5177 / 0.5177 | 0.5872 / 0.5872 | 0.5247 / 0.5247 | 0.5069 / 0.5069 | 0.5198 / 0.5198 | 0.4158 / 0.4158 | 0.4699 / 0.4699 |  | 0.5326 / 0.5326 |
| numerics_xnor2_1_cell_rise | 0.0112 / 0.0112 | 0.0125 / 0.0125 | 0.0157 / 0.0157 | 0.0111 / 0.0111 | 0.0069 / 0.0069 | 0.0072 / 0.0072 | 0.0134 / 0.0134 | 0.0077 / 0.0077 | 0.0071 / 0.0071 | 0.02 / 0.02 | 0.0078 / 0.0078 |
| numerics_xnor2_1_rise_transition | 0.119 / 0.119 | 0.0764 / 0.0764 | 0.0792 / 0.0792 | 0.0981 / 0.0981 | 0.123 / 0.123 | 0.1184 / 0.1184 | 0.097 / 0.097 | 0.071 / 0.071 | 0.1152 / 0.1152 | 0.0768 / 0.0768 | 0.1127 / 0.1127 |
| numerics_xnor2_1_cell_fall | 0.0088 / 0.0088 | 0.0041 / 0.0041 | 0.0073 / 0.0073 | 0.0058 / 0.0058 | 0.0052 / 0.0052 | 0.0082 / 0.0082 | 0.0092 / 0.0092 | 0.0106 / 0.0106 | 0.0072 / 0.0072 | 0.0072 / 0.0072 | 0.0053 / 0.0053 |
| numerics_xnor2_1_fall_transition | 0.0706 / 0.0706 | 0.0622 / 0.0622 | 0.0623 / 0.0623 | 0.0653 / 0.0653 | 0.0724 / 0.0724 | 0.0561 / 0.0561 | 0.0535 / 0.0535 | 0.0407 / 0.0407 | 0.0501 / 0.0501 | 0.0422 / 0.0422 | 0.0584 / 0.0584 |
| unseen_o21ai_1_cell_rise | 0.4832 / 0.4832 | 0.4119 / 0.4119 | 0.4912 / 0.4912 | 0.4226 / 0.4226 | 0.478 / 0.478 |  | 0.5419 / 0.5419 | 0.5676 / 0.5676 | 0.476 / 0.476 |  | 0.4873 / 0.4873 |
| unseen_o21ai_1_rise_transition | 0.693 / 0.693 | 0.8247 / 0.8247 | 0.666 / 0.666 | 0.6132 / 0.6132 | 0.9517 / 0.9517 |  | 0.7405 / 0.7405 | 0.7429 / 0.7429 | 0.6498 / 0.6498 |  | 0.9699 / 0.9699 |
| unseen_o21ai_1_cell_fall | 0.423 / 0.423 | 0.4252 / 0.4252 | 0.5279 / 0.5279 | 0.5071 / 0.5071 | 0.5837 / 0.5837 |  | 0.6034 / 0.6034 | 0.4975 / 0.4975 | 0.4839 / 0.4839 |  | 0.6667 / 0.6667 |
| unseen_o21ai_1_fall_transition | 0.5597 / 0.5597 | 0.6631 / 0.6631 | 0.6314 / 0.6314 | 0.7008 / 0.7008 | 0.8504 / 0.8504 |  | 0.7327 / 0.7327 | 0.5421 / 0.5421 | 0.5835 / 0.5835 |  | 0.8971 / 0.8971 |
| numerics_o21ai_1_cell_rise | 0.0089 / 0.0089 | 0.0139 / 0.0139 | 0.0308 / 0.0308 | 0.0202 / 0.0202 | 0.0309 / 0.0309 | 0.0154 / 0.0154 | 0.0495 / 0.0495 | 0.0128 / 0.0128 | 0.0252 / 0.0252 | 0.0254 / 0.0254 | 0.0325 / 0.0325 |
| numerics_o21ai_1_rise_transition | 0.1126 / 0.1126 | 0.0984 / 0.0984 | 0.109 / 0.109 | 0.0886 / 0.0886 | 0.1902 / 0.1902 | 0.0579 / 0.0579 | 0.1077 / 0.1077 | 0.0703 / 0.0703 | 0.1364 / 0.1364 | 0.0841 / 0.0841 | 0.1026 / 0.1026 |
| numerics_o21ai_1_cell_fall | 0.0384 / 0.0384 | 0.0372 / 0.0372 | 0.0257 / 0.0257 | 0.0437 / 0.0437 | 0.0399 / 0.0399 | 0.0421 / 0.0421 | 0.0248 / 0.0248 | 0.025 / 0.025 | 0.0483 / 0.0483 | 0.0185 / 0.0185 | 0.0506 / 0.0506 |
| numerics_o21ai_1_fall_transition | 0.096 / 0.096 | 0.1266 / 0.1266 | 0.1134 / 0.1134 | 0.0752 / 0.0752 | 0.1071 / 0.1071 | 0.0536 / 0.0536 | 0.089 / 0.089 | 0.0922 / 0.0922 | 0.1686 / 0.1686 | 0.1021 / 0.1021 | 0.1038 / 0.1038 |
| unseen_nor4_2_cell_rise | 0.1939 / 0.1939 | 0.1748 / 0.1748 | 0.3195 / 0.3195 | 0.2293 / 0.2293 | 0.2655 / 0.2655 | 0.293 / 0.293 | 0.2331 / 0.2331 | 0.4474 / 0.4474 | 0.4515 / 0.4515 |  | 0.2731 / 0.2731 |
| unseen_nor4_2_rise_transition | 0.2128 / 0.2128 | 0.2993 / 0.2993 | 0.1517 / 0.1517 | 0.1311 / 0.1311 | 0.4314 / 0.4314 | 0.3523 / 0.3523 | 0.1987 / 0.1987 | 0.1751 / 0.1751 | 0.1897 / 0.1897 |  | 0.4182 / 0.4182 |
| unseen_nor4_2_cell_fall | 0.2261 / 0.2261 | 0.3575 / 0.3575 | 0.1729 / 0.1729 | 0.2084 / 0.2084 | 0.3257 / 0.3257 | 0.4726 / 0.4726 | 0.3244 / 0.3244 | 0.2279 / 0.2279 | 0.2126 / 0.2126 |  | 0.3219 / 0.3219 |
| unseen_nor4_2_fall_transition | 0.6187 / 0.6187 | 0.7819 / 0.7819 | 0.4594 / 0.4594 | 0.619 / 0.619 | 0.719 / 0.719 | 0.9315 / 0.9315 | 0.4155 / 0.4155 | 0.3421 / 0.3421 | 0.4499 / 0.4499 |  | 0.691 / 0.691 |
| numerics_nor4_2_cell_rise | 0.0214 / 0.0214 | 0.0149 / 0.0149 | 0.0059 / 0.0059 | 0.0114 / 0.0114 | 0.0126 / 0.0126 | 0.0112 / 0.0112 | 0.0064 / 0.0064 | 0.0039 / 0.0039 | 0.0065 / 0.0065 | 0.0059 / 0.0059 | 0.0189 / 0.0189 |
| numerics_nor4_2_rise_transition | 0.1005 / 0.1005 | 0.0294 / 0.0294 | 0.0494 / 0.0494 | 0.0505 / 0.0505 | 0.0345 / 0.0345 | 0.0475 / 0.0475 | 0.057 / 0.057 | 0.0308 / 0.0308 | 0.0299 / 0.0299 | 0.021 / 0.021 | 0.0372 / 0.0372 |
| numerics_nor4_2_cell_fall | 0.0266 / 0.0266 | 0.0611 / 0.0611 | 0.0265 / 0.0265 | 0.0374 / 0.0374 | 0.0467 / 0.0467 | 0.131 / 0.131 | 0.12 / 0.12 | 0.0424 / 0.0424 | 0.0329 / 0.0329 | 0.0177 / 0.0177 | 0.0322 / 0.0322 |
| numerics_nor4_2_fall_transition | 0.1024 / 0.1024 | 0.0484 / 0.0484 | 0.1184 / 0.1184 | 0.0665 / 0.0665 | 0.0696 / 0.0696 | 0.0442 / 0.0442 | 0.0996 / 0.0996 | 0.0852 / 0.0852 | 0.109 / 0.109 | 0.1069 / 0.1069 | 0.079 / 0.079 |
| unseen_inv_8_cell_rise | 0.1524 / 0.1524 | 0.1652 / 0.1652 | 0.1347 / 0.1347 | 0.1186 / 0.1186 | 0.1893 / 0.1893 | 0.2757 / 0.2757 | 0.1665 / 0.1665 | 0.1277 / 0.1277 | 0.1318 / 0.1318 |  | 0.1799 / 0.1799 |
| unseen_inv_8_rise_transition | 0.6636 / 0.6636 | 0.9407 / 0.9407 | 0.5279 / 0.5279 | 0.8224 / 0.8224 | 0.8681 / 0.8681 | 0.8825 / 0.8825 | 0.4404 / 0.4404 | 0.2082 / 0.2082 | 0.5743 / 0.5743 |  | 0.8444 / 0.8444 |
| unseen_inv_8_cell_fall | 0.2921 / 0.2921 | 0.3514 / 0.3514 | 0.1382 / 0.1382 | 0.1824 / 0.1824 | 0.3047 / 0.3047 | 0.4397 / 0.4397 | 0.3351 / 0.3351 | 0.2393 / 0.2393 | 0.1422 / 0.1422 |  | 0.3178 / 0.3178 |
| unseen_inv_8_fall_transition | 0.791 / 0.791 | 0.9602 / 0.9602 | 0.6197 / 0.6197 | 0.8851 / 0.8851 | 0.9031 / 0.9031 | 0.9873 / 0.9873 | 0.3716 / 0.3716 | 0.3384 / 0.3384 | 0.6576 / 0.6576 |  | 0.8827 / 0.8827 |
| numerics_inv_8_cell_rise | 0.0462 / 0.0462 | 0.0202 / 0.0202 | 0.0085 / 0.0085 | 0.0156 / 0.0156 | 0.0372 / 0.0372 | 0.0164 / 0.0164 | 0.0124 / 0.0124 | 0.0203 / 0.0203 | 0.0461 / 0.0461 | 0.0238 / 0.0238 | 0.0465 / 0.0465 |
| numerics_inv_8_rise_transition | 0.0764 / 0.0764 | 0.1267 / 0.1267 | 0.0783 / 0.0783 | 0.1981 / 0.1981 | 0.0754 / 0.0754 | 0.0546 / 0.0546 | 0.0759 / 0.0759 | 0.0566 / 0.0566 | 0.1266 / 0.1266 | 0.117 / 0.117 | 0.0945 / 0.0945 |
| numerics_inv_8_cell_fall | 0.0283 / 0.0283 | 0.0425 / 0.0425 | 0.0264 / 0.0264 | 0.0429 / 0.0429 | 0.0245 / 0.0245 | 0.0628 / 0.0628 | 0.0439 / 0.0439 | 0.0586 / 0.0586 | 0.0456 / 0.0456 | 0.1052 / 0.1052 | 0.0713 / 0.0713 |
| numerics_inv_8_fall_transition | 0.1404 / 0.1404 | 0.1787 / 0.1787 | 0.1323 / 0.1323 | 0.0399 / 0.0399 | 0.1644 / 0.1644 | 0.0862 / 0.0862 | 0.0668 / 0.0668 | 0.1061 / 0.1061 | 0.1136 / 0.1136 | 0.1088 / 0.1088 | 0.158 / 0.158 |
| unseen_nand2_1_cell_rise | 0.1056 / 0.1056 | 0.1748 / 0.1748 | 0.1177 / 0.1177 | 0.1481 / 0.1481 | 0.1939 / 0.1939 | 0.3231 / 0.3231 | 0.1237 / 0.1237 | 0.1095 / 0.1095 | 0.1324 / 0.1324 |  | 0.192 / 0.192 |
| unseen_nand2_1_rise_transition | 0.4008 / 0.4008 | 0.5057 / 0.5057 | 0.2812 / 0.2812 | 0.4146 / 0.4146 | 0.5607 / 0.5607 | 0.7377 / 0.7377 | 0.2537 / 0.2537 | 0.1467 / 0.1467 | 0.2868 / 0.2868 |  | 0.5649 / 0.5649 |
| unseen_nand2_1_cell_fall | 0.4541 / 0.4541 | 0.4439 / 0.4439 | 0.4983 / 0.4983 | 0.4657 / 0.4657 | 0.3036 / 0.3036 | 0.3127 / 0.3127 | 0.4944 / 0.4944 | 0.4304 / 0.4304 | 0.4532 / 0.4532 |  | 0.3066 / 0.3066 |
| unseen_nand2_1_fall_transition | 0.4927 / 0.4927 | 0.6033 / 0.6033 | 0.5189 / 0.5189 | 0.5842 / 0.5842 | 0.3836 / 0.3836 | 0.5108 / 0.5108 | 0.5215 / 0.5215 | 0.4169 / 0.4169 | 0.4735 / 0.4735 |  | 0.3848 / 0.3848 |
| numerics_nand2_1_cell_rise | 0.0232 / 0.0232 | 0.0226 / 0.0226 | 0.0191 / 0.0191 | 0.0097 / 0.0097 | 0.0102 / 0.0102 | 0.0205 / 0.0205 | 0.0328 / 0.0328 | 0.0134 / 0.0134 | 0.0304 / 0.0304 | 0.0336 / 0.0336 | 0.0423 / 0.0423 |
| numerics_nand2_1_rise_transition | 0.1073 / 0.1073 | 0.0994 / 0.0994 | 0.1319 / 0.1319 | 0.1858 / 0.1858 | 0.156 / 0.156 | 0.0701 / 0.0701 | 0.0687 / 0.0687 | 0.0683 / 0.0683 | 0.1473 / 0.1473 | 0.0578 / 0.0578 | 0.1621 / 0.1621 |
| numerics_nand2_1_cell_fall | 0.0352 / 0.0352 | 0.0303 / 0.0303 | 0.0572 / 0.0572 | 0.0183 / 0.0183 | 0.0324 / 0.0324 | 0.0088 / 0.0088 | 0.0303 / 0.0303 | 0.0049 / 0.0049 | 0.0338 / 0.0338 | 0.0223 / 0.0223 | 0.0255 / 0.0255 |
| numerics_nand2_1_fall_transition | 0.1281 / 0.1281 | 0.0696 / 0.0696 | 0.0919 / 0.0919 | 0.0303 / 0.0303 | 0.082 / 0.082 | 0.085 / 0.085 | 0.0952 / 0.0952 | 0.0946 / 0.0946 | 0.1736 / 0.1736 | 0.0487 / 0.0487 | 0.102 / 0.102 |
| unseen_buf_1_cell_rise | 0.2261 / 0.2261 | 0.365 / 0.365 | 0.1937 / 0.1937 | 0.1762 / 0.1762 | 0.2978 / 0.2978 | 0.6123 / 0.6123 | 0.3088 / 0.3088 | 0.2814 / 0.2814 | 0.1631 / 0.1631 |  | 0.3041 / 0.3041 |
| unseen_buf_1_rise_transition | 0.2513 / 0.2513 | 0.2275 / 0.2275 | 0.1601 / 0.1601 | 0.2485 / 0.2485 | 0.333 / 0.333 | 0.3165 / 0.3165 | 0.2014 / 0.2014 | 0.0453 / 0.0453 | 0.1671 / 0.1671 |  | 0.3303 / 0.3303 |
| unseen_buf_1_cell_fall | 0.2211 / 0.2211 | 0.2643 / 0.2643 | 0.1577 / 0.1577 | 0.1406 / 0.1406 | 0.2867 / 0.2867 | 0.4138 / 0.4138 | 0.3654 / 0.3654 | 0.2459 / 0.2459 | 0.1414 / 0.1414 |  | 0.2937 / 0.2937 |
| unseen_buf_1_fall_transition | 0.3833 / 0.3833 | 0.347 / 0.347 | 0.2663 / 0.2663 | 0.222 / 0.222 | 0.4297 / 0.4297 | 0.4023 / 0.4023 | 0.4081 / 0.4081 | 0.2155 / 0.2155 | 0.2442 / 0.2442 |  | 0.4399 / 0.4399 |
| numerics_buf_1_cell_rise | 0.0058 / 0.0058 | 0.0055 / 0.0055 | 0.0101 / 0.0101 | 0.0048 / 0.0048 | 0.0054 / 0.0054 | 0.0055 / 0.0055 | 0.0117 / 0.0117 | 0.0131 / 0.0131 | 0.0037 / 0.0037 | 0.0108 / 0.0108 | 0.0036 / 0.0036 |
| numerics_buf_1_rise_transition | 0.1543 / 0.1543 | 0.0847 / 0.0847 | 0.1213 / 0.1213 | 0.0867 / 0.0867 | 0.0974 / 0.0974 | 0.0809 / 0.0809 | 0.0696 / 0.0696 | 0.0396 / 0.0396 | 0.1048 / 0.1048 | 0.0523 / 0.0523 | 0.0796 / 0.0796 |
| numerics_buf_1_cell_fall | 0.0072 / 0.0072 | 0.0055 / 0.0055 | 0.0101 / 0.0101 | 0.0061 / 0.0061 | 0.0051 / 0.0051 | 0.0042 / 0.0042 | 0.0074 / 0.0074 | 0.0236 / 0.0236 | 0.0078 / 0.0078 | 0.0052 / 0.0052 | 0.0043 / 0.0043 |
| numerics_buf_1_fall_transition | 0.0207 / 0.0207 | 0.0376 / 0.0376 | 0.0522 / 0.0522 | 0.025 / 0.025 | 0.0351 / 0.0351 | 0.0499 / 0.0499 | 0.0231 / 0.0231 | 0.0356 / 0.0356 | 0.0483 / 0.0483 | 0.0198 / 0.0198 | 0.0359 / 0.0359 |

A first form of the windows ended light points at their own window of a
few hundred picoseconds. ngspice takes its first time step from a
hundredth of the end time and the step after its first breakpoint from a
fiftieth, so that end changed the steps of the edge itself, and 17
figures moved by more than 0.01 of their bound, the largest
`numerics_o21ai_1_rise_transition` at fast_1p32V_m40C by 0.065. With every
window held at 1 ns or more, none moved. A largest step from the table's
output slew in place of the largest bench slew moved 82 figures by more
than 0.01, at most 0.14, so the step stays as it was.

The windows save little time. Light points end sooner, but a heavy point
now ends at twice the settling time of the grid point above it, which can
lie far above the point (nor4_2 at 0.85 ns and 0.396 pF at
slow_0p90V_125C runs 111 ns, where the first window ran 6.6 ns and
reruns of 13.2 ns and more). With the first form of the windows, every
bench of typ_1p20V_25C and slow_0p90V_125C, run outside `signoff` before
and after the change side by side, took 635.9 and 634.3 CPU-seconds. The
1 ns floor lengthens only the light points of that form.

## 5 Outlook

The sub-grid sample brought the 2-core run from about 90 minutes to
47.2, and `signoff run` is now 72 % of it. Of its checks, `spec` is the
longest, and the solver benches take most of `spec`. The solver of
section 5 of the architecture document is still slower than ngspice on
the same fitted model (`reports/solver.md`, section 5), and its planned
speed-up, at half the time of ngspice, is the next cut in cost. The
mapping and timed-path benches are still to come, and the whole run must
then stay within 60 minutes on 2 cores. No gate is eased and every check
keeps all eleven corners.
