# ----------------------------------------------------------------------------
# dacorner/fit/node.py
# Output-node capacitance with PSP and the fitted model
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from dacorner import DacornerError
from dacorner.cells.library import setting
from dacorner.fit.files import FITTED, fitted_setup
from dacorner.fit.playback import OSDI, arcs
from dacorner.kit import stdcell_file
from dacorner.kit.cells import load_cell
from dacorner.logic import table_of, vectors
from dacorner.spice import kit_setup, model_values, records, render, run

BIASES = ("high", "mid-rail", "low")
FF     = 1e-15


@dataclass(frozen=True)
class NodeCapacitance:
    corner: str
    cell: str
    bias: str
    psp: float
    fitted: float

    @property
    def error(self):
        """The fitted value against PSP, in percent."""
        return 100 * (self.fitted - self.psp) / self.psp


def bias_levels(cell, vdd):
    """The output level and the level of every input in V, per bias."""
    if len(cell.outputs) != 1:
        raise DacornerError(f"{cell.name}: the node capacitance is taken of a cell with one output, "
                            f"not {len(cell.outputs)}")
    table = table_of(cell.kit_functions[cell.outputs[0]], cell.inputs)
    chosen = arcs(cell)
    if not chosen:
        raise DacornerError(f"{cell.name}: no input switches the output, so it has no mid-rail bias")

    # first vector of each output level
    first = {value: next(vector for vector, found in zip(vectors(cell.inputs), table) if found == value)
             for value in (0, 1)}
    levels = {"high": (vdd, {pin: vdd * level for pin, level in first[1].items()}),
              "low":  (0.0, {pin: vdd * level for pin, level in first[0].items()})}

    # switching input of the first arc at mid-rail
    pin, _, state, _ = chosen[0]
    sides = {side: vdd * level for side, level in state.items()}
    levels["mid-rail"] = (vdd / 2, {name: vdd / 2 if name == pin else sides[name] for name in cell.inputs})
    return levels


def node_deck(cell, corner, model, setup, levels):
    columns = [levels[bias] for bias in BIASES]
    listed = lambda values: " ".join(f"{value:.6g}" for value in values)
    return render("node.sp", setup=setup, cell=cell.name, output=cell.outputs[0], model=model,
                  corner=corner.name, ports=" ".join(cell.ports),
                  inputs="\n".join(f"v{pin} {pin} 0 0" for pin in cell.inputs),
                  outputs=listed(output for output, _ in columns),
                  levels="\n".join(f"compose level_{pin} values {listed(inputs[pin] for _, inputs in columns)}"
                                   for pin in cell.inputs),
                  biases=" ".join(str(index) for index in range(len(BIASES))),
                  alters="\n".join(f"  let input_level = level_{pin}[$bias]\n  alter v{pin} dc = $&input_level"
                                   for pin in cell.inputs),
                  **model_values(corner))


def read_node(text, deck):
    """The capacitance in F of each bias from a node deck's log; a garbled result stops with the deck."""
    try:
        rows = records(text, "node", 2)
    except DacornerError as error:
        raise DacornerError(f"node deck {deck}: {error}") from None
    found = {}
    for index, capacitance in rows:
        if index not in range(len(BIASES)) or BIASES[int(index)] in found:
            raise DacornerError(f"node deck {deck}: stray or repeated bias {index:g}")
        if not (math.isfinite(capacitance) and capacitance > 0):
            raise DacornerError(f"node deck {deck}: the {BIASES[int(index)]} capacitance {capacitance:g} is not "
                                "a positive number")
        found[BIASES[int(index)]] = capacitance
    missing = [bias for bias in BIASES if bias not in found]
    if missing:
        raise DacornerError(f"node deck {deck}: no {missing[0]} capacitance reported")
    return found


def node_capacitance(cell_name, corner_name, folder, fitted=FITTED, osdi=OSDI):
    """The output-node capacitance of a cell at each bias, once with PSP and once with the fitted model."""
    corner, _, _, kit_lib = setting(corner_name)
    cell = load_cell(cell_name, kit_lib)
    netlist = stdcell_file("spice", "sg13g2_stdcell.spice")
    levels = bias_levels(cell, corner.vdd)

    # one deck per model
    folder = Path(folder)
    setups = {"psp":    (kit_setup(corner), ()),
              "fitted": fitted_setup(corner, netlist, cell.name, folder / f"fitted_{corner.name}.lib", fitted, osdi)}
    name, found = f"{cell.name}_{corner.name}", {}
    for model, (setup, loaded) in setups.items():
        found[model] = run(node_deck(cell, corner, model, setup, levels), folder / model, name, loaded,
                           lambda text: read_node(text, folder / model / f"{name}.sp"))
    return [NodeCapacitance(corner.name, cell.name, bias, found["psp"][bias], found["fitted"][bias])
            for bias in BIASES]


def node_table(rows):
    """One Markdown row per corner, cell and bias, capacitance in fF."""
    lines = ["| Corner | Cell | Bias | PSP (fF) | Fitted (fF) | Error (%) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.corner} | {row.cell} | {row.bias} | {row.psp / FF:.2f} | {row.fitted / FF:.2f} | "
                     f"{row.error:+.1f} |")
    return "\n".join(lines)
