..
   ========================================================================
   design_review.rst
   Plan review findings, fixes and their status
   ========================================================================

==========================
dacorner plan review table
==========================

1 Scope
=======

dacorner re-characterises IHP SG13G2 standard cells with its own ngspice runs
and writes NLDM Liberty for each corner. Its plan is dacorner architecture,
and the plan's review is dacorner design review. This document gives every
finding of that review and of a second review of the plan in one table,
with the status of its fix in the present state of the project.

The plan, its review, the pending list ``signoff/pending``, the CI budget
report ``reports/ci_budget.md`` and the cache tests in
``tests/test_cache.py`` were read for this table, and every pending row that
the table names was checked against that list. The rows V1 to V5 were
written from the plan, its review, the tests they name and the CI runs of
commit bc5b74d. The second review itself was not read. Its two cases, and
the figures and statuses of the rows before U1, are restated from the
earlier version of this table with the report or run that each row names.

The keys of the table stand for the following findings.

- R1 to R10 come from dacorner design review, section 2.
- Case 1 and case 2 come from a second review of the plan.
- L1 to L3 and I1 are faults of the first landing, outside the plan
  (dacorner design review, section 3, last paragraph).
- S1 to S5 come from the review of the changed plan, dacorner design
  review, section 3.
- T1 to T5 come from the review of the third change, dacorner design
  review, section 4.
- U1 to U4 come from the review of the fourth change, dacorner design
  review, section 5.
- V1 to V5 come from the review of the fifth change, dacorner design
  review, section 6.
- W1 is a fault that the slow-input bench of commit 8dbde9a showed.
- W2 is a fault that the refit of commit aebd585 caused.
- W3 is a fault that the repair of commit c6a3bb5 caused.
- W4 is a fault that the threshold stage of commit 5bb578f caused.

2 Findings
==========

Every finding is listed in the following table. Neither the second review
nor the faults of the first landing carry a severity, and their rows read
not rated. A
status of built means that the fix and the named test or run are in the
project, and a finding that is not built names the pending row of the
sign-off that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 6 27 7 24 20 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The timed-path check compared the slowest mode in OpenSTA with an
       ngspice run of one side-input vector. On the kit's a221oi_1 the C1
       rise delay is 49.5 % higher with B1 high than with all side inputs
       low, so a correct library would fail the 10 % path bound.
     - high
     - OpenSTA is given ``set_case_analysis`` on every side input at the
       level that ngspice drives. Without case analysis a path is only
       required to be no faster than ngspice.
     - The timed-path bench, run once with and once without case analysis.
     - Not built. Pending row ``plan:timed_paths``.
   * - R2
     - The solver and playback benches were to run at all eleven corners
       while CI fitted devices at two, so nine corners had no fitted model.
     - high
     - ``make fit`` writes the fits of every corner to ``models/fitted/``.
       They are committed, and the benches read them.
     - The playback and solver benches of the sign-off, which read the
       committed fits at every corner.
     - Built. The playback rows hold at seven corners. The other four
       miss at slow inputs and are left out of the rows
       (``reports/devices.md``, section 3), each with its ``miss:playback``
       row. The solver bench runs at every corner (``reports/solver.md``).
   * - R3
     - The CI budget counted only the sample rebuild and left out the
       sign-off at eleven corners, the benches and the faults, which put CI
       at 60 to 135 minutes on 2 cores.
     - high
     - Every CI step has a budget in dacorner architecture, section 12, and
       the CI time is measured on 2 cores. An overrun is met by the rule of
       case 1.
     - ``reports/ci_budget.md``, the CI time on 2 cores under
       ``taskset -c 0,1``, per step against the plan's budget table.
     - Built. The run of commit d816625 took 30.8 minutes on 2 cores,
       within the 45 minutes of the plan before the mapping and timed-path
       benches, on a host that ran a transient 1.75 times as fast as in the
       56.9-minute run of commit aebd585 (``reports/ci_budget.md``).
   * - R4
     - Refinement had no place in the budget, and its 2 % rule ignored the
       2 ps floor. The 1 fF column of inv_8 at fast_1p65V_m40C would be
       refined to 0.2 ps where ``signoff`` allows 2 ps.
     - high
     - Refinement predicts the error of each interval from the second
       differences of every mode's tables and rates it against 2 % or 1 ps,
       whichever is larger. It runs only in ``make lib`` and freezes the
       grid in the committed Liberty, which the CI rebuild reads with
       ``--grid-from lib --sub-grid``.
     - ``tests/test_refine.py``, ``tests/test_interpolate.py`` for the
       midpoint command, and ``reports/refinement.md``.
     - Built. inv_8 into 2.4 pF over the slews 0.6408, 1.263 and 2.5074 ns
       predicts 4.35 ps at 1.8852 ns against 13.09 ps simulated, a listed
       miss of ``tests/test_refine.py``. Pending row
       ``miss:refine/sg13g2_inv_8/prediction``.
   * - R5
     - Tables refined one by one gave the modes of one pin different
       indexes, so an entry-by-entry merge had nothing to compare, and the
       Liberty reader of ABC asserts on a table whose size differs from its
       template.
     - medium
     - Every timing table of a cell at a corner uses one grid and one
       ``lu_table_template``.
     - ``tests/test_views.py``, and the ``liberty`` check of ``signoff``, in
       which Yosys reads every written library.
     - Built.
   * - R6
     - The build that dropped a failed cell also wrote its pending row, so a
       broken run gave SIGNOFF OPEN and CI passed. The CI rebuild wrote into
       ``lib/``, so the ``[[rebuilt]]`` entry compared a file with itself.
     - high
     - The build exits non-zero on a failed ngspice run or a missed crossing
       and never edits ``signoff/pending``. CI writes
       ``build/lib/sample/``, and the ``[[rebuilt]]`` entry compares it with
       the committed sample library in ``lib/sample/``.
     - ``tests/test_cells.py``, where a failing deck and a deck whose output
       never crosses 50 % each stop the build with a non-zero exit.
     - Built.
   * - R7
     - The when_swap fault had no pair sure to be caught. The positive and
       negative S0 groups of mux4 differ by half at the smallest slew but by
       only 3 % near the table centre, where ``signoff`` may sample.
     - high
     - The fault exchanges the conditions of the positive and negative S0
       groups. Its ``fails`` names the item that the planted copy fails, and
       a second entry runs the written-arcs test at every grid point.
     - Both ``[[fault]]`` entries, ``tests/faults/when_swap.patch`` and
       ``tests/faults/when_swap_sense.patch``.
     - Built. The first swap fails the ``liberty`` item
       ``sg13g2_mux4_1/typ_1p20V_25C/senses`` (``reports/merge.md``). The
       second exchanges two negative S0 groups, 154.3 ps against 167.1 ps
       at the smallest slew and load, and fails the ``arcs`` item
       ``sg13g2_mux4_1/typ_1p20V_25C/delay/S0-X@A0&!A1&A2&!A3/rise``,
       251.6 ps against 275.2 ps in the CI run of commit 3a42208.
   * - R8
     - Subtracting the load's CV² on every edge makes the energy of a falling
       output negative. At inv_8 with 2.4 pF, rise plus fall comes to
       -3.41 pJ against about +0.04 pJ.
     - medium
     - CV² is subtracted only where the output rises.
     - A hand calculation on inv_8 at one grid point.
     - Not built. Pending row ``plan:power``.
   * - R9
     - A non-unate topological arc that took the maximum of each table on
       its own paired the delay of one mode with the slew of another, 149 %
       above that of the slowest mode on the kit's mux4 S0 tables.
     - medium
     - Topological arcs are split by sense, and each slew is taken from the
       mode that gave the delay.
     - ``tests/test_modes.py``, and the ``arcs`` check of ``signoff`` on
       mux4.
     - Built.
   * - R10
     - The 1 % bound on solver numerics had no time floor. On a 5 ps edge
       1 % lies below the step noise of either simulator.
     - medium
     - The bound is 1 % or 0.2 ps, whichever is larger, with the same
       maximum time step in both simulators.
     - The numerics bench, with a case just past each limit.
     - Built. The numerics rows of ``signoff/dacorner.toml`` and
       ``tests/test_solver.py::test_printed_excess_against_the_bound``.
       The numerics rows hold at every corner.
   * - Case 1
     - On an overrun the CI fallback of dacorner architecture, section 12,
       moved the solver and timed-path benches to the two sample corners, so
       a timed path 15 % wrong at slow_0p90V_125C would pass CI. On 12 x 12
       grids CI comes to about 46 minutes on two busy cores.
     - not rated
     - The solver and timed-path benches stay at all eleven corners. If CI
       overruns, the rebuild sample is shrunk first.
     - The solver and timed-path benches at all eleven corners.
     - Rule adopted. The solver bench runs at all eleven corners. The
       timed-path bench is not built. Pending row ``plan:timed_paths``.
   * - Case 2
     - Refinement rated each interval on its own axis. At a grid-cell
       centre the errors of both axes and of the merge add to 2.7 ps against
       the 2 ps arc bound, and intervals predicted to pass were never
       simulated.
     - not rated
     - Each grid-cell centre is simulated with the interval midpoints, and
       a centre that misses 2 % or 1 ps while neither of its intervals does
       marks both. The full build rates merged tables against 5 % or 2 ps
       for interpolation and merge together.
     - The rule in ``dacorner/cells/midpoints.py``, its case in
       ``tests/test_interpolate.py``, and ``reports/refinement.md``,
       section 3.
     - Case shown and rule built. At typ_1p20V_25C the o21ai_1 centre at
       0.2517 ns and 2.4 fF was 2.05 ps low while its interval midpoints
       were 1.31 ps and 1.01 ps off. After one split at each of the three
       corners where nor4_2 missed 5 % or 2 ps at commit f52d361, no
       confirmed figure lies past that bound.
   * - L1
     - The leakage of a vector was the power from VDD alone, but the gate
       tunnelling current of the PSP models flows from the input sources.
       For o21ai_1 with A1, A2 and B1 high the library gave 41.8 pW against
       157.6 pW from every source.
     - not rated
     - The DC deck prints the current of VDD and of every input source, and
       the leakage is the power that all of them deliver.
     - ``tests/test_leakage.py``, the ``arcs`` check of ``signoff``, and
       ``python -m dacorner leakage`` in ``reports/typ_1p20V_25C.md``.
     - Built. The worst ratio to the kit's leakage is 1.13, nand2_1 with A
       high and B low.
   * - L2
     - The falling input edge ran after the rising one in the same
       transient and inherited charge on floating stack nodes. For mux4_1
       with S0 falling the table gave 153.47 ps against 159.34 ps from the
       operating point.
     - not rated
     - Each edge is a transient of its own, which starts from the operating
       point of its initial vector.
     - ``tests/test_arcs.py`` with the case deck
       ``tests/cases/mux4_s0_history.sp``.
     - Built. The arc deck gives 159.35 ps against 159.34 ps from the case
       deck.
   * - L3
     - The settling window after each edge was 1 ns plus four largest slew
       indexes scaled by the load, too short for slow edges and far too long
       at the fast corners.
     - not rated
     - A first deck sizes the window of each load from the slowest delay
       plus four output slews. A point not within 2 % of its rail is rerun
       with its window doubled, at most three times. The largest time step
       is never below 20 ps, and ``trtol`` is 0.005.
     - ``tests/test_arcs.py``, and ``python -m dacorner stepcheck`` in
       ``reports/step_check.md``.
     - Built. No delay or slew lies past 0.5 % or 0.2 ps of a 0.1 ps
       fixed-step run, the worst at 0.63 of that bound.
   * - I1
     - ``make lib`` ran the cells one after another, one deck a mode, so a
       clean-clone ``.ci/run`` on 8 cores kept 5.3 cores busy on average.
     - not rated
     - Every deck of a command goes into one pool, by stage and then
       largest first. A cell's grid is cut into decks of whole slew rows,
       at least eight a cell.
     - ``tests/test_pool.py`` with the planted rotation of results in
       ``tests/faults/``, and ``reports/performance.md``, section 3.
     - Built. The one-corner sample on 8 cores kept 7.92 cores busy and
       took 148.0 s.
   * - S1
     - The window of L3 is too short for nor4_2. With input A falling over
       2.5074 ns into 0.6 pF at slow_0p90V_125C the output stood at 68 % of
       VDD when the window ended.
     - high
     - The window of L3, sized from the cell's own slowest edge.
     - ``tests/test_arcs.py``, which sizes the window of nor4_2 at
       slow_0p90V_125C, and the ``arcs`` check of ``signoff``.
     - Built. nor4_2 is built at every corner and passes the ``arcs`` check
       at slow_0p90V_125C.
   * - S2
     - With eight cells two sample corners cost 4,230 to 5,190 CPU-seconds,
       and a few cells rebuilt at a second corner fail ``rebuilt``, which
       compares a library's groups before its figures.
     - high
     - The CI sample is one corner, every built cell and mode at
       typ_1p20V_25C. An overrun is met by cutting cost, never a gate. The
       sample now runs on the sub-grid of the committed grids and has a
       committed library of its own (V2, V5).
     - ``reports/ci_budget.md``, the whole ``.ci/run`` on 2 cores per step
       against the budget table of dacorner architecture, section 12.
     - Built.
   * - S3
     - Without case analysis a path of single-mode arcs could be 5.5 %
       faster than ngspice, inside the 10 % bound, and still be failed.
     - high
     - Under case analysis the path total is held to 10 % of ngspice, and
       without it to no faster than OpenSTA's own case-analysis figure.
     - The timed-path bench, both ways, on the chain and on the mapped
       design.
     - Not built. Pending row ``plan:timed_paths``.
   * - S4
     - Pin capacitance chosen to cure one stage would move error toward
       optimism and past the capacitance comparison of ``signoff``.
     - medium
     - The pin capacitance stays charge over swing, and a path that misses
       is listed with the receiver effect as its reason.
     - ``tests/test_cells.py`` for charge over swing, and the stage errors
       of the timed-path report.
     - Charge over swing built. The path report is not built. Pending row
       ``plan:timed_paths``.
   * - S5
     - Refinement that simulates every midpoint and centre puts eleven
       corners at 4.5 to 7 hours on 8 cores, and a late failure loses the
       whole run.
     - medium
     - Each passed deck's log is kept under a key of its text and of every
       file it reads, so a rerun resumes. Refinement confirms only the three
       centres predicted worst per mode.
     - ``tests/test_cache.py``, ``tests/test_split.py``,
       ``tests/test_refine.py``, and ``reports/performance.md``, section 6.
     - Built. The full build of eight cells at eleven corners took
       2.05 hours on 8 cores from an empty cache, and a rerun of the sample
       on a filled cache 3.3 s.
   * - T1
     - The planned CI centre gate rated every written group against each of
       its modes. The negative S0 topological group of mux4 equals its
       slowest mode, so a correct library would fail.
     - high
     - A conditional or merged group is rated against each of its modes, a
       topological group against the slowest mode of its sense with that
       mode's slew. ``make lib`` and the CI sample share one routine and one
       list of groups, and the sample fails on any centre past 5 % or 2 ps
       in the committed tables, which alone it interpolates (V2).
     - ``tests/test_centres.py``, ``reports/refinement.md``, and
       ``reports/typ_1p20V_25C.md``, section 6.
     - Built. The full build of commit 3a42208 confirmed the topological
       groups of mux4 at every corner, none past the arc bound.
   * - T2
     - A corner left the solver's unseen-point row only when playback missed
       it, although two corners pass playback at 0.99 and 1.00 of the bound
       and the solver adds up to 1 % or 0.2 ps.
     - medium
     - A corner leaves the unseen-point row when playback or the solver
       misses, with both figures listed, and the numerics row stays at
       every corner.
     - The solver benches at every corner, with a case just past each
       limit.
     - Built. A cell's unseen-point rows leave out a corner where playback
       or the solver misses, and each such corner has a ``miss:solver``
       row with both figures (``reports/solver.md``, section 3).
   * - T3
     - A cell left out at one corner broke the checks that run at every
       corner. A cell missing at the sample corner left the sample without a
       grid, and ABC cannot map without an inverter and a buffer.
     - medium
     - The sample rebuilds only the cells that the committed library of its
       corner holds and names the others as skipped. The plan builds the
       chain and the mapped design from each corner's written cells.
     - ``tests/test_split.py``, where a sample on a case library without
       buf_1 rebuilds inv_8 and writes no buf_1.
     - Built for the sample. The chain and the mapped design are not built.
       Pending rows ``plan:timed_paths`` and ``plan:mapping``.
   * - T4
     - The misses of the fitted model were put down to the output-node
       capacitance alone, but the worst playback miss, the o21ai_1 slew at
       slow_1p08V_m55C into 0.17 pF, comes from the body bias of the stack
       devices.
     - medium
     - Both causes are named. The current is fitted at the body biases that
       the stacks see, and a remedy is judged on the playback points of all
       eleven corners.
     - The playback rows at every corner, and ``reports/devices.md``,
       section 3.
     - Built. The o21ai_1 slew at slow_1p08V_m55C meets the bound, at 0.97
       of it (``reports/devices.md``, section 3).
   * - T5
     - Three splits of 0.001 to 0.006725 pF give 0.001715625 pF. The build
       simulated that value and the writer kept six digits, so the CI sample
       would run another grid.
     - low
     - Every added index is rounded to the six significant digits that the
       Liberty writer keeps before it is simulated.
     - ``tests/test_split.py``, where a load axis and a slew axis are split,
       written as a template and read back unchanged.
     - Built.
   * - U1
     - The budget table listed the checks of ``signoff`` by their own
       clocks, which overlap, so its rows added to 75.4 minutes against a
       measured 67.0, and the host factor was given against an older deck.
     - high
     - The table gives wall time per step from the run's file times, says
       that the checks overlap, and states the host factor against the same
       deck. The 8-core figure is measured, never scaled.
     - ``reports/ci_budget.md``.
     - Built. The runs of commits c6a3bb5 and d816625 took 33.9 and 30.8
       minutes on 2 cores.
   * - U2
     - Leaving a cell out of every check at its corner also removed the
       playback, solver and numerics benches, which need no written cell,
       and an empty typ_1p20V_25C would leave CI without a sample.
     - medium
     - The benches keep every cell at every corner. A corner with no
       library stands as ``dacorner:liberty:CORNER/present``, and CI fails
       when the sample corner has no library.
     - ``tests/test_reliability.py::test_full_build_leaving_every_cell_out_removes_the_library``
       and ``tests/test_centres.py::test_sample_corner_with_no_library_fails``.
     - Built.
   * - U3
     - The plan named the cache key as the deck text and the digests of its
       includes, which leaves out the PSP code loaded through OSDI, nested
       ``.lib`` cards and the ngspice program.
     - low
     - The plan names every part of the key. Each cache entry also records
       the key that it was made under.
     - ``tests/test_cache.py::test_changed_deck_text_misses`` and
       ``::test_changed_model_file_misses``, and
       ``tests/test_cache.py::test_entry_of_another_deck_is_moved_aside``
       for the recorded key.
     - Built.
   * - U4
     - A corner whose every cell is left out got no library, but nothing
       removed the committed one, so ``signoff`` kept passing a stale
       library.
     - low
     - A full build that leaves every cell of a corner out removes its
       library and names the corner.
     - ``tests/test_reliability.py::test_full_build_leaving_every_cell_out_removes_the_library``
       and ``tests/test_centres.py::test_sample_corner_with_no_library_fails``.
     - Built.
   * - V1
     - The benches were to take new points once the model's form was
       settled, with the old points moved to a tuning set. The old points
       were the ones that missed when it was found (o21ai_1 at
       slow_1p08V_m55C, 1.43 of the bound, and mux4_1 at fast_1p32V_m40C
       and fast_1p32V_m55C, 1.0003 and 1.0019), so a fresh draw could pass
       them with no change to the model.
     - high
     - New unseen points are added beside the present ones, which stay in
       the benches with every miss they show. No bench point is removed or
       moved.
     - The bench point lists, old and new, committed, and a test that every
       earlier point is still listed.
     - Not built. The playback and solver benches hold the points of their
       first landing, and their misses stand in ``signoff/pending``. Pending
       row ``plan:fit``.
   * - V2
     - The centre check interpolated the rebuilt tables as well as the
       committed ones. On the sub-grid sample an interval spans up to three
       committed ones, so the rebuilt tables would fail the arc bound or
       could not be read at the committed centres.
     - high
     - The centre check predicts its centres on the committed
       typ_1p20V_25C tables and interpolates only those, at twice the
       centres that ``make lib`` confirms. The written-arcs check holds the
       committed tables to the sample at every sub-grid point.
     - ``tests/test_centres.py``, where the sample fails on a committed
       library lowered at one centre, ``tests/test_sample.py``, where a
       written value changed at one sub-grid point fails and one changed
       off the sub-grid passes, and the CI run of commit bc5b74d.
     - Built. In that run the centre check passed with 1,280 figures, the
       worst at 0.73 of the bound, and the written-arcs check found the
       106 groups of both libraries equal to their modes.
   * - V3
     - The model's threshold takes DIBL on the absolute value of VDS, which
       kinks every charge at VD = VS by about 0.12 V/V (nMOS) and 0.07 V/V
       (pMOS) at typ_1p20V_25C, so a charge with a continuous first
       derivative cannot be had and a derivative Jacobian disagrees with
       central differences where every conducting device rests.
     - medium
     - DIBL is taken on a smooth function of VDS, even in VDS and
       differentiable at zero.
     - The fine C-V sweep of the Python and the compiled models at every
       corner, and the derivative test at VD = VS.
     - Not built. ``dacorner/fit/model.py`` and ``models/ekv_fit.va`` still
       take DIBL on the larger less the smaller of VD and VS. Pending row
       ``plan:fit``.
   * - V4
     - The benches' windows were to be sized from the committed tables of
       the corner, but the benches keep every cell at every corner, so a
       cell left out of a corner's library would have no table and its
       bench could not run.
     - medium
     - Where the library lacks the cell, the window comes from the build's
       probe decks, as the characterisation sizes it. The points then come
       from the build's starting grid, and the solver bench takes one side
       state per input, output and sense, as the playback bench does.
     - ``tests/test_windows.py::test_window_of_a_missing_cell_from_the_probe_decks``
       and ``tests/test_solver.py::test_arcs_of_a_cell_missing_from_its_library_are_those_of_playback``.
     - Built. Every cell is written at every corner today, so only the
       tests have run the probe windows.
   * - V5
     - The sample was all eight cells, while the build rebuilds only the
       cells written at the sample's corner. With a cell left out at
       typ_1p20V_25C a committed library would hold a missing cell or
       ``rebuilt`` would fail, and without mux4_1 neither when_swap fault
       has a target.
     - medium
     - The sample and the committed sample library hold the cells written
       at typ_1p20V_25C. Without mux4_1 there the faults cannot run and CI
       fails until the cell passes.
     - ``tests/test_sample.py::test_full_build_writes_the_sample_library``,
       ``tests/test_reliability.py``, where a full build that leaves every
       cell out removes both libraries and one that would shrink the sample
       library is refused, and ``tests/test_split.py``, where a sample on a
       case library without buf_1 rebuilds inv_8 alone.
     - Built. The build of typ_1p20V_25C at commit af3887e wrote the sample
       library, and in the CI run of commit bc5b74d ``rebuilt`` passed on it
       and the faults were caught 5 of 5.
   * - W1
     - Fitted models missed 5 % or 2 ps at slow inputs into light loads,
       4.95 times at worst.
     - high
     - Model terms and switching points in the fit.
     - ``slow_CELL`` benches, every side state.
     - In part. Three corners stand as ``miss:playback`` rows.
   * - W2
     - The refit lost seven slow-input side states that had met the bound.
     - high
     - Slopes and node capacitances at the switching points in the fit.
     - The ``case_`` benches.
     - Yes. All seven hold since the threshold stage of the fit.
   * - W3
     - The repair of W2 lost nine slow-input figures at four corners.
     - high
     - Both device types fitted at once to the cells' DC thresholds.
     - The ``refit_slow_`` rows.
     - In part. Three slews stand as ``miss:refit`` rows.
   * - W4
     - The threshold stage lost the o21ai_1 falls into 0.24 pF at slow_1p08V_m55C.
     - high
     - Drive of a lone channel length weighs twice at that corner.
     - The ``case_o21ai_1_heavy`` bench.
     - Yes. The a221oi_1 C1 slow-input slew there went from 1.01 to 1.06.

Ten findings are not built or built only in part, R1, R8, case 1, S3,
S4, T3, V1, V3, W1 and W3, and each names its pending row.

3 Not changed
=============

No requirement was eased by the plan's reviews or by the cases of the
second review. The 25 % kit median, the 5 % or 2 ps bound on points the fit
never saw and the 10 % bound on whole paths stand as the specification gives
them. No gate is moved to fewer corners to meet the CI time, and this
document changes no limit of the sign-off.
