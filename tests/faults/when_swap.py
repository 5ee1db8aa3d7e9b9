# ----------------------------------------------------------------------------
# tests/faults/when_swap.py
# Writes the two when_swap fault patches
# ----------------------------------------------------------------------------

import difflib
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
LIBRARY = "lib/dacorner_typ_1p20V_25C.lib"
FOLDER  = Path(__file__).parent

ACROSS = f"""Deliberate test bug: the when_swap fault, planted by a [[fault]] of signoff/dacorner.toml.
It exchanges the when and sdf_cond of the positive_unate S0 group when "{{first}}"
and the negative_unate S0 group when "{{second}}" of sg13g2_mux4_1 in {LIBRARY}.
The negative group is the slower by 45 % at the smallest slew and load.
Written by python3 tests/faults/when_swap.py from the committed library.

"""

WITHIN = f"""Deliberate test bug: the when_swap_sense fault, planted by [[fault]] entries of signoff/dacorner.toml.
It exchanges the when and sdf_cond of the negative_unate S0 groups when "{{first}}"
and when "{{second}}" of sg13g2_mux4_1 in {LIBRARY}.
Their cell_rise is 154.3 ps and 167.1 ps at the smallest slew and load, so each group
then holds the tables of the other's modes while its sense stays right.
Written by python3 tests/faults/when_swap.py from the committed library.

"""

# ----------------------------------------------------------------------------
# Patches and the groups they exchange
# ----------------------------------------------------------------------------

PATCHES = {"when_swap.patch":       ("(!A0&!A2)|(A1&A3)", "A0&!A1&A2&!A3", ACROSS),
           "when_swap_sense.patch": ("(!A0&A1&!A3&S1)|(!A1&!A2&A3&!S1)", "A0&!A1&A2&!A3", WITHIN)}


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
    for name, (first_when, second_when, header) in PATCHES.items():
        planted = list(original)
        first, second = condition_lines(original, first_when), condition_lines(original, second_when)
        for one, other in zip(first, second):
            planted[one], planted[other] = original[other], original[one]
        diff = difflib.unified_diff(original, planted, f"a/{LIBRARY}", f"b/{LIBRARY}", n=3)
        path = FOLDER / name
        path.write_text(header.format(first=first_when, second=second_when) + "".join(diff))
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
