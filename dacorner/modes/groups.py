# ----------------------------------------------------------------------------
# dacorner/modes/groups.py
# Conditional, merged and topological timing groups
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np

from dacorner import DacornerError
from dacorner.logic import minimal_terms, sdf_of, vectors, when_of

SENSES = ("positive_unate", "negative_unate")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass
class TimingGroup:
    pin: str
    output: str
    sense: str
    when: str
    sdf_cond: str
    cell_rise: np.ndarray
    rise_transition: np.ndarray
    cell_fall: np.ndarray
    fall_transition: np.ndarray
    states: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    topological: bool = False

    def tables(self):
        return [np.asarray(getattr(self, name), float) for name in TABLES]


# ----------------------------------------------------------------------------
# Merge tolerance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tolerance:
    """Two entries agree when they differ by at most the percentage of the smaller or the floor."""
    percent: float = 2.0
    floor_ps: float = 1.0

    @classmethod
    def parse(cls, text):
        match = re.fullmatch(r"\s*([0-9.]+)\s*,\s*([0-9.]+)\s*", text)
        try:
            tolerance = cls(float(match[1]), float(match[2])) if match else None
        except ValueError:
            tolerance = None
        if tolerance is None:
            raise DacornerError(f"merge tolerance {text!r} is not PERCENT,PS with two numbers")
        return tolerance

    def __str__(self):
        return f"{self.percent:g} % or {self.floor_ps:g} ps, whichever is larger"

    def agrees(self, first, second):
        """Every entry of the four tables of both groups agrees."""
        for one, other in zip(first.tables(), second.tables()):
            if one.shape != other.shape:
                raise DacornerError(f"{first.pin} to {first.output}: groups of different grids cannot merge")
            allowed = np.maximum(self.percent / 100 * np.minimum(np.abs(one), np.abs(other)), self.floor_ps * 1e-3)
            if np.any(np.abs(one - other) > allowed):
                return False
        return True


DEFAULT_TOLERANCE = Tolerance()


# ----------------------------------------------------------------------------
# Conditional groups
# ----------------------------------------------------------------------------

def conditional_group(mode):
    cell_rise, rise_transition, cell_fall, fall_transition = mode.tables()
    return TimingGroup(mode.pin, mode.output, mode.sense, mode.when, mode.sdf_cond,
                       cell_rise, rise_transition, cell_fall, fall_transition, [dict(mode.state)])


def clusters(groups, tolerance):
    """Groups of one pin, output and sense that agree pairwise, whatever order they come in.

    The groups are taken in order of the sum of their entries, ties by
    condition, and each joins the first cluster whose every member it
    agrees with.
    """
    if len({(group.pin, group.output, group.sense) for group in groups}) > 1:
        raise DacornerError("a merge takes groups of one pin, output and sense")
    ordered = sorted(groups, key=lambda group: (sum(float(table.sum()) for table in group.tables()), group.when))
    found = []
    for group in ordered:
        home = next((cluster for cluster in found if all(tolerance.agrees(group, member) for member in cluster)),
                    None)
        if home is None:
            found.append([group])
        else:
            home.append(group)
    return found


def merged_group(cluster, dont_cares):
    """One group with the entry-by-entry maximum of the cluster and its minimised condition."""
    first = cluster[0]
    states = [state for group in cluster for state in group.states]
    pins = list(states[0])
    terms = minimal_terms(pins, states, dont_cares) if pins else [()]
    tables = [np.max(np.stack(tables), axis=0) for tables in zip(*(group.tables() for group in cluster))]
    return TimingGroup(first.pin, first.output, first.sense, when_of(terms), sdf_of(terms), *tables,
                       states, list(cluster) if len(cluster) > 1 else [])


def merge(groups, tolerance=DEFAULT_TOLERANCE):
    """The conditional groups of one pin and output, merged within the tolerance per sense.

    The side states under which the output does not depend on the pin are
    the don't-cares of the minimised conditions. The states of the other
    sense are not, so groups of one pin and output never share a state.
    """
    if len({(group.pin, group.output) for group in groups}) > 1:
        raise DacornerError("a merge takes groups of one pin and output")
    sensitising = [state for group in groups for state in group.states]
    pins = list(sensitising[0]) if sensitising else []
    dont_cares = [state for state in vectors(pins) if state not in sensitising]
    written = []
    for sense in SENSES:
        alike = [group for group in groups if group.sense == sense]
        written += [merged_group(cluster, dont_cares) for cluster in clusters(alike, tolerance)] if alike else []
    return written


def excess(group):
    """Largest amount in ns, and in percent of that source, by which an entry exceeds its smallest source."""
    if not group.sources:
        return 0.0, 0.0
    worst_ns, worst_pct = 0.0, 0.0
    for index, table in enumerate(group.tables()):
        least = np.min(np.stack([source.tables()[index] for source in group.sources]), axis=0)
        worst_ns = max(worst_ns, float(np.max(table - least)))
        worst_pct = max(worst_pct, float(np.max((table - least) / np.abs(least) * 100)))
    return worst_ns, worst_pct


# ----------------------------------------------------------------------------
# Topological groups
# ----------------------------------------------------------------------------

def slowest(delays, slews):
    """At each grid point the largest delay and the slew of the mode that gave it."""
    delays, slews = np.stack(delays), np.stack(slews)
    if delays.shape != slews.shape:
        raise DacornerError("delay and slew tables of the modes differ in shape")
    index = np.argmax(delays, axis=0)[None]
    return np.take_along_axis(delays, index, 0)[0], np.take_along_axis(slews, index, 0)[0]


def topological_group(groups):
    """The unconditional group over modes of one pin, output and sense."""
    senses = {group.sense for group in groups}
    if len(senses) != 1 or len({(group.pin, group.output) for group in groups}) != 1:
        raise DacornerError("a topological group takes modes of one pin, output and sense")
    cell_rise, rise_transition = slowest([g.cell_rise for g in groups], [g.rise_transition for g in groups])
    cell_fall, fall_transition = slowest([g.cell_fall for g in groups], [g.fall_transition for g in groups])
    return TimingGroup(groups[0].pin, groups[0].output, senses.pop(), "", "",
                       cell_rise, rise_transition, cell_fall, fall_transition,
                       [state for group in groups for state in group.states], topological=True)


def merged_groups(modes, tolerance=DEFAULT_TOLERANCE):
    """The conditional groups of every pin and output, merged within the tolerance."""
    conditional = [conditional_group(mode) for mode in modes]
    keys = dict.fromkeys((group.output, group.pin) for group in conditional)
    return [merged for key in keys
            for merged in merge([group for group in conditional if (group.output, group.pin) == key], tolerance)]


def timing_groups(modes, control, tolerance=DEFAULT_TOLERANCE):
    """The merged conditional groups, and for control pins one topological group per sense.

    A topological group is built from the modes themselves, never from
    merged tables, so that it keeps the slew of the mode that gave each delay.
    """
    merged, groups = merged_groups(modes, tolerance), []
    for output, pin in dict.fromkeys((mode.output, mode.pin) for mode in modes):
        written = [group for group in merged if (group.output, group.pin) == (output, pin)]
        groups += written
        if pin in control and all(group.when for group in written):
            for sense in SENSES:
                alike = [conditional_group(mode) for mode in modes if (mode.output, mode.pin, mode.sense) ==
                         (output, pin, sense)]
                if alike:
                    groups.append(topological_group(alike))
    return groups
