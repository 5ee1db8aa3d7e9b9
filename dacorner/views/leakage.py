# ----------------------------------------------------------------------------
# dacorner/views/leakage.py
# Written leakage against the kit's, worst vector per cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from dacorner import DacornerError
from dacorner.kit import stdcell_file
from dacorner.kit.liberty import read_cell, read_library, unquote
from dacorner.logic import expression, vectors, when_string


@dataclass
class Worst:
    vector: str
    written: float
    kit: float

    @property
    def ratio(self):
        return max(self.written / self.kit, self.kit / self.written)


def _groups(cell, name, path):
    """Condition and value of every leakage_power group of a cell."""
    groups = []
    for group in cell.get_groups("leakage_power"):
        if group["when"] is None or group["value"] is None:
            raise DacornerError(f"{path}: cell {name} has a leakage_power group without when or value")
        when = unquote(group["when"])
        try:
            value = float(group["value"])
        except ValueError:
            raise DacornerError(f"{path}: cell {name} leakage {when!r} is no number") from None
        if value <= 0:
            raise DacornerError(f"{path}: cell {name} leakage {when!r} is {value:g}, not positive")
        groups.append((expression(when), value))
    return groups


def _value(groups, values, name, vector, path):
    found = [value for condition, value in groups if condition(values)]
    if len(found) != 1:
        raise DacornerError(f"{path}: cell {name} has {len(found)} leakage groups for {vector}, expected one")
    return found[0]


def worst_ratios(written_path, kit_path):
    """Per cell of the written library, the vector where written and kit leakage differ most."""
    worst = {}
    for cell in read_library(written_path).get_groups("cell"):
        name = unquote(cell.args[0])
        pins = cell.get_groups("pin")
        inputs = [unquote(pin.args[0]) for pin in pins if unquote(pin["direction"]) == "input"]
        functions = {unquote(pin.args[0]): expression(unquote(pin["function"]))
                     for pin in pins if pin["function"] is not None}
        written = _groups(cell, name, written_path)
        kit = _groups(read_cell(kit_path, name), name, kit_path)

        for vector in vectors(inputs):
            # kit conditions also name the outputs
            values = dict(vector, **{pin: int(function(vector)) for pin, function in functions.items()})
            label = when_string(vector)
            candidate = Worst(label, _value(written, values, name, label, written_path),
                              _value(kit, values, name, label, kit_path))
            if name not in worst or candidate.ratio > worst[name].ratio:
                worst[name] = candidate
    return worst


def leakage_table(worst):
    lines = ["| Cell | Vector | Written (pW) | Kit (pW) | Ratio |",
             "|---|---|---:|---:|---:|"]
    for name, row in worst.items():
        lines.append(f"| {name} | {row.vector} | {row.written:.1f} | {row.kit:.1f} | {row.ratio:.2f} |")
    return "\n".join(lines) + "\n"


def render_leakage(corner_name, folder):
    """Markdown table of the worst leakage ratio per cell of FOLDER/dacorner_CORNER.lib."""
    written = Path(folder) / f"dacorner_{corner_name}.lib"
    kit = stdcell_file("lib", f"sg13g2_stdcell_{corner_name}.lib")
    return (f"The table below gives, for each cell at {corner_name}, the input vector where the "
            f"written leakage and the kit's differ most.\n\n" + leakage_table(worst_ratios(written, kit)))
