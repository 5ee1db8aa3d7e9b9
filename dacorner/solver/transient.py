# ----------------------------------------------------------------------------
# dacorner/solver/transient.py
# Batched transient analysis by the trapezoidal rule
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from dacorner import DacornerError

# ----------------------------------------------------------------------------
# Limits and tolerances
# ----------------------------------------------------------------------------

NEWTON_LIMIT     = 40
REJECTED_LIMIT   = 400
STEP_LIMIT       = 200_000
OPERATING_STEPS  = 13
VOLTAGE_LIMIT_V  = 0.2
NEWTON_ABS_V     = 1e-7
NEWTON_REL       = 1e-6
TRUNCATION_ABS_V = 2e-6
TRUNCATION_REL   = 1e-5
FIRST_STEP_S     = 1e-14
SMALLEST_STEP_S  = 1e-18
PSEUDO_F         = 1e-15
CONTRACTION      = 0.05


@dataclass(frozen=True)
class Source:
    """A voltage source from a node to ground: a level, or a straight ramp, per batch element."""
    node: str
    before: np.ndarray
    after: np.ndarray
    start: np.ndarray
    stop: np.ndarray

    def at(self, time, rows):
        """The source's voltage at one time for each of the rows."""
        start, stop, before, after = self.start[rows], self.stop[rows], self.before[rows], self.after[rows]
        share = np.clip((time - start) / np.maximum(stop - start, 1e-30), 0, 1)
        return before + (after - before) * share


def level(node, volts, batch):
    value = np.full(batch, float(volts))
    return Source(node, value, value, np.zeros(batch), np.zeros(batch))


@dataclass(frozen=True)
class Watch:
    """The first crossing of a node through a level in one direction, +1 rising and -1 falling.

    Level and direction are given per batch element, and the node once or per element.
    """
    node: tuple
    level: np.ndarray
    direction: np.ndarray


@dataclass
class Result:
    crossings: np.ndarray
    final: np.ndarray
    steps: np.ndarray
    rejected: np.ndarray


def truncation_ratio(times, values, now, trial):
    """Local truncation error of the trapezoidal rule over its tolerance, from third divided differences."""
    times = np.column_stack([times, now])
    values = np.concatenate([values, trial[:, None]], axis=1)
    span = lambda first, last: (times[:, last] - times[:, first])[:, None]
    first = [(values[:, k + 1] - values[:, k]) / span(k, k + 1) for k in range(3)]
    second = [(first[k + 1] - first[k]) / span(k, k + 2) for k in range(2)]
    third = (second[1] - second[0]) / span(0, 3)
    error = span(2, 3) ** 3 / 2 * np.abs(third)
    tolerance = TRUNCATION_ABS_V + TRUNCATION_REL * np.abs(values[:, -1])
    return (error / tolerance).max(axis=1)


class Transient:
    """One batched analysis of a netlist: the sources, a load capacitance per element, and the end times.

    The equations are the modified nodal ones with each source's row solved
    first, since every source here drives a node against ground. Its node
    then takes the source's voltage and only the free nodes are unknown.
    Each batch element keeps its own time, step and history, so a batch of
    slews and loads costs about as many Newton iterations as its slowest
    element. Every step lands on the ramp corners of the sources.
    """

    def __init__(self, netlist, sources, loads, ends, largest_steps):
        self.netlist = netlist
        self.sources = list(sources)
        self.batch = len(ends)
        self.nodes = len(netlist.nodes)
        self.ends = np.array(ends, float)
        self.largest = np.array(largest_steps, float)
        self.load = np.zeros((self.batch, self.nodes))
        for node, farads in loads.items():
            self.load[:, self._node(node)] += farads
        self.driven = np.array([self._node(source.node) for source in self.sources], int)
        if len(set(self.driven)) != len(self.driven):
            raise DacornerError(f"{netlist.cell}: two sources drive one node")
        self.free = np.setdiff1d(np.arange(self.nodes), self.driven)
        self.block = np.ix_(np.arange(self.batch), self.free, self.free)
        corners = [self.ends] + [getattr(source, name) for source in self.sources for name in ("start", "stop")]
        self.breaks = np.sort(np.stack(corners, axis=1), axis=1)

    def _node(self, node):
        if node not in self.netlist.index:
            raise DacornerError(f"{self.netlist.cell}: no node {node}")
        return self.netlist.index[node]

    # ------------------------------------------------------------------------
    # Equations
    # ------------------------------------------------------------------------

    def _drive(self, voltages, time, rows):
        """The node voltages with each source's node set to the source at one time per element."""
        voltages = voltages.copy()
        for source, node in zip(self.sources, self.driven):
            voltages[:, node] = source.at(time, rows)
        return voltages

    def _system(self, rows, voltages, alpha, history, fresh):
        """Residual of the free nodes at one time per element, and their conductance and capacitance where fresh.

        alpha is 1/h for backward Euler and 2/h for the trapezoidal rule,
        history the part of the capacitive current that the past fixes.
        """
        currents, charges, conductance, capacitance = self.netlist.evaluate(voltages, fresh)
        charges = charges + self.load[rows] * voltages
        flowing = alpha[:, None] * charges - history
        residual = (currents + flowing)[:, self.free]
        chosen = np.ix_(np.arange(int(fresh.sum())), self.free, self.free)
        capacitance = capacitance[chosen] + np.einsum("bn,nm->bnm", self.load[rows[fresh]][:, self.free],
                                                      np.eye(len(self.free)))
        return residual, charges, flowing, conductance[chosen], capacitance

    def _inverse(self, jacobian):
        try:
            return np.linalg.inv(jacobian)
        except np.linalg.LinAlgError:
            raise DacornerError(f"{self.netlist.cell}: the nodal matrix is singular") from None

    def _update(self, residual, inverse, voltages):
        """A damped Newton update, each node moving at most VOLTAGE_LIMIT_V; converged, and the largest move."""
        change = -(inverse @ residual[..., None])[..., 0]
        moving = np.abs(change).max(axis=1, initial=0.0)
        damping = np.minimum(1.0, VOLTAGE_LIMIT_V / np.maximum(moving, 1e-30))
        tolerance = NEWTON_ABS_V + NEWTON_REL * np.abs(voltages[:, self.free])
        converged = np.all(np.abs(change) <= tolerance, axis=1)
        updated = voltages.copy()
        updated[:, self.free] += damping[:, None] * change
        return updated, converged, moving

    # ------------------------------------------------------------------------
    # Operating point
    # ------------------------------------------------------------------------

    def operating_point(self):
        """The DC solution at time zero, by pseudo-transient steps that grow to DC, then plain Newton.

        A pseudo capacitance of 1 fF from each free node to ground holds
        the first steps near the start, so that Newton never leaves for a
        far solution from a poor first guess.
        """
        rows = np.arange(self.batch)
        every = np.ones(self.batch, bool)
        voltages = self._drive(np.zeros((self.batch, self.nodes)), np.zeros(self.batch), rows)
        pseudo = PSEUDO_F * np.eye(len(self.free))
        for step in list(np.geomspace(1e-12, 1e-6, OPERATING_STEPS)) + [np.inf]:
            alpha = 0.0 if np.isinf(step) else 1 / step
            start = voltages[:, self.free].copy()
            for _ in range(NEWTON_LIMIT):
                residual, _, _, conductance, _ = self._system(rows, voltages, np.zeros(self.batch), 0, every)
                residual = residual + alpha * PSEUDO_F * (voltages[:, self.free] - start)
                voltages, converged, _ = self._update(residual, self._inverse(conductance + alpha * pseudo),
                                                      voltages)
                if converged.all():
                    break
            else:
                raise DacornerError(f"{self.netlist.cell}: no operating point within {NEWTON_LIMIT} Newton "
                                    "iterations")
        return voltages

    # ------------------------------------------------------------------------
    # Time steps
    # ------------------------------------------------------------------------

    def run(self, watches=()):
        """Integrate every element to its end; the first crossing of each watch and the final voltages.

        Newton keeps the conductance and capacitance of the last fresh
        evaluation from step to step, and evaluates them again only where an
        iteration shrinks the move by less than CONTRACTION.
        """
        named = [[watch.node] * self.batch if isinstance(watch.node, str) else watch.node for watch in watches]
        watched = np.array([[self._node(node) for node in nodes] for nodes in named], int).T.reshape(
            self.batch, len(watches))
        levels = np.stack([watch.level for watch in watches], axis=1) if watches else np.zeros((self.batch, 0))
        directions = np.stack([watch.direction for watch in watches], axis=1) if watches else levels
        crossings = np.full((self.batch, len(watches)), np.nan)

        # state at time zero
        x = self.operating_point()
        every, free = np.ones(self.batch, bool), len(self.free)
        _, charges, _, conductance, capacitance = self._system(np.arange(self.batch), x, np.zeros(self.batch), 0,
                                                               every)
        time = np.zeros(self.batch)
        step = np.minimum(FIRST_STEP_S, self.largest)
        flowing = np.zeros((self.batch, self.nodes))
        past_times = np.zeros((self.batch, 3))
        past_values = np.repeat(x[:, None, self.free], 3, axis=1)
        known = np.ones(self.batch, int)
        steps, rejected, iterations = (np.zeros(self.batch, int) for _ in range(3))
        inverse = np.zeros((self.batch, free, free))
        moves, stale = np.zeros(self.batch), np.zeros(self.batch, bool)
        trial, previous = x.copy(), x.copy()
        active = every.copy()

        while active.any():
            rows = np.flatnonzero(active)

            # step to the next ramp corner at most
            ahead = self.breaks[rows]
            following = np.where(ahead > time[rows, None] * (1 + 1e-12) + 1e-21, ahead, np.inf).min(axis=1)
            length = np.minimum(step[rows], following - time[rows])
            now = np.where(length >= following - time[rows], following, time[rows] + length)
            trapezoidal = steps[rows] > 0
            alpha = np.where(trapezoidal, 2.0, 1.0) / length
            history = alpha[:, None] * charges[rows] + np.where(trapezoidal[:, None], flowing[rows], 0.0)

            # Newton iteration, evaluated afresh where the kept matrices served badly
            voltages = self._drive(trial[rows], now, rows)
            fresh = stale[rows]
            residual, new_charges, new_flowing, fresh_conductance, fresh_capacitance = self._system(
                rows, voltages, alpha, history, fresh)
            conductance[rows[fresh]], capacitance[rows[fresh]] = fresh_conductance, fresh_capacitance
            factor = fresh | (iterations[rows] == 0)
            if factor.any():
                chosen = rows[factor]
                inverse[chosen] = self._inverse(conductance[chosen] + alpha[factor, None, None] * capacitance[chosen])
            moved, converged, move = self._update(residual, inverse[rows], voltages)
            iterations[rows] += 1
            stale[rows] = ~converged & (iterations[rows] > 1) & (move > CONTRACTION * moves[rows])
            moves[rows] = move

            # truncation error of converged trapezoidal steps
            error = np.zeros(len(rows))
            rated = converged & trapezoidal & (known[rows] >= 3)
            if rated.any():
                error[rated] = truncation_ratio(past_times[rows[rated]], past_values[rows[rated]], now[rated],
                                                voltages[rated][:, self.free])
            accepted = converged & (error <= 1)
            rejecting = (converged & (error > 1)) | (~converged & (iterations[rows] >= NEWTON_LIMIT))

            # accepted steps, the next trial extrapolated from the last two points
            taken = rows[accepted]
            if len(taken):
                self._watch(taken, watched, levels, directions, crossings, x[taken], voltages[accepted],
                            time[taken], now[accepted])
                past_times[taken] = np.column_stack([past_times[taken, 1:], now[accepted]])
                past_values[taken] = np.concatenate([past_values[taken, 1:],
                                                     voltages[accepted][:, None, self.free]], axis=1)
                known[taken] += 1
                time[taken] = now[accepted]
                previous[taken], x[taken] = x[taken], voltages[accepted]
                charges[taken] = new_charges[accepted]
                flowing[taken] = new_flowing[accepted]
                steps[taken] += 1
                grow = np.where(error[accepted] > 0, 0.9 * np.maximum(error[accepted], 1e-30) ** (-1 / 3), 2.0)
                step[taken] = np.minimum(self.largest[taken], length[accepted] * np.minimum(2.0, grow))
                ratio = np.where(steps[taken] > 1, step[taken] / length[accepted], 0.0)
                trial[taken] = x[taken] + ratio[:, None] * (x[taken] - previous[taken])
                iterations[taken] = 0
                active[taken] = (time[taken] < self.ends[taken] * (1 - 1e-12)) & (steps[taken] < STEP_LIMIT)

            # rejected steps, evaluated afresh at the next try
            dropped = rows[rejecting]
            if len(dropped):
                rated_error = np.maximum(error[rejecting], 1.0)
                shrink = np.where(converged[rejecting], np.maximum(0.25, 0.9 * rated_error ** (-1 / 3)), 0.125)
                step[dropped] = length[rejecting] * shrink
                trial[dropped] = x[dropped]
                iterations[dropped] = 0
                stale[dropped] = ~converged[rejecting]
                rejected[dropped] += 1
                stuck = (rejected[dropped] > REJECTED_LIMIT) | (step[dropped] < SMALLEST_STEP_S)
                if stuck.any():
                    row = dropped[np.argmax(stuck)]
                    raise DacornerError(f"{self.netlist.cell}: element {row} stopped at {time[row] * 1e12:.3f} ps "
                                        f"after {rejected[row]} rejected steps")

            # Newton goes on
            going = ~accepted & ~rejecting
            trial[rows[going]] = moved[going]

        if (steps >= STEP_LIMIT).any():
            row = int(np.argmax(steps))
            raise DacornerError(f"{self.netlist.cell}: element {row} took {STEP_LIMIT} steps before its end")
        return Result(crossings, x, steps, rejected)

    def _watch(self, rows, watched, levels, directions, crossings, before, after, start, stop):
        """First crossings within one accepted step, by linear interpolation as ngspice's measure takes them."""
        if not watched.shape[1]:
            return
        low, high = np.take_along_axis(before, watched[rows], 1), np.take_along_axis(after, watched[rows], 1)
        target, direction = levels[rows], directions[rows]
        crossed = np.isnan(crossings[rows]) & (direction * (low - target) < 0) & (direction * (high - target) >= 0)
        share = np.where(crossed, (target - low) / np.where(crossed, high - low, 1.0), 0.0)
        found = start[:, None] + share * (stop - start)[:, None]
        crossings[rows] = np.where(crossed, found, crossings[rows])
