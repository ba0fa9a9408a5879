"""python3 -m benches.swing CELL [--probe NODE=FUNCTION ...] [--liberty FILE] [--header FILE] [--netlist FILE] [--folder DIR]"""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

from characterise import libread, logic

from . import bench, delays, levels, sequence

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
    """{figure: value} in the order printed."""
    inputs, functions = bench.liberty_pins(options.liberty, options.cell)
    inner = probes(options.probe)
    clash = set(inner) & {output.lower() for output in functions}
    if clash:
        raise levels.SwingError(f"probe {', '.join(sorted(clash))} has the name of an output")

    walk = sequence.vectors(inputs)
    signals = {output.lower(): function for output, function in functions.items()} | {name: function for name, (_, function) in inner.items()}
    bits = levels.expected(signals, walk[1:])

    text = bench.deck(options.cell, inputs, list(functions), {name: node for name, (node, _) in inner.items()},
                      Path(options.header).resolve(), Path(options.netlist).resolve())
    log = bench.run(options.folder, text)
    values = bench.read_measures(log, bench.measure_names(signals, len(walk) - 1))
    samples = {signal: [values[f"{signal}_{number}"] for number in range(1, len(walk))] for signal in signals}
    write_samples(Path(options.folder) / "samples.csv", inputs, walk[1:], samples, bits)

    found = levels.pick(samples, bits)
    supply = values["supply"]
    outputs = [found[output.lower()] for output in functions]
    swing = levels.swing_pct(outputs, supply)

    # A railed probe prints the walk's slowest delay in place of its levels
    railed = [name for name in inner if levels.railed(found[name], supply)]
    figures = {}
    for level in [*outputs, *(found[name] for name in inner if name not in railed)]:
        figures[f"{level.signal}_high"] = level.high
        figures[f"{level.signal}_low"] = level.low
    figures["supply"] = supply
    figures["swing_pct"] = swing
    if railed:
        times, waves = bench.read_waves(options.folder, [*inputs, *functions])
        expected = levels.expected({output.lower(): function for output, function in functions.items()}, walk)
        timed = delays.walk_delays(times, waves, walk, expected, supply, bench.PERIOD)
        delays.write_delays(Path(options.folder) / "delays.csv", timed)
        figures["slowest_delay_ns"] = delays.slowest(timed).seconds * 1e9
    return figures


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
        figures = measure(options)
    except (levels.SwingError, libread.LibertyError, logic.FunctionError, OSError) as error:
        print(f"swing {options.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
