"""All 512 vectors of ripple4 in one ngspice transient at one corner.

Every input is a PWL source that moves at the start of a vector's period on a
straight ramp, every output carries LOAD_PF, and wrdata writes the outputs. Each
output is read just before the next vector's inputs move, and it counts as a
level only within BAND of a rail. The vectors follow a Gray code, as in the
Icarus run, so one input moves at a time, which is the event that the Liberty's
energy tables describe. The run also measures the charge that the VDD source
delivers over the window of the Icarus run's VCD.
"""

import bisect
import re
from pathlib import Path

from characterise import corners, spice

from . import icarus
from .vectors import CHAINS, COUNT, applied, operands

SLEW_NS = 0.2           # 20-80 %, middle of the Liberty slew axis
LOAD_PF = 0.01          # every output, middle of the Liberty load axis
BAND = 0.1              # share of VDD on either side of each rail
MAX_STEP_NS = 0.1
# ngspice's default truncation-error factor for the 512-vector run, in place of
# signoff's 0.15, which took three times as long on the two-chain block and gave
# the same results at both corners (doc/ripple4.md). The path decks keep 0.15.
VECTOR_TRTOL = 7
READ_EARLY_NS = 0.005   # read this long before the next vector's ramp starts

# wrdata writes 8 decimals by default, which merges time points less than 10 fs
# apart late in a microsecond run, so it is asked for 12.
DIGITS = 12

INPUTS = [f"A[{bit}]" for bit in range(4)] + [f"B[{bit}]" for bit in range(4)] + ["CI"]
OUTPUTS = ([f"S[{bit}]" for bit in range(4)] + ["CO"] + [f"D[{bit}]" for bit in range(5)]
           + [f"E[{bit}]" for bit in range(5)])
SUPPLIES = ["VDD", "VSS"]

# Chain and bit of each output in a result
RESULT_BIT = {**{f"S[{bit}]": (0, bit) for bit in range(4)}, "CO": (0, 4),
              **{f"D[{bit}]": (1, bit) for bit in range(5)}, **{f"E[{bit}]": (2, bit) for bit in range(5)}}
WAVES = "outputs.txt"
CHARGE = "vdd_charge"
LOG_TIME = re.compile(r"\btime\s*=\s*([-+0-9.eE]+)")


class TransientError(Exception):
    pass


# Netlist ports
def subckt_ports(netlist, design):
    """Port names of .subckt design, in the order the netlist gives them."""
    path = Path(netlist)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TransientError(f"cannot read netlist {path}: {error}") from None

    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == design.lower():
            found = words[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                found += following[1:].split()
            return found
    raise TransientError(f"{path} has no .subckt {design}")


def ports(netlist):
    """Port names of .subckt ripple4, checked against the block's."""
    path = Path(netlist)
    found = subckt_ports(path, "ripple4")
    expected = set(INPUTS + OUTPUTS + SUPPLIES)
    missing = sorted(expected - set(found))
    unknown = sorted(set(found) - expected)
    if missing or unknown or len(found) != len(expected):
        raise TransientError(f"{path}: .subckt ripple4 has ports {' '.join(found)}; "
                             f"missing {missing or 'none'}, unexpected {unknown or 'none'}")
    return found


def node(port):
    # Brackets would read as vector indices in the control block, so the deck uses plain names
    return port.lower().replace("[", "").replace("]", "")


def instance(netlist):
    return f"xdut {' '.join(node(port) for port in ports(netlist))} ripple4"


# Deck
def ramp_ns():
    return SLEW_NS / 0.6


def level(v, port):
    a, b, ci = operands(v)
    if port == "CI":
        return ci
    word = a if port[0] == "A" else b
    return (word >> int(port[2])) & 1


def pwl_source(port, points, vdd):
    """PWL source from (ns, level) points, four points a line."""
    pairs = [f"{time:.6f}n {vdd * value:g}" for time, value in points]
    lines = [f"vin_{node(port)} {node(port)} 0 pwl("]
    lines += ["+ " + " ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    lines.append("+ )")
    return lines


def input_points(port, period_ns):
    points = [(0.0, level(applied(0), port))]
    for slot in range(1, COUNT):
        old, new = level(applied(slot - 1), port), level(applied(slot), port)
        if new != old:
            points += [(slot * period_ns, old), (slot * period_ns + ramp_ns(), new)]
    return points


def deck(corner, netlist, period_ns):
    lines = spice.header(f"ripple4, {COUNT} vectors at {corner.name}, period {period_ns:g} ns, "
                         "written by block/exhaustive/transient.py",
                         corner, netlist)
    lines += [instance(netlist), f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for port in INPUTS:
        lines += pwl_source(port, input_points(port, period_ns), corner.vdd)
    lines += [f"cload_{node(port)} {node(port)} 0 {LOAD_PF:g}p" for port in OUTPUTS]
    lines += transient_run(corner, COUNT * period_ns, MAX_STEP_NS, WAVES, OUTPUTS,
                           charge_measure(*energy_window(period_ns)), trtol=VECTOR_TRTOL)
    return "\n".join(lines)


def options(corner, trtol=None):
    """signoff's transient options, with another trtol where one is given."""
    text = spice.TRAN_OPTIONS.format(abstol=corner.vdd * 1e-9)
    if trtol is None:
        return text
    text, count = re.subn(r"\btrtol=\S+", f"trtol={trtol:g}", text)
    if count != 1:
        raise TransientError(f"the transient options hold {count} trtol settings, not one")
    return text


def transient_run(corner, stop_ns, max_step_ns, waves, ports, measures=(), trtol=None):
    """Options and control block: one transient, the measures, the ports' voltages written to waves."""
    written = " ".join(f"v({node(port)})" for port in ports)
    return [".option " + options(corner, trtol),
            ".control", "set wr_singlescale", f"set numdgt={DIGITS}",
            f"tran {max_step_ns / 10:g}n {stop_ns:.6f}n 0 {max_step_ns:g}n",
            *measures,
            f"wrdata {waves} {written}",
            f"echo {spice.DONE}", "quit", ".endc", ".end", ""]


# Supply energy
def energy_window(period_ns):
    """Start and end in ns: from the first read, where the VCD starts, to the end of the last vector."""
    return period_ns - icarus.STEP_NS, COUNT * period_ns


def charge_measure(start_ns, stop_ns):
    """Control lines that print the charge into vvdd between the two times."""
    return [f"meas tran {CHARGE} integ i(vvdd) from={start_ns:.6f}n to={stop_ns:.6f}n", f"print {CHARGE}"]


def supply_energy(folder, vdd):
    """Energy in joules that the VDD source delivered over the window, from the run's log."""
    log = Path(folder) / "run.log"
    what = f"ngspice in {Path(folder)}"
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TransientError(f"{what}: cannot read {log}: {error}") from None
    try:
        charge = spice.printed(text, [CHARGE], what)[CHARGE]
    except spice.SpiceError as error:
        raise TransientError(str(error)) from None

    # ngspice gives the current into the source's positive terminal, so a supply that delivers reads negative
    energy = -vdd * charge
    if not energy > 0:
        raise TransientError(f"{what}: the VDD source delivered {energy:.4g} J over the window, not a positive energy")
    return energy


# Waveform reader
def vector_at(seconds, period_ns):
    return applied(min(COUNT - 1, max(0, int(seconds * 1e9 // period_ns))))


def read_waves(path, period_ns):
    path = Path(path)
    if not path.is_file():
        raise TransientError(f"ngspice wrote no {path}, so no vector was read")
    times, rows = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        vector = vector_at(times[-1], period_ns) if times else 0
        where = f"{path.name} line {number}, in vector {vector}"
        if len(words) != 1 + len(OUTPUTS):
            raise TransientError(f"{where}: {len(words)} columns, not {1 + len(OUTPUTS)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TransientError(f"{where}: not numeric: {line.strip()!r}") from None
        if times and row[0] <= times[-1]:
            raise TransientError(f"{where}: time goes back")
        times.append(row[0])
        rows.append(row[1:])
    return times, rows


def sample(times, rows, column, seconds):
    index = bisect.bisect_left(times, seconds)
    if times[index] == seconds or index == 0:
        return rows[index][column]
    share = (seconds - times[index - 1]) / (times[index] - times[index - 1])
    return rows[index - 1][column] + share * (rows[index][column] - rows[index - 1][column])


def results(path, vdd, period_ns, count=COUNT):
    """Result ((CO << 4) | S, D, E) of each vector of the first count periods in a wrdata file."""
    times, rows = read_waves(path, period_ns)
    results = {}
    for slot in range(count):
        v = applied(slot)
        read_ns = (slot + 1) * period_ns - READ_EARLY_NS
        if not times or times[-1] < read_ns * 1e-9:
            end = f"ends at {times[-1] * 1e9:.4g} ns" if times else "is empty"
            raise TransientError(f"vector {v}: {Path(path).name} {end}, before the read at {read_ns:.4g} ns")
        result = [0] * len(CHAINS)
        for column, port in enumerate(OUTPUTS):
            value = sample(times, rows, column, read_ns * 1e-9)
            if abs(value) <= BAND * vdd:
                bit = 0
            elif abs(value - vdd) <= BAND * vdd:
                bit = 1
            else:
                raise TransientError(f"vector {v}: {port} is at {value:.4g} V at {read_ns:.4g} ns, "
                                     f"not within {BAND:.0%} of VDD ({vdd:g} V) of a rail")
            chain, place = RESULT_BIT[port]
            result[chain] |= bit << place
        results[v] = tuple(result)
    return results


# Run
def stopped_at(folder, period_ns):
    """Where a failed run stopped, from the time ngspice names in its log."""
    log = Path(folder) / "run.log"
    found = LOG_TIME.findall(log.read_text()) if log.is_file() else []
    for text in reversed(found):
        try:
            return f"stopped in vector {vector_at(float(text), period_ns)}"
        except ValueError:
            continue
    return "names no time in its log, so the vector is not known"


def run(root, corner_name, netlist, period_ns, folder):
    try:
        corner = corners.load(root, corner_name)
    except corners.CornerError as error:
        raise TransientError(str(error)) from None
    if not Path(netlist).is_file():
        raise TransientError(f"no netlist {netlist}")
    if not period_ns > READ_EARLY_NS + ramp_ns():
        raise TransientError(f"period {period_ns} ns is shorter than an input ramp")

    what = f"ripple4 {corner.name}, {COUNT} vectors"
    try:
        spice.run(folder, deck(corner, netlist, period_ns), what)
    except spice.SpiceError as error:
        raise TransientError(f"{error}; the run {stopped_at(folder, period_ns)}") from None
    try:
        return results(Path(folder) / WAVES, corner.vdd, period_ns)
    except TransientError as error:
        raise TransientError(f"{what}: {error}") from None
