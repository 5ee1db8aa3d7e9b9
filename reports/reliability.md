# Reliability of the build

## 1 Design

A build guards its inputs and folders before its first simulation and
guards its results while it runs. The guards are the following.

- Each cache entry records, in its first line, the key of the deck that
  made it and the SHA-256 of key and log, and is written under a
  temporary name and renamed. On every read the recorded key must be the
  key that the entry is read under, the digest must match, and the log
  must hold exactly the points of the deck. An entry that fails any of
  the three is named on stderr by its path, renamed with the suffix
  `.rejected` and its deck simulated again. A run is kept only once its
  log has been read (`dacorner/spice.py`).
- `lib` refuses to write a library over one in its output folder that
  holds a cell that the build does not build, and names those cells. The
  written-arcs check fails on a cell of the library that has no measured
  modes (`dacorner/cells/library.py`, `dacorner/modes/written.py`).
- A full build that leaves every cell of a corner out removes that
  corner's library from its output folder, says so in one line and prints
  the row `dacorner:liberty:CORNER/present` with the worst figure. The CI
  sample fails when the sample corner has no library to take its grids
  from (`dacorner/cells/library.py`).
- `lib` holds an flock on `.dacorner.lock` in its work, modes and output
  folders, which the kernel releases however the process ends. A second
  build on any of them is refused at once, naming the process that holds
  it (`dacorner/guards.py`).
- Each pool worker and each ngspice run asks the kernel, through
  `prctl(PR_SET_PDEATHSIG)`, to be killed when its parent ends, so no
  worker outlives the command. The pool names its start method, `fork`,
  because a worker started by a fork server has the server as its parent
  and the parent check would end it (`dacorner/guards.py`,
  `dacorner/cells/pool.py`).
- The worker count, the output, work and cache folders and every value of
  `cells/cells.toml`, for type and range, are checked before the first
  simulation. Each fault stops the command with one line on stderr naming
  the file, cell and key, and exit code 1. Libraries and modes files are
  written whole, through a temporary file and a rename.
- Each pending row that the build prints has its key and reason apart by
  at least two spaces. `row_problems` (`dacorner/checks/pending.py`) fails
  a row whose key matches none of the project's key patterns or names a
  cell or corner that the project does not have.

## 2 Cases

Every case below was run by `scripts/reliability.sh /tmp/reliability5` at
commit 1b85b3d, in a clean clone with an empty HOME and an empty cache,
on the 8 cores of the development machine. The first build, `lib --corner
typ_1p20V_25C --cell sg13g2_nand2_1 --out build/one`, took 9.9 s and
wrote a nand2_1 cell equal to the one in `lib/dacorner_typ_1p20V_25C.lib`.
The entry spoiled or replaced in the cache cases is the one of the B to Y
deck of part 1, which holds the falling edge at 0.3294 ns and 0.001 pF.
The following table gives each case and what the build did.

| Case | What the build did at 1b85b3d |
|---|---|
| One delay in the cached log raised by 0.5 %, 89.9482 ps written as 90.3979 ps | named the entry on stderr as not matching its digest, moved it to `.rejected`, simulated the deck again and exited 0 with a library equal to the first build's to the byte |
| The same delay doubled, to 179.896 ps | the same |
| The entry cut to half its length | the same |
| The entry emptied | the same |
| The entry replaced whole by the entry of the A to Y deck at the same points, its digest line and all | named the entry as `made by the deck of key 3effce46267c7650..., not by this deck`, moved it aside, simulated the deck again and exited 0 with a library equal to the first build's to the byte |
| The entry replaced whole by the entry of the B to Y deck of part 2, which holds other slew rows | the same, naming the key of the part 2 deck |
| The log of the part 2 deck written into the entry under the entry's own key with a matching digest | named the entry as `does not fit its deck (arc deck .../part1/B_Y_A1/arc.sp: stray or repeated point [4.851e-10, 1e-15])`, moved it aside, simulated the deck again and exited 0 with a library equal to the first build's to the byte |
| `make lib CELLS=sg13g2_nand2_1 CORNERS=typ_1p20V_25C` | refused before any simulation with `lib/dacorner_typ_1p20V_25C.lib holds sg13g2_inv_8, sg13g2_buf_1, sg13g2_o21ai_1, sg13g2_xnor2_1, sg13g2_mux4_1, sg13g2_a221oi_1, sg13g2_nor4_2, which this build would drop`, and no file of `lib/` changed |
| `make written` after the one-cell build, whose modes are the only ones in `build/modes/` | `written arcs: FAIL, 7 problems in 2 groups`, one line for each of the seven cells without measured modes, exit 2 from make |
| A second build of o21ai_1 on the work, cache and output folders of one started 5 s before | refused with `work folder .../build/run is in use by another build (process 5138)` after 3.5 s, most of it the start of Python, while the first build wrote its library and exited 0 |
| Two builds with their own work and modes folders and one output folder, a221oi_1 and then nand2_1 5 s later | the second was refused with `output folder build/shared is in use by another build (process 5251)`, exit 1, and the first wrote its library of a221oi_1 and exited 0 |
| SIGKILL of the build's main process | no worker and no ngspice run left 0.2 s after the signal (section 3) |
| `cells/cells.toml` with the closing bracket of line 19 removed | `cells/cells.toml is not valid TOML: Unclosed array (at line 20, column 1)` on one line, exit 1 |
| `control = ["Q"]` for sg13g2_nand2_1 | `control input Q of sg13g2_nand2_1 is not an input of the cell (A, B)` on one line, exit 1 |
| `slews_added = ["x", 0.9519]` for sg13g2_mux4_1, in a build of nand2_1 | `cells/cells.toml: slews_added of sg13g2_mux4_1 holds 'x', which is not a number above zero in ns` on one line, exit 1, before the first simulation |
| `DACORNER_WORKERS=0`, and `abc` | `DACORNER_WORKERS is '0'; it must be a whole number of at least 1` on one line, exit 1, and the same for `abc` |
| Output folder on a read-only bind mount | `output folder ... is not writable (Read-only file system)` on one line after 3.4 s, exit 1, with no work folder made |
| The rows that the build prints for nand2_1 at typ_1p20V_25C and a221oi_1 at slow_1p08V_m55C, keys of 53 and 56 characters, read back by `row_problems` | both printed with two spaces after the key and passed. The second row with key and reason joined failed with `its key matches no key pattern of the project` |
| README and `lib --help` | `lib --help` has a line for every option. The system's `python3 -m dacorner` stops with `No module named 'liberty'`, and README says to run the environment's python |

No key of the project's cells and corners is longer than 56 characters.
The 57-character key of the tests comes from a kit cell that the project
does not build, added to the known names for the test.

## 3 Signals

Each signal of the table below was sent to the main process of a build of
xnor2_1, at a corner not yet in the cache, 20 s after the build started.
The script polled every 0.1 s until the main process, the workers and
their ngspice runs had ended, and looked again 30 s later.

| Signal | Before the signal | Exit | All ended after | Left 30 s later |
|---|---|---|---|---|
| SIGKILL | 8 workers, 4 ngspice runs | 137 | 0.2 s | none |
| SIGTERM | 8 workers, 1 ngspice run | 143 | 0.2 s | none |
| SIGINT | 8 workers, 3 ngspice runs | 130, with `dacorner: stopped by SIGINT` | 4.4 s | none |

SIGINT lets the decks that are running end before the pool closes, which
took 4.4 s here and takes at most the time of one deck.

## 4 Tests

The following table gives the test that holds each case of section 2 and
of the cases that only a test can set up. The cases marked as script only
are not held by any test.

| Case | Test |
|---|---|
| Raised, doubled, halved and emptied entry | `tests/test_cache.py::test_spoiled_entry_is_moved_aside_and_simulated_again`, four cases, on a resistor deck |
| Entry without its digest line | `tests/test_cache.py::test_entry_without_its_digest_is_not_read`, three cases |
| Entry of another deck, and a key written into the head without its digest | `tests/test_cache.py::test_entry_of_another_deck_is_moved_aside` and `::test_entry_digest_covers_its_key` |
| Entry of another arc at the same points, library equal to the byte | `tests/test_cache.py::test_entry_of_another_arc_at_the_same_points_is_simulated_again`, on the 3 x 3 grid of a case library |
| Entry with other points under its own key, library equal to the byte | `tests/test_cache.py::test_entry_with_other_points_is_simulated_again`, and `::test_entry_that_its_reader_refuses_is_moved_aside` on a resistor deck |
| Narrowed build into a library folder | `tests/test_reliability.py::test_narrowed_build_into_a_library_folder_is_refused` |
| `written` with a cell missing from the modes | `tests/test_written.py::test_library_cell_without_modes_fails` |
| Second build on a locked work, modes or output folder | `tests/test_reliability.py::test_second_build_on_a_locked_work_folder_is_refused`, `..._modes_folder_is_refused` and `::test_second_build_into_a_locked_output_folder_is_refused`, each with the lock held by the test's own process |
| Full build that leaves every cell of a corner out | `tests/test_reliability.py::test_full_build_leaving_every_cell_out_removes_the_library`, both orders of the worst cell |
| Sample corner with no library | `tests/test_centres.py::test_sample_corner_with_no_library_fails` |
| Garbled `cells.toml` | `tests/test_reliability.py::test_garbled_cells_toml_names_file_and_line` and `..._stops_the_command_with_one_line` |
| Unknown control input | `tests/test_reliability.py::test_unknown_control_input_is_refused`, three cases |
| Wrong-typed or out-of-range values of `cells.toml` | `tests/test_cells.py::test_bad_value_names_file_cell_and_key`, eleven cases, and `::test_wrong_typed_slews_stop_the_lib_command_with_one_line` |
| Worker count of 0, `abc`, -2, 1.5 and empty | `tests/test_reliability.py::test_bad_worker_count_stops_the_build_with_one_line` |
| Unwritable output, work and cache folder | `tests/test_reliability.py::test_unwritable_folder_stops_the_build_with_one_line`, three cases |
| Printed rows read back, keys of 53, 56 and 57 characters, and a key run into its reason | `tests/test_pending.py::test_printed_row_of_a_left_out_cell_reads_back`, `::test_printed_row_of_a_57_character_key_reads_back` and `::test_row_whose_key_is_not_the_projects_fails` |
| Four tying centres | `tests/test_refine.py::test_four_tying_centres_are_all_confirmed` and `::test_centres_tie_to_six_significant_digits` |
| Workers under the named start method | `tests/test_pool.py::test_workers_of_the_named_start_method_pass_the_parent_check` and `::test_forkserver_workers_fail_the_parent_check` |
| Output folder on a read-only bind mount | script only, since the mount needs root and a folder of its own |
| The three signals | script only |
| Two real builds, each in its own process, on one work or output folder | script only |

The tests run as root, who writes through any file mode, so they use the
sysfs folder `/sys/kernel`, where no process may make a file, as the
read-only folder. The script ran the two tests of the tying centres and
the test of the corner left empty in the run of section 2, and all three
passed. The tests were run on commits c9da7b0 and 1b85b3d only, not on
the code before this change.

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
cell. The digest and the recorded key show that an entry is the one
written for its deck, and the read shows that it holds the deck's points,
but not that the run that wrote it was right. An entry rewritten with the
deck's own key, a matching digest and other values at the same points is
read. The kernel request of section 1 exists on Linux only, which is the
only system that the project runs on.
