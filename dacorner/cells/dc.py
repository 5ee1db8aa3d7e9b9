# ----------------------------------------------------------------------------
# dacorner/cells/dc.py
# DC truth table, function proof and leakage
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from dacorner import DacornerError
from dacorner.cells.verilog import verilog_table
from dacorner.logic import sum_of_products, table_of, vectors
from dacorner.spice import model_values, records, render, run

LOGIC_MARGIN = 0.1


@dataclass
class DcResult:
    tables: dict
    functions: dict
    leakage_pw: list


def dc_deck(cell, corner):
    values = model_values(corner)
    sources = "\n".join(f"v{pin} {pin} 0 0" for pin in cell.inputs)
    names = ["vdd"] + [f"v{pin}" for pin in cell.inputs]
    blocks = []
    for code, vector in enumerate(vectors(cell.inputs)):
        lines = [f"alter v{pin} dc = {corner.vdd if level else 0:g}" for pin, level in vector.items()]
        lines.append("op")
        lines += [f"let out_{index} = v({pin})" for index, pin in enumerate(cell.outputs)]
        lines += [f"let current_{index} = i({name})" for index, name in enumerate(names)]
        outputs = " ".join(f"$&out_{index}" for index in range(len(cell.outputs)))
        currents = " ".join(f"$&current_{index}" for index in range(len(names)))
        lines.append(f'echo "vector {code} {outputs} {currents}"')
        lines.append("destroy all")
        blocks.append("\n".join(lines))
    return render("dc.sp", cell=cell.name, corner=corner.name, sources=sources,
                  ports=" ".join(cell.ports), vectors="\n\n".join(blocks), **values)


def levels(rows, cell, vdd):
    """Logic level of each output at each vector; a level between the margins stops the build."""
    tables = {pin: [] for pin in cell.outputs}
    for row in rows:
        for pin, volts in zip(cell.outputs, row[1:]):
            if volts > (1 - LOGIC_MARGIN) * vdd:
                tables[pin].append(1)
            elif volts < LOGIC_MARGIN * vdd:
                tables[pin].append(0)
            else:
                raise DacornerError(f"cell {cell.name}: {pin} = {volts:.3f} V at vector {int(row[0])} is no logic level")
    return {pin: tuple(table) for pin, table in tables.items()}


def leakage_pw(rows, cell, vdd):
    """Power delivered by VDD and every input source, VSS the reference."""
    powers = []
    for row, vector in zip(rows, vectors(cell.inputs)):
        volts = [vdd] + [vdd * vector[pin] for pin in cell.inputs]
        currents = row[1 + len(cell.outputs):]

        # ngspice's i(vX) flows into the + terminal, so a source delivers -V * i.
        powers.append(-sum(volt * current for volt, current in zip(volts, currents)) * 1e12)
    return powers


def read_vectors(text, cell, folder):
    rows = records(text, "vector", 2 + len(cell.outputs) + len(cell.inputs))
    if [int(row[0]) for row in rows] != list(range(2 ** len(cell.inputs))):
        raise DacornerError(f"cell {cell.name}: DC deck in {folder} did not report every input vector")
    return rows


def characterise_dc(cell, corner, folder, kit_verilog=True):
    """Truth table from ngspice, proved equal to the kit's Liberty and Verilog functions."""
    rows = run(dc_deck(cell, corner), folder, "dc", read=lambda text: read_vectors(text, cell, folder))
    tables = levels(rows, cell, corner.vdd)
    verilog = verilog_table(cell.name, cell.inputs, cell.outputs, folder / "verilog") if kit_verilog else None
    functions = {}
    for pin, table in tables.items():
        kit_function = cell.kit_functions.get(pin)
        if kit_function is None or table_of(kit_function, cell.inputs) != table:
            raise DacornerError(f"cell {cell.name}: simulated {pin} differs from the kit Liberty function {kit_function!r}")
        if verilog is not None and verilog[pin] != table:
            raise DacornerError(f"cell {cell.name}: simulated {pin} differs from the kit Verilog model")
        functions[pin] = sum_of_products(table, cell.inputs)
    return DcResult(tables, functions, leakage_pw(rows, cell, corner.vdd))
