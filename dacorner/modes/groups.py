# ----------------------------------------------------------------------------
# dacorner/modes/groups.py
# Conditional and topological timing groups
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from dacorner import DacornerError

SENSES = ("positive_unate", "negative_unate")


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
    sources: list = field(default_factory=list)


def conditional_group(mode):
    cell_rise, rise_transition, cell_fall, fall_transition = mode.tables()
    return TimingGroup(mode.pin, mode.output, mode.sense, mode.when, mode.sdf_cond,
                       cell_rise, rise_transition, cell_fall, fall_transition, [mode.when])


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
                       [source for group in groups for source in group.sources])


def timing_groups(modes, control):
    """Every mode as a conditional group, and for control pins one topological group per sense."""
    conditional = [conditional_group(mode) for mode in modes]
    groups = []
    for key in dict.fromkeys((group.output, group.pin) for group in conditional):
        members = [group for group in conditional if (group.output, group.pin) == key]
        groups += members
        if key[1] in control and all(group.when for group in members):
            for sense in SENSES:
                alike = [group for group in members if group.sense == sense]
                if alike:
                    groups.append(topological_group(alike))
    return groups
