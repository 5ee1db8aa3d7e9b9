# ----------------------------------------------------------------------------
# dacorner/solver/netlist.py
# Cell subcircuits with fitted devices as nodal arrays
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from dacorner import DacornerError
from dacorner.fit.files import refuse_outside
from dacorner.fit.model import (LEAK_S, PARAMETERS, SIGN, Terminals, channel, drain_current, terminal_charges,
                                thermal_voltage)
from dacorner.kit.cells import _subckt
from dacorner.kit.devices import instance, value

GROUND       = "0"
DIFFERENCE_V = 1e-6


@dataclass(frozen=True)
class Linear:
    name: str
    nodes: tuple
    value: float


def elements(cell, spice=None):
    """Transistors, resistors and capacitors of a subcircuit, in netlist order."""
    transistors, resistors, capacitors = [], [], []
    for line in _subckt(cell, spice)[1].strip().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        letter = words[0][0].lower()
        if letter in "rc":
            if len(words) < 4:
                raise DacornerError(f"{cell}: element {line.strip()!r} needs two nodes and a value")
            element = Linear(words[0], tuple(words[1:3]), value(words[3]))
            if element.value <= 0:
                raise DacornerError(f"{cell}: element {words[0]} has a value that is not positive")
            (resistors if letter == "r" else capacitors).append(element)
        else:
            transistors.append(instance(cell, line))
    return transistors, resistors, capacitors


class Netlist:
    """A subcircuit's nodes and elements, with the fitted model of each transistor's kind.

    Every node but ground is an unknown. Device terminals map onto nodes
    through dense incidence matrices, since a cell has tens of nodes.
    """

    def __init__(self, cell, ports, transistors, resistors, capacitors, fits, temperature):
        refuse_outside(fits, [device.geometry for device in transistors])
        named = list(ports) + [node for element in transistors + resistors + capacitors for node in element.nodes]
        self.cell = cell
        self.nodes = [node for node in dict.fromkeys(named) if node != GROUND]
        self.index = {node: number for number, node in enumerate(self.nodes)}
        self.ut = thermal_voltage(temperature)
        self.count = len(transistors)
        size = len(self.nodes)

        # device arrays, one column per transistor
        kinds = [device.geometry.kind for device in transistors]
        self.parameters = {name: np.array([fits[kind].parameters[name] for kind in kinds]) for name in PARAMETERS}
        self.sign = np.array([SIGN[kind] for kind in kinds])
        self.w = np.array([device.geometry.w for device in transistors])
        self.l = np.array([device.geometry.l for device in transistors])
        self.ng = np.array([device.geometry.ng for device in transistors], float)
        self.ad, self.as_, self.pd, self.ps = (np.array([getattr(device, name) for device in transistors])
                                               for name in ("ad", "as_", "pd", "ps"))
        self.m = np.array([device.m for device in transistors], float)

        # terminal to node, and terminal pair to node pair
        self.terminals = np.zeros((4 * self.count, size))
        self.pairs = np.zeros((16 * self.count, size * size))
        for number, device in enumerate(transistors):
            for row, node in enumerate(device.nodes):
                if node != GROUND:
                    self.terminals[4 * number + row, self.index[node]] = 1
            for row, first in enumerate(device.nodes):
                for column, second in enumerate(device.nodes):
                    if GROUND not in (first, second):
                        self.pairs[16 * number + 4 * row + column, self.index[first] * size + self.index[second]] = 1

        # linear conductance and capacitance
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))
        for matrix, items, scale in ((self.conductance, resistors, lambda v: 1 / v),
                                     (self.capacitance, capacitors, lambda v: v)):
            for element in items:
                stamp(matrix, [self.index.get(node) for node in element.nodes], scale(element.value))

    def evaluate(self, voltages, fresh):
        """Static currents and charges leaving each node into the elements, and their Jacobians where fresh.

        voltages has a row per batch element. Derivatives are forward
        differences of 1 uV, taken in one call over the four terminals.
        """
        batch, size = voltages.shape
        terminal = (voltages @ self.terminals.T).reshape(batch, self.count, 4)
        base = self._device(terminal)
        flat = lambda values: values.transpose(1, 2, 0).reshape(batch, 4 * self.count) @ self.terminals
        currents = flat(base[:4]) + voltages @ self.conductance.T
        charges = flat(base[4:]) + voltages @ self.capacitance.T

        # Jacobians of the fresh rows
        chosen = terminal[fresh]
        shifted = np.broadcast_to(chosen, (4,) + chosen.shape).copy()
        for row in range(4):
            shifted[row, :, :, row] += DIFFERENCE_V
        slopes = (self._device(shifted) - base[:, None, fresh]) / DIFFERENCE_V
        gradient = lambda rows: (slopes[rows].transpose(2, 3, 0, 1).reshape(len(chosen), 16 * self.count)
                                 @ self.pairs).reshape(len(chosen), size, size)
        return currents, charges, gradient(slice(0, 4)) + self.conductance, gradient(slice(4, 8)) + self.capacitance

    def _device(self, terminal):
        """Terminal currents and charges of every transistor, in the order d g s b for each."""
        vd, vg, vs, vb = (terminal[..., row] for row in range(4))
        bias = Terminals(vg, vd, vs, vb)
        core = channel(self.parameters, self.sign, self.w, self.l, self.ng, bias, self.ut)
        drain = drain_current(self.parameters, self.sign, core, bias)
        drain_leak, source_leak = LEAK_S * (vd - vb), LEAK_S * (vs - vb)
        source = -(drain - drain_leak) + source_leak
        gate, charge_drain, charge_source, bulk = terminal_charges(self.parameters, self.sign, core, self.ad,
                                                                   self.as_, self.pd, self.ps, self.ut)
        values = (drain, np.zeros_like(drain), source, -(drain_leak + source_leak),
                  charge_drain, gate, charge_source, bulk)
        return np.stack([value * self.m for value in values])


def stamp(matrix, nodes, value):
    """A two-terminal element between nodes, None for ground."""
    first, second = nodes
    for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
        if row is not None and column is not None:
            matrix[row, column] += sign * value


def cell_netlist(cell, spice, fits, temperature):
    """The netlist of a kit cell, refused when the fits do not hold one of its devices."""
    ports, _ = _subckt(cell, spice)
    return Netlist(cell, ports, *elements(cell, spice), fits, temperature)
