# ----------------------------------------------------------------------------
# tests/test_reliability.py
# Builds refused before their first simulation
# ----------------------------------------------------------------------------

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dacorner import ROOT, DacornerError
import dacorner.cells.library
from dacorner.cells.arcs import Mode
from dacorner.cells.library import SAMPLE_FOLDER, Refinement, dropped_cells
from dacorner.cells.refine import CentreFigure
from dacorner.checks.pending import row_problems
from dacorner.cells.pool import workers
from dacorner.cli import main
from dacorner.guards import LOCK_NAME, locked, write_whole
from dacorner.kit import stdcell_file
from dacorner.kit.cells import cell_entries, load_cell

CASES  = Path(__file__).parent / "cases"
CORNER = "typ_1p20V_25C"
KIT    = stdcell_file("lib", f"sg13g2_stdcell_{CORNER}.lib")

# The tests run as root, who writes through any file mode, so a sysfs folder,
# where no process may make a file, stands for a read-only folder.
READ_ONLY = Path("/sys/kernel")


def lib(tmp_path, *cells, out=None, work=None):
    """The lib command on the reference corner, with folders of the test's own."""
    arguments = ["lib", "--corner", CORNER, "--out", str(out or tmp_path / "out"),
                 "--work", str(work or tmp_path / "work"), "--modes", str(tmp_path / "modes")]
    for cell in cells:
        arguments += ["--cell", cell]
    return main(arguments)


def simulated(work):
    """Folders that the build made in its work folder, the lock file aside."""
    return sorted(path.name for path in Path(work).glob("*") if path.name != LOCK_NAME)


def one_line(error):
    lines = error.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("dacorner: "), error
    return lines[0]


# ----------------------------------------------------------------------------
# No library shrinks
# ----------------------------------------------------------------------------

def test_narrowed_build_into_a_library_folder_is_refused(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    shutil.copy(CASES / "grid" / f"dacorner_{CORNER}.lib", out)
    before = (out / f"dacorner_{CORNER}.lib").read_bytes()

    assert lib(tmp_path, "sg13g2_nand2_1") == 1
    line = one_line(capsys.readouterr().err)
    assert "holds sg13g2_inv_8, which this build would drop" in line
    assert (out / f"dacorner_{CORNER}.lib").read_bytes() == before
    assert simulated(tmp_path / "work") == []


def test_build_of_every_cell_of_the_library_is_let_through(tmp_path):
    shutil.copy(CASES / "grid" / f"dacorner_{CORNER}.lib", tmp_path)
    dropped_cells(tmp_path, [CORNER], {("sg13g2_inv_8", CORNER): None, ("sg13g2_nand2_1", CORNER): None,
                                       ("sg13g2_buf_1", CORNER): None}, True)

    with pytest.raises(DacornerError, match="holds sg13g2_nand2_1, which"):
        dropped_cells(tmp_path, [CORNER], {("sg13g2_inv_8", CORNER): None, ("sg13g2_nand2_1", "nokit_corner"): None},
                      True)


def test_full_build_is_refused_where_it_would_shrink_the_sample_library(tmp_path):
    (tmp_path / SAMPLE_FOLDER).mkdir()
    shutil.copy(CASES / "grid" / f"dacorner_{CORNER}.lib", tmp_path / SAMPLE_FOLDER)
    dropped_cells(tmp_path, [CORNER], {("sg13g2_inv_8", CORNER): None}, False)

    with pytest.raises(DacornerError, match=f"{SAMPLE_FOLDER}/dacorner_{CORNER}.lib holds sg13g2_nand2_1, which"):
        dropped_cells(tmp_path, [CORNER], {("sg13g2_inv_8", CORNER): None}, True)


def test_garbled_library_in_the_output_folder_is_refused(tmp_path):
    (tmp_path / f"dacorner_{CORNER}.lib").write_text("library (dacorner {\n")
    with pytest.raises(DacornerError, match="not valid Liberty"):
        dropped_cells(tmp_path, [CORNER], {}, True)


def test_whole_write_replaces_the_file_and_leaves_no_part(tmp_path):
    path = tmp_path / "library" / f"dacorner_{CORNER}.lib"
    write_whole(path, "first\n")
    write_whole(path, "second\n")

    assert path.read_text() == "second\n"
    assert sorted(entry.name for entry in path.parent.iterdir()) == [path.name]


# ----------------------------------------------------------------------------
# One build per work folder
# ----------------------------------------------------------------------------

def test_second_build_on_a_locked_work_folder_is_refused(tmp_path, capsys):
    with locked([(tmp_path / "work", "work")]):
        assert lib(tmp_path, "sg13g2_inv_8") == 1
    line = one_line(capsys.readouterr().err)
    assert f"work folder {tmp_path / 'work'} is in use by another build (process {os.getpid()})" in line
    assert simulated(tmp_path / "work") == []


def test_second_build_on_a_locked_modes_folder_is_refused(tmp_path, capsys):
    with locked([(tmp_path / "modes", "modes")]):
        assert lib(tmp_path, "sg13g2_inv_8") == 1
    assert "modes folder" in one_line(capsys.readouterr().err)
    assert simulated(tmp_path / "work") == []


def test_second_build_into_a_locked_output_folder_is_refused(tmp_path, capsys):
    out = tmp_path / "out"
    with locked([(out, "output")]):
        assert lib(tmp_path, "sg13g2_nand2_1", out=out, work=tmp_path / "other") == 1
    line = one_line(capsys.readouterr().err)
    assert f"output folder {out} is in use by another build (process {os.getpid()})" in line
    assert simulated(tmp_path / "other") == []


def test_one_folder_for_work_and_modes_is_held_once(tmp_path):
    with locked([(tmp_path, "work"), (tmp_path, "modes")]):
        pass


def test_lock_is_released_when_its_holder_is_killed(tmp_path):
    holder = subprocess.Popen([sys.executable, "-c", "import sys, time\n"
                               "from dacorner.guards import locked\n"
                               f"with locked([({str(tmp_path)!r}, 'work')]):\n"
                               "    print('held', flush=True)\n"
                               "    time.sleep(600)\n"], cwd=ROOT, stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    with pytest.raises(DacornerError, match="in use by another build"):
        with locked([(tmp_path, "work")]):
            pass

    holder.send_signal(signal.SIGKILL)
    holder.wait()
    with locked([(tmp_path, "work")]):
        pass


# ----------------------------------------------------------------------------
# Corner left empty
# ----------------------------------------------------------------------------

def left_out_refinement(tasks, kit_grids, label, tolerance):
    """Flat 0.1 ns results for every task, in place of the simulated passes."""
    results, notes = {}, {}
    for key, task in tasks.items():
        table = np.full((len(task.slews), len(task.loads)), 0.1)
        mode = Mode(key[0], task.cell.inputs[0], task.cell.outputs[0], {}, "negative_unate", *[table] * 6,
                    task.slews, task.loads)
        results[key] = (task, SimpleNamespace(cell=task.cell, corner=task.corner, slews=task.slews,
                                              loads=task.loads, modes=[mode]))
        figure = CentreFigure(mode.pin, mode.output, mode.sense, "", "cell_fall", 0.5, 0.01, 2.0, 3.0,
                              1.2 + 0.1 * len(notes))
        notes[key] = Refinement(3, len(task.slews), len(task.loads), 2.0, 0, splits=6, figures=[figure])
    return results, [], notes


@pytest.mark.parametrize("cells", [("sg13g2_inv_8", "sg13g2_nand2_1", "sg13g2_buf_1"),
                                   ("sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_inv_8")])
def test_full_build_leaving_every_cell_out_removes_the_library(cells, tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    (out / SAMPLE_FOLDER).mkdir(parents=True)
    shutil.copy(CASES / "grid" / f"dacorner_{CORNER}.lib", out)
    shutil.copy(CASES / "grid" / f"dacorner_{CORNER}.lib", out / SAMPLE_FOLDER)
    monkeypatch.setattr(dacorner.cells.library, "refine", left_out_refinement)
    monkeypatch.setattr(dacorner.cells.library, "confirm_and_split",
                        lambda results, notes, kit_grids, label, tolerance: (set(results), []))

    assert lib(tmp_path, *cells) == 0
    printed = capsys.readouterr().out
    assert not (out / f"dacorner_{CORNER}.lib").exists()
    assert not (out / SAMPLE_FOLDER / f"dacorner_{CORNER}.lib").exists()
    assert f"removed {out / f'dacorner_{CORNER}.lib'}: every cell of {CORNER} is left out" in printed
    assert f"removed {out / SAMPLE_FOLDER / f'dacorner_{CORNER}.lib'}: every cell of {CORNER} is left out" in printed

    # one row per cell and one for the corner, each as row_problems reads it
    rows = printed.split("rows for signoff/pending, which the build does not edit:\n")[1].strip().splitlines()
    assert len(rows) == 4 and row_problems("\n".join(rows)) == []
    # the last cell of the build is rated worst
    assert rows[-1].split()[0] == f"dacorner:liberty:{CORNER}/present"
    assert f"every cell left out, 3 cells, worst {cells[-1]} " in rows[-1]
    assert "is 1.40 times 5 % or 2 ps" in rows[-1]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_garbled_cells_toml_names_file_and_line(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[sg13g2_nand2_1]\ncontrol = []\n\n[sg13g2_mux4_1]\ncontrol = ["S0", "S1"\n')
    with pytest.raises(DacornerError) as raised:
        cell_entries(path)
    assert str(raised.value).startswith(f"{path} is not valid TOML")
    assert "line 5" in str(raised.value) and "\n" not in str(raised.value)


def test_garbled_cells_toml_stops_the_command_with_one_line(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", "*.egg-info"))
    toml = copy / "cells" / "cells.toml"
    toml.write_text(toml.read_text().replace('control     = ["S0", "S1"]', 'control     = ["S0", "S1"'))
    finished = subprocess.run([sys.executable, "-m", "dacorner", "lib", "--corner", CORNER, "--cell", "sg13g2_mux4_1",
                               "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work"), "--modes",
                               str(tmp_path / "modes")], cwd=copy, capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=str(copy)))

    assert finished.returncode == 1
    line = one_line(finished.stderr)
    assert f"{toml} is not valid TOML" in line and "at line" in line
    assert simulated(tmp_path / "work") == []


@pytest.mark.parametrize("control, says", [
    ('["Q"]',      "control input Q of sg13g2_nand2_1 is not an input of the cell (A, B)"),
    ('["A", "S"]', "control input S of sg13g2_nand2_1"),
    ('"A"',        "control of sg13g2_nand2_1 must be a list of input names"),
])
def test_unknown_control_input_is_refused(control, says, tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(f"[sg13g2_nand2_1]\ncontrol = {control}\n")
    with pytest.raises(DacornerError, match=says.replace("(", r"\(").replace(")", r"\)")):
        load_cell("sg13g2_nand2_1", KIT, path)


def test_known_control_input_is_taken(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[sg13g2_nand2_1]\ncontrol = ["B"]\n')
    assert load_cell("sg13g2_nand2_1", KIT, path).control == ["B"]


@pytest.mark.parametrize("value", ["0", "abc", "-2", "1.5", ""])
def test_bad_worker_count_stops_the_build_with_one_line(value, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("DACORNER_WORKERS", value)

    assert lib(tmp_path, "sg13g2_inv_8") == 1
    assert f"DACORNER_WORKERS is {value!r}" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "work").exists()


def test_worker_count_of_one_is_taken(monkeypatch):
    monkeypatch.setenv("DACORNER_WORKERS", "1")
    assert workers() == 1


@pytest.mark.parametrize("role", ["output", "work", "cache"])
def test_unwritable_folder_stops_the_build_with_one_line(role, monkeypatch, tmp_path, capsys):
    if role == "cache":
        monkeypatch.setenv("DACORNER_CACHE", str(READ_ONLY))

    assert lib(tmp_path, "sg13g2_inv_8", out=READ_ONLY if role == "output" else None,
               work=READ_ONLY if role == "work" else None) == 1
    assert f"{role} folder {READ_ONLY} is not writable" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "work").exists()
