"""Delays of the walk, from the cell's inputs to its outputs at half the supply.

Each change of the walk is timed from the first of its changing inputs to cross
half the supply to the last crossing of each output that its function moves, so
a glitch ahead of the real edge does not count. Both crossings are looked for
between the change and the next one.
"""

import bisect
import csv
from dataclasses import dataclass

from characterise import measure

from .levels import SwingError


@dataclass
class Delay:
    """One output's delay at one change of the walk (numbered from 1)."""

    change: int
    output: str
    edge: str
    seconds: float


def edge(bit):
    return "rise" if bit else "fall"


def crossing_times(times, values, threshold, direction, start, end):
    """Crossings of threshold in one direction between start and end."""
    first = max(bisect.bisect_left(times, start) - 1, 0)
    last = bisect.bisect_right(times, end) + 1
    found = measure.crossings(times[first:last], values[first:last], threshold, direction)
    return [time for time in found if start <= time <= end]


def walk_delays(times, waves, walk, expected, supply, period):
    """Delay of every output move; walk holds every vector from the start, expected each output's bit of each."""
    if not supply > 0:
        raise SwingError(f"the supply is {supply} V")
    half = supply / 2
    found = []
    for change in range(1, len(walk)):
        start, end = change * period, (change + 1) * period
        before, after = walk[change - 1], walk[change]

        # First changing input at half the supply
        arrivals = []
        for pin in (pin for pin in after if after[pin] != before[pin]):
            crossed = crossing_times(times, waves[pin.lower()], half, edge(after[pin]), start, end)
            if not crossed:
                raise SwingError(f"input {pin} never crosses {half:.4g} V on its {edge(after[pin])} after change {change}")
            arrivals.append(crossed[0])
        if not arrivals:
            raise SwingError(f"change {change} moves no input")
        arrival = min(arrivals)

        # Last crossing of each output that moves
        for output, bits in expected.items():
            if bits[change] == bits[change - 1]:
                continue
            direction = edge(bits[change])
            crossed = crossing_times(times, waves[output], half, direction, start, end)
            if not crossed:
                raise SwingError(f"{output} never crosses {half:.4g} V on its {direction} after change {change}")
            found.append(Delay(change, output, direction, crossed[-1] - arrival))
    return found


def slowest(delays):
    """The longest delay, the earliest change of equal ones."""
    if not delays:
        raise SwingError("no output moves over the walk, so it has no delay")
    return max(delays, key=lambda delay: (delay.seconds, -delay.change))


def write_delays(path, delays):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["change", "output", "edge", "delay_ns"])
        for delay in delays:
            table.writerow([delay.change, delay.output, delay.edge, f"{delay.seconds * 1e9:.6g}"])
