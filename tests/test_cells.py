# ----------------------------------------------------------------------------
# tests/test_cells.py
# Failed runs, cells.toml values, capacitance and truth table
# ----------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

import dacorner.cells.arcs
import dacorner.cells.characterise
import dacorner.cli
import dacorner.kit.cells
from dacorner import ROOT, DacornerError
from dacorner.cells.arcs import ArcJob, Mode, run_arc
from dacorner.cells.characterise import capacitance_point, pin_capacitance
from dacorner.cells.dc import characterise_dc
from dacorner.cells.verilog import verilog_table
from dacorner.guards import LOCK_NAME
from dacorner.kit.cells import CELLS_TOML, cell_entries, load_cell
from dacorner.logic import table_of
from dacorner.spice import records, run

CASES   = Path(__file__).parent / "cases"
PENDING = ROOT / "signoff" / "pending"
CORNER  = "typ_1p20V_25C"
SLEWS   = (0.0186, 0.174)
LOADS   = (0.001, 0.0624)

# Gate capacitance of inv_8 as Cox * W * L over its two devices: Cox about
# 1e-2 F/m^2, W = 5.92 um + 8.96 um, L = 0.13 um, or 0.0193 pF.
COX_F_PER_M2 = 1e-2
INV_8_GATE_F = COX_F_PER_M2 * (5.92e-6 + 8.96e-6) * 0.13e-6


def build(tmp_path, cell):
    arguments = ["lib", "--corner", CORNER, "--cell", cell, "--out", str(tmp_path / "out"),
                 "--grid-from", str(CASES / "grid"), "--work", str(tmp_path / "work"),
                 "--modes", str(tmp_path / "modes")]
    return dacorner.cli.main(arguments)


# ----------------------------------------------------------------------------
# Failed runs stop the build (design review R6)
# ----------------------------------------------------------------------------

def test_bad_card_stops_run(tmp_path):
    with pytest.raises(DacornerError) as caught:
        run("* bad card\nv1 a 0 1\nq1 a b\n.op\n.end\n", tmp_path, "bad")
    message = str(caught.value)
    assert f"deck {tmp_path / 'bad.sp'}" in message and f"log {tmp_path / 'bad.log'}" in message


def test_note_between_output_keeps_result_line_whole(tmp_path, monkeypatch):
    # mux4_1 at typ_1p00V_25C printed a gmin-stepping note in the middle of a
    # DC result line. This stand-in for ngspice writes its notes the same way.
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nprintf 'vector 17 5.5e-08 -1.8e-10 8.3'\n"
                    "echo 'Note: Starting dynamic gmin stepping' >&2\nprintf '9e-12\\n'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    text = run("* any deck\n.end\n", tmp_path / "run", "dc")

    assert records(text, "vector", 4) == [[17, 5.5e-08, -1.8e-10, 8.39e-12]]
    assert "Note: Starting dynamic gmin stepping" in text


def test_output_that_never_crosses_stops_arc(reference, header, tmp_path):
    nand = load_cell("sg13g2_nand2_1", header.path)
    job = ArcJob(nand, reference, header.thresholds, "A", "Y", {"B": 0}, "negative_unate", SLEWS, LOADS, tmp_path)
    with pytest.raises(DacornerError, match="A_Y_B0"):
        run_arc(job)


def broken_deck(monkeypatch):
    # Arc decks are rendered in the pool's workers, which see the patch only
    # because they are forked from this process.
    monkeypatch.setattr(dacorner.cells.arcs, "render", lambda *_, **__: "* broken\nq1 a b\n.end\n")


def stuck_side_inputs(monkeypatch):
    stuck = lambda table, pins, pin: [({other: 0 for other in pins if other != pin}, "negative_unate")]
    monkeypatch.setattr(dacorner.cells.characterise, "side_states", stuck)


@pytest.mark.parametrize("fault", [broken_deck, stuck_side_inputs])
def test_failed_run_fails_command(fault, tmp_path, monkeypatch, capsys):
    before = PENDING.read_bytes()
    fault(monkeypatch)

    assert build(tmp_path, "sg13g2_nand2_1") != 0
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "out" / f"dacorner_{CORNER}.lib").exists()
    assert PENDING.read_bytes() == before


def test_build_leaves_pending_alone(tmp_path):
    before = PENDING.read_bytes()

    assert build(tmp_path, "sg13g2_inv_8") == 0
    assert (tmp_path / "out" / f"dacorner_{CORNER}.lib").is_file()
    assert PENDING.read_bytes() == before


# ----------------------------------------------------------------------------
# cells.toml values, checked before the first simulation
# ----------------------------------------------------------------------------

def nand2_entry(tmp_path, line):
    path = tmp_path / "cells.toml"
    path.write_text(f"[sg13g2_nand2_1]\n{line}\n")
    return path


def refusal(path):
    with pytest.raises(DacornerError) as raised:
        cell_entries(path)
    return str(raised.value)


@pytest.mark.parametrize("line", [
    'slews_added = ["x", 0.9519]',
    "loads_added = [0.0024, 0]",
    "slews_added = [-0.0381]",
    "slews_added = [true]",
    'loads_added = ["0.0024"]',
    "slews_added = [inf]",
    "loads_added = 0.0024",
    "loads_added = [0.0024, 0.0038, 0.0024]",
    "slew_added = [0.0381]",
    'control = "A"',
    'control = ["A", 1]',
])
def test_bad_value_names_file_cell_and_key(line, tmp_path):
    path = nand2_entry(tmp_path, line)
    message = refusal(path)
    key = line.split()[0]

    assert "\n" not in message
    assert message.startswith(f"{path}: ") and "sg13g2_nand2_1" in message and f"{key} of" in message


def test_entry_that_is_not_a_table_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("sg13g2_nand2_1 = [0.0381]\n")

    assert refusal(path).startswith(f"{path}: sg13g2_nand2_1 = [0.0381] is not a cell")


def test_whole_numbers_are_taken(tmp_path):
    path = nand2_entry(tmp_path, "loads_added = [1, 0.5]")
    assert cell_entries(path)["sg13g2_nand2_1"]["loads_added"] == [1, 0.5]


def test_committed_cells_toml_is_taken_whole():
    assert cell_entries() == tomllib.loads(CELLS_TOML.read_text())


def test_wrong_typed_slews_stop_the_lib_command_with_one_line(tmp_path, monkeypatch, capsys):
    path = nand2_entry(tmp_path, 'control = []\nslews_added = ["x", 0.9519]')
    monkeypatch.setattr(dacorner.kit.cells, "CELLS_TOML", path)
    work = tmp_path / "work"
    arguments = ["lib", "--corner", CORNER, "--cell", "sg13g2_nand2_1", "--out", str(tmp_path / "out"),
                 "--work", str(work), "--modes", str(tmp_path / "modes")]

    assert dacorner.cli.main(arguments) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == [f"dacorner: {path}: slews_added of sg13g2_nand2_1 holds 'x', which is not a number above zero "
                     f"in ns"]
    assert [folder.name for folder in work.glob("*") if folder.name != LOCK_NAME] == []


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

def test_pin_capacitance_hand_calculation():
    charge_up, charge_down = np.full((2, 2), -3.6e-15), np.full((2, 2), 3.0e-15)
    tables = [np.zeros((2, 2))] * 4
    mode = Mode("sg13g2_inv_1", "A", "Y", {}, "negative_unate", *tables, charge_up, charge_down)
    capacitance = pin_capacitance([mode], "A", 1.2, (1, 0))

    # 3.6 fC / 1.2 V = 3 fF, 3.0 fC / 1.2 V = 2.5 fF
    assert capacitance.rise == pytest.approx(0.003, rel=1e-9)
    assert capacitance.fall == pytest.approx(0.0025, rel=1e-9)


def test_inv_8_capacitance_from_its_charge(reference, header, tmp_path):
    inverter = load_cell("sg13g2_inv_8", header.path)
    slews, loads = (0.0186, 0.0966, 0.174), (0.001, 0.1872)
    job = ArcJob(inverter, reference, header.thresholds, "A", "Y", {}, "negative_unate", slews, loads, tmp_path)
    mode = run_arc(job)
    point = capacitance_point(slews, loads)
    rise = pin_capacitance([mode], "A", reference.vdd, point).rise * 1e-12

    assert rise == pytest.approx(-mode.charge_up[point] / reference.vdd, rel=1e-9)
    assert INV_8_GATE_F / 1.5 < rise < INV_8_GATE_F * 1.5


# ----------------------------------------------------------------------------
# Truth table
# ----------------------------------------------------------------------------

def test_xnor2_truth_table(reference, header, tmp_path):
    xnor = load_cell("sg13g2_xnor2_1", header.path)
    result = characterise_dc(xnor, reference, tmp_path)

    assert result.tables["Y"] == table_of("!(A^B)", ["A", "B"]) == (1, 0, 0, 1)
    assert table_of(result.functions["Y"], ["A", "B"]) == table_of("!(A^B)", ["A", "B"])
    assert table_of(xnor.kit_functions["Y"], ["A", "B"]) == result.tables["Y"]


def test_kit_model_table_in_a_relative_folder(tmp_path, monkeypatch):
    # A build given a relative work folder once made Icarus look for its
    # bench inside that folder twice over.
    monkeypatch.chdir(tmp_path)
    table = verilog_table("sg13g2_nand2_1", ["A", "B"], ["Y"], Path("run") / "verilog")

    assert table == {"Y": table_of("!(A&B)", ["A", "B"])}
