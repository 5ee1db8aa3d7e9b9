# Corners and extrapolation

## 1 Corners

Every corner of the locked list `signoff/dacorner.limits.toml` has a
library under `lib/`. The six that the kit ships take their process,
supply and temperature from the kit's Liberty headers, and the other five
from the locked list. A corner whose temperature lies outside the -40 C to
125 C range of the kit's models is extrapolated, and its library says so in
its header comment.

The corners are listed in the following table, as printed by
`python -m dacorner corners` at the commit that added this report.

| Corner | Process | VDD (V) | Temperature (C) | Shipped by the kit | Extrapolated |
|---|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 | 25 | yes | no |
| typ_1p50V_25C | tt | 1.50 | 25 | yes | no |
| slow_1p08V_125C | ss | 1.08 | 125 | yes | no |
| slow_1p35V_125C | ss | 1.35 | 125 | yes | no |
| fast_1p32V_m40C | ff | 1.32 | -40 | yes | no |
| fast_1p65V_m40C | ff | 1.65 | -40 | yes | no |
| typ_1p00V_25C | tt | 1.00 | 25 | no | no |
| slow_0p90V_125C | ss | 0.90 | 125 | no | no |
| slow_1p08V_150C | ss | 1.08 | 150 | no | yes |
| slow_1p08V_m55C | ss | 1.08 | -55 | no | yes |
| fast_1p32V_m55C | ff | 1.32 | -55 | no | yes |

## 2 Extrapolated corners

Three corners are extrapolated, slow_1p08V_150C, slow_1p08V_m55C and
fast_1p32V_m55C. Their figures come from the kit's PSP models run outside
the temperature range over which the kit states them, and no kit table
exists there to compare with. The reports that show these corners mark
them as extrapolated.

## 3 Kit median

The median error of the written tables against the kit's at each shipped
corner is given in the following table, from the `reference` check of the
CI run of commit f52d361 on 2 cores (SIGNOFF PASS, with all eight cells at
all eleven corners and merged groups). The sign-off allows a median of
25 %. The histograms of each corner by arc class are in
`reports/kit_CORNER.md`. The entries of mux4_1 and their median were
computed from `models/reference.CORNER.csv` of the same run.

| Corner | Median error (%) | Entries compared | Entries of mux4_1 | Median of mux4_1 (%) |
|---|---|---|---|---|
| typ_1p20V_25C | 3.31 | 37,128 | 7,040 | 1.68 |
| typ_1p50V_25C | 3.49 | 42,120 | 8,228 | 1.69 |
| slow_1p08V_125C | 2.76 | 32,864 | 6,720 | 1.45 |
| slow_1p35V_125C | 2.89 | 39,180 | 7,744 | 1.56 |
| fast_1p32V_m40C | 3.60 | 43,956 | 8,228 | 1.90 |
| fast_1p65V_m40C | 3.50 | 50,332 | 8,976 | 1.92 |

Before the merge the medians lay between 1.90 % and 2.66 %, over 59,400 to
78,416 entries (libraries of commit d952124). To find the cause, the
`reference` check alone was run again on the libraries of commit d94e313,
which equal those of d952124, and the two CSV files of typ_1p20V_25C were
compared. mux4_1 gave 29,920 of 60,728 entries with its 68 groups and a
median of 1.44 %. It now gives 7,040 of 37,128 with 16 groups and a median
of 1.68 %. The other seven cells gave a median of 4.08 % before and 4.00 %
now, each cell within 0.2 points of its former figure. The rise of the
whole median therefore comes from the smaller share of mux4_1, whose tables
lie closest to the kit's.
