# ----------------------------------------------------------------------------
# dacorner/fit/sweeps.py
# I-V and C-V sweeps of single transistors
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dacorner import DacornerError
from dacorner.fit.model import SIGN
from dacorner.spice import model_values, records, render, run

# ----------------------------------------------------------------------------
# Bias levels, as shares of the supply
# ----------------------------------------------------------------------------

STEPS     = 24
DRAINS    = (0.05, 0.25, 0.5, 0.75, 1.0)
BODIES    = (0.0, -0.25, -0.5)
GATES     = (0.4, 0.52, 0.64, 0.76, 0.88, 1.0)
CV_LEVELS = tuple(np.round(np.linspace(0, 1, 13), 6))
CV_ENDS   = (0.0, 1.0)
REVERSES  = tuple(np.round(np.linspace(0, 1, 7), 6))


@dataclass
class Sweep:
    """One geometry at one corner. Currents flow into the drain, capacitances are in F.

    current rows: curve, index along the curve, vg, vd, vb (source at 0 V), id.
    gate, node and source rows: curve, index, vg, vd, vs (bulk at 0 V), and the
    capacitance of the gate, the drain node or the source.
    """
    geometry: object
    instance: object
    current: np.ndarray
    gate: np.ndarray
    node: np.ndarray
    source: np.ndarray


def levels(shares, vdd, sign):
    return " ".join(f"{sign * share * vdd:.6g}" for share in shares)


def deck_values(instance, corner):
    # The sweep ends a ten-thousandth of a step past the rail, so that a step
    # rounded up in its last digit still reaches the rail and one rounded down
    # adds no point.
    geometry, sign = instance.geometry, SIGN[instance.geometry.kind]
    return {"kind": geometry.kind, "geometry": geometry.label, "corner": corner.name, "w": f"{geometry.w:.6g}",
            "l": f"{geometry.l:.6g}", "ng": geometry.ng, "ad": f"{instance.ad:.6g}", "as": f"{instance.as_:.6g}",
            "pd": f"{instance.pd:.6g}", "ps": f"{instance.ps:.6g}", **dict(rail=f"{sign * corner.vdd * (1 + 1e-4 / STEPS):.9g}",
                step=f"{sign * corner.vdd / STEPS:.6g}", drains=levels(DRAINS, corner.vdd, sign),
                bodies=levels(BODIES, corner.vdd, sign), gates=levels(GATES, corner.vdd, sign),
                cv_levels=levels(CV_LEVELS, corner.vdd, sign), cv_ends=levels(CV_ENDS, corner.vdd, sign),
                reverses=levels(REVERSES, corner.vdd, sign)), **model_values(corner)}


def _render(template, instance, corner):
    return render(template, **deck_values(instance, corner))


def _curves(rows, where, fixed=2):
    """Rows numbered by curve and by index along the curve; the first fixed numbers name the curve."""
    if not rows:
        raise DacornerError(f"{where}: no result lines")
    numbered, curve, index, last = [], -1, 0, None
    for row in rows:
        key = tuple(row[:fixed])
        if key != last:
            curve, index, last = curve + 1, 0, key
        numbered.append((curve, index, *row))
        index += 1
    return np.array(numbered)


def read_iv(text, where):
    transfer = _curves(records(text, "transfer", 4), f"{where} transfer")
    output = _curves(records(text, "output", 4), f"{where} output")
    expected = (len(BODIES) * len(DRAINS), len(BODIES) * len(GATES))
    if (int(transfer[-1, 0]) + 1, int(output[-1, 0]) + 1) != expected or len(transfer) != expected[0] * (STEPS + 1) \
            or len(output) != expected[1] * (STEPS + 1):
        raise DacornerError(f"{where}: {len(transfer)} transfer and {len(output)} output points, expected "
                            f"{expected[0] * (STEPS + 1)} and {expected[1] * (STEPS + 1)}")
    if not np.all(np.isfinite(transfer)) or not np.all(np.isfinite(output)):
        raise DacornerError(f"{where}: a current is not a number")
    # columns: curve, index, vg, vd, vb, id
    first = np.column_stack([transfer[:, 0], transfer[:, 1], transfer[:, 4], transfer[:, 3], transfer[:, 2],
                             transfer[:, 5]])
    second = np.column_stack([output[:, 0] + expected[0], output[:, 1], output[:, 3], output[:, 4], output[:, 2],
                              output[:, 5]])
    return np.vstack([first, second])


def read_cv(text, where):
    """The gate, drain-node and source tables, each as curve, index, vg, vd, vs, capacitance."""
    gate = _curves(records(text, "gate", 3), f"{where} gate", fixed=1)
    node = _curves(records(text, "node", 3), f"{where} node", fixed=1)
    source = _curves(records(text, "source", 3), f"{where} source", fixed=1)
    expected = (len(CV_ENDS) * len(CV_LEVELS), len(CV_ENDS) * len(CV_LEVELS), len(REVERSES))
    if (len(gate), len(node), len(source)) != expected:
        raise DacornerError(f"{where}: {len(gate)} gate, {len(node)} node and {len(source)} source points, "
                            f"expected {expected[0]}, {expected[1]} and {expected[2]}")
    if not all(np.all(np.isfinite(table)) and np.all(table[:, 4] > 0) for table in (gate, node, source)):
        raise DacornerError(f"{where}: a capacitance is not a positive number")
    zeros = lambda table: np.zeros(len(table))
    return (np.column_stack([gate[:, 0], gate[:, 1], gate[:, 3], gate[:, 2], zeros(gate), gate[:, 4]]),
            np.column_stack([node[:, 0], node[:, 1], node[:, 2], node[:, 3], zeros(node), node[:, 4]]),
            np.column_stack([source[:, 0], source[:, 1], zeros(source), zeros(source), source[:, 3], source[:, 4]]))


def sweep(job):
    """Both decks of one geometry at one corner."""
    instance, corner, folder = job
    where = f"{instance.geometry.label} at {corner.name}"
    name = f"{instance.geometry.kind}_w{instance.geometry.w * 1e9:.0f}_l{instance.geometry.l * 1e9:.0f}_" \
           f"ng{instance.geometry.ng}"
    iv = run(_render("iv.sp", instance, corner), Path(folder) / name, "iv",
             read=lambda text: read_iv(text, f"I-V deck of {where}"))
    cv = run(_render("cv.sp", instance, corner), Path(folder) / name, "cv",
             read=lambda text: read_cv(text, f"C-V deck of {where}"))
    return Sweep(instance.geometry, instance, iv, *cv)


def sweep_all(instances, corners, folder, pool):
    """Submit every geometry at every corner; gives {(corner name, geometry): Sweep} once pool.run() ends."""
    found = {}
    for corner in corners:
        for instance in instances:
            key = (corner.name, instance.geometry)
            pool.submit(sweep, (instance, corner, Path(folder) / corner.name),
                        lambda result, key=key: found.__setitem__(key, result), 0, 1,
                        (instance.geometry.label, corner.name))
    return found
