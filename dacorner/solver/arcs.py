# ----------------------------------------------------------------------------
# dacorner/solver/arcs.py
# Arc delays and slews from the solver
# ----------------------------------------------------------------------------

import numpy as np

from dacorner import DacornerError
from dacorner.cells.arcs import NS, PF, RERUNS, START_S, _levels, _ramp_share, timing
from dacorner.solver.transient import Source, Transient, Watch, level


def _numbers(job):
    return {key: value if key.startswith("edge") else float(value) for key, value in _levels(job).items()}


def solve_arcs(netlist, jobs, points):
    """Both input edges of every point of each arc and side state, as the arc deck measures them.

    The jobs share a corner and thresholds, and their arcs all go into one
    batch. The ramp, end time, largest step, thresholds and settling rule
    are the deck's, from the same job. Each job's result maps a point to its
    rising and its falling input edge, each a delay and an output slew in s.
    """
    corner = jobs[0].corner
    pending = [(number, point) for number in range(len(jobs)) for point in points]
    found = [{} for _ in jobs]
    for attempt in range(RERUNS + 1):
        elements = [(number, point, rising) for number, point in pending for rising in (True, False)]
        batch = len(elements)
        rising = np.array([element[2] for element in elements])
        slews = np.array([element[1][0] for element in elements]) * NS
        loads = np.array([element[1][1] for element in elements]) * PF
        ramps = np.array([slew / _ramp_share(jobs[number].thresholds) for (number, _, _), slew in
                          zip(elements, slews)])
        times = [timing(jobs[number], *point, 2 ** attempt) for number, point, _ in elements]
        ends, steps = (np.array(column) for column in zip(*times))
        levels = [_numbers(jobs[number]) for number, _, _ in elements]
        pick = lambda name: np.array([values[f"{name}_up" if up else f"{name}_down"]
                                      for values, up in zip(levels, rising)])

        # supplies, the switching pin and the held pins of each element
        sources = [level("VDD", corner.vdd, batch), level("VSS", 0.0, batch)]
        for pin in dict.fromkeys(pin for job in jobs for pin in [job.pin, *job.state]):
            before, after = np.zeros(batch), np.zeros(batch)
            switching = np.zeros(batch, bool)
            for place, (number, _, up) in enumerate(elements):
                job = jobs[number]
                if job.pin == pin:
                    switching[place] = True
                    before[place], after[place] = (0.0, corner.vdd) if up else (corner.vdd, 0.0)
                else:
                    before[place] = after[place] = corner.vdd if job.state.get(pin, 0) else 0.0
            sources.append(Source(pin, before, after, np.where(switching, START_S, 0.0),
                                  np.where(switching, START_S + ramps, 0.0)))

        # load and watched levels on each element's output
        outputs = tuple(jobs[number].output for number, _, _ in elements)
        loaded = {output: np.where(np.array(outputs) == output, loads, 0.0) for output in set(outputs)}
        direction = np.array([1.0 if values[f"edge_{'up' if up else 'down'}"] == "rise" else -1.0
                              for values, up in zip(levels, rising)])
        watches = [Watch(outputs, pick(name), direction) for name in ("out", "from", "to")]
        result = Transient(netlist, sources, loaded, ends, steps).run(watches)

        # delay, slew and settling
        entry = np.array([values["in_up"] if up else corner.vdd - values["in_down"]
                          for values, up in zip(levels, rising)]) / corner.vdd
        delays = result.crossings[:, 0] - (START_S + ramps * entry)
        edges = result.crossings[:, 2] - result.crossings[:, 1]
        final = np.array([result.final[place, netlist.index[output]] for place, output in enumerate(outputs)])
        settled = np.abs(final - pick("rail")) <= np.array([values["settled"] for values in levels])
        still = []
        for place, (number, point) in enumerate(pending):
            pair = slice(2 * place, 2 * place + 2)
            if not settled[pair].all():
                still.append((number, point))
                continue
            if np.isnan(delays[pair]).any() or np.isnan(edges[pair]).any() or (edges[pair] <= 0).any():
                raise DacornerError(f"{netlist.cell} {jobs[number].name}: the solver's output at {point} settles "
                                    "but does not cross its thresholds once each")
            found[number][point] = ((delays[2 * place], edges[2 * place]),
                                    (delays[2 * place + 1], edges[2 * place + 1]))
        pending = still
        if not pending:
            return found
    number, point = pending[0]
    raise DacornerError(f"{netlist.cell} {jobs[number].name}: {len(pending)} solver points not within the "
                        f"settling share of the rail after {RERUNS} reruns with the window doubled, first {point}")
