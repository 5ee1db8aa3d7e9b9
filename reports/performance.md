# Performance: build time and cores

## 1 Design

Every deck of a command, over all its cells and corners, runs in one pool
with one worker per core. Truth tables run first, then the settling-window
probes, then the grids, and within each stage the largest deck first, with
points times devices as the size. A cell with few modes has its grid cut
into decks of whole slew rows, at least eight decks a cell, so that one
cell does not hold the last core alone. Each deck that passed is kept in
`build/cache/` under a key of its text and the digests of the files that it
reads, so a build that stops resumes where it stopped.

## 2 Runs

Every run below was made on the 8-core development machine from a clean
clone with a new venv and an empty cache, with nothing else running.

| Run | Commit | Command | Wall (s) | CPU (s) | Cores busy |
|---|---|---|---|---|---|
| 1, before | 991a53d | `make sample`, six cells at typ_1p20V_25C | 173.6 | 1,137.7 | 6.55 |
| 2, after | bb6ec4f | `make sample`, six cells at typ_1p20V_25C | 148.0 | 1,172.4 | 7.92 |
| 3, full build | bb6ec4f | `python -m dacorner lib`, eight cells at eleven corners | 1,956.5 | 15,430.9 | 7.89 |
| 4, resumed | bb6ec4f | `make sample` again in the clone of run 2 | 3.3 | 17.6 | |

Wall and CPU times are those of `/usr/bin/time` for the whole command,
and cores busy is CPU over wall. Runs 1 and 2 were made one after the
other. An earlier run of the same `make sample` at 991a53d took 224.5 s
and 1,431.8 CPU-seconds, so figures on this machine vary by up to a third
from one hour to the next, and only runs made side by side in time are
compared here.

Run 3 used the grids of the full build, the kit's grid of each cell with
the points of `cells/cells.toml` added, at all eleven corners of the locked
list, with a221oi_1 and nor4_2 included. Its libraries were written to
`build/full/` and are not committed. The pool's own sum of the CPU-seconds
of its ngspice and Icarus runs was 15,214.4, within 1.4 % of the figure of
`/usr/bin/time`, which also counts the Python processes.

## 3 One corner before and after

The one-corner sample took 173.6 s before and 148.0 s after, 15 % less,
and kept 7.92 cores busy where it kept 6.55. The CPU time did not fall. Both
runs wrote a library equal byte for byte to the committed
`lib/dacorner_typ_1p20V_25C.lib`, so cutting a grid into decks of slew rows
changes no figure. Run 4 read every deck from the cache and took 3.3 s.

## 4 CPU-seconds per transient

A transient is one edge of one grid point, from its operating point to the
end of its window. The CPU-seconds per transient of each cell are given in
the following table, from the pool's table at the end of runs 2 and 3. The
count includes the window probes and every rerun of an unsettled point.

| Cell | Devices | Modes | Run 2, typ_1p20V_25C (ms) | Run 3, eleven corners (ms) | Run 3, range over corners (ms) | Run 3, CPU-s at eleven corners |
|---|---|---|---|---|---|---|
| sg13g2_inv_8 | 2 | 1 | 9.8 | 10.4 | 9.4 to 12.4 | 61 |
| sg13g2_buf_1 | 4 | 1 | 19.1 | 21.4 | 19.4 to 23.9 | 39 |
| sg13g2_nand2_1 | 4 | 2 | 13.8 | 15.0 | 12.9 to 16.3 | 140 |
| sg13g2_o21ai_1 | 6 | 5 | 19.6 | 18.9 | 16.9 to 20.4 | 410 |
| sg13g2_xnor2_1 | 10 | 4 | 34.2 | 37.1 | 33.2 to 40.4 | 510 |
| sg13g2_mux4_1 | 26 | 64 | 99.1 | 111.5 | 101.7 to 123.7 | 13,027 |
| sg13g2_a221oi_1 | 10 | 21 | | 36.4 | 32.4 to 44.9 | 864 |
| sg13g2_nor4_2 | 8 | 4 | | 36.1 | 32.8 to 37.9 | 164 |

mux4_1 takes 86 % of the CPU time, through its 64 modes and its 26
devices. A corner costs 1,279 CPU-seconds at slow_0p90V_125C and 1,516 at
fast_1p65V_m40C, so the corner changes the cost by less than the machine
does.

## 5 Full build

Run 3 is the full build of eight cells at eleven corners without
refinement, 32.6 minutes on 8 cores. Its cache took 333 MB.

Run 5 is `make lib` at commit 560adc9, the full build of the six built
cells at eleven corners with refinement, on 8 cores and with the cache of
run 3. Its first pass simulated the same decks as run 3 and read all of
them from that cache. The second pass and the confirmation of the worst
centres were simulated. No cell and corner asked for a third pass. The
`signoff run` of a scratch copy ran beside the first ten minutes of the
second pass. The stages of run 5 are given in the following table, from the
pool's tables and `/usr/bin/time`.

| Stage of run 5 | Wall (s) | CPU (s) | Cores busy |
|---|---|---|---|
| first pass, read from the cache | 99.5 | 3.6 | |
| second pass | 3,490.9 | 21,585.2 | 6.18 |
| three centres a mode | 45.4 | 353.7 | 7.80 |
| whole `make lib` | 3,661 | 22,548.4 | 6.16 |

Run 6 is `make lib` with the eight cells of commit d952124, on 8 cores and
with the caches of runs 3 and 5. It read every deck of the six cells built
before and every first-pass deck of a221oi_1 and nor4_2 from the cache, so
its passes simulated a221oi_1 and nor4_2 alone, which ran all three passes
at every corner. The stages of run 6 are given in the following table.

| Stage of run 6 | Wall (s) | CPU (s) | Cores busy |
|---|---|---|---|
| first pass, read from the cache | 22.5 | 1.9 | |
| second pass | 390.0 | 2,402.7 | 6.16 |
| third pass | 523.4 | 3,624.0 | 6.92 |
| three centres a mode | 11.9 | 82.9 | 6.98 |
| whole `make lib` | 978.5 | 6,812.4 | 6.96 |

Without the cache, the first pass of the six cells costs what they cost in
run 3, 93 % of it or about 1,820 s, and that of a221oi_1 and nor4_2 the
other 7 %, about 130 s. The full build of the eight cells at eleven
corners therefore takes about 1,820 + 130 + 3,536 (run 5 after its first
pass) + 925 (run 6 after its first pass), or 6,410 s. That is 1.8 hours on
8 cores, within the 3 hours of the architecture document, section 12. A
pass that adds a point changes every deck of that cell, so the cache saves
nothing between passes.

## 6 Full build with passes of new points

Since commit 64f2468 a refinement pass simulates only the points that it
adds and keeps those of the passes before it, and a centre past the arc
bound splits its grid cell (`reports/refinement.md`). Run 7 is the full
build of eight cells at eleven corners at that commit on 8 cores, in two
parts made one after the other with nothing else running but short unit
tests. Part 1 simulated every first-pass deck into an empty cache, with
the decks that `make lib` makes in its first pass. Part 2 is `make lib`
itself, which read those decks from the cache. The stages are given in the
following table, from the pool's tables and `/usr/bin/time`.

| Stage of run 7 | Wall (s) | CPU (s) | Cores busy |
|---|---|---|---|
| part 1, first pass into an empty cache | 4,604.0 | 35,866.9 | 7.79 |
| part 2, first pass read from the cache | 74.2 | 5.3 | |
| part 2, second pass, new points only | 1,982.7 | 15,601.5 | 7.87 |
| part 2, third pass, new points only | 475.4 | 3,687.8 | 7.76 |
| part 2, three centres a group and the centres of split cells | 165.6 | 1,292.0 | 7.80 |
| part 2, one split pass of nor4_2 at three corners | 7.4 | 53.3 | 7.22 |
| part 2, whole `make lib` | 2,863.7 | 21,682.9 | 7.57 |

The full build from an empty cache therefore took 4,604 + 2,864 - 74, or
7,394 s, 2.05 hours on 8 cores, within the 3 hours of the architecture
document, section 12. The cache held 580 MB afterwards.

The machine ran much slower than in runs 1 to 6. The first pass of run 7
spent 25.7 ms a transient on inv_8 and 259.6 ms on mux4_1 over the eleven
corners, against 10.4 ms and 111.5 ms in run 3 on the same decks, and one
mux4_1 deck of 162 transients, run alone on the idle machine right after
part 1, took 44.7 s, or 276 ms a transient. Over the eight cells the first
pass took 2.1 (buf_1) to 2.8 (o21ai_1) times as long a transient as run 3.
The CPU-seconds of runs 3 and
7 are therefore not comparable, but the shares within run 7 are. In its
second pass mux4_1 ran 45,312 transients, 39 % of the 116,864 of its first
pass, where the build of f52d361 ran the whole grid again. Had every pass
simulated its whole grid, the second pass alone would have cost more than
the first, since 81 of the 88 cell and corner pairs ran one, mux4_1 at
every corner among them, each on a larger grid than its first.

