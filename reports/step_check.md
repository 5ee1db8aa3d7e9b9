# Arc deck against a fixed-step reference: typ_1p20V_25C

## 1 Method

The arc deck lets the truncation-error control of ngspice place its time
points, with `trtol=0.005`, `reltol=1e-4` and a largest step of at least
20 ps. The reference is the same deck with every step held to 0.1 ps and
`reltol=1e-5`. Both run every mode of a cell, each edge from the operating
point of its initial vector, at the four corners of the cell's grid, with
the settling window that the build sizes for the cell. A delay or slew of
the arc deck misses when it lies more than 0.5 % or 0.2 ps, whichever is
larger, from the reference. The excess is that difference as a share of
the bound, so a figure above 1 misses.

## 2 Results

The table below is the output of `python -m dacorner stepcheck --corner
typ_1p20V_25C` for the six built cells, run on the code of commit f020e06
with 8 workers on the 8-core development machine. It took 19,059
CPU-seconds, nearly all of them in the 0.1 ps reference runs of mux4_1.
Each row gives the delay and the slew of largest excess over every mode,
both edges and the four grid corners.

| Cell | Worst delay (ps) | Reference (ps) | Excess | Worst slew (ps) | Reference (ps) | Excess |
|---|---|---|---|---|---|---|
| sg13g2_inv_8 | 49.404 | 49.415 | 0.05 | 189.673 | 189.535 | 0.15 |
| sg13g2_buf_1 | 710.416 | 710.338 | 0.02 | 73.678 | 73.618 | 0.16 |
| sg13g2_nand2_1 | 170.169 | 170.239 | 0.08 | 252.195 | 251.607 | 0.47 |
| sg13g2_o21ai_1 | 153.758 | 153.872 | 0.15 | 282.345 | 281.750 | 0.42 |
| sg13g2_xnor2_1 | 284.997 | 285.067 | 0.05 | 278.204 | 277.803 | 0.29 |
| sg13g2_mux4_1 | 557.973 | 558.066 | 0.03 | 35.680 | 35.553 | 0.63 |

No point of any mode misses, so nothing from this comparison stands on
`signoff/pending`.

## 3 Time-step control

A first run of the same command, with `trtol=0.01` in the deck, missed at
ten points. All were the rising output slew of a mux4_1 data arc (A1, A2 or
A3) at the largest slew (2.5074 ns) and the least load (1 fF), where an
output edge of about 62 ps falls inside a 4.2 ns input ramp. The slew read
0.33 ps long, an excess of 1.06. At `trtol=0.005` the same points stay
within the bound. A scratch script that ran only the arc-deck side of this
comparison for the six cells at both settings, side by side, took 301
CPU-seconds at 0.005 against 270 at 0.01.
