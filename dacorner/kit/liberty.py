# ----------------------------------------------------------------------------
# dacorner/kit/liberty.py
# Shipped Liberty headers and cell groups
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from dacorner import DacornerError

PROCESS_WORDS = {"typ": "tt", "slow": "ss", "fast": "ff"}

UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
             "pulling_resistance_unit", "capacitive_load_unit")

THRESHOLD_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                  "slew_derate_from_library")


@dataclass
class Header:
    path: Path
    name: str
    corner: str
    process: str
    voltage: float
    temperature: float
    process_scale: float
    units: dict
    thresholds: dict
    templates: dict = field(default_factory=dict)


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise DacornerError(f"Liberty file {path} is missing")
    return path.read_text()


def _group_end(text, start):
    """Index just past the brace that closes the group opening at start."""
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise DacornerError("unbalanced braces in Liberty group")


def _parse(text, path, what):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise DacornerError(f"{path}: {what} is not valid Liberty ({str(error).splitlines()[0][:120]})") from None


def unquote(value):
    return str(value).strip().strip('"')


def _attribute(library, key):
    value = library[key]
    if value is None:
        raise KeyError(key)
    return value


def _unit(library, key):
    if key == "capacitive_load_unit":
        values = library.get_attributes(key)
        if not values:
            raise KeyError(key)
        number, unit = values[0]
        return f"{float(number):g}{unit}"
    return unquote(_attribute(library, key))


def _header_group(path):
    text = _text(path)
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:first_cell.start()] + "}\n" if first_cell else text
    return _parse(head, path, "the header")


def _templates(library):
    templates = {}
    for template in library.get_groups("lu_table_template"):
        templates[str(template.args[0])] = {
            "variables": [str(template[f"variable_{n}"]) for n in (1, 2) if template[f"variable_{n}"] is not None],
            "indexes": [list(template.get_array(f"index_{n}")[0]) for n in (1, 2)
                        if template[f"index_{n}"] is not None]}
    return templates


def read_library(path):
    """The whole parsed group of any Liberty file."""
    return _parse(_text(path), path, "the library")


def read_templates(path):
    """Table templates of any Liberty file, by name."""
    return _templates(_header_group(path))


def read_header(path):
    """Corner, units, thresholds and templates of a shipped Liberty file."""
    library = _header_group(path)
    name = str(library.args[0]).strip('"') if library.args else ""
    match = re.fullmatch(r"sg13g2_stdcell_((typ|slow|fast)_\w+)", name)
    if not match:
        raise DacornerError(f"{path}: library name {name!r} names no sg13g2_stdcell corner")
    try:
        units = {key: _unit(library, key) for key in UNIT_KEYS}
        thresholds = {key: float(_attribute(library, key)) for key in THRESHOLD_KEYS}
        conditions = library.get_groups("operating_conditions")
        if len(conditions) != 1:
            raise KeyError("operating_conditions")
        process_scale = float(_attribute(conditions[0], "process"))
        voltage = float(_attribute(conditions[0], "voltage"))
        temperature = float(_attribute(conditions[0], "temperature"))
    except (KeyError, TypeError, ValueError) as error:
        raise DacornerError(f"{path}: header lacks or garbles {error}") from None
    return Header(Path(path), name, match[1], PROCESS_WORDS[match[2]], voltage, temperature,
                  process_scale, units, thresholds, _templates(library))


def library_cells(path):
    """Names of the cells of a Liberty file whose header parses, in file order."""
    _header_group(path)
    return re.findall(r"^\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)", _text(path), re.M)


def read_cell(path, cell):
    """The parsed group of one cell of a Liberty file."""
    text = _text(path)
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.M)
    if not match:
        raise DacornerError(f"{path}: no cell {cell}")
    block = text[match.start():_group_end(text, match.start())]
    library = _parse(f"library (part) {{\n{block}\n}}\n", path, f"cell {cell}")
    return library.get_groups("cell")[0]


def cell_grid(path, cell):
    """The slew and load indexes that every delay table of a cell shares."""
    group = read_cell(path, cell)
    grids = set()
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for values in timing.get_groups(table):
                    grids.add((tuple(values.get_array("index_1")[0]), tuple(values.get_array("index_2")[0])))
    if len(grids) != 1:
        raise DacornerError(f"{path}: cell {cell} has {len(grids)} delay grids, expected one")
    slews, loads = grids.pop()
    return np.array(slews), np.array(loads)


def cell_functions(path, cell):
    """Output pin functions and pin directions of a cell."""
    group = read_cell(path, cell)
    functions, directions = {}, {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        directions[name] = str(pin["direction"]).strip('"')
        if pin["function"] is not None:
            functions[name] = unquote(pin["function"])
    return functions, directions
