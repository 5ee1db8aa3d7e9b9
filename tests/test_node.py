# ----------------------------------------------------------------------------
# tests/test_node.py
# Output-node capacitance with PSP and the fitted model
# ----------------------------------------------------------------------------

import re

import pytest

from dacorner import DacornerError
from dacorner.fit.node import FF, node_capacitance, read_node

CORNER = "typ_1p20V_25C"
DECK   = "run/psp/sg13g2_inv_8_typ_1p20V_25C.sp"
GOOD   = ["node 0 1.08e-14", "node 1 8.78e-15", "node 2 9.68e-15"]


def test_inv8_node_with_psp(tmp_path, osdi):
    found = {row.bias: row for row in node_capacitance("sg13g2_inv_8", CORNER, tmp_path, osdi=osdi)}

    assert list(found) == ["high", "mid-rail", "low"]
    assert all(5 < row.psp / FF < 40 for row in found.values())
    assert found["mid-rail"].psp != pytest.approx(found["high"].psp, rel=1e-3, abs=0)


def test_stack_node_sees_its_inner_nodes(tmp_path, osdi):
    # With the output high the nor4_2 pMOS stack carries no current. A model
    # without conductance at zero VDS hides the inner nodes and reads 43 % low.
    found = {row.bias: row for row in node_capacitance("sg13g2_nor4_2", CORNER, tmp_path, osdi=osdi)}

    assert abs(found["high"].error) < 10


@pytest.mark.parametrize("lines, message", [
    (GOOD[:2],                                        "no low capacitance"),
    ([GOOD[0], "node 1 abc", GOOD[2]],                "unreadable result line"),
    ([GOOD[0], "node 1 nan", GOOD[2]],                "not a positive number"),
    ([GOOD[0], "node 1 -2e-15", GOOD[2]],             "not a positive number"),
    ([GOOD[0], GOOD[0], GOOD[2]],                     "repeated bias 0"),
])
def test_garbled_result_names_the_deck(lines, message):
    with pytest.raises(DacornerError, match=f"node deck {re.escape(DECK)}: .*{message}"):
        read_node("\n".join(lines), DECK)


def test_missing_fit_file_names_it(tmp_path):
    with pytest.raises(DacornerError, match=re.escape(str(tmp_path / f"{CORNER}.toml"))):
        node_capacitance("sg13g2_inv_8", CORNER, tmp_path / "run", fitted=tmp_path)
