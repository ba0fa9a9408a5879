"""Four carry paths of ripple4 timed by ngspice against OpenSTA on the committed Liberty.

One transient moves CI, then A[2], then B[1], then CI again, each up and then
down in a window of its own, with the side inputs held so that each input
reaches one output. CI reaches S[1] through bit0's CO and bit1's S, A[2] reaches
CO through bit2's CO and bit3's CO, and B[1] reaches D[2] of chain 2 through
b_inv1, sub1's CO and sub2's S, each path ending in its output buffer. In chain
3, CI reaches E[1] through xnor0's CO and xnor1's S, with no buffer. OpenSTA
times the same edges with the same slew and loads. The ngspice figure holds the
wire capacitance of the netlist it runs on (the routed layout's when it is the
extraction), which the Liberty sum lacks.
"""

import bisect
from pathlib import Path

from characterise import corners, measure, spice

from . import period, transient

# Input, output and the sense from one to the other
PATHS = [("CI", "S[1]", "positive"), ("A[2]", "CO", "positive"), ("B[1]", "D[2]", "negative"),
         ("CI", "E[1]", "positive")]
EDGES = ["rise", "fall"]
OPPOSITE = {"rise": "fall", "fall": "rise"}

# Side inputs: A[0] != B[0] passes CI to the CO of bit0 and xnor0, A[1] = 0 opens
# bit1 S to its CI and sets sub1's CO to its B, A[1] = B[1] opens xnor1's S to its
# CI, A[2] = ~B[2] opens sub2's S to its CI, A[3] != B[3] passes bit3 CI to CO
SIDE = {"A[0]": 1, "B[0]": 0, "A[1]": 0, "B[1]": 0, "A[2]": 0, "B[2]": 1,
        "A[3]": 1, "B[3]": 0, "CI": 0}

WINDOW_NS = 5.0
EDGE_AT_NS = 0.5        # input ramp start within its window
MAX_STEP_NS = 0.02
LOW, HIGH = 0.75, 1.33  # ngspice over Liberty
WAVES = "path.txt"


class PathError(Exception):
    pass


def windows():
    """(input, output, input edge, output edge, window start in ns) in the order the deck runs them."""
    found = []
    for source, target, sense in PATHS:
        for edge in EDGES:
            target_edge = edge if sense == "positive" else OPPOSITE[edge]
            found.append((source, target, edge, target_edge, len(found) * WINDOW_NS))
    return found


def edge_name(source_edge, target_edge):
    return source_edge if source_edge == target_edge else f"{source_edge} to {target_edge}"


# ngspice
def input_source(port, vdd):
    moves = [start + EDGE_AT_NS for source, _, _, _, start in windows() if source == port]
    if not moves:
        return [f"vin_{transient.node(port)} {transient.node(port)} 0 {vdd * SIDE[port]:g}"]
    points, value = [(0.0, SIDE[port])], SIDE[port]
    for at in moves:
        points += [(at, value), (at + transient.ramp_ns(), 1 - value)]
        value = 1 - value
    return transient.pwl_source(port, points, vdd)


def deck(corner, netlist):
    lines = spice.header(f"ripple4 carry paths at {corner.name}, written by block/exhaustive/path.py",
                         corner, netlist)
    lines += [transient.instance(netlist), f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for port in transient.INPUTS:
        lines += input_source(port, corner.vdd)
    lines += [f"cload_{transient.node(port)} {transient.node(port)} 0 {transient.LOAD_PF:g}p"
              for port in transient.OUTPUTS]
    lines += transient.transient_run(corner, len(windows()) * WINDOW_NS, MAX_STEP_NS, WAVES,
                                     [port for source, target, _ in PATHS for port in (source, target)])
    return "\n".join(lines)


def simulated(data, vdd):
    """Delay in ns of each window's edge, 50 % to the output's last 50 % crossing."""
    times = data[0]
    stop = len(windows()) * WINDOW_NS
    if times[-1] * 1e9 < stop - MAX_STEP_NS:
        raise PathError(f"the waveform ends at {times[-1] * 1e9:.4g} ns, before {stop:g} ns")
    delays = []
    for source, target, edge, target_edge, start in windows():
        what = f"{source} {edge} to {target} {target_edge}"
        # CI starts two paths, so the columns go by the path and not by its input
        column = 1 + 2 * [path[:2] for path in PATHS].index((source, target))
        first = bisect.bisect_left(times, start * 1e-9)
        last = bisect.bisect_right(times, (start + WINDOW_NS) * 1e-9)
        window = [values[first:last] for values in data]
        rail = vdd if target_edge == "rise" else 0.0
        if abs(window[column + 1][-1] - rail) > transient.BAND * vdd:
            raise PathError(f"{what}: {target} ends its window at {window[column + 1][-1]:.4g} V")
        try:
            seconds = measure.delay(window[0], window[column], window[column + 1], vdd, edge, target_edge)
        except measure.MeasureError as error:
            raise PathError(f"{what}: {error}") from None
        delays.append(seconds * 1e9)
    return delays


# OpenSTA
def liberty(lib, verilog):
    commands = period.setup(lib, verilog)
    for source, target, edge, target_edge, _ in windows():
        commands.append(f"report_checks -{edge}_from [get_ports {{{source}}}] "
                        f"-{target_edge}_to [get_ports {{{target}}}] -unconstrained -digits 4")
    found = period.paths(period.sta(commands, f"carry paths on {Path(lib).name}"))
    wanted = [(source, edge, target, target_edge) for source, target, edge, target_edge, _ in windows()]
    if [path[:4] for path in found] != wanted:
        raise PathError(f"sta reported {[path[:4] for path in found]}, not {wanted}")
    return [path[4] for path in found]


# Comparison
def check(rows):
    outside = [row for row in rows if not LOW <= row["ratio"] <= HIGH]
    if outside:
        listed = "; ".join(f"{row['path']} {row['edge']}: ngspice {row['ngspice_ns']:.4g} ns, "
                           f"Liberty {row['liberty_ns']:.4g} ns, ratio {row['ratio']:.3f}"
                           for row in outside)
        raise PathError(f"ratio outside {LOW} to {HIGH}: {listed}")
    return rows


def compare(root, corner_name, netlist, folder):
    try:
        corner = corners.load(root, corner_name)
        if not Path(netlist).is_file():
            raise PathError(f"no netlist {netlist}")
        what = f"ripple4 carry paths at {corner.name}"
        spice.run(folder, deck(corner, netlist), what)
        data = spice.read_table(Path(folder) / WAVES, 2 * len(PATHS), what)
        lib = Path(root) / "lib" / Path(corner.lib).name
        sums = liberty(lib, Path(root) / "block" / "ripple4.v")
    except (corners.CornerError, spice.SpiceError, period.PeriodError,
            transient.TransientError) as error:
        raise PathError(str(error)) from None

    rows = []
    delays = simulated(data, corner.vdd)
    for (source, target, edge, target_edge, _), ngspice_ns, liberty_ns in zip(windows(), delays, sums):
        if liberty_ns <= 0:
            raise PathError(f"{source} {edge} to {target} {target_edge}: Liberty arrival {liberty_ns} ns")
        rows.append({"path": f"{source} -> {target}", "edge": edge_name(edge, target_edge),
                     "ngspice_ns": ngspice_ns, "liberty_ns": liberty_ns, "ratio": ngspice_ns / liberty_ns})
    return check(rows)
