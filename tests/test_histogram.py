# ----------------------------------------------------------------------------
# tests/test_histogram.py
# Kit error histograms from a signoff report
# ----------------------------------------------------------------------------

import json
import shutil
import struct
import zlib
from pathlib import Path

import numpy as np
import pytest

from dacorner import DacornerError
from dacorner.cli import histogram_report
from dacorner.views.histogram import EDGES, counts, read_reference, render_histograms, write_png
from dacorner.views.tables import corner_report

CASE   = Path(__file__).parent / "cases" / "signoff_report"
CORNER = "typ_1p20V_25C"


@pytest.fixture
def report(tmp_path):
    copy = tmp_path / "signoff"
    shutil.copytree(CASE, copy)
    return copy


def render(folder, tmp_path):
    return render_histograms(CORNER, folder, tmp_path / "plot.png", "Test run.")


# ----------------------------------------------------------------------------
# Figures by hand
# ----------------------------------------------------------------------------

def test_report_by_hand(report, tmp_path):
    text = render(report, tmp_path)
    prose = " ".join(text.split())

    # sizes 1, 3, 25, 0, 10 and 1 %: median (1 + 3) / 2 = 2 %
    assert "median error is 2.00 %" in prose
    assert "passed 1 of its 2 items at this corner" in prose
    assert "| cell_fall, conditional | 1 | 10.00 | -10.00 |" in text
    assert "| rise_transition, unconditional | 1 | 25.00 | +25.00 |" in text
    assert "| fall_transition, unconditional | 0 | | |" in text


def test_median_just_within_the_file_rounding(report, tmp_path):
    edit_report(report, lambda report: report["checks"]["reference"]["figures"]
                ["kit_median_error_typ_1p20V_25C_plain_pct"].update(value=1.9991))

    assert "median error is 2.00 %" in " ".join(render(report, tmp_path).split())


def test_bins_at_their_edges():
    numbers = counts([-10.5, -10.0, -0.5, 0.0, 9.99, 10.0, 25.0])
    labels = ["below"] + list(EDGES[:-1]) + ["above"]

    # -10 opens the first bin, 10 closes the last, 0 opens the bin above -0.5
    assert dict(zip(labels, numbers))["below"] == 1 and numbers[1] == 1
    assert numbers[labels.index(-1.0)] == 1 and numbers[labels.index(0.0)] == 1
    assert numbers[labels.index(9.0)] == 2 and numbers[-1] == 1
    assert numbers.sum() == 7


def test_plot_decodes_to_its_bars(tmp_path):
    pixels = np.full((3, 4), 255, np.uint8)
    pixels[1:, 2] = 0
    write_png(tmp_path / "bars.png", pixels)
    data = (tmp_path / "bars.png").read_bytes()

    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    length = struct.unpack(">I", data[33:37])[0]
    raw = zlib.decompress(data[41:41 + length])
    rows = [raw[row * (width + 1) + 1:(row + 1) * (width + 1)] for row in range(height)]
    assert (width, height) == (4, 3)
    assert rows == [bytes([255] * 4), bytes([255, 255, 0, 255]), bytes([255, 255, 0, 255])]


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def edit_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


@pytest.mark.parametrize("change, message", [
    (lambda report: report["checks"].pop("reference"), "lacks 'reference'"),
    (lambda report: report["checks"]["reference"]["figures"].clear(), "lacks 'kit_median_error"),
    (lambda report: report["checks"].pop("arcs"), "lacks 'arcs'"),
    (lambda report: report["checks"]["arcs"].update(items=report["checks"]["arcs"]["items"][1:2]), "no arcs items"),
    (lambda report: report["checks"]["reference"]["figures"]["kit_median_error_typ_1p20V_25C_plain_pct"]
     .update(value=2.0011), "differs from signoff's"),
])
def test_report_lacking_a_section_fails(change, message, report, tmp_path):
    edit_report(report, change)
    with pytest.raises(DacornerError, match=message):
        render(report, tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("101,100", "1o1,100"), "line 2 is not readable"),
    (lambda text: text.replace("fall_transition", "fall_transitoin"), "holds table 'fall_transitoin'"),
    (lambda text: text.replace("own_ps", "own"), "lack one of"),
    (lambda text: text.splitlines()[0] + "\n", "no entries"),
])
def test_garbled_reference_file_fails(garble, message, report):
    path = report / "models" / f"reference.{CORNER}.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(DacornerError, match=message):
        read_reference(path)


def test_missing_reference_file_fails(report, tmp_path):
    (report / "models" / f"reference.{CORNER}.csv").unlink()
    with pytest.raises(DacornerError, match="reference file is missing"):
        render(report, tmp_path)


@pytest.mark.parametrize("corner, message", [("slow_1p08V_150C", "not shipped by the kit"),
                                             ("typ_9p99V_25C", "not in the locked list")])
def test_corner_without_kit_tables_is_refused(corner, message, report, tmp_path):
    with pytest.raises(DacornerError, match=message):
        histogram_report(corner, report, tmp_path)


def test_corner_table_marks_the_extrapolated():
    rows = [line.split(" | ") for line in corner_report().splitlines()[2:]]

    assert len(rows) == 11
    assert sorted(row[0].strip("| ") for row in rows if row[-1].strip(" |") == "yes") == \
        ["fast_1p32V_m55C", "slow_1p08V_150C", "slow_1p08V_m55C"]
