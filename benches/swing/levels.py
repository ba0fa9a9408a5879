"""Worst high and low levels of sampled signals, and the swing they leave."""

import math
from dataclasses import dataclass

from characterise import logic


# A signal whose lowest high and highest low both lie within this share of the supply
# from their rails is railed, and mismatch hardly moves its levels
RAILED_PCT = 1.0


class SwingError(Exception):
    pass


@dataclass
class Level:
    """The lowest high and highest low of one signal, with the sample (from 1) of each."""

    signal: str
    high: float
    high_sample: int
    low: float
    low_sample: int


def expected(functions, vectors):
    """{signal: [0 or 1 a vector]} from each signal's Liberty function."""
    trees = {signal: logic.parse(text) for signal, text in functions.items()}
    return {signal: [logic.evaluate(tree, vector) for vector in vectors] for signal, tree in trees.items()}


def pick(samples, bits):
    """Level of each signal; samples and bits map a signal to one value a sample."""
    found = {}
    for signal, wanted in bits.items():
        volts = samples.get(signal)
        if volts is None:
            raise SwingError(f"{signal} was not sampled")
        if len(volts) != len(wanted):
            raise SwingError(f"{signal} has {len(volts)} samples for {len(wanted)} vectors")
        bad = [number for number, value in enumerate(volts, 1) if not isinstance(value, (int, float)) or not math.isfinite(value)]
        if bad:
            raise SwingError(f"{signal} sample {bad[0]} is not a finite number")

        highs = [(value, number) for number, (value, bit) in enumerate(zip(volts, wanted), 1) if bit]
        lows = [(value, number) for number, (value, bit) in enumerate(zip(volts, wanted), 1) if not bit]
        if not highs or not lows:
            raise SwingError(f"{signal} is never expected {'high' if not highs else 'low'}, so it has no swing")
        high = min(highs)
        low = max(lows, key=lambda pair: (pair[0], -pair[1]))
        found[signal] = Level(signal, high[0], high[1], low[0], low[1])
    return found


def swing_pct(levels, supply):
    """Lowest high less highest low over all these levels, in per cent of the supply."""
    if not levels:
        raise SwingError("no signal to take a swing from")
    if not math.isfinite(supply) or supply <= 0:
        raise SwingError(f"the supply is {supply} V")
    lowest_high = min(level.high for level in levels)
    highest_low = max(level.low for level in levels)
    return 100 * (lowest_high - highest_low) / supply


def railed(level, supply):
    """Whether a signal's lowest high and highest low are both within RAILED_PCT of their rails."""
    if not math.isfinite(supply) or supply <= 0:
        raise SwingError(f"the supply is {supply} V")
    margin = supply * RAILED_PCT / 100
    return level.high >= supply - margin and level.low <= margin
