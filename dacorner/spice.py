# ----------------------------------------------------------------------------
# dacorner/spice.py
# ngspice decks from templates, run one thread each
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from dacorner import ROOT, DacornerError
from dacorner.kit import KIT, kit_root

DECKS = ROOT / "decks"
PLACEHOLDER = re.compile(r"@(\w+)@")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|is not available|failed!|can't evaluate|"
                   r"^Too (few|many) parameters|doAnalyses: |singular matrix", re.I | re.M)


def render(template, **values):
    """A deck from decks/TEMPLATE with every @name@ filled."""
    path = DECKS / template
    text = path.read_text()
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise DacornerError(f"{path}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)


def model_values(corner):
    """Template values that load the kit's models and cells at a corner."""
    root = kit_root()
    return {"models": root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
            "process": corner.process,
            "cells": root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
            "temp": f"{corner.temp:g}",
            "vdd": f"{corner.vdd:g}"}


def run(deck, folder, name="deck"):
    """Run a deck in its own folder with the kit's .spiceinit; the log's text, or a stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's start-up file with one line added: ngspice's OpenMP threads busy-wait,
    # so several runs side by side slow each other tenfold unless each keeps one thread.
    kit_init = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit_init + "\nset num_threads=1\n")
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise DacornerError("ngspice is not on PATH")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {result.returncode}"
        raise DacornerError(f"ngspice failed ({reason}): deck {path}, log {log}")
    return text


def records(text, tag, count):
    """Numbers of every line that starts with tag, each line holding count of them."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise DacornerError(f"unreadable result line {line.strip()!r}") from None
        if len(numbers) != count:
            raise DacornerError(f"result line {line.strip()!r} holds {len(numbers)} numbers, expected {count}")
        rows.append(numbers)
    return rows
