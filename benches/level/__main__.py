"""python3 -m benches.level CELL [--liberty FILE] [--header FILE] [--netlist FILE] [--folder DIR]"""

import argparse
import os
import sys
from pathlib import Path

from characterise import libread, logic

from benches.swing.levels import SwingError

from . import bench

ROOT = Path(__file__).resolve().parent.parent.parent
LIBERTY = ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib"
FROM_SIGNOFF = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m benches.level")
    parser.add_argument("cell")
    parser.add_argument("--liberty", default=str(LIBERTY))
    for name, variable in FROM_SIGNOFF.items():
        parser.add_argument(f"--{name}", default=os.environ.get(variable))
    options = parser.parse_args(argv)
    for name, variable in FROM_SIGNOFF.items():
        if not getattr(options, name):
            parser.error(f"--{name} is needed where {variable} is not set")
    return options


def measure(options):
    output, value = bench.tie_output(options.liberty, options.cell)
    text = bench.deck(options.cell, output, value, Path(options.header).resolve(), Path(options.netlist).resolve())
    log = bench.run(options.folder, text)
    return bench.figures(bench.read_measures(log, bench.MEASURES), value)


def main(argv=None):
    options = arguments(argv)
    try:
        found = measure(options)
    except (bench.LevelError, SwingError, libread.LibertyError, logic.FunctionError, OSError) as error:
        print(f"level {options.cell}: {error}", file=sys.stderr)
        return 1
    print(f"level_pct = {found['level_pct']:.9g}")
    print(f"level = {found['level']:.9g}")
    print(f"supply = {found['supply']:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
