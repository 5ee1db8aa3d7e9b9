# ----------------------------------------------------------------------------
# dacorner/views/histogram.py
# Error against the kit's tables per arc class
# ----------------------------------------------------------------------------

import csv
import json
import os
import struct
import textwrap
import zlib
from pathlib import Path

import numpy as np

from dacorner import ROOT, DacornerError

# ---------------------------------------------------------------------------
# Classes and bins
# ---------------------------------------------------------------------------

TABLES    = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KINDS     = ("unconditional", "conditional")
EDGES     = np.arange(-10.0, 10.5, 1.0)
COLUMNS   = ("cell", "arc", "table", "own_ps", "kit_ps")
WIDTH     = 40
AGREEMENT = 0.001


def read_reference(path):
    """Signed error in % of each entry of signoff's reference file, by table and kind."""
    path = Path(path)
    if not path.is_file():
        raise DacornerError(f"{path}: the signoff reference file is missing")
    errors = {(table, kind): [] for table in TABLES for kind in KINDS}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not set(COLUMNS) <= set(reader.fieldnames):
            raise DacornerError(f"{path}: columns {reader.fieldnames} lack one of {COLUMNS}")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                key = (row["table"], KINDS["@" in row["arc"]])
            except (TypeError, ValueError):
                raise DacornerError(f"{path}: line {number} is not readable: {row}") from None
            if key not in errors or kit == 0:
                raise DacornerError(f"{path}: line {number} holds table {row['table']!r} against kit {kit}")
            errors[key].append((own - kit) / abs(kit) * 100)
    if not any(errors.values()):
        raise DacornerError(f"{path}: no entries")
    return errors


def read_report(path, corner):
    """The kit median that signoff gives for the corner, and its arcs items there."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        median = report["checks"]["reference"]["figures"][f"kit_median_error_{corner}_plain_pct"]["value"]
        items = [item for item in report["checks"]["arcs"]["items"] if f"/{corner}/" in f"/{item['name']}/"]
    except FileNotFoundError:
        raise DacornerError(f"{path}: the signoff report is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DacornerError(f"{path}: the signoff report lacks {error} for corner {corner}") from None
    if not items:
        raise DacornerError(f"{path}: the signoff report has no arcs items at corner {corner}")
    return float(median), items


def counts(errors):
    """Entries per 1 % bin from -10 % to +10 %, with one bin below and one above."""
    values = np.asarray(errors, float)
    inside = values[(values >= EDGES[0]) & (values <= EDGES[-1])]
    return np.r_[np.sum(values < EDGES[0]), np.histogram(inside, EDGES)[0], np.sum(values > EDGES[-1])]


def text_histogram(errors):
    numbers = counts(errors)
    labels = [f"below {EDGES[0]:g}"] + [f"{low:g} to {high:g}" for low, high in zip(EDGES[:-1], EDGES[1:])]
    labels.append(f"above {EDGES[-1]:g}")
    top = max(numbers.max(), 1)
    return [f"{label:>12} {count:>6} {'#' * int(round(WIDTH * count / top))}" for label, count in zip(labels, numbers)]


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def write_png(path, pixels):
    """A grey-scale PNG from rows of bytes, written with zlib alone."""
    pixels = np.asarray(pixels, np.uint8)
    height, width = pixels.shape
    raw = b"".join(b"\x00" + pixels[row].tobytes() for row in range(height))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 0, 0, 0, 0))
                           + chunk(b"IDAT", zlib.compress(raw)) + chunk(b"IEND", b""))


def plot(path, errors, bar=8, height=60):
    """One panel a class, top to bottom in the order of the report, bars black on white."""
    panels = []
    for key in [(table, kind) for kind in KINDS for table in TABLES]:
        numbers = counts(errors[key]) if errors[key] else np.zeros(len(EDGES) + 1, int)
        panel = np.full((height, bar * len(numbers)), 255, np.uint8)
        for index, count in enumerate(numbers):
            rise = int(round((height - 4) * count / max(numbers.max(), 1)))
            panel[height - rise:, index * bar:(index + 1) * bar - 1] = 0
        panels += [panel, np.full((4, panel.shape[1]), 160, np.uint8)]
    write_png(path, np.vstack(panels))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def render_histograms(corner, signoff, png, run):
    """The report of one shipped corner, and its plot written to png."""
    errors = read_reference(Path(signoff) / "models" / f"reference.{corner}.csv")
    median, items = read_report(Path(signoff) / "report.json", corner)
    everything = [value for values in errors.values() for value in values]
    own_median = float(np.median(np.abs(everything)))

    # The file gives each entry to six digits, which moves an error by up to
    # 0.001 percentage points, so the two medians agree to that and no closer.
    if abs(own_median - median) > AGREEMENT:
        raise DacornerError(f"median {own_median:.6f} % of the reference file differs from signoff's {median:.6f} %")
    passed = sum(item["status"] == "pass" for item in items)
    run_text = (f"{run} The `reference` check of `signoff` compared {len(everything)} table entries of the "
                f"written library with the kit's at this corner, and their median error is {median:.2f} %. The "
                f"`arcs` check passed {passed} of its {len(items)} items at this corner. The plot is "
                f"`{os.path.relpath(png, ROOT)}`, with "
                f"one panel a class in the order of section 2 and the bins of section 3.")
    lines = [f"# Kit error histograms: {corner}", "", "## 1 Run", "", textwrap.fill(run_text, 75), "",
             "## 2 Classes", "",
             "The entries of each arc class are given in the following table, with the median of the error's",
             "size and the signed median, in % of the kit's value.", "",
             "| Class | Entries | Median size (%) | Signed median (%) |", "|---|---|---|---|"]
    for kind in KINDS:
        for table in TABLES:
            values = errors[(table, kind)]
            if values:
                lines.append(f"| {table}, {kind} | {len(values)} | {np.median(np.abs(values)):.2f} | "
                             f"{np.median(values):+.2f} |")
            else:
                lines.append(f"| {table}, {kind} | 0 | | |")
    lines += ["", "## 3 Histograms", "",
              "Each class is shown below in bins of 1 % of signed error, own value over the kit's."]
    for kind in KINDS:
        for table in TABLES:
            if errors[(table, kind)]:
                lines += ["", f"{table}, {kind}:", "", "```", *text_histogram(errors[(table, kind)]), "```"]
    plot(png, errors)
    return "\n".join(lines) + "\n"
