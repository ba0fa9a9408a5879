"""The swing bench: one transient over the Eulerian walk of a cell's inputs.

Every input is an ideal source with a 0.1 ns edge into an evt_inv_1, so the
source holds the complement of the input. The cell's outputs each carry four
evt_inv_1, and a .meas samples each output 5 ns after the source edge of every
change, which leaves the cell 5 ns less its driver's delay. The cell, driver
and loads come from the netlist that signoff hands over, connected by port name.
A deck with probes inside the cell also writes the pins' waveforms, from which
the walk's delays are taken.
"""

import math
import os
import re
import subprocess
from pathlib import Path

from characterise import libread
from characterise import spice as characterise_spice

from . import sequence
from .levels import SwingError

# Walk timing; each sample falls 1 ns before the next change
PERIOD = 6e-9
SETTLE = 5e-9
EDGE = 0.1e-9
# Output step, which ngspice also takes as its longest time step
STEP = 0.2e-9

# Waveforms of the cell's pins, written where the deck has probes
WAVES = "walk.txt"
# Tolerances of a deck with probes, whose waveforms may be timed; at ngspice's own the EMA's
# slowest delay reads 4 % longer than at the characteriser's, and 0.2 % longer at these
DELAY_OPTIONS = "reltol=1e-4 trtol=1"

# Drivers and loads
DRIVER = "evt_inv_1"
LOAD = "evt_inv_1"
FANOUT = 4
SUPPLY_NETS = {"VDD": "vdd", "VSS": "0"}

MEASURED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!", re.I)
# ngspice exits 0 after most errors, so its log is read for them
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|singular|can't parse|ignored|no such vector", re.I)


def cell_pins(path, cell, error=SwingError):
    """(inputs, {output: function or None}) of a cell in a Liberty file, in file order."""
    library = libread.read(path)
    group = library.one("cell", cell)
    if group is None:
        raise error(f"{path} has no cell {cell}")
    inputs, functions = [], {}
    for pin in group.find("pin"):
        direction = pin.value("direction")
        if direction == "input":
            inputs.append(pin.args[0])
        elif direction == "output":
            functions[pin.args[0]] = pin.value("function")
    return inputs, functions


def liberty_pins(path, cell):
    """(inputs, {output: function}) of a cell in a Liberty file, in file order."""
    inputs, functions = cell_pins(path, cell)
    for output, function in functions.items():
        if not function:
            raise SwingError(f"{cell} output {output} has no function in {path}")
    if not inputs or not functions:
        raise SwingError(f"{cell} in {path} has {len(inputs)} inputs and {len(functions)} outputs")
    return inputs, functions


def subckt_ports(text, cell):
    """Ports of .subckt cell in a netlist's text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise SwingError(f"the netlist has no .subckt {cell}")


def instance(name, cell, ports, nets):
    """An X line for cell with each port on nets[port]."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SwingError(f"{cell} port {', '.join(missing)} is neither a Liberty pin nor a supply")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def nanoseconds(seconds):
    return f"{seconds * 1e9:.6g}n"


def sample_times(changes):
    return [change * PERIOD + SETTLE for change in range(1, changes + 1)]


def source(pin, walk):
    """PWL source of one input; the driver inverts, so the source holds the complement."""
    levels = ["{vdd}" if not vector[pin] else "0" for vector in walk]
    points = [f"0 {levels[0]}"]
    for change in range(1, len(walk)):
        if levels[change] != levels[change - 1]:
            start = change * PERIOD
            points += [f"{nanoseconds(start)} {levels[change - 1]}", f"{nanoseconds(start + EDGE)} {levels[change]}"]
    return f"vsource_{pin.lower()} source_{pin.lower()} 0 pwl({' '.join(points)})"


def deck(cell, inputs, outputs, probes, header, netlist):
    """The deck's text; probes maps a probe's name to its node inside the cell."""
    text = Path(netlist).read_text()
    cell_ports = subckt_ports(text, cell)
    driver_ports = subckt_ports(text, DRIVER)
    load_ports = subckt_ports(text, LOAD)
    walk = sequence.vectors(inputs)
    changes = len(walk) - 1
    times = sample_times(changes)

    lines = [
        f"* swing of {cell}: {changes} changes between {2 ** len(inputs)} input vectors",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* supply",
        "vsupply vdd 0 {vdd}",
        "",
        f"* inputs through {DRIVER}",
    ]
    for pin in inputs:
        lines.append(source(pin, walk))
        lines.append(instance(f"xdrive_{pin.lower()}", DRIVER, driver_ports,
                              {"A": f"source_{pin.lower()}", "Y": pin.lower(), **SUPPLY_NETS}))

    lines += ["", "* cell under test"]
    nets = {pin: pin.lower() for pin in [*inputs, *outputs]} | SUPPLY_NETS
    lines.append(instance("xdut", cell, cell_ports, nets))

    lines += ["", f"* {FANOUT} {LOAD} on each output"]
    for output in outputs:
        for number in range(1, FANOUT + 1):
            lines.append(instance(f"xload_{output.lower()}_{number}", LOAD, load_ports,
                                  {"A": output.lower(), "Y": f"load_{output.lower()}_{number}", **SUPPLY_NETS}))

    # Trapezoidal integration rings on settled levels at long steps (17 mV on the EMA's CO at 1 ns), so gear
    options = f"method=gear {DELAY_OPTIONS}" if probes else "method=gear"
    lines += ["", f".options {options}", f".tran {nanoseconds(STEP)} {nanoseconds((changes + 1) * PERIOD)}"]
    nodes = {output.lower(): output.lower() for output in outputs} | {name: f"xdut.{node}" for name, node in probes.items()}
    for name, node in nodes.items():
        lines += [f".meas tran {name}_{number} find v({node}) at={nanoseconds(time)}" for number, time in enumerate(times, 1)]
    lines.append(f".meas tran supply find v(vdd) at={nanoseconds(times[-1])}")

    # Batch mode runs the .tran by itself as well, so the block quits after its own run
    if probes:
        pins = " ".join(f"v({pin.lower()})" for pin in [*inputs, *outputs])
        lines += ["", "* waveforms of the pins", ".control", "set wr_singlescale", "run", f"wrdata {WAVES} {pins}", "quit", ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_waves(folder, pins):
    """(times, {pin: values}) from the waveform file that a deck with probes writes."""
    try:
        data = characterise_spice.read_table(Path(folder) / WAVES, len(pins), "swing")
    except characterise_spice.SpiceError as failure:
        raise SwingError(str(failure)) from None
    return data[0], {pin.lower(): values for pin, values in zip(pins, data[1:])}


def measure_names(signals, changes):
    return [f"{signal}_{number}" for signal in signals for number in range(1, changes + 1)] + ["supply"]


def read_measures(log, names, measured=MEASURED, error=SwingError):
    """{name: value} of the wanted measures in an ngspice log; any that is missing, failed or garbled stops."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in log.splitlines():
        failed = FAILED.match(line)
        if failed and failed.group(1).lower() in wanted:
            raise error(f"the measure {failed.group(1)} failed")
        words = line.split()
        if not words or words[0].lower() not in wanted:
            continue
        name = words[0].lower()
        match = measured.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise error(f"the line for {name} is not 'name = number': {line.strip()!r}")
        if name in found:
            raise error(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise error(f"ngspice printed no {shown}")
    return {name: found[name.lower()] for name in names}


def run(folder, text, name="swing", error=SwingError):
    """Runs the deck in folder on one thread as NAME.sp; returns the log, also kept as NAME.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # signoff points ngspice at its own start-up file; a run outside signoff brings the characteriser's
    if "SPICE_USERINIT_DIR" not in environment:
        try:
            (folder / ".spiceinit").write_text(characterise_spice.spiceinit())
        except characterise_spice.SpiceError as failure:
            raise error(str(failure)) from None
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    try:
        finished = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise error("ngspice is not installed") from None
    log = finished.stdout + finished.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if finished.returncode != 0:
        said = f"saying {errors[0]!r}" if errors else "with no error line in its log"
        raise error(f"ngspice exited with {finished.returncode} on {characterise_spice.netlists(text)}, {said}; "
                    f"see {folder / f'{name}.log'}")
    if errors:
        raise error(f"ngspice says {errors[0]!r}; see {folder / f'{name}.log'}")
    return log
