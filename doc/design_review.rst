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
and writes NLDM Liberty for each corner. Its plan is dacorner architecture.
The plan's review, dacorner design review, found ten faults in it, R1 to R10.
That review worked each case through the plan by reading, with the kit's
shipped tables standing in for the project's own simulations, and ran no
simulation.

This document restates those findings as the project's own table, with the
status of each fix in the present state of the project. Built now are the kit
stage, the cells stage (DC truth table, arcs, pin capacitance and leakage),
the refinement of the grids with its split passes, the merge of the modes
into timing groups, the Liberty writer, the CI sample with its centre check,
and the device fits with their playback command. They run at all eleven
corners for the eight cells of the plan (inv_8, buf_1, nand2_1, o21ai_1,
xnor2_1, mux4_1, a221oi_1 and nor4_2). The transient solver, the timed
paths, the mapping, SDF and SPEF, the power tables and the Verilog models
are not built yet.

The plan, its review and the cases from a second review of the plan were
read for this document. The
measurements that enter it are the CI time in ``reports/ci_budget.md``, the
build times in ``reports/performance.md``, the midpoint runs of
``python -m dacorner midpoints`` at typ_1p20V_25C named in section 3, and
the runs and tests named in sections 4 and 5.

2 Findings
==========

The findings of dacorner design review, section 2, are listed in the
following table in their original order. The status is either built, meaning
the fix and the named test or run are in the project, or not built yet, in
which case the pending row of the sign-off that stands for it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 25 19 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The timed-path check compared the slowest mode in OpenSTA with an
       ngspice run of a single side-input vector. On the kit's a221oi_1 the
       C1 rise delay is 49.5 % higher with B1 high than with all side inputs
       low, so a correct library would fail the 10 % path bound.
     - high
     - OpenSTA is given ``set_case_analysis`` on every side input at the
       level that ngspice drives. Without case analysis a path is only
       required to be no faster than ngspice.
     - The timed-path bench, run once with and once without case analysis.
     - Not built yet. Pending row ``plan:timed_paths``.
   * - R2
     - The solver and playback benches were to run at all eleven corners
       while CI fitted devices at two. Nine corners had no fitted model, so
       the benches could not run there.
     - high
     - ``make fit`` writes the fits of every corner to ``models/fitted/``.
       They are committed, and the benches read them.
     - The solver and playback benches at every corner on a clean clone.
     - Built. ``make fit`` writes and commits the fits of all eleven
       corners, and the playback bench of the sign-off reads them at every
       corner. Its rows hold at ten corners. slow_1p08V_m55C misses and is
       left out of the rows (``reports/devices.md``, section 3). Pending row
       ``miss:playback/slow_1p08V_m55C``.
   * - R3
     - The CI budget counted only the sample rebuild. The sign-off at eleven
       corners, the benches and the rerun of each fault in its copy were
       missing, which put CI at 60 to 135 minutes on 2 cores.
     - high
     - Every CI step has a budget in dacorner architecture, section 12, and
       the CI time is measured on 2 cores. The fallback on an overrun is the
       rule of section 3, case 1, of this document.
     - ``reports/ci_budget.md``, the CI time measured on 2 cores under
       ``taskset -c 0,1``, per step, against the plan's budget table.
     - Built.
   * - R4
     - Refinement had no place in the budget, and its 2 % rule ignored the
       2 ps floor. Testing every midpoint adds 84 runs per table and edge, and
       the 1 fF column of inv_8 at fast_1p65V_m40C would be refined to 0.2 ps
       where ``signoff`` allows 2 ps.
     - high
     - Refinement predicts the error of each interval from the second
       differences of every mode's tables, rates it against 2 % or 1 ps,
       whichever is larger, runs only in ``make lib`` and freezes the grid
       in the committed Liberty, which the CI rebuild reads with
       ``--grid-from lib``.
     - ``tests/test_refine.py`` (a case just past 2 %, just past 1 ps and
       just under both, the prediction against a simulated midpoint, and
       the passes), ``tests/test_interpolate.py`` for the midpoint
       command, and the refinement report ``reports/refinement.md``.
     - Built. One case of the prediction is a listed miss in
       ``tests/test_refine.py``: inv_8 into 2.4 pF over the slews 0.6408,
       1.263 and 2.5074 ns predicts 4.35 ps at 1.8852 ns against 13.09 ps
       simulated. It stands in ``signoff/pending`` as
       ``miss:refine/sg13g2_inv_8/prediction``.
   * - R5
     - Tables refined one by one gave the modes of one pin different indexes.
       Merging entry by entry then had nothing to compare, and the Liberty
       reader of ABC asserts on a table whose size differs from its template.
     - medium
     - Every timing table of a cell at a corner uses one grid and one
       ``lu_table_template``.
     - ``tests/test_views.py`` (every timing table of a cell shares its
       template), and the ``liberty`` check of ``signoff``, in which Yosys
       reads every written library.
     - Built.
   * - R6
     - The build that dropped a failed cell also wrote its pending row, so a
       broken run gave SIGNOFF OPEN and CI passed. The CI rebuild wrote into
       ``lib/``, so the ``[[rebuilt]]`` entry compared a file with itself.
     - high
     - The build exits non-zero on a failed ngspice run or a missed crossing
       and never edits ``signoff/pending``. CI writes ``build/lib/``, and the
       ``[[rebuilt]]`` entry compares it with ``lib/``.
     - ``tests/test_cells.py``. A deck whose ngspice run fails and a deck
       whose output never crosses 50 % each stop the build with a non-zero
       exit.
     - Built.
   * - R7
     - The when_swap fault had no pair sure to be caught. The two mux4
       branches are mirror images, so select states of one sense merge. The
       positive and negative S0 groups differ by half at the smallest slew
       but by only 3 % near the table centre, where ``signoff`` may sample.
     - high
     - The fault exchanges the conditions of the positive and negative S0
       groups. Its ``fails`` names the item that the planted copy fails, and a
       second entry runs the written-arcs test at every grid point.
     - Both ``[[fault]]`` entries.
     - Built. ``tests/faults/when_swap.patch`` exchanges the conditions of
       the positive S0 group ``(!A0&!A2)|(A1&A3)`` and the negative S0 group
       ``A0&!A1&A2&!A3`` at typ_1p20V_25C, which differ by 45 % at the
       smallest slew and load. The planted copy fails the ``liberty`` item
       ``sg13g2_mux4_1/typ_1p20V_25C/senses``, and ``make written`` prints
       ``covers a negative_unate state`` (``reports/merge.md``). That swap
       is caught by the sense of the group alone, so
       ``tests/faults/when_swap_sense.patch`` exchanges the conditions of
       the negative S0 groups ``(!A0&A1&!A3&S1)|(!A1&!A2&A3&!S1)`` and
       ``A0&!A1&A2&!A3``, 154.3 ps against 167.1 ps at the smallest slew
       and load. ``make written`` prints ``cell_rise differs from its
       modes`` on the planted copy, and ``signoff`` fails its ``arcs`` item
       ``sg13g2_mux4_1/typ_1p20V_25C/delay/S0-X@A0&!A1&A2&!A3/rise``, where
       the table gives 251.6 ps against 275.2 ps from ngspice in the CI
       run of commit 3a42208. Both are ``[[fault]]`` entries.
   * - R8
     - Subtracting the load's CV² on every edge makes the energy of a falling
       output negative. At inv_8 with 2.4 pF, rise plus fall comes to
       -3.41 pJ against about +0.04 pJ.
     - medium
     - CV² is subtracted only where the output rises.
     - A hand calculation on inv_8 at one grid point.
     - Not built yet. Pending row ``plan:power``.
   * - R9
     - A non-unate topological arc that took the maximum of each table on its
       own paired the delay of one mode with the slew of another. On the
       kit's mux4 S0 tables this gives a slew 149 % above that of the slowest
       mode.
     - medium
     - Topological arcs are split by sense, and each slew is taken from the
       mode that gave the delay.
     - ``tests/test_modes.py`` (unequal values in both orders), and the
       ``arcs`` check of ``signoff`` on mux4.
     - Built.
   * - R10
     - The 1 % bound on solver numerics had no time floor. On a 5 ps edge
       1 % is a few tens of femtoseconds, below the step noise of either
       simulator.
     - medium
     - The bound is 1 % or 0.2 ps, whichever is larger, with the same maximum
       time step in both simulators.
     - The numerics bench, with a case just past each limit.
     - Not built yet. Pending row ``plan:solver``.

Seven findings are built, R2, R3, R4, R5, R6, R7 and R9, for the eight
cells at the eleven corners, R2 with one corner listed as a miss. The
other three, R1, R8 and R10, are not built yet. Their fixes stand in the plan, and neither the fix nor its test exists
in the project.

3 Second review
===============

A second review of the plan gave two cases, for which nothing was
simulated (Cases from a second review of the plan). The project read both against the plan, and ran the midpoint
simulations of case 2 at typ_1p20V_25C. Both cases hold against the plan as
written.

The two cases and the rules adopted for them are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 44 32 18

   * - Case
     - Failing case
     - Rule adopted
     - Status
   * - 1
     - The fallback of dacorner architecture, section 12, removes accuracy
       gates at nine corners. The sample rebuild is budgeted at 1,400
       CPU-seconds, 700 a corner, but section 6 allows 12 x 12 grids, up to
       530 x 144/49 or about 1,560 CPU-seconds a corner and 3,120 for two.
       The CI total then becomes about 5,470 CPU-seconds, or 46 minutes on
       two busy cores, so an overrun past 60 minutes is plausible. The plan
       would then move the solver and timed-path benches to the two sample
       corners first, and a timed path 15 % wrong at slow_0p90V_125C would
       pass CI and ship, although no gate may be eased.
     - The solver and timed-path benches stay at all eleven corners. If CI
       overruns, the rebuild sample is shrunk first.
     - Rule adopted. The benches are not built yet. Pending rows
       ``plan:solver`` and ``plan:timed_paths``.
   * - 2
     - Interpolation and merge errors add up to more than the arc bound of
       dacorner architecture, sections 6 and 7. Refinement tests each
       interval on its own axis against 2 % or 1 ps. At the centre of a grid
       cell of a two-axis table the errors of both axes add, so each axis may
       be 0.9 ps high and pass, and the merge may add another 0.9 ps. That
       gives 2.7 ps against a 2 ps bound, or 6 % against 5 % for large
       values. Intervals predicted to pass are never confirmed by
       simulation.
     - Each grid-cell centre is simulated together with the interval
       midpoints, and a centre that misses 2 % or 1 ps while neither of its
       intervals does marks both for a point. The refinement of the full
       build carries this to the merged tables, with the whole budget of 5 % or
       2 ps for interpolation and merge together.
     - Case shown and rule built. In the midpoint runs on the grids
       before the last pass, the o21ai_1 centre at 0.2517 ns and 2.4 fF was
       2.05 ps low while the midpoints of its slew and load intervals were
       1.31 ps and 1.01 ps off, and the xnor2_1 centre at 0.9519 ns and
       2.4 fF was 4.04 ps low against 2.77 ps and 2.00 ps. The centre rule
       is in ``dacorner/cells/midpoints.py`` and its case in
       ``tests/test_interpolate.py``. The full build now predicts on the
       merged tables and rates every confirmed centre of a merged group
       against each of its modes by 5 % or 2 ps. Three figures of 6,420
       missed that bound at commit f52d361, all nor4_2, which merges
       nothing, up to 1.29 times it. A centre past that bound now splits
       its grid cell, and after one split at each of the three corners no
       confirmed figure lies past it (``reports/refinement.md``, section 3).

4 Faults in the first landing
=============================

The review of the first landing (dacorner design review, section 3, last
paragraph) measured three faults in what landed at typ_1p20V_25C, and
finding S1 of the review of the changed plan (dacorner design review,
section 3) names a fourth case of one of them. All four are built in the arc and DC decks.

The faults, their fixes and the test or run that covers each are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - No.
     - Fault and failing case
     - Fix
     - Test or run
   * - L1
     - The leakage of a vector was the power from VDD alone, but the gate
       tunnelling current of the PSP models flows from the input sources.
       For o21ai_1 with A1, A2 and B1 high the library gave 41.8 pW against
       157.6 pW from every source and 162.4 pW in the kit's table.
     - The DC deck prints the current of VDD and of every input source, and
       the leakage is the power that all of them deliver, VSS the reference.
     - ``tests/test_leakage.py``, which sums every source of a second
       operating-point run of o21ai_1 (inputs high, then B1 low) and fails
       on the old definition. The ``arcs`` check of ``signoff`` on the
       rebuilt library found each of its 15 sampled leakage states equal to
       its all-source figure in the four digits that it prints.
       ``python -m dacorner leakage`` gives the worst ratio to the kit per
       cell, at most 1.13 (nand2_1, A high and B low), in
       ``reports/typ_1p20V_25C.md``.
   * - L2
     - The falling input edge ran after the rising one in the same
       transient and inherited charge on floating stack nodes. For mux4_1
       with S0 falling, A0, A1, A2 and S1 high and A3 low, at 18.6 ps and
       1 fF, the table gave 153.47 ps against 159.34 ps from the operating
       point.
     - Each edge is a transient of its own, which starts from the operating
       point of its initial vector.
     - ``tests/test_arcs.py``, which runs that case in the arc deck and in
       the fixed-step case deck ``tests/cases/mux4_s0_history.sp``. The arc
       deck gives 159.35 ps, within 0.5 % or 0.2 ps of the 159.34 ps of the
       case deck.
   * - L3
     - The settling window after each edge was 1 ns plus four largest slew
       indexes scaled by the load, for every cell and corner. It was too
       short for slow edges and far too long at the fast corners, where a
       step cap of 1.6 ps held through both windows.
     - A first deck runs every mode at the largest slew and at the least and
       largest load, and the window of each load is the slowest delay plus
       four output slews, interpolated in load between the two. A point
       not within 2 % of its rail is rerun with its window doubled, at most
       three times, before the build stops. The largest time step is never
       below 20 ps, and ``trtol`` is 0.005 so that the truncation-error
       control places the points of a fast edge.
     - ``tests/test_arcs.py``, with a window too short for inv_8 that is
       rerun and then agrees with a long one, a window that never settles
       and stops the arc, and the window and the step of a point against
       worked arithmetic.
       ``python -m dacorner stepcheck`` compares every mode at the four grid
       corners with a 0.1 ps fixed-step run. No delay or slew lies past
       0.5 % or 0.2 ps, and the worst is at 0.63 of that bound
       (``reports/step_check.md``). The tighter ``trtol`` makes the CI
       sample cost 1.84 times as much (``reports/ci_budget.md``).
   * - S1
     - The window of L3 is too short for nor4_2. With input A falling over
       2.5074 ns into 0.6 pF at slow_0p90V_125C the output rises with a
       delay of 9.67 ns and a slew of 11.51 ns, and stood at 68 % of VDD
       when the old window ended.
     - The window of L3, sized from the cell's own slowest edge.
     - ``tests/test_arcs.py`` sizes the window of nor4_2 at
       slow_0p90V_125C. Its first deck is rerun twice and gives 55.8 ns
       past the input's 50 % point at 0.6 pF. The cell is built at every
       corner since commit d952124, and the ``arcs`` check of ``signoff``
       passes it at slow_0p90V_125C.

5 Throughput and the CI sample
==============================

Findings S2 to S5 of the review of the changed plan (dacorner design review,
section 3) concern the cost of the build and of CI, and the review of the
first landing adds the idle cores of the first build as I1. S3 and S4 belong to the timed-path
bench, which is not built yet.

The findings, their fixes and the test or run that covers each are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - No.
     - Fault and failing case
     - Fix
     - Test or run
   * - I1
     - ``make lib`` ran the cells one after another, one deck a mode, so
       inv_8 and buf_1 each ran as one deck while the other cores waited.
       A clean-clone ``.ci/run`` on 8 cores kept 5.3 cores busy on average.
     - Every deck of a command, over all its cells and corners, goes into
       one pool. Truth tables run first, then the settling-window probes,
       then the grids, and within a stage the largest deck first. A cell's
       grid is cut into decks of whole slew rows, at least eight a cell.
     - ``tests/test_pool.py``, with two cells at two corners in one pool,
       each result checked against its own runs outside the pool, and a
       planted rotation of the results (``tests/faults/``) that the check
       catches. The one-corner sample on 8 cores kept 7.92 cores busy where it
       kept 6.55 and took 148.0 s against 173.6 s, in two runs made one
       after the other (``reports/performance.md``, section 3).
   * - S2
     - With eight cells, two sample corners cost 4,230 to 5,190
       CPU-seconds, and a few cells rebuilt at a second corner fail
       ``rebuilt``, which compares a library's groups before its figures.
     - The CI sample is one whole corner, every built cell at
       typ_1p20V_25C on the committed grids. An overrun is met by cutting
       cost, never a gate.
     - The whole ``.ci/run`` on 2 cores, per step against the budget
       table of dacorner architecture, section 12, with a projection for
       eight cells, eleven corners, the benches and the faults, in
       ``reports/ci_budget.md``.
   * - S3
     - Without case analysis a path of single-mode arcs could be 5.5 %
       faster than ngspice inside the 10 % bound and still be failed.
     - Under case analysis the path total is held to 10 % of ngspice, and
       without it to no faster than OpenSTA's own case-analysis figure.
     - Not built yet. Pending row ``plan:timed_paths``.
   * - S4
     - Pin capacitance chosen to cure one stage would move error toward
       optimism and past the capacitance comparison of ``signoff``.
     - The pin capacitance stays charge over swing, and a path that misses
       is listed with the receiver effect as its reason.
     - Charge over swing is built and tested in ``tests/test_cells.py``.
       The path report is not built yet. Pending row
       ``plan:timed_paths``.
   * - S5
     - Refinement that simulates every midpoint and centre puts eleven
       corners at 4.5 to 7 hours on 8 cores, and a late failure loses the
       whole run.
     - Each passed deck's log is kept under a key of its text, its start-up
       file and the digests of every file it reads, so a rerun resumes.
       Refinement predicts from second differences and confirms only the
       three centres predicted worst per mode.
     - ``tests/test_cache.py``, where an unchanged deck hits and a changed
       deck or included model file misses. A refinement pass simulates
       only the points that it adds, and ``tests/test_split.py`` counts the
       transients of a pass that adds one slew and one load. The full build
       of eight cells at eleven corners, refined and split, took 2.05 hours
       on 8 cores from an empty cache (``reports/performance.md``, section
       6). A rerun of the sample on a filled cache took 3.3 s. The prediction and the
       confirmation at three centres a mode are in
       ``tests/test_refine.py`` and ``reports/refinement.md``.

6 Review of the third change
===========================

The review of the third change of the plan (dacorner design review,
section 4) found five faults, T1 to T5. The libraries of commit f52d361
held nor4_2 at slow_1p35V_125C, fast_1p32V_m40C and typ_1p50V_25C, although
confirmed centres of its input D cell_fall table lay 1.29, 1.10 and 1.05
times past the arc bound of 5 % or 2 ps. The plan's section 6 now splits
both intervals of such a centre and confirms the new centres again, and
leaves out a cell that still misses. T1, T3 and T5 concern that
refinement, its centre check in CI and the sample that rebuilds it, and
are built. T4 belongs to the playback bench, which is built, and T2 to
the solver, which is not built yet.

The five findings, their fixes and the test or run that covers each are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - No.
     - Fault and failing case
     - Fix
     - Test or run
   * - T1
     - The planned CI centre gate rated every written group against each
       of its modes. The negative S0 topological group of mux4 at
       typ_1p20V_25C equals its slowest mode, while another mode of that
       sense is 154.3 ps against 167.1 ps at the smallest point, so a
       correct library would fail, and ``make lib`` held to the same rule
       would split mux4 at every corner.
     - A conditional or merged group is rated against each of its modes,
       a topological group against the slowest mode of its sense with that
       mode's slew. ``make lib`` and the CI sample share one routine and
       one list of groups, the groups that the library writes. The sample
       interpolates the committed and the rebuilt tables at the three
       centres predicted worst of every written group, and any figure past
       5 % or 2 ps fails CI.
     - ``tests/test_centres.py``, where a sample of buf_1 passes on the
       committed library and fails on a copy lowered by 10 % at the four
       grid points of one centre, a topological group passes against a
       mode 20 % faster in both orders, and the figure is taken just past
       5 %, just past 2 ps and just under both. The full build of commit
       3a42208 confirmed the topological groups of mux4 at every corner,
       none past the arc bound (``reports/refinement.md``), and the CI
       figures of typ_1p20V_25C are in ``reports/typ_1p20V_25C.md``,
       section 6.
   * - T2
     - A corner left the solver's unseen-point row only when playback
       missed it, although the solver adds up to 1 % or 0.2 ps to the
       playback error and two corners pass playback at 0.99 and 1.00 of
       the bound.
     - A corner leaves the unseen-point row when playback or the solver
       misses, with both figures listed, and the numerics row stays at
       every corner.
     - The solver benches at every corner, with a case just past each
       limit. Not built yet. Pending row ``plan:solver``.
   * - T3
     - A cell left out at one corner broke the checks that run at every
       corner. A cell missing at the sample corner would leave the sample
       without a grid, the chain and the mapped design would not link, and
       ABC cannot map without an inverter and a buffer.
     - The sample rebuilds only the cells that the committed library of
       its corner holds, and names the others as skipped. The chain and
       the mapped design are not built yet and stand under
       ``plan:timed_paths`` and ``plan:mapping``.
     - ``tests/test_split.py``, where a sample on a case library without
       buf_1 rebuilds inv_8 and writes no buf_1.
   * - T4
     - The misses of the fitted model were put down to the output-node
       capacitance alone. The worst committed playback miss, the o21ai_1
       slew at slow_1p08V_m55C into 0.17 pF, cannot come from a node under
       1 % of the load, and the stack devices carry 0.4 V to 0.8 V of body
       bias, where the fitted pMOS is 2.9 % to 4.8 % strong.
     - Both causes are named. The current is fitted at the body biases
       that the stacks see, and a remedy is judged on the playback points
       of all eleven corners.
     - The playback rows at every corner. Built. The fit takes output
       curves at three body biases, and the drain node with the gate at 0
       and at VDD, and the model takes the charge-sheet relation for the
       inversion charge. Fits that weigh currents below 10 uA as themselves
       put nMOS stacks past the bound at typ_1p20V_25C and were not adopted
       (``reports/devices.md``, section 5). The o21ai_1 slew at
       slow_1p08V_m55C still misses, 1.43 times the bound, and its corner
       stands under ``miss:playback/slow_1p08V_m55C``.
   * - T5
     - Three splits of 0.001 to 0.006725 pF give 0.001715625 pF, seven
       digits. The build simulated that value and the writer kept six, so
       the CI sample would run another grid.
     - Every added index, of a prediction pass or of a split, is rounded to
       the six significant digits that the Liberty writer keeps before it
       is simulated.
     - ``tests/test_split.py``, where that axis and a slew axis are split,
       written as a template and read back unchanged.

7 Not changed
=============

No requirement was eased by the plan's reviews or by the cases of the
second review. The 25 % kit
median, the 5 % or 2 ps bound on points the fit never saw and the 10 % bound
on whole paths stand as the specification gives them. No gate is moved to
fewer corners to meet the CI time, and this document changes no limit of the
sign-off.
