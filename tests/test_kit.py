# ----------------------------------------------------------------------------
# tests/test_kit.py
# Kit files, corners and their faults
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from dacorner import DacornerError
from dacorner.kit import kit_root
from dacorner.kit.cells import lef_area, subckt_ports
from dacorner.kit.corners import corner, corner_table
from dacorner.kit.liberty import read_header

CASES        = Path(__file__).parent / "cases"
REFERENCE    = "typ_1p20V_25C"
EXTRAPOLATED = {"slow_1p08V_150C", "slow_1p08V_m55C", "fast_1p32V_m55C"}


@pytest.fixture(scope="module")
def table():
    return corner_table()


def kit_attribute(text, key):
    return float(re.search(rf"^\s*{key}\s*:\s*([-\d.]+)\s*;", text, re.M)[1])


# ----------------------------------------------------------------------------
# Liberty headers
# ----------------------------------------------------------------------------

def test_case_header_reads():
    header = read_header(CASES / "header.lib")
    assert (header.corner, header.process, header.voltage, header.temperature) == (REFERENCE, "tt", 1.2, 25.0)
    assert header.units["time_unit"] == "1ns"


def test_missing_liberty_file_names_it():
    path = CASES / "no_such_file.lib"
    with pytest.raises(DacornerError, match=re.escape(str(path))):
        read_header(path)


@pytest.mark.parametrize("case", ["garbled_header.lib", "no_slew_lower.lib"])
def test_faulty_header_names_the_file(case):
    with pytest.raises(DacornerError, match=re.escape(str(CASES / case))):
        read_header(CASES / case)


def test_missing_threshold_names_the_attribute():
    with pytest.raises(DacornerError, match="slew_lower_threshold_pct_rise"):
        read_header(CASES / "no_slew_lower.lib")


def test_missing_unit_stops():
    with pytest.raises(DacornerError, match="time_unit"):
        read_header(CASES / "no_time_unit.lib")


def test_shipped_reference_header(table):
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{REFERENCE}.lib"
    text = path.read_text()
    attribute = lambda key: kit_attribute(text, key)
    header = read_header(path)

    # kit file values
    assert (attribute("voltage"), attribute("temperature")) == (1.2, 25.0)
    assert [attribute(f"input_threshold_pct_{edge}") for edge in ("rise", "fall")] == [50, 50]
    assert [attribute(f"slew_lower_threshold_pct_{edge}") for edge in ("rise", "fall")] == [20, 20]
    assert [attribute(f"slew_upper_threshold_pct_{edge}") for edge in ("rise", "fall")] == [80, 80]
    assert attribute("slew_derate_from_library") == 1

    # read header against them
    assert header.process == "tt"
    assert (header.voltage, header.temperature) == (attribute("voltage"), attribute("temperature"))
    assert header.thresholds == {key: attribute(key) for key in header.thresholds}
    assert table[REFERENCE].shipped and table[REFERENCE].process == "tt"


# ----------------------------------------------------------------------------
# Subcircuits and area
# ----------------------------------------------------------------------------

def test_missing_kit_subcircuit():
    with pytest.raises(DacornerError, match="no subcircuit sg13g2_nosuch_1"):
        subckt_ports("sg13g2_nosuch_1")


def test_case_spice_file():
    path = CASES / "one_cell.spice"
    assert subckt_ports("sg13g2_inv_1", path) == ["Y", "A", "VDD", "VSS"]
    with pytest.raises(DacornerError, match=re.escape(f"{path}: no subcircuit sg13g2_nand2_1")):
        subckt_ports("sg13g2_nand2_1", path)


def test_lef_area():
    assert lef_area("sg13g2_inv_8") == pytest.approx(4.8 * 3.78, rel=1e-9)


# ----------------------------------------------------------------------------
# Kit and corners
# ----------------------------------------------------------------------------

def test_unknown_kit_refused():
    with pytest.raises(DacornerError, match="'nokit' is not supported"):
        kit_root("nokit")


def test_unlisted_corner_refused():
    with pytest.raises(DacornerError, match="'typ_9p99V_25C' is not in the locked list"):
        corner("typ_9p99V_25C")


def test_extrapolated_corners(table):
    assert len(table) == 11
    assert {name for name, entry in table.items() if entry.extrapolated} == EXTRAPOLATED
