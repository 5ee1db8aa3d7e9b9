# ----------------------------------------------------------------------------
# tests/test_written.py
# Written-arcs check against the measured modes
# ----------------------------------------------------------------------------

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.cells.arcs import Mode
from dacorner.cells.characterise import CellResult, PinCapacitance
from dacorner.kit.cells import Cell
from dacorner.kit.corners import Corner
from dacorner.kit.liberty import read_header
from dacorner.logic import side_states, table_of
from dacorner.modes.groups import timing_groups
from dacorner.cli import main
from dacorner.modes.written import check_written, write_modes
from dacorner.views.liberty import write_liberty

CASES     = Path(__file__).parent / "cases"
CORNER    = Corner("typ_1p20V_25C", "tt", 1.2, 25.0, True)
MUX4      = "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)"
MUX4_PINS = ["A0", "A1", "A2", "A3", "S0", "S1"]
SLEWS     = np.array([0.0186, 0.3294, 2.5074])
LOADS     = np.array([0.001, 0.0624, 0.1872, 0.3])


def mux4_result(slews=SLEWS, loads=LOADS):
    """A mux4 whose modes differ by A2 and S1 by far and by A3 by 0.5 %, so that some merge."""
    random = np.random.default_rng(11)
    cell = Cell("sg13g2_mux4_1", ["X", *MUX4_PINS, "VDD", "VSS"], MUX4_PINS, ["X"], 20.0, 22, ["S0", "S1"],
                {"X": MUX4})
    table = table_of(MUX4, MUX4_PINS)
    base = random.uniform(0.05, 1.0, size=(6, len(slews), len(loads)))
    modes = []
    for pin in MUX4_PINS:
        for state, sense in side_states(table, MUX4_PINS, pin):
            scale = 1 + 0.3 * state.get("A2", 0) + 0.6 * state.get("S1", 0) + 0.005 * state.get("A3", 0)
            modes.append(Mode(cell.name, pin, "X", state, sense, *(base * scale)))
    capacitance = {pin: PinCapacitance(2e-3, 2e-3, (1e-3, 2e-3), (2e-3, 3e-3)) for pin in MUX4_PINS}
    return CellResult(cell, CORNER, slews, loads, {"X": MUX4}, [1.0] * 64, modes, capacitance)


def written(folder, change=None):
    """The library and modes file of the mux4, its groups changed by change first."""
    result = mux4_result()
    groups = timing_groups(result.modes, result.cell.control)
    if change:
        groups = change(groups)
    library = write_liberty(folder / "dacorner_typ_1p20V_25C.lib", CORNER, read_header(CASES / "header.lib"),
                            [(result, groups)])
    return library, write_modes(folder / "modes.json", [result])


def s0(groups, sense):
    return [index for index, group in enumerate(groups) if group.pin == "S0" and group.when and group.sense == sense]


# ----------------------------------------------------------------------------
# Passing library
# ----------------------------------------------------------------------------

def test_written_library_equals_its_modes(tmp_path):
    library, modes = written(tmp_path)
    problems, count = check_written(library, modes)

    assert problems == []
    assert count == len(timing_groups(mux4_result().modes, ["S0", "S1"]))
    assert any(group.sources for group in timing_groups(mux4_result().modes, ["S0", "S1"]))


# ----------------------------------------------------------------------------
# Planted differences
# ----------------------------------------------------------------------------

def lowered(groups):
    """One merged group with one entry 0.1 % under its slowest mode."""
    index = next(index for index, group in enumerate(groups) if group.sources)
    table = groups[index].cell_fall.copy()
    table[1, 2] *= 0.999
    groups[index] = replace(groups[index], cell_fall=table)
    return groups


def swapped(groups):
    """The conditions of a positive and a negative S0 group exchanged."""
    positive, negative = s0(groups, "positive_unate")[0], s0(groups, "negative_unate")[0]
    first, second = groups[positive], groups[negative]
    groups[positive] = replace(first, when=second.when, sdf_cond=second.sdf_cond)
    groups[negative] = replace(second, when=first.when, sdf_cond=first.sdf_cond)
    return groups


def swapped_within_sense(groups):
    """The conditions of the last two negative S0 groups, whose tables differ, exchanged within their sense."""
    first, second = s0(groups, "negative_unate")[-2:]
    one, other = groups[first], groups[second]
    groups[first] = replace(one, when=other.when, sdf_cond=other.sdf_cond)
    groups[second] = replace(other, when=one.when, sdf_cond=one.sdf_cond)
    return groups


def doubled(groups):
    return groups + [groups[s0(groups, "positive_unate")[0]]]


def dropped(groups):
    return [group for index, group in enumerate(groups) if index != s0(groups, "negative_unate")[0]]


@pytest.mark.parametrize("change, says", [
    (lowered, "cell_fall differs from its modes"),
    (swapped, "covers a"),
    (swapped_within_sense, "cell_rise differs from its modes"),
    (doubled, "covered by 2 groups"),
    (dropped, "covered by 0 groups"),
])
def test_planted_difference_fails(change, says, tmp_path):
    library, modes = written(tmp_path, change)
    problems, _ = check_written(library, modes)

    assert any(says in problem for problem in problems), problems


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_modes_file_fails(tmp_path):
    library, _ = written(tmp_path)
    with pytest.raises(DacornerError, match="is missing"):
        check_written(library, tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{", '{"cells": {"sg13g2_mux4_1": {"slews": [1], "loads": [1], "modes": '
                                       '[{"pin": "A0", "output": "X", "state": {}, "sense": "positive_unate", '
                                       '"tables": {"cell_rise": [[1, 2]]}}]}}}', "[]"])
def test_garbled_modes_file_fails(text, tmp_path):
    library, _ = written(tmp_path)
    (tmp_path / "garbled.json").write_text(text)
    with pytest.raises(DacornerError, match="garbled"):
        check_written(library, tmp_path / "garbled.json")


def test_modes_of_another_grid_fail(tmp_path):
    library, modes = written(tmp_path)
    data = json.loads(modes.read_text())
    for entry in data["cells"].values():
        entry["slews"] = entry["slews"][:2]
        for mode in entry["modes"]:
            mode["tables"] = {name: table[:2] for name, table in mode["tables"].items()}
    modes.write_text(json.dumps(data))
    problems, _ = check_written(library, modes)

    assert "sg13g2_mux4_1: the grid of the modes is neither the written grid nor its sub-grid" in problems


def test_library_cell_without_modes_fails(tmp_path, capsys):
    result = mux4_result()
    other = replace(result, cell=replace(result.cell, name="sg13g2_mux2_1"))
    groups = timing_groups(result.modes, result.cell.control)
    library = write_liberty(tmp_path / "dacorner_typ_1p20V_25C.lib", CORNER, read_header(CASES / "header.lib"),
                            [(result, groups), (other, groups)])
    modes = write_modes(tmp_path / "modes.json", [result])
    problems, _ = check_written(library, modes)

    assert problems == [f"sg13g2_mux2_1: the library holds the cell, but {modes} has no measured mode of it"]
    assert main(["written", "--lib", str(library), "--modes", str(modes)]) == 1
    assert "written arcs: FAIL, 1 problems" in capsys.readouterr().out


def test_missing_library_fails(tmp_path):
    _, modes = written(tmp_path)
    with pytest.raises(DacornerError, match="missing"):
        check_written(tmp_path / "none.lib", modes)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, status, says", [
    (None,                 0, "written arcs: PASS"),
    (swapped,              1, "covers a negative_unate state"),
    (swapped_within_sense, 1, "differs from its modes"),
])
def test_command_verdict(change, status, says, tmp_path, capsys):
    library, modes = written(tmp_path, change)

    assert main(["written", "--lib", str(library), "--modes", str(modes)]) == status
    assert says in capsys.readouterr().out
