"""python3 -m benches.swing CELL [--probe NODE=FUNCTION ...] [--liberty FILE] [--header FILE] [--netlist FILE] [--folder DIR]"""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

from characterise import libread, logic

from . import bench, levels, sequence

ROOT = Path(__file__).resolve().parent.parent.parent
LIBERTY = ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib"
FROM_SIGNOFF = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m benches.swing")
    parser.add_argument("cell")
    parser.add_argument("--probe", action="append", default=[], metavar="NODE=FUNCTION",
                        help="an inner node of the cell and its expected level as a Liberty function of the inputs")
    parser.add_argument("--liberty", default=str(LIBERTY))
    for name, variable in FROM_SIGNOFF.items():
        parser.add_argument(f"--{name}", default=os.environ.get(variable))
    options = parser.parse_args(argv)
    for name, variable in FROM_SIGNOFF.items():
        if not getattr(options, name):
            parser.error(f"--{name} is needed where {variable} is not set")
    return options


def probes(texts):
    """{name: (node, function)}; a name is the node with every dot an underscore."""
    found = {}
    for text in texts:
        node, equals, function = text.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_][\w.]*", node) or not function.strip():
            raise levels.SwingError(f"a probe is NODE=FUNCTION, not {text!r}")
        found[node.lower().replace(".", "_")] = (node, function)
    return found


def measure(options):
    inputs, functions = bench.liberty_pins(options.liberty, options.cell)
    inner = probes(options.probe)
    clash = set(inner) & {output.lower() for output in functions}
    if clash:
        raise levels.SwingError(f"probe {', '.join(sorted(clash))} has the name of an output")

    walk = sequence.vectors(inputs)[1:]
    signals = {output.lower(): function for output, function in functions.items()} | {name: function for name, (_, function) in inner.items()}
    bits = levels.expected(signals, walk)

    text = bench.deck(options.cell, inputs, list(functions), {name: node for name, (node, _) in inner.items()},
                      Path(options.header).resolve(), Path(options.netlist).resolve())
    log = bench.run(options.folder, text)
    values = bench.read_measures(log, bench.measure_names(signals, len(walk)))
    samples = {signal: [values[f"{signal}_{number}"] for number in range(1, len(walk) + 1)] for signal in signals}
    write_samples(Path(options.folder) / "samples.csv", inputs, walk, samples, bits)

    found = levels.pick(samples, bits)
    outputs = [found[output.lower()] for output in functions]
    return found, values["supply"], levels.swing_pct(outputs, values["supply"])


def write_samples(path, inputs, walk, samples, bits):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["sample", *inputs, *(f"{signal}_{part}" for signal in samples for part in ("expected", "volts"))])
        for index, vector in enumerate(walk):
            row = [index + 1, *(vector[pin] for pin in inputs)]
            for signal in samples:
                row += [bits[signal][index], f"{samples[signal][index]:.6g}"]
            table.writerow(row)


def main(argv=None):
    options = arguments(argv)
    try:
        found, supply, swing = measure(options)
    except (levels.SwingError, libread.LibertyError, logic.FunctionError, OSError) as error:
        print(f"swing {options.cell}: {error}", file=sys.stderr)
        return 1
    for level in found.values():
        print(f"{level.signal}_high = {level.high:.9g}")
        print(f"{level.signal}_low = {level.low:.9g}")
    print(f"supply = {supply:.9g}")
    print(f"swing_pct = {swing:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
