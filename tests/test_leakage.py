# ----------------------------------------------------------------------------
# tests/test_leakage.py
# Leakage from every source, written against kit
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from dacorner import DacornerError
from dacorner.cells.dc import characterise_dc
from dacorner.kit import kit_root, stdcell_file
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import corner
from dacorner.spice import render, run
from dacorner.views.leakage import worst_ratios

CASES   = Path(__file__).parent / "cases"
CORNER  = "typ_1p20V_25C"
WRITTEN = CASES / "leakage_written.lib"
KIT     = CASES / "leakage_kit.lib"

# Sources of cases/leakage_op.sp in its print order, and their volts at its
# two operating points, A1 A2 B1 = 111 and then 110.
SOURCES    = ("vdd", "va1", "va2", "vb1")
OP_VECTORS = {0b111: (1.2, 1.2, 1.2, 1.2),
              0b110: (1.2, 1.2, 1.2, 0.0)}


# ----------------------------------------------------------------------------
# Leakage from every source
# ----------------------------------------------------------------------------

def test_leakage_against_operating_point(tmp_path):
    # render looks under decks/, and an absolute path takes the place of that folder
    root = kit_root()
    deck = render(str(CASES / "leakage_op.sp"),
                  models=root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
                  cells=root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")
    printed = re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", run(deck, tmp_path / "op", "leakage"), re.M)
    o21ai = load_cell("sg13g2_o21ai_1", stdcell_file("lib", f"sg13g2_stdcell_{CORNER}.lib"))
    leakage = characterise_dc(o21ai, corner(CORNER), tmp_path / "dc", kit_verilog=False).leakage_pw

    assert [name for name, _ in printed] == list(SOURCES) * len(OP_VECTORS)
    currents = [float(value) for _, value in printed]
    for index, (code, volts) in enumerate(OP_VECTORS.items()):
        start = index * len(SOURCES)

        # i(vX) flows into the + terminal, so each source delivers -V * i
        power = -sum(volt * current for volt, current in zip(volts, currents[start:])) * 1e12
        assert leakage[code] == pytest.approx(power, rel=1e-3)


# ----------------------------------------------------------------------------
# Written against kit
# ----------------------------------------------------------------------------

def test_worst_ratio_by_hand():
    worst = worst_ratios(WRITTEN, KIT)["case_nand2"]

    # kit over written at A&!B: 123.6 pW / 82.4 pW = 1.5
    assert (worst.vector, worst.written, worst.kit) == ("A&!B", 82.4, 123.6)
    assert worst.ratio == pytest.approx(1.5, rel=1e-9)


# case_nand2 has written/kit 1.3 at !A&B and kit/written 1.5 at A&!B,
# case_nor2 kit/written 1.3 at !A&!B and written/kit 1.5 at !A&B.
@pytest.mark.parametrize("cell, vector", [("case_nand2", "A&!B"), ("case_nor2", "!A&B")])
def test_worst_vector_in_either_order(cell, vector):
    worst = worst_ratios(WRITTEN, KIT)[cell]

    assert worst.vector == vector
    assert worst.ratio == pytest.approx(1.5, rel=1e-9)


def test_missing_file_stops(tmp_path):
    with pytest.raises(DacornerError, match="missing"):
        worst_ratios(tmp_path / "no_such_file.lib", KIT)


def test_garbled_file_stops():
    with pytest.raises(DacornerError, match="garbled_header.lib"):
        worst_ratios(CASES / "garbled_header.lib", KIT)


@pytest.mark.parametrize("old, new, message", [
    ('leakage_power () { value : 121.0; when : "A&B&!Y";  }', "", "0 leakage groups for A&B"),
    ("value : 121.0;", "value : 0;", "not positive"),
])
def test_faulty_kit_group_stops(old, new, message, tmp_path):
    kit = tmp_path / "kit.lib"
    kit.write_text(KIT.read_text().replace(old, new))

    with pytest.raises(DacornerError, match=message):
        worst_ratios(WRITTEN, kit)
