# ----------------------------------------------------------------------------
# tests/test_views.py
# Written Liberty read back by liberty-parser
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from dacorner.cells.arcs import Mode
from dacorner.cells.characterise import CellResult, PinCapacitance
from dacorner.kit.cells import Cell
from dacorner.kit.corners import Corner
from dacorner.kit.liberty import read_header
from dacorner.logic import side_states, table_of
from dacorner.modes.groups import Tolerance, timing_groups
from dacorner.views.liberty import TABLES, template_name, write_liberty

CASES = Path(__file__).parent / "cases"

CELLS = (
    # name             pins                  function          control
    ("sg13g2_xnor2_1", ["A", "B"],           "!(A^B)",         ["A"]),
    ("sg13g2_o21ai_1", ["A1", "A2", "B1"],   "!((A1|A2)&B1)",  []),
)

REFERENCE    = Corner("typ_1p20V_25C",   "tt", 1.2,  25.0,  True)
EXTRAPOLATED = Corner("slow_1p08V_150C", "ss", 1.08, 150.0, False)


def written(value):
    return float(f"{value:.6g}")


def cell_result(name, pins, function, control, corner, random):
    slews, loads = np.array([0.0186, 0.3294, 2.5074]), np.array([0.001, 0.0624, 0.1872, 0.3])
    cell = Cell(name, ["Y", *pins, "VDD", "VSS"], pins, ["Y"], random.uniform(5, 20), 4, control, {"Y": function})
    table = table_of(function, pins)
    modes = []
    for pin in pins:
        for state, sense in side_states(table, pins, pin):
            tables = random.uniform(0.01, 2.0, size=(6, len(slews), len(loads)))
            assert all(len({grid[0, 0], grid[0, -1], grid[-1, 0], grid[-1, -1]}) == 4 for grid in tables)
            modes.append(Mode(name, pin, "Y", state, sense, *tables))
    capacitance = {pin: PinCapacitance(*random.uniform(1e-3, 5e-3, 2), (1e-3, 2e-3), (3e-3, 4e-3)) for pin in pins}
    leakage = list(random.uniform(10, 200, 2 ** len(pins)))
    result = CellResult(cell, corner, slews, loads, {"Y": function}, leakage, modes, capacitance)
    return result, timing_groups(modes, control)


def write(corner, folder):
    random = np.random.default_rng(7)
    cells = [cell_result(*entry, corner, random) for entry in CELLS]
    path = write_liberty(folder / f"dacorner_{corner.name}.lib", corner, read_header(CASES / "header.lib"), cells)
    return cells, parse_liberty(path.read_text())


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return write(REFERENCE, tmp_path_factory.mktemp("views"))


def parsed_cell(parsed, name):
    return next(cell for cell in parsed.get_groups("cell") if str(cell.args[0]) == name)


def output_timings(cell):
    pin = next(pin for pin in cell.get_groups("pin") if str(pin["direction"]) == "output")
    return pin, pin.get_groups("timing")


def text(value):
    return str(value).strip('"')


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def test_written_arcs_exact_to_written_digits(library):
    cells, parsed = library
    for result, groups in cells:
        cell = parsed_cell(parsed, result.cell.name)
        _, timings = output_timings(cell)
        assert len(timings) == len(groups)
        for timing, group in zip(timings, groups):
            written_condition = [text(timing[key] or "") for key in ("related_pin", "when", "sdf_cond")]
            assert written_condition == [group.pin, group.when, group.sdf_cond]
            for table in TABLES:
                values = timing.get_groups(table)[0].get_array("values")
                np.testing.assert_array_equal(values, np.vectorize(written)(getattr(group, table)))


def test_capacitance_and_leakage_to_written_digits(library):
    cells, parsed = library
    for result, _ in cells:
        cell = parsed_cell(parsed, result.cell.name)
        pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
        for name, capacitance in result.capacitance.items():
            assert float(pins[name]["rise_capacitance"]) == written(capacitance.rise)
            assert float(pins[name]["fall_capacitance"]) == written(capacitance.fall)
        leakage = [float(group["value"]) for group in cell.get_groups("leakage_power")]
        assert leakage == [written(value) for value in result.leakage_pw]


# ----------------------------------------------------------------------------
# Templates (design review R5)
# ----------------------------------------------------------------------------

def test_one_template_per_cell_named_by_every_table(library):
    cells, parsed = library
    templates = {str(group.args[0]): group for group in parsed.get_groups("lu_table_template")}
    assert len(parsed.get_groups("lu_table_template")) == len(cells)
    for result, _ in cells:
        name = template_name(result.cell.name)
        template = templates[name]
        shape = (len(template.get_array("index_1")[0]), len(template.get_array("index_2")[0]))
        _, timings = output_timings(parsed_cell(parsed, result.cell.name))
        for timing in timings:
            for table in TABLES:
                group = timing.get_groups(table)[0]
                assert str(group.args[0]) == name
                assert group.get_array("values").shape == shape


# ----------------------------------------------------------------------------
# Conditions, load limit and header
# ----------------------------------------------------------------------------

def test_when_and_sdf_cond_agree(library):
    cells, parsed = library
    conditional = 0
    for result, _ in cells:
        _, timings = output_timings(parsed_cell(parsed, result.cell.name))
        for timing in (timing for timing in timings if timing["when"] is not None):
            pins = result.cell.inputs
            assert table_of(text(timing["when"]), pins) == table_of(text(timing["sdf_cond"]), pins)
            conditional += 1
    assert conditional == sum(1 for _, groups in cells for group in groups if group.when) > 0


def test_max_capacitance_is_largest_load(library):
    cells, parsed = library
    templates = {str(group.args[0]): group for group in parsed.get_groups("lu_table_template")}
    for result, _ in cells:
        pin, _ = output_timings(parsed_cell(parsed, result.cell.name))
        loads = templates[template_name(result.cell.name)].get_array("index_2")[0]
        assert float(pin["max_capacitance"]) == max(loads) == written(max(result.loads))


def test_extrapolated_corner_says_so(library, tmp_path):
    _, extrapolated = write(EXTRAPOLATED, tmp_path)
    _, reference = library

    assert "extrapolated" in text(extrapolated["comment"])
    assert "extrapolated" not in text(reference["comment"])


def test_coarser_merge_says_so(tmp_path):
    random = np.random.default_rng(7)
    cells = [cell_result(*entry, REFERENCE, random) for entry in CELLS]
    coarse = Tolerance(5, 2)
    path = write_liberty(tmp_path / "coarse.lib", REFERENCE, read_header(CASES / "header.lib"), cells, coarse)
    default = write_liberty(tmp_path / "default.lib", REFERENCE, read_header(CASES / "header.lib"), cells)

    assert "merged within 5 % or 2 ps" in text(parse_liberty(path.read_text())["comment"])
    assert "merged within" not in text(parse_liberty(default.read_text())["comment"])
