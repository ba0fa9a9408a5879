"""ngspice runs, each in a folder of its own.

Every run folder gets a .spiceinit that loads the kit's OSDI models by absolute
path under $PDK_ROOT/ihp-sg13g2, and SPICE_USERINIT_DIR points ngspice at it.
The kit's own .spiceinit builds its paths from $PDK, which need not name this
kit, and CI runs with an empty HOME. A run fails on a non-zero exit, on an
error line in its log or when its closing echo is missing.
"""

import os
import re
import subprocess
import time
from pathlib import Path

from . import corners

# Transient tolerances as signoff's re-simulation sets them
TRAN_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol={abstol:.4g}"

# Leakage currents are well under a picoampere at 27 C, so both go far below the defaults
OP_ABSTOL = 1e-15
OP_OPTIONS = f"klu abstol={OP_ABSTOL:g} gmin=1e-15 vntol=1e-6 itl1=1000"

DONE = "characterise-run-complete"
ERROR_LINE = re.compile(r"error|abort|too small|singular|not found|cannot|can't|fatal", re.I)
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(Exception):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise SpiceError(f"no ihp-sg13g2 under PDK_ROOT ({root})")
    return path


def spiceinit():
    osdi = kit() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
    for model in ("psp103.osdi", "psp103_nqs.osdi"):
        if not (osdi / model).is_file():
            raise SpiceError(f"the kit has no {osdi / model}")
        lines.append(f"osdi {osdi / model}")
    return "\n".join(lines) + "\n"


def header(title, corner, netlist):
    models = kit() / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    return [
        f"* {title}",
        f".lib {models} {corners.MODEL_SECTIONS[corner.process]}",
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
    ]


def run(folder, deck, what):
    """Runs one deck in folder; returns the log text and the wall time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        finished = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{what}: ngspice is not installed") from None
    seconds = time.monotonic() - start

    log = finished.stdout + finished.stderr
    (folder / "run.log").write_text(log)
    error = first_error(log)
    if finished.returncode != 0:
        said = f"saying {error!r}" if error else "with no error line in its log"
        raise SpiceError(f"{what}: ngspice exited with {finished.returncode} on {netlists(deck)}, {said}; "
                         f"see {folder / 'run.log'}")
    if error:
        raise SpiceError(f"{what}: ngspice says {error!r}; see {folder / 'run.log'}")
    if DONE not in log:
        raise SpiceError(f"{what}: ngspice stopped before the end of its deck; see {folder / 'run.log'}")
    return log, seconds


def netlists(deck):
    """The files that a deck's .include lines name, for messages."""
    found = []
    for line in deck.splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include":
            found.append(words[1].strip().strip('"'))
    return ", ".join(found) if found else "a deck that includes no netlist"


def first_error(log):
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def printed(log, names, what):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{what}: ngspice printed no {', '.join(missing)}")
    return values


def read_table(path, columns, what):
    """Rows that wrdata wrote with wr_singlescale: time, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{what}: ngspice wrote no {path.name}")
    data = [[] for _ in range(columns + 1)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns + 1:
            raise SpiceError(f"{what}: {path.name} line {number} has {len(words)} columns, not {columns + 1}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{what}: {path.name} line {number} is not numeric") from None
        if data[0] and row[0] <= data[0][-1]:
            raise SpiceError(f"{what}: {path.name} line {number} goes back in time")
        for column, value in enumerate(row):
            data[column].append(value)
    if len(data[0]) < 3:
        raise SpiceError(f"{what}: {path.name} holds {len(data[0])} rows")
    return data
