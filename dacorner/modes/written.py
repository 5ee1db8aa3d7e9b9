# ----------------------------------------------------------------------------
# dacorner/modes/written.py
# Written timing groups against their measured modes
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

from dacorner import DacornerError
from dacorner.guards import write_whole
from dacorner.kit.liberty import library_cells, read_cell, read_templates, unquote
from dacorner.logic import expression
from dacorner.modes.groups import TABLES, slowest


def write_modes(path, results):
    """The four tables of every mode of every cell, in ns, as the written-arcs check reads them."""
    cells = {}
    for result in results:
        cells[result.cell.name] = {
            "slews": [float(slew) for slew in result.slews],
            "loads": [float(load) for load in result.loads],
            "modes": [{"pin": mode.pin, "output": mode.output, "state": mode.state, "sense": mode.sense,
                       "tables": {name: np.asarray(table, float).tolist() for name, table in zip(TABLES, mode.tables())}}
                      for mode in result.modes]}
    return write_whole(path, json.dumps({"generator": "python -m dacorner lib", "cells": cells}) + "\n")


def read_modes(path):
    path = Path(path)
    if not path.is_file():
        raise DacornerError(f"modes file {path} is missing")
    try:
        cells = json.loads(path.read_text())["cells"]
        for entry in cells.values():
            for mode in entry["modes"]:
                mode["tables"] = {name: np.array(mode["tables"][name], float) for name in TABLES}
                if any(table.shape != (len(entry["slews"]), len(entry["loads"])) for table in mode["tables"].values()):
                    raise ValueError("a table does not fit the grid")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise DacornerError(f"modes file {path} is garbled ({error})") from None
    return cells


def sub_grid(indexes):
    """The first and the last index of an axis and every third index between them."""
    indexes = list(indexes)
    if not indexes:
        raise DacornerError("the sub-grid of an empty axis")
    return indexes[0::3] + ([indexes[-1]] if (len(indexes) - 1) % 3 else [])


def grid_positions(written, measured):
    """The positions of the measured indexes in the written axis, which they must equal or be the sub-grid of."""
    written, measured = np.asarray(written, float), np.asarray(measured, float)
    same = lambda one, other: len(one) == len(other) and np.allclose(one, other, rtol=1e-9, atol=0)
    if same(written, measured):
        return list(range(len(written)))
    positions = sub_grid(range(len(written)))
    return positions if same(written[positions], measured) else None


def _written(value):
    return f"{float(value):.6g}"


def _same(written, measured):
    """The written table equals the measured one to the six digits that the writer keeps."""
    return np.vectorize(_written)(written).tolist() == np.vectorize(_written)(measured).tolist()


def written_groups(cell):
    """Every timing group of a parsed cell with its pin, output, sense, condition and four tables."""
    found = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            tables = {}
            for name in TABLES:
                groups = timing.get_groups(name)
                if len(groups) != 1:
                    raise DacornerError(f"{cell.args[0]}: a timing group holds {len(groups)} {name} tables")
                try:
                    tables[name] = np.array(groups[0].get_array("values"), float)
                except ValueError:
                    raise DacornerError(f"{cell.args[0]}: a {name} table is garbled") from None
            found.append({"output": unquote(pin.args[0]), "pin": unquote(timing["related_pin"]),
                          "sense": unquote(timing["timing_sense"]),
                          "when": unquote(timing["when"]) if timing["when"] is not None else "",
                          "tables": tables})
    return found


def is_topological(group, groups):
    """A group without a condition beside conditional groups of its pin and output."""
    return not group["when"] and any(other["when"] for other in groups
                                     if (other["pin"], other["output"]) == (group["pin"], group["output"]))


def covered(group, modes, topological):
    """The modes of the group's pin and output that its condition covers; a topological group's of its sense."""
    mine = [mode for mode in modes if (mode["pin"], mode["output"]) == (group["pin"], group["output"])]
    if topological:
        return [mode for mode in mine if mode["sense"] == group["sense"]]
    if not group["when"]:
        return mine
    try:
        condition = expression(group["when"])
        return [mode for mode in mine if condition(mode["state"])]
    except DacornerError as error:
        raise DacornerError(f"{group['pin']} to {group['output']} when {group['when']!r}: {error}") from None


def _expected(group, covered, topological):
    """The tables that the group must hold: the maximum of its modes, or the slowest mode's slew."""
    stack = lambda name: [mode["tables"][name] for mode in covered]
    if not topological:
        return {name: np.max(np.stack(stack(name)), axis=0) for name in TABLES}
    cell_rise, rise_transition = slowest(stack("cell_rise"), stack("rise_transition"))
    cell_fall, fall_transition = slowest(stack("cell_fall"), stack("fall_transition"))
    return dict(zip(TABLES, (cell_rise, rise_transition, cell_fall, fall_transition)))


def check_cell(library, name, entry):
    """Problems of one cell's written groups against its modes, and the count of groups checked."""
    cell = read_cell(library, name)
    template = read_templates(library).get(f"delay_{name}")
    rows = grid_positions(template["indexes"][0], entry["slews"]) if template else None
    columns = grid_positions(template["indexes"][1], entry["loads"]) if template else None
    if rows is None or columns is None:
        return [f"{name}: the grid of the modes is neither the written grid nor its sub-grid"], 0
    problems, groups = [], written_groups(cell)
    for group in groups:
        group["tables"] = {table: values[np.ix_(rows, columns)] for table, values in group["tables"].items()}
    keys = dict.fromkeys((mode["pin"], mode["output"]) for mode in entry["modes"])
    for group in groups:
        if (group["pin"], group["output"]) not in keys:
            problems.append(f"{name}: group {group['pin']} to {group['output']} has no measured mode")
    for pin, output in keys:
        modes = [mode for mode in entry["modes"] if (mode["pin"], mode["output"]) == (pin, output)]
        mine = [group for group in groups if (group["pin"], group["output"]) == (pin, output)]
        cover = {id(mode): [] for mode in modes}
        for group in mine:
            topological = is_topological(group, mine)
            found = covered(group, modes, topological)
            label = f"{name} {pin} to {output} {group['sense']} when {group['when'] or 'always'!r}"
            if not found:
                problems.append(f"{label}: covers no measured mode")
                continue
            if not topological:
                for mode in found:
                    cover[id(mode)].append(group["when"])
            others = sorted({mode["sense"] for mode in found} - {group["sense"]})
            if others:
                problems.append(f"{label}: covers a {others[0]} state")
                continue
            expected = _expected(group, found, topological)
            for table in TABLES:
                if not _same(group["tables"][table], expected[table]):
                    problems.append(f"{label}: {table} differs from its modes")
        for mode in modes:
            whens = cover[id(mode)]
            state = "&".join(f"{key}={value}" for key, value in mode["state"].items()) or "no side input"
            if len(whens) != 1:
                problems.append(f"{name} {pin} to {output} state {state}: covered by {len(whens)} groups")
    return problems, len(groups)


def check_written(library, modes_path):
    """Every written group of every measured cell at every point of the modes, with the count of groups checked.

    The modes lie on the written grid or on its sub-grid, where the written
    tables are compared at the sub-grid's points. A cell of the library that
    has no measured modes is a problem too, so a narrowed build cannot pass
    for the whole library.
    """
    measured = read_modes(modes_path)
    problems = [f"{name}: the library holds the cell, but {modes_path} has no measured mode of it"
                for name in library_cells(library) if name not in measured]
    count = 0
    for name, entry in measured.items():
        found, checked = check_cell(library, name, entry)
        problems += found
        count += checked
    if count == 0:
        problems.append(f"{library}: no timing group of a measured cell was found")
    return problems, count
