# ----------------------------------------------------------------------------
# dacorner/checks/pending.py
# Rows of the pending list that name their case
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from dacorner import DacornerError

NAME    = "dacorner"
FIGURE  = re.compile(r"\d+(?:\.\d+)?\s*(?:times|%|ps|ns|fF|pF|pW|min)")
BOUND   = re.compile(r"\d+(?:\.\d+)?\s*% or \d+(?:\.\d+)?\s*ps|factor of \d+(?:\.\d+)?|limit of \d+\s*min")
MISSING = re.compile(rf"^{NAME}:liberty:[^/*]+/[^/*]+/present$")


def row_problems(text):
    """Every row of a pending list that names nothing or gives no measured figure and bound.

    The project's own keys, all but those of signoff (NAME:CHECK...), may
    hold no '*'. A miss or omitted row, and a row of a cell left out at one
    corner, gives its measured figure and the bound it misses.
    """
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()
        where = f"row {number} ({key})"
        if not reason:
            problems.append(f"{where}: no reason")
            continue
        if not key.startswith(f"{NAME}:") and "*" in key:
            problems.append(f"{where}: a '*' in the project's own key names nothing")
        if key.startswith(("miss:", "omitted:")) or MISSING.match(key):
            if not FIGURE.search(reason):
                problems.append(f"{where}: no measured figure")
            if not BOUND.search(reason):
                problems.append(f"{where}: no bound")
    return problems


def check_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DacornerError(f"pending list {path} is missing")
    return row_problems(path.read_text())
