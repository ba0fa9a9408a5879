"""The level bench: a tie cell's output under a 10 uA load, from a power-up.

VDD ramps linearly from 0 V while a current source already loads the output,
drawing current towards VSS from a constant-1 output or pushing it from VSS
into a constant-0 output. The load is 10 uA times the share of the supply that
has come up, so it is exactly 10 uA once VDD is up. The level is read at the
end of a settling time after the ramp, and the output must not move over the
second half of it.
"""

import re
from pathlib import Path

from characterise import logic

from benches.swing import bench as swing_bench
from benches.swing.bench import instance, subckt_ports

# Power-up and load
RAMP = 10e-6
SETTLE = 10e-6
LOAD = 10e-6
# Output step, which ngspice also takes as its longest time step
STEP = 10e-9

# Largest peak-to-peak move of the output over the second half of the settling time
SETTLED_PCT = 0.01

SUPPLY_NETS = {"VDD": "vdd", "VSS": "0"}
MEASURES = ["level", "spread", "supply"]

# A measure line, with the times that ngspice adds after the value of min, max and pp
MEASURED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)((?:\s+(?:at|from|to)=\s*\S+)*)\s*$", re.I)


class LevelError(Exception):
    pass


def tie_output(path, cell):
    """(output pin, 0 or 1) of a tie cell from its Liberty function."""
    inputs, functions = swing_bench.cell_pins(path, cell, LevelError)
    if inputs:
        raise LevelError(f"{cell} has inputs ({', '.join(inputs)}), so its output is not a constant")
    if len(functions) != 1:
        raise LevelError(f"{cell} has {len(functions)} outputs in {path}, where a tie cell has one")

    output, function = next(iter(functions.items()))
    if not function:
        raise LevelError(f"{cell} output {output} has no function in {path}")
    tree = logic.parse(function)
    if logic.pins(tree):
        raise LevelError(f"{cell} output {output} = {function} is not a constant")
    return output, logic.evaluate(tree, {})


def microseconds(seconds):
    return f"{seconds * 1e6:.6g}u"


def deck(cell, output, value, header, netlist):
    """The deck's text for a tie whose output holds value (0 or 1)."""
    for what, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise LevelError(f"the {what} {path} does not exist")
    cell_ports = subckt_ports(Path(netlist).read_text(), cell)
    node = output.lower()
    stop = RAMP + SETTLE

    if value:
        title = f"* level of {cell}: {output} at 1 while {LOAD * 1e6:g} uA is drawn from it, from a power-up"
        load = f"bload {node} 0 i={LOAD:g}*v(vdd)/{{vdd}}"
    else:
        title = f"* level of {cell}: {output} at 0 while {LOAD * 1e6:g} uA is pushed into it, from a power-up"
        load = f"bload 0 {node} i={LOAD:g}*v(vdd)/{{vdd}}"

    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"* supply from 0 V over {RAMP * 1e6:g} us",
        f"vsupply vdd 0 pwl(0 0 {microseconds(RAMP)} {{vdd}})",
        "",
        "* cell under test",
        instance("xdut", cell, cell_ports, {output: node} | SUPPLY_NETS),
        "",
        # The load follows the supply up, because a fixed 10 uA with VDD near 0 V would drive the output
        # tens of volts beyond its rail, where the kit's junction models break down.
        "* load, present from the start",
        load,
        "",
        ".options method=gear",
        f".tran {microseconds(STEP)} {microseconds(stop)}",
        f".meas tran level find v({node}) at={microseconds(stop)}",
        f".meas tran spread pp v({node}) from={microseconds(stop - SETTLE / 2)} to={microseconds(stop)}",
        f".meas tran supply find v(vdd) at={microseconds(stop)}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_measures(log, names):
    """{name: value} of the wanted measures in an ngspice log; any that is missing, failed or garbled stops."""
    return swing_bench.read_measures(log, names, MEASURED, LevelError)


def figures(values, value):
    """{level_pct, level, supply}; for a constant 0 the share is VDD less the level."""
    supply, level, spread = values["supply"], values["level"], values["spread"]
    if supply <= 0:
        raise LevelError(f"the supply is {supply} V")
    if spread < 0 or 100 * spread / supply > SETTLED_PCT:
        raise LevelError(f"the output moved {spread:.6g} V over the last {SETTLE / 2 * 1e6:g} us, "
                         f"more than {SETTLED_PCT:g} % of {supply:g} V, so it has not settled")
    held = level if value else supply - level
    return {"level_pct": 100 * held / supply, "level": level, "supply": supply}


def run(folder, text):
    """Runs the deck in folder on one thread; returns the log."""
    return swing_bench.run(folder, text, "level", LevelError)
