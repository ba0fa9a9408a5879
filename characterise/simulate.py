"""Transient and leakage runs of one cell at one corner.

A job is one ngspice process that runs a list of transients in its control
block, each from a settled start with one input on a straight ramp and the
others held. Every output carries the same load. A transient whose outputs or
supply energy have not settled at its stop time is run again with twice the
time, at most RETRIES times, and then stops the run with the cell, arc and
point named.
"""

from pathlib import Path

from . import logic, measure, spice

# Liberty thresholds, written into the header and used by every measurement
INPUT_PCT = 50.0
OUTPUT_PCT = 50.0
SLEW_LOWER_PCT = 20.0
SLEW_UPPER_PCT = 80.0
SLEW_DERATE = 1.0

RAMP_START = 0.1e-9
SETTLE_BASE = 1e-9
SETTLE_PER_PF = 60e-9
SETTLED_SHARE = 0.01
RETRIES = 3

# Transient abstol, in amperes a volt of VDD
ABSTOL_PER_VOLT = 1e-9


class Transient:
    def __init__(self, pin, in_edge, state, slew, load):
        self.pin = pin
        self.in_edge = in_edge
        self.state = dict(state)
        self.slew = slew
        self.load = load

    def start(self):
        return {**self.state, self.pin: 0 if self.in_edge == "rise" else 1}

    def end(self):
        return {**self.state, self.pin: 1 if self.in_edge == "rise" else 0}

    def ramp(self):
        """Full ramp in seconds from the table's slew in ns."""
        return self.slew * 1e-9 / SLEW_DERATE / ((SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100.0)

    def describe(self, cell, corner):
        side = " ".join(f"{name}={value}" for name, value in self.state.items()) or "no side inputs"
        return (f"{cell.name} {corner.name} {self.pin} {self.in_edge} ({side}) "
                f"at slew {self.slew:g} ns, load {self.load * 1e3:g} fF")


class Result:
    def __init__(self, transient):
        self.transient = transient
        self.delay = {}
        self.slew = {}
        self.out_edge = {}
        self.energy = 0.0
        self.load_charge = {}
        self.charge = 0.0


def stop_time(transient):
    return RAMP_START + transient.ramp() + SETTLE_BASE + SETTLE_PER_PF * transient.load


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def input_wave(transient, name, vdd):
    if name != transient.pin:
        value = vdd * transient.state[name]
        return [(0, value), (1000, value)]
    low, high = (0.0, vdd) if transient.in_edge == "rise" else (vdd, 0.0)
    return [(0, low), (RAMP_START, low), (RAMP_START + transient.ramp(), high), (1000, high)]


def transient_deck(cell, corner, netlist, transients, stops, title):
    nodes = [port.lower() for port in cell.ports]
    lines = spice.header(title, corner, netlist)
    lines += [
        f"xdut {' '.join(nodes)} {cell.name}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
    ]
    lines += [f"vin_{name.lower()} {name.lower()} 0 pwl(0 0 1000 0)" for name in cell.inputs]
    lines += [f"cload_{name.lower()} {name.lower()} 0 1f" for name in cell.outputs]
    lines.append(".option " + spice.TRAN_OPTIONS.format(abstol=corner.vdd * ABSTOL_PER_VOLT))
    lines += [".control", "set wr_singlescale"]
    for index, (transient, stop) in enumerate(zip(transients, stops)):
        for name in cell.inputs:
            lines.append(f"alter @vin_{name.lower()}[pwl] = [ {pwl(input_wave(transient, name, corner.vdd))} ]")
        for name in cell.outputs:
            lines.append(f"alter cload_{name.lower()} = {transient.load * 1e-12:.6g}")
        step = stop / 200
        lines.append(f"tran {step:.6g} {stop:.6g} 0 {step * 10:.6g}")
        vectors = [f"v({transient.pin.lower()})"] + [f"v({name.lower()})" for name in cell.outputs]
        vectors += [f"i(vin_{transient.pin.lower()})", "i(vvdd)"]
        lines.append(f"wrdata run{index}.txt {' '.join(vectors)}")
        lines.append("destroy all")
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def moved_level(transient, vdd):
    """Input level at which the input counts as having left its starting rail."""
    share = SETTLED_SHARE if transient.in_edge == "rise" else 1 - SETTLED_SHARE
    return vdd * share


def evaluate(cell, corner, transient, data):
    """Measures one transient; returns a Result, or None when it has not settled."""
    what = transient.describe(cell, corner)
    times = data[0]
    source = data[1]
    waves = dict(zip(cell.outputs, data[2:2 + len(cell.outputs)]))
    input_current = data[2 + len(cell.outputs)]
    supply_current = data[3 + len(cell.outputs)]
    vdd = corner.vdd

    before = logic.outputs_at(cell.functions, transient.start())
    after = logic.outputs_at(cell.functions, transient.end())
    for name, wave in waves.items():
        if abs(wave[0] - vdd * before[name]) > 0.1 * vdd:
            raise measure.MeasureError(f"{what}: {name} starts at {wave[0]:.3g} V, not at {before[name]}")
        if not measure.settled(wave, vdd * after[name], vdd, SETTLED_SHARE):
            return None

    result = Result(transient)
    split = RAMP_START + transient.ramp() / 2
    for name, wave in waves.items():
        if before[name] == after[name]:
            continue
        edge = "rise" if after[name] else "fall"
        try:
            result.delay[name] = measure.delay(times, source, wave, vdd, transient.in_edge, edge,
                                               INPUT_PCT, OUTPUT_PCT)
            result.slew[name] = measure.slew(times, wave, vdd, edge, SLEW_LOWER_PCT, SLEW_UPPER_PCT,
                                             SLEW_DERATE)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{what}: {name}: {error}") from None
        result.out_edge[name] = edge
        result.load_charge[name] = transient.load * 1e-12 * (wave[-1] - wave[0])

        # A slow ramp into a fast stage can give a negative delay, which Liberty allows,
        # but an output cannot cross before its input has left the rail
        moved = measure.first_crossing(times, source, moved_level(transient, vdd), transient.in_edge, "input")
        crossed = measure.last_crossing(times, wave, measure.level(vdd, OUTPUT_PCT), edge, "output")
        if crossed <= moved:
            raise measure.MeasureError(f"{what}: {name} crosses before its input leaves the rail")
    result.energy = measure.supply_energy(times, supply_current, vdd, split)
    result.charge = measure.input_charge(times, input_current, split)
    if not energy_settled(times, supply_current, vdd, split, RAMP_START + transient.ramp()):
        return None
    return result


def energy_settled(times, current, vdd, split, ramp_end):
    """Whether the supply energy to the run's end agrees with that to halfway after the ramp.

    A stage can draw a crowbar current for nanoseconds after the outputs are at
    their rails (AXA3's sum at ss), and the last sample's current is taken as the
    leakage after the edge, so the run must last until the supply has settled too.
    The bound is SETTLED_SHARE of the energy that the supply moves either way, which
    keeps a small net energy (charge handed back as much as drawn) from needing a
    tighter tail than a large one, plus what the transient's abstol gives over the run.
    """
    # A made-up run can end before its ramp does, and has no tail to compare
    check = (ramp_end + times[-1]) / 2
    if not split < check < times[-1]:
        return True
    energy = measure.supply_energy(times, current, vdd, split)
    early_times, early_current = measure.cut(times, current, check)
    earlier = measure.supply_energy(early_times, early_current, vdd, split)
    moved = vdd * measure.integral(times, [abs(value) for value in current])
    bound = SETTLED_SHARE * moved + vdd * vdd * ABSTOL_PER_VOLT * (times[-1] - times[0])
    return abs(energy - earlier) <= bound


def until_settled(count, attempt):
    """Runs attempt(number, waiting) until every transient has a result, at most RETRIES + 1 times.

    attempt runs the transients whose indices are in waiting, with its window
    doubled number times, and returns a result or None for each, and its
    ngspice time. Returns the results, the time and the indices still waiting.
    """
    results = [None] * count
    waiting = list(range(count))
    seconds = 0.0
    for number in range(RETRIES + 1):
        found, elapsed = attempt(number, waiting)
        seconds += elapsed
        for index, result in zip(waiting, found):
            results[index] = result
        waiting = [index for index in waiting if results[index] is None]
        if not waiting:
            break
    return results, seconds, waiting


def run_transients(cell, corner, netlist, folder, transients):
    """Runs the transients as one job; returns their results and the ngspice time."""
    def attempt(number, waiting):
        stops = [stop_time(transients[index]) * 2 ** number for index in waiting]
        run_folder = Path(folder) / f"attempt{number}"
        what = f"{cell.name} {corner.name} job {Path(folder).name}"
        deck = transient_deck(cell, corner, netlist, [transients[index] for index in waiting], stops, what)
        _, elapsed = spice.run(run_folder, deck, what)
        found = []
        for position, index in enumerate(waiting):
            data = spice.read_table(run_folder / f"run{position}.txt", 3 + len(cell.outputs),
                                    transients[index].describe(cell, corner))
            found.append(evaluate(cell, corner, transients[index], data))
        return found, elapsed

    results, seconds, waiting = until_settled(len(transients), attempt)
    if waiting:
        raise measure.MeasureError(f"{transients[waiting[0]].describe(cell, corner)}: "
                                   f"outputs or supply energy not settled after {RETRIES} longer runs")
    return results, seconds


def leakage(cell, corner, netlist, folder):
    """Power from every source, by input vector; returns [(vector, watts)] and the time."""
    lines = spice.header(f"{cell.name} leakage at {corner.name}", corner, netlist)
    lines.append(".option " + spice.OP_OPTIONS)
    states = list(logic.vectors(cell.inputs))
    nodes = [port.lower() for port in cell.ports]
    for index, state in enumerate(states):
        lines.append(f".subckt state{index}")
        lines.append(f"xdut {' '.join(nodes)} {cell.name}")
        lines.append(f"vvdd vdd 0 {corner.vdd:g}")
        lines.append("vvss vss 0 0")
        for name in cell.inputs:
            lines.append(f"vin_{name.lower()} {name.lower()} 0 {corner.vdd * state[name]:g}")
        lines.append(".ends")
        lines.append(f"x{index} state{index}")
        levels = logic.outputs_at(cell.functions, state)
        for name in cell.outputs:
            lines.append(f".nodeset v(x{index}.{name.lower()})={corner.vdd * levels[name]:g}")
    lines += [".control", "op"]
    for index, state in enumerate(states):
        terms = [f"{corner.vdd:g} * i(v.x{index}.vvdd)"]
        terms += [f"{corner.vdd * state[name]:g} * i(v.x{index}.vin_{name.lower()})" for name in cell.inputs]
        lines.append(f"let power{index} = -({' + '.join(terms)})")
        lines.append(f"print power{index}")
        for name in cell.outputs:
            lines.append(f"let level{index}_{name.lower()} = v(x{index}.{name.lower()})")
            lines.append(f"print level{index}_{name.lower()}")
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]

    what = f"{cell.name} {corner.name} leakage"
    log, seconds = spice.run(folder, "\n".join(lines), what)
    names = [f"power{index}" for index in range(len(states))]
    names += [f"level{index}_{name.lower()}" for index in range(len(states)) for name in cell.outputs]
    values = spice.printed(log, names, what)

    found = []
    for index, state in enumerate(states):
        levels = logic.outputs_at(cell.functions, state)
        for name in cell.outputs:
            value = values[f"level{index}_{name.lower()}"]
            if abs(value - corner.vdd * levels[name]) > 0.1 * corner.vdd:
                raise measure.MeasureError(f"{what}: {logic.condition(state)} leaves {name} at {value:.3g} V")
        found.append((state, leakage_power(values[f"power{index}"], corner.vdd, f"{what}: {logic.condition(state)}")))
    return found, seconds


def leakage_power(power, vdd, what):
    """A state's leakage in watts, never less than what the operating point resolves.

    Currents under the op's abstol are not resolved, so a state that draws less
    (a tie cell, in which no device has a voltage across it) is given that bound.
    A power further below zero than the bound is an error.
    """
    resolution = spice.OP_ABSTOL * vdd
    if power < -resolution:
        raise measure.MeasureError(f"{what} gives {power:.3g} W")
    return max(power, resolution)
