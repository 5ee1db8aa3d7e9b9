# ----------------------------------------------------------------------------
# dacorner/cells/pool.py
# One worker pool for every deck of a command
# ----------------------------------------------------------------------------

import heapq
import itertools
import multiprocessing
import os
import resource
import sys
import time
from collections import defaultdict
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field

from dacorner import DacornerError
from dacorner.guards import end_with_parent

# Fork the workers, since end_with_parent ends one whose parent is not the command.
START_METHOD = "fork"


def workers():
    """DACORNER_WORKERS, or one worker per core this process may use."""
    value = os.environ.get("DACORNER_WORKERS")
    if value is None:
        return len(os.sched_getaffinity(0))
    if not value.strip().isdigit() or int(value) < 1:
        raise DacornerError(f"DACORNER_WORKERS is {value!r}; it must be a whole number of at least 1")
    return int(value)


def progress(done, total, label, stream=sys.stderr, width=40):
    if not stream.isatty() and done != total:
        return
    filled = width * done // max(total, 1)
    stream.write(f"\r{label:<28} [{'#' * filled}{'.' * (width - filled)}] {done}/{total}")
    if done == total:
        stream.write("\n")
    stream.flush()


def timed(function, argument):
    """function(argument) in a worker, with the CPU-seconds of the programs it ran."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(argument)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


@dataclass(order=True)
class Deck:
    """One unit of work: decks of an earlier stage first, then the largest."""
    stage: int
    cost: float
    order: int
    function: object = field(compare=False)
    argument: object = field(compare=False)
    then: object = field(compare=False)
    tally: tuple = field(compare=False)
    count: object = field(compare=False)


@dataclass
class Tally:
    decks: int = 0
    transients: int = 0
    cpu: float = 0.0


class Pool:
    """Every deck of a command, run largest first as their inputs come back.

    A deck's then(result) runs in this process and may submit further decks,
    so a cell's grid starts as soon as its own settling window is known.
    """

    def __init__(self, label):
        self.label = label
        self.ready = []
        self.order = itertools.count()
        self.submitted = 0
        self.finished = 0
        self.tallies = defaultdict(Tally)
        self.wall = 0.0

    def submit(self, function, argument, then, stage, cost, tally, count=lambda result: 0):
        """A deck of function(argument); count(result) gives the transients that it ran."""
        heapq.heappush(self.ready, Deck(stage, -cost, next(self.order), function, argument, then, tally, count))
        self.submitted += 1

    def gather(self, function, arguments, then, stage, cost, tally, count=lambda result: 0):
        """Submit one deck per argument; then(results in argument order) once all are back."""
        results, left = [None] * len(arguments), [len(arguments)]

        def back(index, result):
            results[index] = result
            left[0] -= 1
            if left[0] == 0:
                then(results)

        if not arguments:
            then(results)
        for index, argument in enumerate(arguments):
            self.submit(function, argument, lambda result, index=index: back(index, result), stage,
                        cost(argument), tally, count)

    def run(self):
        """Run until no deck is left; the first failure cancels the rest and stops the command.

        Every worker is killed by the kernel when this process ends, so a
        command stopped by any signal leaves no worker behind.
        """
        start, size = time.perf_counter(), workers()
        context = multiprocessing.get_context(START_METHOD)
        with ProcessPoolExecutor(max_workers=size, mp_context=context, initializer=end_with_parent,
                                 initargs=(os.getpid(),)) as executor:
            running = {}
            while self.ready or running:
                while self.ready and len(running) < size:
                    deck = heapq.heappop(self.ready)
                    running[executor.submit(timed, deck.function, deck.argument)] = deck
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    deck = running.pop(future)
                    error = future.exception()
                    if error is not None:
                        self.ready.clear()
                        for other in running:
                            other.cancel()
                        raise error if isinstance(error, DacornerError) else DacornerError(f"{self.label}: {error}")
                    result, cpu = future.result()
                    tally = self.tallies[deck.tally]
                    tally.decks += 1
                    tally.transients += deck.count(result)
                    tally.cpu += cpu
                    self.finished += 1
                    deck.then(result)
                    progress(self.finished, self.submitted, self.label)
        self.wall = time.perf_counter() - start

    def report(self):
        """CPU-seconds by cell and corner, and the cores kept busy."""
        lines = [f"{'cell':<18} {'corner':<18} {'decks':>6} {'transients':>10} {'CPU-s':>9} {'ms each':>8}"]
        for (cell, corner), tally in sorted(self.tallies.items()):
            each = f"{tally.cpu / tally.transients * 1e3:8.1f}" if tally.transients else f"{'':>8}"
            lines.append(f"{cell:<18} {corner:<18} {tally.decks:>6} {tally.transients:>10} {tally.cpu:>9.1f} {each}")
        cpu = sum(tally.cpu for tally in self.tallies.values())
        busy = cpu / self.wall if self.wall else 0.0
        lines.append(f"{workers()} workers, {self.wall:.1f} s wall, {cpu:.1f} CPU-s, {busy:.2f} cores busy")
        return "\n".join(lines)
