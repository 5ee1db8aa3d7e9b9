# ----------------------------------------------------------------------------
# tests/test_merge.py
# Merge of conditional groups within a tolerance
# ----------------------------------------------------------------------------

import itertools
from types import SimpleNamespace

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.cells.arcs import Mode
from dacorner.logic import expression, side_states, table_of, vectors
from dacorner.modes.groups import (DEFAULT_TOLERANCE, TimingGroup, Tolerance, clusters, excess, merge,
                                   merged_groups)
from dacorner.views.tables import merge_table

MUX4      = "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)"
MUX4_PINS = ["A0", "A1", "A2", "A3", "S0", "S1"]

# Three tables of one arc, each above the last by less than 2 %, and no two with equal corners
BASE = np.array([[0.100, 0.200], [0.300, 0.400]])


def group(table, when="S1", sense="positive_unate", state=None):
    table = np.asarray(table, float)
    return TimingGroup("S0", "X", sense, when, "", table, table * 0.5, table[::-1], table[::-1] * 0.5,
                       [state if state is not None else {"S1": int(when == "S1")}])


def three():
    return [group(BASE, "one", state={"S1": 0}), group(BASE * 1.009, "two", state={"S1": 1}),
            group(BASE * 1.018, "three", state={"S1": 2})]


# ----------------------------------------------------------------------------
# Merged tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_merged_table_never_below_a_source_in_every_order(order):
    groups = three()
    presented = [groups[index] for index in order]
    found = clusters(presented, DEFAULT_TOLERANCE)
    merged = np.max(np.stack([member.cell_rise for member in found[0]]), axis=0)

    # 1.8 % between the outer two agrees within 2 %, so one cluster whatever the order
    assert [sorted(member.when for member in cluster) for cluster in found] == [["one", "three", "two"]]
    for source in groups:
        assert np.all(merged >= source.cell_rise)
    np.testing.assert_array_equal(merged, BASE * 1.018)


@pytest.mark.parametrize("order", [1, -1])
def test_cluster_joins_only_if_it_agrees_with_every_member(order):
    # 1.5 % apart in turn: the middle agrees with both, the outer two do not (3.02 %)
    groups = [group(BASE, "low"), group(BASE * 1.015, "middle"), group(BASE * 1.015 ** 2, "high")][::order]
    found = clusters(groups, DEFAULT_TOLERANCE)

    assert [[member.when for member in cluster] for cluster in found] == [["low", "middle"], ["high"]]


def test_merge_takes_maximum_of_each_table():
    low, high = group(BASE, "low", state={"S1": 0}), group(BASE * 1.01, "high", state={"S1": 1})
    high.rise_transition = BASE * 0.495
    merged = merge([low, high])

    # the merged slew is the larger source slew at each point, here the low group's
    assert len(merged) == 1
    np.testing.assert_array_equal(merged[0].cell_rise, BASE * 1.01)
    np.testing.assert_array_equal(merged[0].rise_transition, BASE * 0.5)


# ----------------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------------

WIDE  = np.array([[0.300, 0.310], [0.320, 0.330]])
SMALL = np.array([[0.010, 0.011], [0.012, 0.013]])


@pytest.mark.parametrize("first, second, agrees", [
    (WIDE,  WIDE * 1.0199,   True),     # 1.99 %, above the 1 ps floor
    (WIDE,  WIDE * 1.0201,   False),    # 2.01 %
    (SMALL, SMALL + 0.0009,  True),     # 0.9 ps, where 2 % is 0.2 ps to 0.26 ps
    (SMALL, SMALL + 0.0011,  False),    # 1.1 ps
])
def test_agreement_just_inside_and_just_past(first, second, agrees):
    first, second = group(first), group(second)

    assert DEFAULT_TOLERANCE.agrees(first, second) is agrees
    assert DEFAULT_TOLERANCE.agrees(second, first) is agrees
    assert len(clusters([first, second], DEFAULT_TOLERANCE)) == (1 if agrees else 2)


def test_groups_of_different_sense_never_merge():
    positive = group(BASE, "S1", "positive_unate", {"S1": 1})
    negative = group(BASE, "!S1", "negative_unate", {"S1": 0})

    assert sorted(merged.sense for merged in merge([positive, negative], Tolerance(100, 1000))) == \
        ["negative_unate", "positive_unate"]
    with pytest.raises(DacornerError, match="one pin, output and sense"):
        clusters([positive, negative], DEFAULT_TOLERANCE)


@pytest.mark.parametrize("text", ["2", "2,1,3", "two,1", "-2,1", "1.2.3,1", ""])
def test_garbled_tolerance_refused(text):
    with pytest.raises(DacornerError, match="PERCENT,PS"):
        Tolerance.parse(text)


def test_tolerance_read():
    assert Tolerance.parse("2,1") == DEFAULT_TOLERANCE
    assert Tolerance.parse(" 5 , 2.5 ") == Tolerance(5.0, 2.5)


# ----------------------------------------------------------------------------
# Excess over the smallest source
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_excess_by_hand_in_both_orders(order):
    low, high = BASE.copy(), BASE * 1.01
    high[0, 0] = 0.1015
    merged = merge([group(low, "low", state={"S1": 0}), group(high, "high", state={"S1": 1})][::order])[0]
    ns, pct = excess(merged)

    # cell_rise at 0.4 ns: 4.04 - 4.00 = 4 ps, 1 %; at 0.1 ns: 1.5 ps, 1.5 %
    assert ns == pytest.approx(0.004, rel=1e-9)
    assert pct == pytest.approx(1.5, rel=1e-9)


def test_single_group_has_no_excess():
    assert excess(merge([group(BASE)])[0]) == (0.0, 0.0)


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

def mux4_modes(spread):
    """Modes of S0 whose tables follow spread(state), so that chosen states merge."""
    states = side_states(table_of(MUX4, MUX4_PINS), MUX4_PINS, "S0")
    modes = []
    for state, sense in states:
        table = BASE * spread(state)
        modes.append(Mode("sg13g2_mux4_1", "S0", "X", state, sense, table, table, table, table, table, table))
    return modes


@pytest.mark.parametrize("spread", [lambda state: 1.0, lambda state: 1 + 0.5 * state["A2"] + 0.25 * state["S1"],
                                    lambda state: 1 + 0.1 * sum(state.values())])
def test_minimised_conditions_equal_their_sources(spread):
    modes = mux4_modes(spread)
    groups = merged_groups(modes)
    sides = [pin for pin in MUX4_PINS if pin != "S0"]
    sensitising = {tuple(mode.state.values()): mode.sense for mode in modes}
    for vector in vectors(sides):
        key = tuple(vector.values())
        holding = [merged for merged in groups if expression(merged.when)(vector)]
        if key not in sensitising:
            continue
        # exactly one group holds each state where the arc exists, and it is a group of that state's sense
        assert len(holding) == 1
        assert holding[0].sense == sensitising[key]
        assert vector in holding[0].states
        sdf = expression(holding[0].sdf_cond)
        assert sdf(vector)
    for merged in groups:
        for vector in vectors(sides):
            assert expression(merged.when)(vector) == expression(merged.sdf_cond)(vector)


def test_all_states_of_one_sense_merge_to_no_condition():
    # A data pin of mux4 has eight positive states, so agreeing tables leave one unconditional group
    states = side_states(table_of(MUX4, MUX4_PINS), MUX4_PINS, "A0")
    modes = [Mode("sg13g2_mux4_1", "A0", "X", state, sense, *[BASE] * 6) for state, sense in states]
    groups = merged_groups(modes)

    assert [(merged.when, merged.sdf_cond, len(merged.states)) for merged in groups] == [("", "", 8)]


@pytest.mark.parametrize("order", [1, -1])
def test_merge_table_keeps_the_largest_excess_in_both_orders(order):
    # input A merges at 1 % apart, input B at 1.5 %, whose 0.4 ns entry exceeds by 6 ps
    modes = [Mode("sg13g2_xnor2_1", pin, "Y", {other: level}, "positive_unate", *[BASE * scale] * 6)
             for pin, other, spread in (("A", "B", 1.01), ("B", "A", 1.015))
             for level, scale in ((0, 1.0), (1, spread))][::order]
    result = SimpleNamespace(cell=SimpleNamespace(name="sg13g2_xnor2_1", control=[]),
                             corner=SimpleNamespace(name="typ_1p20V_25C"), modes=modes)
    row = merge_table([result], DEFAULT_TOLERANCE).splitlines()[-1]

    assert row == "| sg13g2_xnor2_1 | typ_1p20V_25C | 4 | 2 | 0 | 6.000 | 1.50 |"
