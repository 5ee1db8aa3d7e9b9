# ----------------------------------------------------------------------------
# dacorner/views/liberty.py
# NLDM Liberty writer, one library per corner
# ----------------------------------------------------------------------------

import re

import numpy as np

from dacorner.guards import write_whole
from dacorner.kit.liberty import THRESHOLD_KEYS
from dacorner.logic import vectors, when_string
from dacorner.modes.groups import DEFAULT_TOLERANCE, TABLES

GENERATOR = "python -m dacorner lib"


def number(value):
    return f"{float(value):.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def template_name(cell):
    return f"delay_{cell}"


def _table(lines, name, template, values, indent):
    pad = " " * indent
    lines.append(f"{pad}{name} ({template}) {{")
    lines.append(f"{pad}  values ( \\")
    rows = [f"{pad}    {row(line)}" for line in np.atleast_2d(values)]
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def _header(lines, name, corner, header, tolerance, generator):
    units = header.units
    capacitance = re.fullmatch(r"([\d.]+)(\w+)", units["capacitive_load_unit"])
    comment = f"written by dacorner ({generator}) from its own ngspice runs of the kit netlists"
    if corner.extrapolated:
        comment += f"; extrapolated: {corner.temp:g} C lies outside the -40 C to 125 C range of the kit models"
    if tolerance != DEFAULT_TOLERANCE:
        comment += (f"; groups merged within {tolerance}, not the {DEFAULT_TOLERANCE} of the signed-off "
                    "libraries")
    lines += [f"library ({name}) {{",
              f'  comment : "{comment}";',
              "  delay_model : table_lookup;",
              f"  capacitive_load_unit ({capacitance[1]},{capacitance[2]});"]
    for key in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"):
        lines.append(f'  {key} : "{units[key]}";')
    for key in THRESHOLD_KEYS:
        lines.append(f"  {key} : {number(header.thresholds[key])};")
    lines += [f"  nom_process : {number(header.process_scale)};",
              f"  nom_temperature : {number(corner.temp)};",
              f"  nom_voltage : {number(corner.vdd)};",
              f"  operating_conditions ({corner.name}) {{",
              f"    process : {number(header.process_scale)};",
              f"    temperature : {number(corner.temp)};",
              f"    voltage : {number(corner.vdd)};",
              "  }",
              f"  default_operating_conditions : {corner.name};"]


def _template(lines, result):
    lines += [f"  lu_table_template ({template_name(result.cell.name)}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({row(result.slews)});",
              f"    index_2 ({row(result.loads)});",
              "  }"]


def _cell(lines, result, groups):
    cell = result.cell
    lines += [f"  cell ({cell.name}) {{",
              f"    area : {number(cell.area)};",
              f"    cell_leakage_power : {number(np.mean(result.leakage_pw))};"]
    for vector, leakage in zip(vectors(cell.inputs), result.leakage_pw):
        lines += ["    leakage_power () {",
                  f"      value : {number(leakage)};",
                  f'      when : "{when_string(vector)}";',
                  "    }"]
    for pin in cell.inputs:
        capacitance = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  f"      capacitance : {number((capacitance.rise + capacitance.fall) / 2)};",
                  f"      rise_capacitance : {number(capacitance.rise)};",
                  f"      rise_capacitance_range ({number(capacitance.rise_range[0])}, {number(capacitance.rise_range[1])});",
                  f"      fall_capacitance : {number(capacitance.fall)};",
                  f"      fall_capacitance_range ({number(capacitance.fall_range[0])}, {number(capacitance.fall_range[1])});",
                  "    }"]
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{",
                  "      direction : output;",
                  f'      function : "{result.functions[output]}";',
                  f"      max_capacitance : {number(max(result.loads))};"]
        for group in (group for group in groups if group.output == output):
            lines += ["      timing () {",
                      f'        related_pin : "{group.pin}";',
                      f"        timing_sense : {group.sense};",
                      "        timing_type : combinational;"]
            if group.when:
                lines += [f'        when : "{group.when}";',
                          f'        sdf_cond : "{group.sdf_cond}";']
            for table in TABLES:
                _table(lines, table, template_name(cell.name), getattr(group, table), 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")


def write_liberty(path, corner, header, cells, tolerance=DEFAULT_TOLERANCE, generator=GENERATOR):
    """cells: (CellResult, timing groups) pairs, written in the given order."""
    name = f"dacorner_{corner.name}"
    lines = []
    _header(lines, name, corner, header, tolerance, generator)
    for result, _ in cells:
        _template(lines, result)
    for result, groups in cells:
        _cell(lines, result, groups)
    lines.append("}")
    return write_whole(path, "\n".join(lines) + "\n")
