# Reliability of the build

## 1 Design

A build guards its inputs and folders before its first simulation and
guards its results while it runs. The guards are the following.

- Each cache entry holds the SHA-256 of the ngspice log that it keeps, in
  its first line, and is written under a temporary name and renamed. The
  digest is checked on every read. An entry that does not match it is named
  on stderr, renamed with the suffix `.rejected` and its deck simulated
  again (`dacorner/spice.py`).
- `lib` refuses to write a library over one in its output folder that
  holds a cell that the build does not build, and names those cells. The
  written-arcs check fails on a cell of the library that has no measured
  modes (`dacorner/cells/library.py`, `dacorner/modes/written.py`).
- `lib` holds an flock on `.dacorner.lock` in its work and modes folders,
  which the kernel releases however the process ends. A second build on
  either folder is refused at once, naming the process that holds it
  (`dacorner/guards.py`).
- Each pool worker and each ngspice run asks the kernel, through
  `prctl(PR_SET_PDEATHSIG)`, to be killed when its parent ends, so no
  worker outlives the command (`dacorner/guards.py`, `dacorner/cells/pool.py`).
- The worker count, the output, work and cache folders and
  `cells/cells.toml` with its control inputs are checked before the first
  simulation. Each fault stops the command with one line on stderr and exit
  code 1. Libraries and modes files are written whole, through a temporary
  file and a rename.

## 2 Cases

Every case below was run by `scripts/reliability.sh /tmp/reliability2` at
commit 77fbaa7, in a clean clone with an empty HOME and an empty cache,
held to six cores by `taskset -c 2-7`. Later commits change reports only.
The first build, `lib --corner
typ_1p20V_25C --cell sg13g2_nand2_1 --out build/one`, took 12.7 s and
wrote a nand2_1 cell equal to the one in `lib/dacorner_typ_1p20V_25C.lib`.
The following table gives each case and what the build did.

| Case | What the build did at 77fbaa7 |
|---|---|
| One delay in a cached log raised by 0.5 % (the falling edge of the B to Y deck at 0.3294 ns and 0.001 pF, 89.9482 ps written as 90.3979 ps) | named the entry on stderr as not matching its digest, moved it to `.rejected`, simulated the deck again and exited 0 with a library equal to the first build's to the byte |
| The same delay doubled, to 179.896 ps | the same |
| The entry cut to half its length | the same |
| The entry emptied | the same |
| `make lib CELLS=sg13g2_nand2_1 CORNERS=typ_1p20V_25C` | refused before any simulation with `lib/dacorner_typ_1p20V_25C.lib holds sg13g2_inv_8, sg13g2_buf_1, sg13g2_o21ai_1, sg13g2_xnor2_1, sg13g2_mux4_1, sg13g2_a221oi_1, sg13g2_nor4_2, which this build would drop`, and no file of `lib/` changed |
| `make written` after the one-cell build, whose modes are the only ones in `build/modes/` | `written arcs: FAIL, 7 problems in 2 groups`, one line for each of the seven cells without measured modes, exit 2 from make |
| A second build of o21ai_1 on the work, cache and output folders of one started 5 s before | refused with `work folder .../build/run is in use by another build (process 2998)` after 6.9 s, most of it the start of Python, while the first build wrote its library and exited 0 |
| SIGKILL of the build's main process | no worker and no ngspice run left 0.1 s after the signal (section 3) |
| `cells/cells.toml` with the closing bracket of line 19 removed | `cells/cells.toml is not valid TOML: Unclosed array (at line 20, column 1)` on one line, exit 1 |
| `control = ["Q"]` for sg13g2_nand2_1 | `control input Q of sg13g2_nand2_1 is not an input of the cell (A, B)` on one line, exit 1 |
| `DACORNER_WORKERS=0`, and `abc` | `DACORNER_WORKERS is '0'; it must be a whole number of at least 1` on one line, exit 1, and the same for `abc` |
| Output folder on a read-only bind mount | `output folder ... is not writable (Read-only file system)` on one line after 2.3 s, exit 1, with no work folder made |
| README and `lib --help` | the README gives the one-cell command, the environment's python, PDK_ROOT with its default `/opt/pdk` and what ABC needs of a library, and `lib --help` has a line for every option. The system's `python3 -m dacorner` stops with `No module named 'liberty'` |

The tests of section 4 hold each case. The cache cases are written by the
script into the entry itself, so they also cover an entry spoiled on disk
by any other means.

## 3 Signals

Each signal of the table below was sent to the main process of a build of
xnor2_1, at a corner not yet in the cache, 20 s after the build started,
when its six workers ran two or three ngspice runs. The script polled every 0.1 s
until the main process, the workers and their ngspice runs had ended,
and looked again 30 s later.

| Signal | Exit | All ended after | Left 30 s later |
|---|---|---|---|
| SIGKILL | 137 | 0.1 s | none |
| SIGTERM | 143 | 0.2 s | none |
| SIGINT | 130, with `dacorner: stopped by SIGINT` | 2.5 s | none |

SIGINT lets the decks that are running end before the pool closes, which
took 2.5 s here and takes at most the time of one deck. The same SIGKILL
case on commit 81f90c4, before this change, with eight workers, left all
eight alive and idle 222 s after the signal, when they were killed with
`pkill`.

## 4 Tests

Each case has a test that fails at 81f90c4 and passes at 77fbaa7. The
cases of the following table were run at 81f90c4 with the test files of
a901f17, which 77fbaa7 leaves as they were, and at 81f90c4 `dacorner/guards.py` was copied in so that the
test module loads.

| Case | Test |
|---|---|
| Raised, doubled, halved and emptied entry | `tests/test_cache.py::test_spoiled_entry_is_moved_aside_and_simulated_again`, four cases |
| Entry without its digest line | `tests/test_cache.py::test_entry_without_its_digest_is_not_read`, three cases |
| Narrowed build into a library folder | `tests/test_reliability.py::test_narrowed_build_into_a_library_folder_is_refused` |
| `written` with a cell missing from the modes | `tests/test_written.py::test_library_cell_without_modes_fails` |
| Second build on a locked work or modes folder | `tests/test_reliability.py::test_second_build_on_a_locked_work_folder_is_refused` and `..._modes_folder_is_refused` |
| Garbled `cells.toml` | `tests/test_reliability.py::test_garbled_cells_toml_names_file_and_line` and `..._stops_the_command_with_one_line` |
| Unknown control input | `tests/test_reliability.py::test_unknown_control_input_is_refused`, three cases |
| Worker count of 0, `abc`, -2, 1.5 and empty | `tests/test_reliability.py::test_bad_worker_count_stops_the_build_with_one_line` |
| Unwritable output, work and cache folder | `tests/test_reliability.py::test_unwritable_folder_stops_the_build_with_one_line`, three cases |

The tests run as root, who writes through any file mode, so they use the
sysfs folder `/sys/kernel`, where no process may make a file, as the
read-only folder. The read-only bind mount of section 2 needs root and
runs only in the script. Seven more tests show what is let through and
the parts of the guards. A build of every cell of the library passes the
shrink check, and a garbled library in the output folder is refused. A
worker count of 1 and a known control input are taken. One folder given as
both work and modes folder is locked once, and a lock is released when its
holder is killed with SIGKILL. A whole write replaces the file and leaves
no temporary file. The signal cases of section 3 are run only by the
script.

## 5 ABC and the library

Yosys mapped one small design, `y = ~(a & b) | c`, with `synth` and `abc
-liberty` onto cut copies of the committed library of typ_1p20V_25C, in
the run of section 2. The results are given in the following table.

| Cells of the library | Yosys exit | ABC |
|---|---|---|
| nand2_1 | 1 | `Library with only 1 cell classes cannot be used.` |
| nand2_1, inv_8 | 1 | `Library with only 2 cell classes cannot be used.` |
| nand2_1, buf_1 | 1 | the same |
| nand2_1, buf_1, nor4_2, a221oi_1 (no inverter) | 1 | `ABC failed with status B` |
| nand2_1, inv_8, nor4_2, a221oi_1 (no buffer) | 1 | the same |
| nand2_1, inv_8, buf_1 | 0 | mapped onto two inv_8 and two nand2_1 |
| all eight cells | 0 | the same |

A library meant for Yosys therefore needs an inverter, a buffer and at
least one more cell.

## 6 Limits

A cell whose groups lie past the arc bound after the split passes is still
left out of its library, as the pending rules require, and so a full
build can write a library of fewer cells than the one it replaces. The
build prints the `dacorner:liberty:CELL/CORNER/present` row for each such
cell. Two builds with different work and modes folders and one output
folder are not refused. Each writes its libraries whole, and the later
write stands. The digest shows that an entry is the one written, not that
the run that wrote it was right. An entry replaced whole, with a digest
that matches, is read. The kernel request of section 1 exists on Linux
only, which is the only system that the project runs on.

## 7 Time of CI

The guards read each cache entry whole once more for its digest and take
two locks a build. A clean clone of a901f17 ran `.ci/run` on two cores in 65.5 minutes with `SIGNOFF PASS`,
against 65.8 minutes at 3a42208 before the guards
(`reports/ci_budget.md`, section 2). Commit 77fbaa7 changes no step of CI.
It writes cache entries through the same whole write as the libraries and
moves the locks of `fit`, `midpoints` and `stepcheck` into the functions
that know their work folders. Both runs miss the limit of 60
minutes, which `miss:ci_time/two_cores` in `signoff/pending` names.
