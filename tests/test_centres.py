# ----------------------------------------------------------------------------
# tests/test_centres.py
# Centre figures and the centre check of the CI sample
# ----------------------------------------------------------------------------

import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import dacorner.cli
from dacorner import ROOT, DacornerError
from dacorner.cells.library import (CentreCheck, build_libraries, committed_groups, library_grids, sample_centres,
                                    setting)
from dacorner.cells.arcs import Mode
from dacorner.cells.refine import Centre, CentreFigure, confirmed, worst_centres
from dacorner.kit.corners import arc_bound
from dacorner.modes.groups import DEFAULT_TOLERANCE, TimingGroup
from dacorner.views.tables import centre_table

CASES  = Path(__file__).parent / "cases"
CORNER = "typ_1p20V_25C"
SLEWS  = np.array([0.1, 0.3, 0.7])
LOADS  = np.array([0.01, 0.02, 0.05])
POINT  = (0.2, 0.015)


def edges(rise_delay, rise_slew, fall_delay, fall_slew):
    """Simulated edges of a positive_unate mode at POINT, in seconds as the arc deck gives them."""
    return {POINT: ((rise_delay * 1e-9, rise_slew * 1e-9), (fall_delay * 1e-9, fall_slew * 1e-9))}


def flat_group(value):
    table = np.full((3, 3), value)
    return TimingGroup("A", "Y", "positive_unate", "", "", table, table, table, table, [{}])


# ----------------------------------------------------------------------------
# Centre figure against the arc bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("table, simulated, expected", [
    (0.100, 0.1053,  5.3 / 5.265),
    (0.020, 0.02205, 2.05 / 2.0),
    (0.040, 0.04195, 1.95 / 2.0975),
])
def test_centre_figure_just_past_and_just_under(table, simulated, expected):
    # Just past 5 % of 105.3 ps, just past the 2 ps floor at 22 ps, and
    # 1.95 ps at 41.95 ps, under both 2 ps and 5 %.
    rows = confirmed(flat_group(table), SLEWS, LOADS, [Centre(*POINT, 0.5)], [edges(*[simulated] * 4)], arc_bound())

    assert [row.bound for row in rows] == pytest.approx([expected] * 4, rel=1e-9)
    assert all((row.bound > 1) == (expected > 1) for row in rows)


# ----------------------------------------------------------------------------
# Topological groups against the slowest mode of their sense
# ----------------------------------------------------------------------------

def linear(base, slew_rate, load_rate):
    """A table linear in slew and load, so that interpolation at any centre is exact."""
    return base + slew_rate * SLEWS[:, None] + load_rate * LOADS[None, :]


def at_point(table):
    return float(table[0, 0] + (table[1, 0] - table[0, 0]) / 0.2 * 0.1 + (table[0, 1] - table[0, 0]) / 0.01 * 0.005)


SLOW = [linear(0.20, 0.3, 4.0), linear(0.05, 0.1, 6.0), linear(0.18, 0.2, 3.0), linear(0.06, 0.1, 5.0)]
FAST = [table * factor for table, factor in zip(SLOW, (0.80, 1.40, 0.85, 1.30))]


def topological(order):
    """The S0 group over a slow and a fast mode, which is 20 % faster with a 40 % longer slew."""
    modes = [SLOW, FAST][::order]
    group = TimingGroup("S0", "X", "positive_unate", "", "", *SLOW, [{"S1": 0}, {"S1": 1}][::order],
                        topological=True)
    return group, [edges(*(at_point(table) for table in tables)) for tables in modes]


@pytest.mark.parametrize("order", [1, -1])
def test_topological_group_is_held_to_its_slowest_mode(order):
    group, simulated = topological(order)
    rows = confirmed(group, SLEWS, LOADS, [Centre(*POINT, 0.5)], simulated, arc_bound())
    per_mode = confirmed(replace(group, topological=False), SLEWS, LOADS, [Centre(*POINT, 0.5)], simulated,
                         arc_bound())

    # Held against each mode, the faster one puts every table past the bound
    assert all(row.bound == pytest.approx(0.0, abs=1e-9) for row in rows)
    assert all(row.bound > 1 for row in per_mode)
    assert rows[0].describe() == "S0 to X positive_unate topological cell_rise at 0.2 ns, 0.015 pF"


@pytest.mark.parametrize("order", [1, -1])
def test_topological_slew_is_that_of_the_slowest_mode(order):
    group, simulated = topological(order)
    group = replace(group, rise_transition=FAST[1], fall_transition=FAST[3])
    rows = confirmed(group, SLEWS, LOADS, [Centre(*POINT, 0.5)], simulated, arc_bound())

    assert [row.bound > 1 for row in rows] == [False, True, False, True]


# ----------------------------------------------------------------------------
# Committed tables
# ----------------------------------------------------------------------------

def case_result(cell="sg13g2_nand2_1"):
    """A result that holds only the modes of the case library's nand2_1, each pin with the other high."""
    modes = [Mode(cell, pin, "Y", {other: 1}, "negative_unate", *[np.zeros((3, 3))] * 6)
             for pin, other in (("A", "B"), ("B", "A"))]
    return SimpleNamespace(cell=SimpleNamespace(name=cell), modes=modes)


def test_committed_groups_of_a_case_library():
    slews, loads, groups = committed_groups(CASES / "grid" / f"dacorner_{CORNER}.lib", case_result())

    assert [(group.pin, group.output, group.sense, group.when, group.topological) for group in groups] == [
        ("A", "Y", "negative_unate", "", False), ("B", "Y", "negative_unate", "", False)]
    assert [group.states for group in groups] == [[{"B": 1}], [{"A": 1}]]
    assert all(table.shape == (len(slews), len(loads)) == (3, 3) for group in groups for table in group.tables())


def row_cut(text):
    """The first table row of nand2_1 one entry short."""
    start = text.index("cell (sg13g2_nand2_1)")
    return text[:start] + re.sub(r', [-0-9.e]+", \\', lambda match: '", \\', text[start:], count=1)


@pytest.mark.parametrize("cut, message", [
    (lambda text: text.replace("cell (sg13g2_nand2_1)", "cell (sg13g2_nand3_1)"), "no cell sg13g2_nand2_1"),
    (row_cut, "garbled"),
    (lambda text: text.replace('related_pin : "B"', 'related_pin : "A"'), "holds two groups"),
    (lambda text: text.replace('related_pin : "B"', 'related_pin : "B";\n        when : "!A"'),
     "covers no measured mode"),
])
def test_garbled_committed_library_fails(cut, message, tmp_path):
    library = tmp_path / f"dacorner_{CORNER}.lib"
    library.write_text(cut((CASES / "grid" / f"dacorner_{CORNER}.lib").read_text()))

    with pytest.raises(DacornerError, match=message):
        committed_groups(library, case_result())


@pytest.mark.parametrize("load_factor, taken", [
    (lambda loads: np.ones(len(loads)), 8),
    (lambda loads: 1 + loads ** 2, 6),
])
def test_sample_confirms_twice_the_centres_of_make_lib(load_factor, taken):
    # Curved along slew; flat in load, the four centres of the longer slew
    # interval tie, so make lib takes four and the sample eight.
    slews, loads = np.array([0.1, 0.3, 0.7]), np.array([0.01, 0.02, 0.03, 0.04, 0.05])
    table = np.outer(0.01 + 0.5 * slews ** 2, load_factor(loads))
    lib_centres = worst_centres([table], slews, loads)
    centres = sample_centres([table], slews, loads)

    assert len(centres) == 2 * len(lib_centres) == taken
    assert centres[:len(lib_centres)] == lib_centres


# ----------------------------------------------------------------------------
# Centre check of a sample against the committed library
# ----------------------------------------------------------------------------

def lowered(text, cell, rows, columns, factor):
    """The library text with the first cell_rise table of a cell scaled by factor at the given entries."""
    start = text.index(f"cell ({cell})")
    table = text.index("cell_rise (", start)
    first = text.index('"', text.index("values (", table))
    lines = text[first:].split("\n")
    for row in rows:
        entries = lines[row].strip().rstrip(" \\").rstrip(",").strip('"').split(", ")
        for column in columns:
            entries[column] = f"{float(entries[column]) * factor:.6g}"
        tail = ", \\" if lines[row].rstrip(" \\").endswith(",") else " \\"
        lines[row] = lines[row][:len(lines[row]) - len(lines[row].lstrip())] + '"' + ", ".join(entries) + '"' + tail
    return text[:first] + "\n".join(lines)


def committed_copy(folder, text):
    """A committed library of the sample corner in folder/committed, for the sample to take its grids from."""
    (folder / "committed").mkdir(exist_ok=True)
    (folder / "committed" / f"dacorner_{CORNER}.lib").write_text(text)
    return folder / "committed"


def sample_command(folder, cell):
    return dacorner.cli.main(["lib", "--corner", CORNER, "--cell", cell, "--out", str(folder / "out"),
                              "--grid-from", str(folder / "committed"), "--sub-grid", "--work", str(folder / "work"),
                              "--modes", str(folder / "modes")])


def test_sample_passes_on_the_committed_library_and_fails_lowered_at_one_centre(tmp_path, capsys):
    committed = (ROOT / "lib" / f"dacorner_{CORNER}.lib").read_text()
    build = build_libraries([CORNER], ["sg13g2_buf_1"], tmp_path / "out", committed_copy(tmp_path, committed),
                            tmp_path / "work", DEFAULT_TOLERANCE, tmp_path / "modes", sub=True)
    key = ("sg13g2_buf_1", CORNER)
    (_, centres), = build.centres.plans[key]
    centre = centres[0]

    assert build.centres.past() == []
    assert len(build.centres.committed[key]) == 4 * len(centres) >= 4 * 6

    # The four grid points around the centre predicted worst, 10 % low
    slews, loads = library_grids(tmp_path / "committed", setting(CORNER)[0])["delay_sg13g2_buf_1"]
    row, column = int(np.searchsorted(slews, centre.slew)) - 1, int(np.searchsorted(loads, centre.load)) - 1
    committed_copy(tmp_path, lowered(committed, "sg13g2_buf_1", (row, row + 1), (column, column + 1), 0.9))

    assert sample_command(tmp_path, "sg13g2_buf_1") == 1
    out = capsys.readouterr().out
    assert f"committed sg13g2_buf_1 at {CORNER}: A to X cell_rise at {centre.slew:.6g} ns, {centre.load:.6g} pF" in out
    assert "centre check: FAIL" in out


def test_sample_corner_with_no_library_fails(tmp_path, capsys):
    (tmp_path / "committed").mkdir()

    assert sample_command(tmp_path, "sg13g2_buf_1") == 1
    error = capsys.readouterr().err.strip()
    assert error == f"dacorner: {tmp_path / 'committed' / f'dacorner_{CORNER}.lib'}: no library to take the grids from"
    assert not (tmp_path / "work" / CORNER).exists()


def test_sample_with_no_cell_to_rebuild_fails(tmp_path, capsys):
    committed_copy(tmp_path, (CASES / "grid" / f"dacorner_{CORNER}.lib").read_text())

    assert sample_command(tmp_path, "sg13g2_buf_1") == 1
    assert "centre check: FAIL, 0 of 0 figures" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Centre table
# ----------------------------------------------------------------------------

def figure(bound, when="", table="cell_rise"):
    return CentreFigure("S1", "X", "positive_unate", when, table, 0.5, 0.01, 0.5, bound / 2, bound)


@pytest.mark.parametrize("order", [1, -1])
def test_centre_table_names_the_worst_in_both_orders(order):
    key = ("sg13g2_mux4_1", CORNER)
    committed = [figure(0.4), figure(1.02, "(!A2&!S0)|(!A3&S0)", "cell_fall"), figure(0.9)][::order]
    check = CentreCheck({key: [(None, [Centre(0.5, 0.01, 0.5)])]}, {key: committed})
    row = centre_table(check).splitlines()[2]

    assert row == (f"| sg13g2_mux4_1 | {CORNER} | 1 | 1 | 3 | 1.02 | "
                   "S1 to X when (!A2&!S0)\\|(!A3&S0) cell_fall at 0.5 ns, 0.01 pF | 1 |")
    assert [figure.bound for _, figure in check.past()] == [1.02]
