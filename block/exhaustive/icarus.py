"""Gate-level run of all 512 vectors with Icarus Verilog and the cells' specify delays.

The netlist, the cell models in verilog/ and bench.v are compiled with
-gspecify in a folder of the run's own, and the bench prints every output one
step before the next vector is applied. An x or z on any output fails the run.
The bench also writes a VCD of the cells' pins from the first read to the end.
"""

import re
import subprocess
import time
from pathlib import Path

from . import vectors

BENCH = Path(__file__).resolve().parent / "bench.v"

# The bench's time precision is 1 ps, so the read must sit at least that far ahead of the next vector
STEP_NS = 0.001

VCD = "ripple4.vcd"

LINE = re.compile(r"^vector (\d+) CO (\S+) S (\S+) D (\S+) E (\S+)$")
DONE = "bench done"
VCD_OPENED = f"VCD info: dumpfile {VCD} opened for output."


class IcarusError(Exception):
    pass


def command(what, arguments, folder, log):
    try:
        finished = subprocess.run(arguments, cwd=folder, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True)
    except FileNotFoundError:
        raise IcarusError(f"{what}: {arguments[0]} is not installed") from None
    (folder / log).write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise IcarusError(f"{what}: {arguments[0]} exited with {finished.returncode}; see {folder / log}")

    # Icarus only warns about a port of the wrong width or a missing one
    warning = next((line for line in finished.stderr.splitlines() if "warning" in line.lower()), None)
    if warning:
        raise IcarusError(f"{what}: {arguments[0]} warns: {warning.strip()}; see {folder / log}")
    return finished.stdout


def parse(text, where):
    results = {}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        if finished:
            raise IcarusError(f"{where} line {number}: output after the end of the bench: {line!r}")
        if line == DONE:
            finished = True
            continue
        if line == VCD_OPENED:
            continue
        match = LINE.match(line)
        if not match:
            raise IcarusError(f"{where} line {number}: cannot read {line!r}")

        v, co, s, d, e = int(match.group(1)), *match.group(2, 3, 4, 5)
        if len(results) >= vectors.COUNT:
            raise IcarusError(f"{where} line {number}: vector {v} is beyond the last")
        due = vectors.applied(len(results))
        if v != due:
            raise IcarusError(f"{where} line {number}: vector {v} where vector {due} was due")
        if len(co) != 1 or len(s) != 4 or len(d) != 5 or len(e) != 5:
            raise IcarusError(f"{where} line {number}: vector {v}: CO {co} S {s} D {d} E {e} "
                              "are not 1, 4, 5 and 5 bits wide")
        if not set(co + s + d + e) <= {"0", "1"}:
            raise IcarusError(f"{where}: vector {v}: output CO {co} S {s} D {d} E {e} is not 0 or 1 on every bit")
        results[v] = (int(co + s, 2), int(d, 2), int(e, 2))

    if not finished or len(results) != vectors.COUNT:
        raise IcarusError(f"{where}: the bench stopped after {len(results)} of {vectors.COUNT} vectors")
    return results


def run(root, netlist, period_ns, folder):
    root = Path(root)
    netlist = Path(netlist)
    folder = Path(folder)
    what = f"Icarus Verilog on {netlist}"

    if isinstance(period_ns, bool) or not isinstance(period_ns, (int, float)) or not period_ns > 2 * STEP_NS:
        raise IcarusError(f"{what}: period {period_ns!r} ns is not a number above {2 * STEP_NS} ns")
    if not netlist.is_file():
        raise IcarusError(f"{what}: no netlist {netlist}")
    models = sorted((root / "verilog").glob("*.v"))
    if not models:
        raise IcarusError(f"{what}: no cell models in {root / 'verilog'}")

    folder.mkdir(parents=True, exist_ok=True)
    compile_line = ["iverilog", "-gspecify", "-s", "bench", "-o", "bench.vvp",
                    f"-Pbench.PERIOD={period_ns!r}", f"-Pbench.STEP={STEP_NS!r}",
                    str(netlist.resolve()), *[str(model.resolve()) for model in models], str(BENCH)]
    command(what, compile_line, folder, "compile.log")
    (folder / VCD).unlink(missing_ok=True)
    output = command(what, ["vvp", "-n", "bench.vvp"], folder, "run.log")
    results = parse(output, f"{what} ({folder / 'run.log'})")
    if not (folder / VCD).is_file():
        raise IcarusError(f"{what}: the bench wrote no {folder / VCD}")
    return results


def timed(root, netlist, period_ns, folder):
    start = time.monotonic()
    results = run(root, netlist, period_ns, folder)
    return results, time.monotonic() - start
