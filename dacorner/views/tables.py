# ----------------------------------------------------------------------------
# dacorner/views/tables.py
# Markdown tables of corners, grids, centres and merges
# ----------------------------------------------------------------------------

from dacorner.cells.stepcheck import BOUND_NS, BOUND_PCT, worst
from dacorner.kit.corners import arc_bound, corner_table
from dacorner.modes.groups import excess, merged_groups, timing_groups


def corner_report():
    """Every corner of the locked list with its PVT and whether it is extrapolated."""
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Shipped by the kit | Extrapolated |",
             "|---|---|---|---|---|---|"]
    for corner in corner_table().values():
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:.2f} | {corner.temp:g} | "
                     f"{'yes' if corner.shipped else 'no'} | {'yes' if corner.extrapolated else 'no'} |")
    return "\n".join(lines)


def refinement_table(notes):
    """One row per cell and corner: passes, grid, worst prediction and the confirmed centres."""
    lines = ["| Cell | Corner | Passes | Splits | Slews | Loads | Worst predicted | Points left out | "
             "Worst confirmed centre | Centre figures past 2 % or 1 ps | Worst with merge | "
             "Centre figures past the arc bound |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    corners = corner_table()
    for (cell, corner), note in sorted(notes.items(), key=lambda item: (item[0][1], item[0][0])):
        shown = f"{corner} (extrapolated)" if corners[corner].extrapolated else corner
        lines.append(f"| {cell} | {shown} | {note.passes} | {note.splits} | {note.slews} | {note.loads} | "
                     f"{note.predicted:.2f} | {note.left_out + note.split_out} | {note.worst('own'):.2f} | "
                     f"{note.past('own')} | {note.worst('bound'):.2f} | {note.past('bound')} |")
    return "\n".join(lines)


def centre_table(check):
    """One row per cell and corner: groups, centres and the worst figure of the committed tables."""
    percent, floor_ns = arc_bound()
    lines = [f"| Cell | Corner | Groups | Centres | Figures | Worst | Worst case | "
             f"Figures past {percent:g} % or {floor_ns * 1e3:g} ps |",
             "|---|---|---|---|---|---|---|---|"]
    for key in sorted(check.plans, key=lambda key: (key[1], key[0])):
        plan, figures = check.plans[key], check.committed[key]
        worst = max(figures, key=lambda figure: (figure.bound, figure.describe()))
        shown = worst.describe().replace("|", "\\|")
        lines.append(f"| {key[0]} | {key[1]} | {len(plan)} | {sum(len(centres) for _, centres in plan)} | "
                     f"{len(figures)} | {worst.bound:.2f} | {shown} | {sum(figure.bound > 1 for figure in figures)} |")
    return "\n".join(lines)


def merge_table(results, tolerance):
    """Groups of each cell and corner before and after the merge, and the largest excess over a source."""
    lines = ["| Cell | Corner | Groups before | Groups after | Topological groups | Largest excess (ps) | "
             "Largest excess (%) |",
             "|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda result: (result.corner.name, result.cell.name)):
        merged = merged_groups(result.modes, tolerance)
        topological = len(timing_groups(result.modes, result.cell.control, tolerance)) - len(merged)
        figures = [excess(group) for group in merged]
        lines.append(f"| {result.cell.name} | {result.corner.name} | {len(result.modes)} | {len(merged)} | "
                     f"{topological} | {max(ns for ns, _ in figures) * 1e3:.3f} | "
                     f"{max(pct for _, pct in figures):.2f} |")
    return "\n".join(lines)


def step_table(names, checked):
    """Worst delay and slew of each cell against the fixed-step run, then every point past the bound."""
    lines = ["| Cell | Worst delay (ps) | Reference (ps) | Excess | Worst slew (ps) | Reference (ps) | Excess |",
             "|---|---|---|---|---|---|---|"]
    misses = []
    for name, rows in zip(names, checked):
        figures = []
        for kind in ("delay", "slew"):
            row = worst(rows, kind)
            figures += [f"{row.value * 1e3:.3f}", f"{row.reference * 1e3:.3f}", f"{row.excess:.2f}"]
        lines.append(f"| {name} | " + " | ".join(figures) + " |")
        misses += [f"{name} {row.mode} {row.quantity} at slew {row.slew:g} ns, load {row.load:g} pF: "
                   f"{row.value * 1e3:.3f} ps against {row.reference * 1e3:.3f} ps, excess {row.excess:.2f}"
                   for row in rows if row.excess > 1]
    lines.append("")
    lines.append(f"Points past {BOUND_PCT:g} % or {BOUND_NS * 1e3:g} ps: {len(misses)}")
    return "\n".join(lines + misses)
