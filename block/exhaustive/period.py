"""Vector period of the exhaustive run from OpenSTA's longest path through ripple4."""

import math
import re
import subprocess
import tempfile
from pathlib import Path

from . import transient

MARGIN = 2.0
STEP_NS = 0.5
DONE = "ripple4-sta-complete"

STARTPOINT = re.compile(r"^Startpoint:\s+(\S+)\s+\(input port\)")
ENDPOINT = re.compile(r"^Endpoint:\s+(\S+)\s+\(output port\)")
EDGE = re.compile(r"^\s*[-0-9.]+\s+[-0-9.]+\s+([v^])\s+(\S+)\s+\((in|out)\)\s*$")
ARRIVAL = re.compile(r"^\s*([-0-9.]+)\s+data arrival time\s*$")


class PeriodError(Exception):
    pass


# OpenSTA
def setup(lib, verilog):
    for path in (lib, verilog):
        if not Path(path).is_file():
            raise PeriodError(f"no file {path}")
    return [
        f"read_liberty {{{Path(lib).resolve()}}}",
        f"read_verilog {{{Path(verilog).resolve()}}}",
        "link_design ripple4",
        f"set_input_transition {transient.SLEW_NS:g} [all_inputs]",
        f"set_load {transient.LOAD_PF:g} [all_outputs]",
    ]


def sta(commands, what):
    """Runs OpenSTA on the commands in a temporary folder; returns its output."""
    with tempfile.TemporaryDirectory(prefix="ripple4-sta-") as folder:
        script = Path(folder) / "run.tcl"
        script.write_text("\n".join(commands + [f"puts {DONE}"]) + "\n")
        try:
            finished = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder,
                                      stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except FileNotFoundError:
            raise PeriodError(f"{what}: sta (OpenSTA) is not installed") from None
    output = finished.stdout + finished.stderr
    errors = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if finished.returncode != 0 or errors or DONE not in output:
        detail = errors[0] if errors else output.strip()[-300:]
        raise PeriodError(f"{what}: sta exited with {finished.returncode}: {detail}")
    return output


def paths(report):
    """Every path of a report_checks listing as (start, start edge, end, end edge, ns)."""
    found = []
    blocks = report.split("Startpoint:")[1:]
    if not blocks:
        raise PeriodError("the sta report holds no path")
    for block in blocks:
        lines = ("Startpoint:" + block).splitlines()
        start = STARTPOINT.match(lines[0])
        end = next((ENDPOINT.match(line) for line in lines if line.startswith("Endpoint:")), None)
        edges = {match.group(3): (match.group(2), match.group(1))
                 for match in (EDGE.match(line) for line in lines) if match}
        arrivals = [match for match in (ARRIVAL.match(line) for line in lines) if match]
        if not (start and end and len(arrivals) == 1 and set(edges) == {"in", "out"}
                and edges["in"][0] == start.group(1) and edges["out"][0] == end.group(1)):
            raise PeriodError(f"unparsed sta path from {lines[0]!r}")
        edge = {"^": "rise", "v": "fall"}
        found.append((start.group(1), edge[edges["in"][1]], end.group(1), edge[edges["out"][1]],
                      float(arrivals[0].group(1))))
    return found


def worst(found):
    start, start_edge, end, end_edge, delay = max(found, key=lambda path: path[4])
    return delay, f"{start} {start_edge} to {end} {end_edge}"


def longest(root, lib, verilog):
    """Longest input-to-output delay in ns, the worst of rise and fall, and its path."""
    lib, verilog = Path(root) / lib, Path(root) / verilog
    commands = setup(lib, verilog)

    # Only the block's outputs end a path, so that the sign's open CO does not
    commands.append("report_checks -from [all_inputs] -to [all_outputs] -unconstrained -path_delay max "
                    "-group_path_count 1000 -endpoint_path_count 2 -digits 4")
    return worst(paths(sta(commands, f"longest path of {verilog.name} on {lib.name}")))


def vector_period(delay_ns):
    if not (isinstance(delay_ns, (int, float)) and math.isfinite(delay_ns) and delay_ns > 0):
        raise PeriodError(f"delay {delay_ns!r} ns is not a positive number")
    steps = math.ceil(round(MARGIN * delay_ns / STEP_NS, 9))
    return steps * STEP_NS
