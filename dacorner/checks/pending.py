# ----------------------------------------------------------------------------
# dacorner/checks/pending.py
# Rows of the pending list that name their case
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from dacorner import DacornerError
from dacorner.kit.cells import cell_entries
from dacorner.kit.corners import corner_table

NAME        = "dacorner"
KEY_WIDTH   = 53
FIGURE      = re.compile(r"\d+(?:\.\d+)?\s*(?:times|%|ps|ns|fF|pF|pW|min)")
BOUND       = re.compile(r"\d+(?:\.\d+)?\s*% or \d+(?:\.\d+)?\s*ps|factor of \d+(?:\.\d+)?|limit of \d+\s*min")
CELL_KEY    = re.compile(rf"^{NAME}:liberty:(?P<cell>[^/:]+)/(?P<corner>[^/:]+)/present$")
CORNER_KEY  = re.compile(rf"^{NAME}:liberty:(?P<corner>[^/:]+)/present$")
SIGNOFF_KEY = re.compile(rf"^{NAME}:[a-z_]+(?::\S+)?$")
OWN_KEY     = re.compile(r"^(?:miss|omitted):[a-z_]+(?:/[\w.&!|()-]+)+$|^plan:[a-z_0-9]+$")
CELL_NAME   = re.compile(r"^sg13g2_\w+$")
CORNER_NAME = re.compile(r"^[a-z]+_\d+p\d+V_m?\d+C$")


def pending_row(key, reason):
    """A row as the build prints it, the reason at least two spaces after the key."""
    return f"{key:<{KEY_WIDTH - 2}}  {reason}"


def project_names():
    """The cells of cells/cells.toml and the corners of the locked list."""
    return set(cell_entries()), set(corner_table())


def key_problems(key, reason, cells, corners):
    """What is wrong with a key: no pattern of the project matches it, or it names an unknown cell or corner."""
    tool = reason.startswith("tool:")
    matched = CELL_KEY.match(key) or CORNER_KEY.match(key)
    if not (matched or OWN_KEY.match(key) or (tool and SIGNOFF_KEY.match(key))):
        return ["its key matches no key pattern of the project"]
    problems = []
    if matched and "cell" in matched.groupdict() and matched["cell"] != "*" and matched["cell"] not in cells:
        problems.append(f"cell {matched['cell']} is not in cells/cells.toml")
    if matched and matched["corner"] not in corners:
        problems.append(f"corner {matched['corner']} is not in the locked list")
    for part in re.split(r"[/:]", key)[1:] if not matched else []:
        if CELL_NAME.match(part) and part not in cells:
            problems.append(f"cell {part} is not in cells/cells.toml")
        if CORNER_NAME.match(part) and part not in corners:
            problems.append(f"corner {part} is not in the locked list")
    return problems


def row_problems(text, names=None):
    """Every row of a pending list that names nothing, names it wrongly or gives no measured figure and bound.

    A key is one of the project's patterns: a cell or a corner left out of
    the written Liberty, a miss, omitted or plan row of its own, or a key of
    signoff under a 'tool:' reason. The project's own keys may hold no '*'.
    A miss or omitted row, and a row of a cell or corner left out, gives its
    measured figure and the bound it misses. names, where given, is the pair
    of known cells and corners.
    """
    cells, corners = names or project_names()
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
            continue
        problems += [f"{where}: {problem}" for problem in key_problems(key, reason, cells, corners)]
        named = CELL_KEY.match(key)
        if key.startswith(("miss:", "omitted:")) or (named and named["cell"] != "*") or CORNER_KEY.match(key):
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
