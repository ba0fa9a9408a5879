"""ripple4's energy over the exhaustive vectors, OpenSTA's report_power against ngspice.

OpenROAD extracts the routed wires of the odb into SPEF with the kit's RCX rules,
and OpenSTA reads the typical Liberty, the routed netlist, that SPEF and the VCD of
the Icarus run and reports power. Its total times the VCD's window is compared with
the energy that the block's VDD source delivers in the ngspice run at the same
corner over the same window. Neither side counts the charge that the ideal input
sources put on the input nets, and both count the loads on the outputs.
"""

import math
import re
import subprocess
from pathlib import Path

from characterise import spice

from . import transient

LOW, HIGH = 0.9, 1.1    # OpenSTA over ngspice
SCOPE = "bench/dut"

# block/ripple4.v leaves the sign's CO open, so that pin drives no net that the SPEF could annotate
OPEN_PINS = ("sign/CO",)
SPEF = "ripple4.spef"
DONE = "ripple4-power-complete"

# Time units of a VCD in ns
TIME_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
TIMESCALE = re.compile(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end")
VCD_LINE = re.compile(r"^(#\d+|[01xzXZ]\S+|[bB][01xzXZ]+\s+\S+|[rR]\S+\s+\S+|\$\w+(\s.*)?)$")

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
COLUMNS = ("internal", "switching", "leakage", "total")
HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$")
UNITS = re.compile(r"^\s+Power\s+Power\s+Power\s+Power\s+\((.*)\)\s*$")
ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([-0-9.]+)%\s*$")
DASHES = re.compile(r"^-+$")
SHARES = re.compile(r"^(\s+[-0-9.]+%){3}\s*$")

# report_power -digits 6 rounds every figure to seven significant digits
ROUNDING = 1e-6


class PowerError(Exception):
    pass


# Tools
def tool(what, arguments, folder, log):
    """Runs OpenROAD or OpenSTA on a script in folder; any error or warning fails."""
    try:
        finished = subprocess.run(arguments, cwd=folder, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True)
    except FileNotFoundError:
        raise PowerError(f"{what}: {arguments[0]} is not installed") from None
    output = finished.stdout + finished.stderr
    (Path(folder) / log).write_text(output)
    problems = [line for line in output.splitlines()
                if line.startswith(("Error", "Warning", "[ERROR", "[WARNING"))]
    if finished.returncode != 0 or problems or DONE not in output.splitlines():
        detail = problems[0] if problems else output.strip()[-300:]
        raise PowerError(f"{what}: {arguments[0]} exited with {finished.returncode}: {detail}; "
                         f"see {Path(folder) / log}")
    return output


def rules():
    try:
        path = spice.kit() / "libs.tech" / "librelane" / "openrcx" / "IHP_rcx_patterns.rules"
    except spice.SpiceError as error:
        raise PowerError(str(error)) from None
    if not path.is_file():
        raise PowerError(f"the kit has no RCX rules {path}")
    return path


def extract(odb, folder):
    """SPEF of the routed wires, from OpenROAD's RCX on the odb."""
    odb, folder = Path(odb), Path(folder)
    if not odb.is_file():
        raise PowerError(f"no routed database {odb}")
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder / SPEF
    spef.unlink(missing_ok=True)
    script = [f"read_db {{{odb.resolve()}}}",
              "define_process_corner -ext_model_index 0 typical",
              f"extract_parasitics -ext_model_file {{{rules()}}}",
              f"write_spef {{{spef.resolve()}}}",
              f"puts {DONE}"]
    (folder / "rcx.tcl").write_text("\n".join(script) + "\n")
    tool(f"RCX on {odb.name}", ["openroad", "-no_init", "-exit", "rcx.tcl"], folder, "rcx.log")
    if not spef.is_file() or "*D_NET" not in spef.read_text():
        raise PowerError(f"RCX on {odb.name} wrote no net into {spef}")
    return spef


def commands(top, lib, verilog, spef, vcd, period_ns):
    lines = [f"read_liberty {{{Path(lib).resolve()}}}",
             f"read_verilog {{{Path(verilog).resolve()}}}",
             f"link_design {top}",
             f"set_input_transition {transient.SLEW_NS:g} [all_inputs]",
             f"set_load {transient.LOAD_PF:g} [all_outputs]"]
    if spef:
        lines.append(f"read_spef {{{Path(spef).resolve()}}}")

    # read_vcd stops without a clock, though nothing in the block is clocked
    lines += [f"create_clock -name vectors -period {period_ns:g}",
              f"read_vcd -scope {SCOPE} {{{Path(vcd).resolve()}}}"]
    if spef:
        lines += ["puts {== parasitics}", "report_parasitic_annotation -report_unannotated"]
    lines += ["puts {== activities}", "report_activity_annotation -report_unannotated",
              "puts {== power}", "report_power -digits 6",
              f"puts {DONE}"]
    return lines


def sta(lines, folder, what):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "power.tcl").write_text("\n".join(lines) + "\n")
    return tool(what, ["sta", "-no_init", "-exit", "power.tcl"], folder, "sta.log")


# VCD
def vcd_window(path):
    """First and last time of a VCD, in ns."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PowerError(f"cannot read VCD {path}: {error}") from None
    timescale = TIMESCALE.search(text)
    if not timescale:
        raise PowerError(f"VCD {path} has no $timescale that can be read")
    unit = int(timescale.group(1)) * TIME_UNITS[timescale.group(2)]
    if "$enddefinitions" not in text:
        raise PowerError(f"VCD {path} has no $enddefinitions")

    times = []
    body = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not body:
            body = line.startswith("$enddefinitions")
            continue
        if not line:
            continue
        if not VCD_LINE.match(line):
            raise PowerError(f"VCD {path} line {number}: cannot read {line!r}")
        if line.startswith("#"):
            time = int(line[1:])
            if times and time <= times[-1]:
                raise PowerError(f"VCD {path} line {number}: time goes back")
            times.append(time)
    if len(times) < 2:
        raise PowerError(f"VCD {path} holds {len(times)} time stamps, so it spans no time")
    return times[0] * unit, times[-1] * unit


def check_window(vcd, period_ns):
    start, end = vcd_window(vcd)
    expected = transient.energy_window(period_ns)
    if not (math.isclose(start, expected[0], abs_tol=1e-6) and math.isclose(end, expected[1], abs_tol=1e-6)):
        raise PowerError(f"VCD {vcd} spans {start:g} to {end:g} ns, not the window "
                         f"{expected[0]:g} to {expected[1]:g} ns of the vectors")
    return start, end


# report_power and the annotation reports
def sections(output):
    found = {}
    name = None
    for line in output.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            found[name] = []
        elif line == DONE:
            name = None
        elif name:
            found[name].append(line)
    return found


def section(found, name):
    if name not in found:
        raise PowerError(f"sta printed no {name} report")
    return [line for line in found[name] if line.strip()]


def listed(lines, heading, what):
    """Names indented under a 'Found N ...' heading, with N checked."""
    for index, line in enumerate(lines):
        match = re.match(rf"^Found (\d+) {heading}\.$", line)
        if match:
            names = []
            for following in lines[index + 1:]:
                if not following.startswith(" "):
                    break
                names.append(following.strip())
            if len(names) != int(match.group(1)):
                raise PowerError(f"{what}: {match.group(1)} {heading} found but {len(names)} listed")
            return names
    raise PowerError(f"{what}: no line 'Found N {heading}.'")


def check_parasitics(lines):
    what = "report_parasitic_annotation"
    for line in lines:
        if not (line.startswith(" ") or re.match(r"^Found \d+ (partially )?unannotated drivers\.$", line)):
            raise PowerError(f"{what}: cannot read {line!r}")
    missing = [name for name in listed(lines, "unannotated drivers", what)
               if name not in transient.SUPPLIES + list(OPEN_PINS)]
    partial = listed(lines, "partially unannotated drivers", what)
    if missing or partial:
        raise PowerError(f"{what}: no wires from the SPEF on {', '.join(missing + partial)}")


def check_activities(lines):
    what = "report_activity_annotation"
    counts, unannotated = {}, []
    heading = False
    for line in lines:
        count = re.match(r"^(\w+)\s+(\d+)$", line)
        if count and not heading:
            counts[count.group(1)] = int(count.group(2))
        elif line == "Unannotated pins:":
            heading = True
        elif heading and line.startswith(" "):
            unannotated.append(line.strip())
        else:
            raise PowerError(f"{what}: cannot read {line!r}")
    if not counts.get("vcd") or set(counts) - {"vcd", "unannotated"}:
        raise PowerError(f"{what}: pins by origin {counts or 'not given'}, not all from the VCD")
    if len(unannotated) != counts.get("unannotated", 0):
        raise PowerError(f"{what}: {counts.get('unannotated', 0)} pins without activity but {len(unannotated)} listed")

    # The VCD holds the cell pins only, so the block's own ports may go without
    cells = [name for name in unannotated if "/" in name]
    if cells:
        raise PowerError(f"{what}: the VCD gives no activity for {', '.join(cells)}")
    return counts["vcd"]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PowerError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PowerError(f"{what}: {text}")
    return value


def read_power(lines):
    """Rows of a report_power table in watts, by group."""
    what = "report_power"
    if len(lines) < 2 or not HEADER.match(lines[0]):
        raise PowerError(f"{what}: no header 'Group Internal Switching Leakage Total'")
    units = UNITS.match(lines[1])
    if not units:
        raise PowerError(f"{what}: cannot read the units line {lines[1]!r}")
    if units.group(1) != "Watts":
        raise PowerError(f"{what}: power in {units.group(1)}, not in Watts")

    rows = {}
    for line in lines[2:]:
        if DASHES.match(line) or SHARES.match(line):
            continue
        match = ROW.match(line)
        if not match or match.group(1) not in GROUPS:
            raise PowerError(f"{what}: cannot read {line!r}")
        if match.group(1) in rows:
            raise PowerError(f"{what}: {match.group(1)} appears twice")
        rows[match.group(1)] = {column: number(text, f"{what} {match.group(1)} {column}")
                                for column, text in zip(COLUMNS, match.groups()[1:5])}
    missing = [group for group in GROUPS if group not in rows]
    if missing:
        raise PowerError(f"{what}: no row {', '.join(missing)}")

    total = rows["Total"]
    parts = total["internal"] + total["switching"] + total["leakage"]
    groups = sum(rows[group]["total"] for group in GROUPS[:-1])
    scale = ROUNDING * sum(abs(value) for value in total.values())
    if abs(parts - total["total"]) > scale or abs(groups - total["total"]) > scale:
        raise PowerError(f"{what}: the total {total['total']:g} W is neither the sum of its parts "
                         f"{parts:g} W nor of the groups {groups:g} W")
    if not total["total"] > 0 or total["switching"] < 0 or total["leakage"] < 0:
        raise PowerError(f"{what}: total {total['total']:g} W, switching {total['switching']:g} W, "
                         f"leakage {total['leakage']:g} W")
    return rows


def read_report(output, spef=True):
    """Total power by column in watts, after the annotation checks."""
    found = sections(output)
    if spef:
        check_parasitics(section(found, "parasitics"))
    check_activities(section(found, "activities"))
    return read_power(section(found, "power"))["Total"]


# Comparison
def check(figures):
    if not LOW <= figures["ratio"] <= HIGH:
        raise PowerError(f"OpenSTA gives {figures['sta_pj']:.4g} pJ and ngspice {figures['ngspice_pj']:.4g} pJ, "
                         f"ratio {figures['ratio']:.3f}, outside {LOW} to {HIGH}")
    return figures


def compare(root, corner, verilog, odb, vcd, period_ns, ngspice_joules, folder):
    """OpenSTA's energy over the VCD's window against the ngspice supply energy, by figure."""
    if not (isinstance(ngspice_joules, float) and math.isfinite(ngspice_joules) and ngspice_joules > 0):
        raise PowerError(f"ngspice supply energy {ngspice_joules!r} J is not a positive number")
    lib = Path(root) / "lib" / Path(corner.lib).name
    for path in (lib, verilog, vcd):
        if not Path(path).is_file():
            raise PowerError(f"no file {path}")
    start, end = check_window(vcd, period_ns)

    spef = extract(odb, folder)
    output = sta(commands("ripple4", lib, verilog, spef, vcd, period_ns), folder,
                 f"report_power of ripple4 on {lib.name}")
    watts = read_report(output)

    seconds = (end - start) * 1e-9
    figures = {f"{column}_pj": watts[column] * seconds * 1e12 for column in COLUMNS}
    figures.update({"watts": watts["total"], "window_ns": end - start, "start_ns": start, "end_ns": end,
                    "sta_pj": figures["total_pj"], "ngspice_pj": ngspice_joules * 1e12,
                    "lib": lib})
    figures["ratio"] = figures["sta_pj"] / figures["ngspice_pj"]
    return figures
