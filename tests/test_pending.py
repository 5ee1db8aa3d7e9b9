# ----------------------------------------------------------------------------
# tests/test_pending.py
# Pending rows name their case and figure
# ----------------------------------------------------------------------------

import pytest

from dacorner import ROOT, DacornerError
from dacorner.cells.library import Refinement, pending_rows
from dacorner.cells.refine import CentreFigure
from dacorner.checks.pending import check_pending, pending_row, project_names, row_problems


def test_committed_list_names_every_case():
    assert check_pending(ROOT / "signoff" / "pending") == []


@pytest.mark.parametrize("row", [
    "plan:solver                the transient solver is not built yet",
    "dacorner:liberty:sg13g2_nor4_2/slow_1p35V_125C/present  left out: D to Y cell_fall at 2.1963 ns, 0.0038625 pF "
    "is 1.29 times 5 % or 2 ps after 6 split passes",
    "miss:refine/sg13g2_a221oi_1/typ_1p20V_25C  50 centre figures past 2 % or 1 ps, worst 1.82 times it",
    "miss:refine/sg13g2_inv_8/prediction  predicts 4.35 ps against 13.09 ps, outside the factor of 2 of the test",
    "miss:ci_time/two_cores  .ci/run took 65.8 min on 2 cores, past the limit of 60 min",
])
def test_named_rows_pass(row):
    assert row_problems(row) == []


@pytest.mark.parametrize("row, problem", [
    ("miss:*                    self-made test cases that fail", "names nothing"),
    ("omitted:*                 cells left out, each by name with its measured error", "names nothing"),
    ("miss:refine/sg13g2_inv_8/typ_1p20V_25C  centre figures past the refinement's target", "no measured figure"),
    ("miss:refine/sg13g2_inv_8/typ_1p20V_25C  worst 1.47 times the target", "no bound"),
    ("dacorner:liberty:sg13g2_nor4_2/slow_1p35V_125C/present  left out", "no measured figure"),
    ("miss:refine/sg13g2_inv_8/typ_1p20V_25C", "no reason"),
    ("miss:ci_time/two_cores  .ci/run took longer than its limit on 2 cores", "no measured figure"),
    ("miss:ci_time/two_cores  .ci/run took 65.8 min on 2 cores, past the limit", "no bound"),
])
def test_rows_that_name_nothing_or_give_no_figure_fail(row, problem):
    assert any(problem in found for found in row_problems(row))


def test_signoff_keys_may_hold_a_star():
    assert row_problems("dacorner:liberty:*/typ_1p20V_25C/present   no Liberty is written for this corner yet") == []


def test_missing_list_fails(tmp_path):
    with pytest.raises(DacornerError, match="missing"):
        check_pending(tmp_path / "pending")


# ----------------------------------------------------------------------------
# Keys as printed
# ----------------------------------------------------------------------------

def left_out_note(bound):
    figure = CentreFigure("B", "Y", "negative_unate", "A", "cell_fall", 0.5, 0.01, bound * 2, bound * 5, bound)
    return Refinement(3, 9, 9, 2.0, 0, splits=6, figures=[figure])


@pytest.mark.parametrize("cell, corner", [("sg13g2_nand2_1", "typ_1p20V_25C"), ("sg13g2_a221oi_1", "slow_1p08V_m55C")])
def test_printed_row_of_a_left_out_cell_reads_back(cell, corner):
    rows = pending_rows({(cell, corner): left_out_note(1.3)}, {(cell, corner)})
    key = f"dacorner:liberty:{cell}/{corner}/present"
    assert len(key) >= 53
    assert rows[0].startswith(f"{key}  left out: ")
    assert row_problems("\n".join(rows)) == []


def test_printed_row_of_a_57_character_key_reads_back():
    # No cell of cells/cells.toml makes a key this long, so a kit cell of 16 characters joins the known names
    cell, corner = "sg13g2_sdfrbpq_1", "fast_1p32V_m55C"
    rows = pending_rows({(cell, corner): left_out_note(1.3)}, {(cell, corner)})
    key = f"dacorner:liberty:{cell}/{corner}/present"
    cells, corners = project_names()

    assert len(key) == 57 and rows[0].split()[0] == key
    assert row_problems(rows[0], (cells | {cell}, corners)) == []
    assert any("not in cells/cells.toml" in problem for problem in row_problems(rows[0]))


def test_printed_row_keeps_two_spaces_after_any_key():
    for key in ("plan:x", "miss:ci_time/two_cores", "dacorner:liberty:sg13g2_a221oi_1/slow_1p08V_m55C/present"):
        row = pending_row(key, "reason")
        assert row.startswith(f"{key}  ") and row.split() == [key, "reason"]


@pytest.mark.parametrize("row, problem", [
    ("dacorner:liberty:sg13g2_nand2_1/typ_1p20V_25C/presentleft out: B to Y cell_fall is 1.30 times 5 % or 2 ps",
     "matches no key pattern"),
    ("dacorner:liberty:sg13g2_nand3_1/typ_1p20V_25C/present  left out: 1.30 times 5 % or 2 ps",
     "cell sg13g2_nand3_1 is not in cells/cells.toml"),
    ("dacorner:liberty:typ_1p20V_27C/present  every cell left out, worst 1.30 times 5 % or 2 ps",
     "corner typ_1p20V_27C is not in the locked list"),
    ("miss:refine/sg13g2_nand2_1/typ_1p20V_27C  3 centre figures past 2 % or 1 ps, worst 1.2 times it",
     "corner typ_1p20V_27C is not in the locked list"),
    ("dacorner:arcs:sg13g2_nand2_1  the arcs check fails", "matches no key pattern"),
    ("plan:solver/unseen  not built yet", "matches no key pattern"),
])
def test_row_whose_key_is_not_the_projects_fails(row, problem):
    assert any(problem in found for found in row_problems(row))


def test_corner_row_and_tool_row_pass():
    assert row_problems("dacorner:liberty:typ_1p20V_25C/present  every cell left out, worst B to Y cell_fall "
                        "1.30 times 5 % or 2 ps") == []
    assert row_problems("dacorner:arcs:sg13g2_nand2_1  tool: the arcs check reads no conditional group") == []
