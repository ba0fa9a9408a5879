"""The longest path of a routed block in OpenSTA, with the flow's SPEF, against ngspice on its extraction.

block/timing.tcl names the longest path of the corner and its arrival. One ngspice
transient on the Magic extraction moves the path's start once in the same direction,
holds every other input at a level the caller gives, and drives and loads the ports
with the slew and load of the same SDC. The delay is taken from the input's 50 %
crossing to the output's last 50 % crossing, as the Liberty's thresholds are.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from block.exhaustive import path, period, transient
from characterise import corners, measure, spice

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = 0.9, 1.1    # ngspice over OpenSTA
SUPPLIES = ("VDD", "VSS")

SUMMARY = re.compile(r"^timing (\w+) (\w+): longest path (\S+) (rise|fall) to (\S+) (rise|fall), "
                     r"arrival ([-0-9.]+) ns, slack ([-0-9.]+) ns$")
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([A-Za-z_]\w*)\s*;", re.MULTILINE)


class PathError(Exception):
    pass


# OpenSTA
def longest(design, out, sdc, corner):
    """(start, edge, end, edge, arrival in ns) that block/timing.tcl prints for the corner."""
    commands = [f"set ::env(DESIGN_NAME) {{{design}}}",
                f"set ::env(RESULTS_DIR) {{{Path(out).resolve()}}}",
                f"set ::env(SDC_FILE) {{{Path(sdc).resolve()}}}",
                f"source {{{ROOT / 'block' / 'timing.tcl'}}}"]
    try:
        report = period.sta(commands, f"block/timing.tcl on {design}")
    except period.PeriodError as error:
        # The error ends with the script's own message, after OpenSTA's banner when it stops early
        raise PathError(str(error).strip().splitlines()[-1]) from None
    found = [match for match in map(SUMMARY.match, report.splitlines())
             if match and match.group(1) == design and match.group(2) == corner]
    if len(found) != 1:
        raise PathError(f"block/timing.tcl printed {len(found)} longest paths of {design} at {corner}, not one")
    start, start_edge, end, end_edge, arrival = found[0].group(3, 4, 5, 6, 7)
    return start, start_edge, end, end_edge, float(arrival)


def drive(sdc):
    """Input slew in ns and output load in pF that the SDC gives every port."""
    text = Path(sdc).read_text()
    found = {}
    for name, command, ports in (("slew", "set_input_transition", "all_inputs"), ("load", "set_load", "all_outputs")):
        values = re.findall(rf"^\s*{command}\s+(\S+)\s+\[{ports}\]\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise PathError(f"{sdc} gives {len(values)} {command} lines for [{ports}], not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise PathError(f"{sdc}: {command} {values[0]!r} is not a number") from None
        if not (math.isfinite(found[name]) and found[name] > 0):
            raise PathError(f"{sdc}: {command} {values[0]} is not above 0")
    return found["slew"], found["load"]


# Netlists
def directions(verilog, design):
    """Input and output bits of the routed netlist's top module, as OpenROAD's write_verilog declares them."""
    text = Path(verilog).read_text()
    module = re.search(rf"^module {design}\b(.*?)^endmodule", text, re.MULTILINE | re.DOTALL)
    if not module:
        raise PathError(f"{verilog} has no module {design}")
    found = {"input": [], "output": [], "inout": []}
    for direction, msb, lsb, name in DECLARATION.findall(module.group(1)):
        if msb:
            step = 1 if int(lsb) <= int(msb) else -1
            found[direction] += [f"{name}[{bit}]" for bit in range(int(lsb), int(msb) + step, step)]
        else:
            found[direction].append(name)
    if sorted(found["inout"]) != sorted(SUPPLIES):
        raise PathError(f"{verilog}: inout ports {found['inout']}, expected {list(SUPPLIES)}")
    return found["input"], found["output"]


# Held inputs
def levels(holds, inputs):
    """Level of each input bit from NAME=VALUE words, a bus taking an integer whose bit 0 is NAME[0]."""
    found = {}
    for hold in holds:
        name, equals, text = hold.partition("=")
        try:
            value = int(text, 0)
        except ValueError:
            value = -1
        if not equals or value < 0:
            raise PathError(f"hold {hold!r} is not NAME=VALUE with a whole number at or above 0")
        bits = [port for port in inputs if port == name or port.startswith(f"{name}[")]
        if not bits:
            raise PathError(f"hold {hold!r}: the block has no input {name}")
        if bits == [name]:
            if value > 1:
                raise PathError(f"hold {hold!r}: {name} is one bit")
            found[name] = value
            continue
        if value >> len(bits):
            raise PathError(f"hold {hold!r}: {value} does not fit in the {len(bits)} bits of {name}")
        for port in bits:
            found[port] = (value >> int(port[len(name) + 1:-1])) & 1
    return found


# ngspice
def deck(corner, netlist, design, order, inputs, outputs, held, route, drive_values, stop):
    start, edge, end, _ = route
    slew, load = drive_values
    nodes = {port: transient.node(port) for port in order}
    if len(set(nodes.values())) != len(nodes):
        raise PathError(f"two ports of {design} take the same node name in the deck")
    lines = spice.header(f"{design} longest path at {corner.name}, written by block/spice_path.py", corner, netlist)
    lines += [f"xdut {' '.join(nodes[port] for port in order)} {design}",
              f"vvdd {nodes['VDD']} 0 {corner.vdd:g}", f"vvss {nodes['VSS']} 0 0"]
    for port in inputs:
        if port == start:
            first = 0 if edge == "rise" else 1
            # A straight ramp whose 20-80 % time is the SDC's slew
            points = [(0.0, first), (path.EDGE_AT_NS, first), (path.EDGE_AT_NS + slew / 0.6, 1 - first)]
            lines += transient.pwl_source(port, points, corner.vdd)
        else:
            lines.append(f"vin_{nodes[port]} {nodes[port]} 0 {corner.vdd * held[port]:g}")
    lines += [f"cload_{nodes[port]} {nodes[port]} 0 {load:g}p" for port in outputs]
    lines += transient.transient_run(corner, stop, path.MAX_STEP_NS, path.WAVES, [start, end])
    return "\n".join(lines)


def stop_ns(arrival_ns):
    """The edge, then three times OpenSTA's arrival, and never less than a window of the ripple4 path deck."""
    return max(path.WINDOW_NS, math.ceil(path.EDGE_AT_NS + 3 * arrival_ns))


def simulated(data, vdd, route):
    """Delay in ns from the start's 50 % crossing to the end's last, once the end has left its first rail."""
    start, edge, end, end_edge = route
    times, source, target = data
    what = f"{start} {edge} to {end} {end_edge}"
    first, last = (0.0, vdd) if end_edge == "rise" else (vdd, 0.0)
    for moment, value, rail in (("before the edge", target[0], first), ("at the end", target[-1], last)):
        if abs(value - rail) > transient.BAND * vdd:
            raise PathError(f"{what}: {end} is at {value:.4g} V {moment}, not within {transient.BAND:.0%} of "
                            f"{rail:g} V, so the held inputs do not open the path")
    try:
        return measure.delay(times, source, target, vdd, edge, end_edge) * 1e9
    except measure.MeasureError as error:
        raise PathError(f"{what}: {error}") from None


# Comparison
def compare(root, design, out, holds, corner_name="tt_3p30V_27C", sdc=None):
    """OpenSTA's longest path at the corner against ngspice on the extraction, as a dict of figures."""
    out = Path(out)
    sdc = Path(sdc or os.environ.get("SDC_FILE") or Path(root) / "block" / "block.sdc")
    verilog, netlist = out / f"{design}.v", out / f"{design}.spice"
    for what, file in (("routed netlist", verilog), ("extraction", netlist), ("SDC", sdc)):
        if not file.is_file():
            raise PathError(f"no {what} {file}")
    try:
        corner = corners.load(root, corner_name)
        order = transient.subckt_ports(netlist, design)
    except (corners.CornerError, transient.TransientError) as error:
        raise PathError(str(error)) from None

    inputs, outputs = directions(verilog, design)
    if sorted(order) != sorted(inputs + outputs + list(SUPPLIES)):
        raise PathError(f"{netlist}: .subckt {design} has ports {' '.join(order)}, not those of {verilog}")
    start, edge, end, end_edge, arrival = longest(design, out, sdc, corner.name)
    held = levels(holds, inputs)
    missing = [port for port in inputs if port != start and port not in held]
    if missing:
        raise PathError(f"no level for {', '.join(missing)}; hold every input but {start}")

    route = (start, edge, end, end_edge)
    what = f"{design} {start} {edge} to {end} {end_edge} at {corner.name}"
    folder = out / "path"
    try:
        spice.run(folder, deck(corner, netlist, design, order, inputs, outputs, held, route, drive(sdc),
                               stop_ns(arrival)), what)
        data = spice.read_table(folder / path.WAVES, 2, what)
    except spice.SpiceError as error:
        raise PathError(str(error)) from None
    ngspice_ns = simulated(data, corner.vdd, route)
    return {"design": design, "corner": corner.name, "path": f"{start} {edge} to {end} {end_edge}",
            "sta_ns": arrival, "ngspice_ns": ngspice_ns, "ratio": ngspice_ns / arrival}


def check(figures):
    if not LOW <= figures["ratio"] <= HIGH:
        raise PathError(f"{figures['path']}: ngspice {figures['ngspice_ns']:.4g} ns, "
                        f"OpenSTA {figures['sta_ns']:.4g} ns, ratio {figures['ratio']:.3f}, outside {LOW} to {HIGH}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--hold", action="append", default=[], metavar="NAME=VALUE",
                        help="level of an input or a bus (an integer whose bit 0 is NAME[0]); every input "
                             "but the path's start must be held, and the start moves whatever its hold says")
    parser.add_argument("--corner", default="tt_3p30V_27C")
    args = parser.parse_args(argv)
    design = os.environ.get("DESIGN_NAME") or "ripple4"
    out = Path(os.environ.get("RESULTS_DIR") or ROOT / "build" / "block").resolve()
    try:
        figures = compare(ROOT, design, out, args.hold, args.corner)
        print(f"path {design} {figures['corner']}: {figures['path']}, OpenSTA {figures['sta_ns']:.3f} ns, "
              f"ngspice {figures['ngspice_ns']:.3f} ns, ratio {figures['ratio']:.3f}")
        check(figures)
    except (PathError, OSError) as error:
        print(f"path {design}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
