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
stage, the cells stage (DC truth table, arcs, pin capacitance and leakage), the
modes stage without merging and the Liberty writer. They run at corner
typ_1p20V_25C only, for six cells (inv_8, buf_1, nand2_1, o21ai_1, xnor2_1 and
mux4_1).

The plan, its review and issue 6 were read for this document. The
measurements that enter it are the CI time in ``reports/ci_budget.md`` and
the midpoint runs of ``python -m dacorner midpoints`` at typ_1p20V_25C named
in section 3.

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
     - Not built yet. Pending rows ``plan:fit`` and ``plan:playback``.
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
     - Refinement rates each interval against 2 % or 1 ps, whichever is
       larger, runs only outside CI and freezes the grid in the committed
       Liberty, which the CI rebuild reads with ``--grid-from lib``.
     - ``tests/test_interpolate.py`` (a case just past 2 %, just past 1 ps
       and just under both), and the points that
       ``python -m dacorner midpoints`` gave, listed in
       ``cells/cells.toml``.
     - Partly built. The interval rating by simulated midpoints and the
       frozen grid are built. The prediction from second differences and
       the automatic passes of ``make lib`` are not, under pending row
       ``plan:refinement``.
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
     - Not built yet. Pending row ``plan:fault_when_swap``.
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

Four findings are built, R3, R5, R6 and R9, for the one corner and six cells
that exist now, and R4 is partly built. The other five, R1, R2, R7, R8 and
R10, are not built yet. Their fixes stand in the plan, and neither the fix
nor its test exists in the project.

3 Second review
===============

Issue 6 holds two cases from a second review of the plan, for which nothing
was simulated. The project read both against the plan, and ran the midpoint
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
       intervals does marks both for a point. The refinement of issue 3
       carries this to the merged tables, with the whole budget of 5 % or
       2 ps for interpolation and merge together.
     - Case shown and rule partly built. In the midpoint runs on the grids
       before the last pass, the o21ai_1 centre at 0.2517 ns and 2.4 fF was
       2.05 ps low while the midpoints of its slew and load intervals were
       1.31 ps and 1.01 ps off, and the xnor2_1 centre at 0.9519 ns and
       2.4 fF was 4.04 ps low against 2.77 ps and 2.00 ps. The centre rule
       is in ``dacorner/cells/midpoints.py`` and its case in
       ``tests/test_interpolate.py``. The merge is not built yet, under
       pending rows ``plan:refinement`` and ``plan:merge``.

4 Not changed
=============

No requirement was eased by the plan's review or by issue 6. The 25 % kit
median, the 5 % or 2 ps bound on points the fit never saw and the 10 % bound
on whole paths stand as the specification gives them. No gate is moved to
fewer corners to meet the CI time, and this document changes no limit of the
sign-off.
