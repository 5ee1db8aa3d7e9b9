# ----------------------------------------------------------------------------
# tests/faults/when_swap.py
# Writes the when_swap fault patch
# ----------------------------------------------------------------------------

import difflib
import re
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[2]
LIBRARY  = "lib/dacorner_typ_1p20V_25C.lib"
POSITIVE = "(!A0&!A2)|(A1&A3)"
NEGATIVE = "A0&!A1&A2&!A3"
PATCH    = Path(__file__).with_name("when_swap.patch")

HEADER = f"""Deliberate test bug: the when_swap fault, planted by a [[fault]] of signoff/dacorner.toml.
It exchanges the when and sdf_cond of the positive_unate S0 group when "{POSITIVE}"
and the negative_unate S0 group when "{NEGATIVE}" of sg13g2_mux4_1 in {LIBRARY}.
The negative group is the slower by 45 % at the smallest slew and load.
Written by python3 tests/faults/when_swap.py from the committed library.

"""


def condition_lines(lines, when):
    """Indexes of the when line of the S0 group with that condition, and of the sdf_cond line after it."""
    found = [index for index, line in enumerate(lines) if line.strip() == f'when : "{when}";']
    if len(found) != 1 or not lines[found[0] + 1].strip().startswith("sdf_cond"):
        sys.exit(f"when_swap: {LIBRARY} holds {len(found)} groups with when {when!r}")
    related = next(line for line in reversed(lines[:found[0]]) if "related_pin" in line)
    if '"S0"' not in related:
        sys.exit(f"when_swap: the group with when {when!r} is not an S0 group")
    return found[0], found[0] + 1


def main():
    original = (ROOT / LIBRARY).read_text().splitlines(keepends=True)
    planted = list(original)
    first, second = condition_lines(original, POSITIVE), condition_lines(original, NEGATIVE)
    for one, other in zip(first, second):
        planted[one], planted[other] = original[other], original[one]
    diff = difflib.unified_diff(original, planted, f"a/{LIBRARY}", f"b/{LIBRARY}", n=3)
    PATCH.write_text(HEADER + "".join(diff))
    print(f"wrote {PATCH.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
