"""Delay, slew, charge and energy from sampled waveforms.

Every function takes plain lists of times and values as ngspice writes them and
interpolates linearly between samples. A threshold that a waveform never crosses
raises MeasureError, because a missing crossing must never read as zero.
"""


class MeasureError(Exception):
    pass


def level(vdd, percent):
    return vdd * percent / 100.0


def crossings(times, values, threshold, edge):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if edge == "rise":
            crossed = before < threshold <= after
        elif edge == "fall":
            crossed = before > threshold >= after
        else:
            raise ValueError(f"edge must be rise or fall, not {edge}")
        if crossed:
            share = (threshold - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def last_crossing(times, values, threshold, edge, what):
    found = crossings(times, values, threshold, edge)
    if not found:
        raise MeasureError(f"{what} never crosses {threshold:.4g} V on its {edge}")
    return found[-1]


def first_crossing(times, values, threshold, edge, what):
    found = crossings(times, values, threshold, edge)
    if not found:
        raise MeasureError(f"{what} never crosses {threshold:.4g} V on its {edge}")
    return found[0]


def delay(times, source, target, vdd, source_edge, target_edge,
          source_pct=50.0, target_pct=50.0):
    # The output's last crossing counts, so a glitch ahead of the real edge does not
    start = first_crossing(times, source, level(vdd, source_pct), source_edge, "input")
    end = last_crossing(times, target, level(vdd, target_pct), target_edge, "output")
    return end - start


def slew(times, values, vdd, edge, lower_pct, upper_pct, derate=1.0):
    lower = last_crossing(times, values, level(vdd, lower_pct), edge, "output")
    upper = last_crossing(times, values, level(vdd, upper_pct), edge, "output")
    width = upper - lower if edge == "rise" else lower - upper
    if width <= 0:
        raise MeasureError(f"output {edge} has its thresholds out of order")
    return width * derate


def settled(values, rail, vdd, share):
    return abs(values[-1] - rail) <= share * vdd


def integral(times, values):
    total = 0.0
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        total += 0.5 * (values[index] + values[index - 1]) * step
    return total


def split_integral(times, values, split, before, after):
    """Integral of values less a constant that changes from before to after at split."""
    if not times[0] <= split <= times[-1]:
        raise MeasureError(f"split time {split:.4g} s lies outside the run")
    baseline = before * (split - times[0]) + after * (times[-1] - split)
    return integral(times, values) - baseline


def cut(times, values, end):
    """The samples before end and one interpolated at end."""
    if not times[0] < end <= times[-1]:
        raise MeasureError(f"cut time {end:.4g} s lies outside the run")
    index = next(index for index, time in enumerate(times) if time >= end)
    share = (end - times[index - 1]) / (times[index] - times[index - 1])
    value = values[index - 1] + share * (values[index] - values[index - 1])
    return times[:index] + [end], values[:index] + [value]


def supply_energy(times, current, vdd, split):
    # ngspice gives a source's current flowing into its positive terminal, so a
    # supply that delivers power reads negative
    delivered = [-value for value in current]
    return vdd * split_integral(times, delivered, split, delivered[0], delivered[-1])


def input_charge(times, current, split):
    delivered = [-value for value in current]
    return split_integral(times, delivered, split, delivered[0], delivered[-1])
