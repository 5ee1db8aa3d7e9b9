# ----------------------------------------------------------------------------
# tests/test_logic.py
# Expressions, side states and sums of products
# ----------------------------------------------------------------------------

import pytest

from dacorner import DacornerError
from dacorner.kit import stdcell_file
from dacorner.kit.liberty import cell_functions
from dacorner.logic import pins_of, sdf_string, side_states, sum_of_products, table_of, when_string

MUX4_PINS = ["A0", "A1", "A2", "A3", "S0", "S1"]


@pytest.fixture(scope="module")
def mux4_table():
    functions, _ = cell_functions(stdcell_file("lib", "sg13g2_stdcell_typ_1p20V_25C.lib"), "sg13g2_mux4_1")
    return table_of(functions["X"], MUX4_PINS)


def test_mux4_side_states(mux4_table):
    data = side_states(mux4_table, MUX4_PINS, "A0")
    select = side_states(mux4_table, MUX4_PINS, "S0")

    assert len(data) == 8 and {sense for _, sense in data} == {"positive_unate"}
    assert all(state["S0"] == 0 and state["S1"] == 0 for state, _ in data)
    assert len(select) == 16
    assert {sense for _, sense in select} == {"positive_unate", "negative_unate"}


def test_when_and_sdf_of_one_state_agree(mux4_table):
    state, _ = side_states(mux4_table, MUX4_PINS, "S0")[5]
    others = list(state)
    table = table_of(when_string(state), others)

    assert table == table_of(sdf_string(state), others)
    assert sum(table) == 1


@pytest.mark.parametrize("function", ["!(A^B)", "!((A1|A2)&B1)", "A&!A", "A|!A", "(A&B)|(!A&C)"])
def test_sum_of_products_round_trip(function):
    pins = pins_of(function)
    table = table_of(function, pins)

    assert table_of(sum_of_products(table, pins), pins) == table


def test_mux4_sum_of_products(mux4_table):
    assert table_of(sum_of_products(mux4_table, MUX4_PINS), MUX4_PINS) == mux4_table


@pytest.mark.parametrize("garbled", ["A&(B", "A $ B", "A&", "A B)", "A =="])
def test_garbled_expression_refused(garbled):
    with pytest.raises(DacornerError, match="cannot read Boolean expression"):
        table_of(garbled, ["A", "B"])
