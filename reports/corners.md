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
`signoff run` at commit d952124 (SIGNOFF PASS, with all eight cells at all
eleven corners). The sign-off allows a median of 25 %. The histograms of
each corner by arc class are in `reports/kit_CORNER.md`.

| Corner | Median error (%) | Entries compared |
|---|---|---|
| typ_1p20V_25C | 2.24 | 60,728 |
| typ_1p50V_25C | 2.56 | 67,700 |
| slow_1p08V_125C | 1.90 | 59,400 |
| slow_1p35V_125C | 2.11 | 65,188 |
| fast_1p32V_m40C | 2.66 | 69,660 |
| fast_1p65V_m40C | 2.55 | 78,416 |
