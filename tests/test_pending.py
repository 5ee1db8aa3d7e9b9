# ----------------------------------------------------------------------------
# tests/test_pending.py
# Pending rows name their case and figure
# ----------------------------------------------------------------------------

import pytest

from dacorner import ROOT, DacornerError
from dacorner.checks.pending import check_pending, row_problems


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
