# ----------------------------------------------------------------------------
# tests/test_modes.py
# Slowest-mode merge and topological timing groups
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.cells.arcs import Mode
from dacorner.logic import side_states, table_of
from dacorner.modes.groups import TimingGroup, slowest, timing_groups, topological_group

MUX4      = "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)"
MUX4_PINS = ["A0", "A1", "A2", "A3", "S0", "S1"]

# Mode one is slower at the top left and bottom right, mode two elsewhere.
DELAY_ONE = np.array([[0.30, 0.50], [0.40, 0.90]])
DELAY_TWO = np.array([[0.20, 0.60], [0.45, 0.80]])
SLEW_ONE  = np.array([[0.11, 0.12], [0.13, 0.14]])
SLEW_TWO  = np.array([[0.21, 0.22], [0.23, 0.24]])
DELAY_MAX = np.array([[0.30, 0.60], [0.45, 0.90]])
SLEW_MAX  = np.array([[0.11, 0.22], [0.23, 0.14]])


def group(sense, delay, slew, when):
    return TimingGroup("S0", "X", sense, when, "", delay, slew, delay[::-1], slew[::-1], [{"S1": int(when == "S1")}])


def mode(pin, state, sense, seed):
    tables = np.random.default_rng(seed).uniform(0.01, 1.0, size=(6, 2, 2))
    return Mode("sg13g2_mux4_1", pin, "X", state, sense, *tables)


# ----------------------------------------------------------------------------
# Slowest mode at each point (design review R9)
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_slew_of_slowest_mode(order):
    delay, slew = slowest([DELAY_ONE, DELAY_TWO][::order], [SLEW_ONE, SLEW_TWO][::order])

    np.testing.assert_array_equal(delay, DELAY_MAX)
    np.testing.assert_array_equal(slew, SLEW_MAX)


@pytest.mark.parametrize("order", [1, -1])
def test_topological_group_pairs_delay_and_slew(order):
    groups = [group("positive_unate", DELAY_ONE, SLEW_ONE, "S1"), group("positive_unate", DELAY_TWO, SLEW_TWO, "!S1")]
    merged = topological_group(groups[::order])

    np.testing.assert_array_equal(merged.cell_rise, DELAY_MAX)
    np.testing.assert_array_equal(merged.rise_transition, SLEW_MAX)
    np.testing.assert_array_equal(merged.cell_fall, DELAY_MAX[::-1])
    np.testing.assert_array_equal(merged.fall_transition, SLEW_MAX[::-1])
    assert (merged.when, merged.sense) == ("", "positive_unate")
    assert sorted(state["S1"] for state in merged.states) == [0, 1]


def test_mixed_senses_refused():
    groups = [group("positive_unate", DELAY_ONE, SLEW_ONE, "S1"), group("negative_unate", DELAY_TWO, SLEW_TWO, "!S1")]
    with pytest.raises(DacornerError, match="one pin, output and sense"):
        topological_group(groups)


# ----------------------------------------------------------------------------
# Topological groups of control pins
# ----------------------------------------------------------------------------

def test_control_pin_gets_one_group_per_sense():
    table = table_of(MUX4, MUX4_PINS)
    modes = [mode(pin, state, sense, seed) for pin in ("A0", "S0")
             for seed, (state, sense) in enumerate(side_states(table, MUX4_PINS, pin))]
    groups = timing_groups(modes, ["S0", "S1"])
    unconditional = lambda pin: sorted(group.sense for group in groups if group.pin == pin and not group.when)

    assert len(groups) == len(modes) + 2
    assert unconditional("S0") == ["negative_unate", "positive_unate"]
    assert unconditional("A0") == []


def test_control_pin_of_one_sense_gets_one_group():
    states = side_states(table_of(MUX4, MUX4_PINS), MUX4_PINS, "S0")
    modes = [mode("S0", state, sense, seed) for seed, (state, sense) in enumerate(states) if sense == "negative_unate"]
    groups = timing_groups(modes, ["S0"])

    assert [group.sense for group in groups if not group.when] == ["negative_unate"]
