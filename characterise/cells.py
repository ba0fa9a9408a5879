"""Our cells as the characteriser sees them: functions, ports and area."""

import re
from pathlib import Path

from . import logic

# Liberty functions of every logic cell, one entry a cell
FUNCTIONS = {
    "evt_inv_1": {"Y": "!A"},
    "evt_buf_1": {"X": "A"},
    "evt_tiehi": {"HI": "1"},
    "evt_tielo": {"LO": "0"},
    "evt_ema_1": {"CO": "(A&B)+(CI&(A^B))", "S": "A^B^CI"},
    "evt_sma_1": {"CO": "B+(A&CI)", "S": "CI&!(A^B)"},
    "evt_ama1_1": {"CO": "B+(A&CI)", "S": "!(B+(A&CI))"},
    "evt_ama2_1": {"CO": "A", "S": "CI&(!A+B)"},
    "evt_exa_1": {"CO": "(A&B)+(CI&(A^B))", "S": "A^B^CI"},
    "evt_axa3_1": {"CO": "(A&B)+(CI&(A^B))", "S": "CI&!(A^B)"},
}

# Cells without logic
PHYSICAL = {
    "evt_tap": "tap",
    "evt_fill_1": "fill",
    "evt_fill_2": "fill",
    "evt_fill_4": "fill",
}

SUPPLIES = ("VDD", "VSS")


class CellError(Exception):
    pass


class Cell:
    def __init__(self, name, ports, functions, area):
        self.name = name
        self.ports = ports
        self.functions = functions
        self.area = area
        self.outputs = [port for port in ports if port in functions]
        self.inputs = [port for port in ports if port not in functions and port not in SUPPLIES]

    @property
    def physical(self):
        return self.name in PHYSICAL

    @property
    def constant(self):
        """A tie cell: outputs only, each a constant function."""
        return (not self.physical and not self.inputs and bool(self.functions)
                and all(logic.parse(text)[0] == "const" for text in self.functions.values()))


def subckt_ports(netlist, name):
    if not netlist.is_file():
        raise CellError(f"{name}: no extracted netlist {netlist}; run signoff extract first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CellError(f"{name}: {netlist} has no .subckt {name}")


def lef_area(lef, name):
    """Width times height of MACRO name in the LEF file, in square micrometres."""
    if not lef.is_file():
        raise CellError(f"{name}: no LEF {lef}")
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", lef.read_text(), re.M | re.S)
    if not macro:
        raise CellError(f"{name}: {lef} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise CellError(f"{name}: MACRO {name} in {lef} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def load(root, name):
    if name not in FUNCTIONS and name not in PHYSICAL:
        raise CellError(f"{name}: not a cell the characteriser knows")
    ports = subckt_ports(Path(root) / "build" / "extracted" / f"{name}.spice", name)
    area = lef_area(Path(root) / "build" / "lef" / f"{name}.lef", name)
    functions = FUNCTIONS.get(name, {})
    cell = Cell(name, ports, functions, area)

    missing = [port for port in list(functions) + list(SUPPLIES) if port not in ports]
    if missing:
        raise CellError(f"{name}: the netlist has no port {', '.join(missing)}")
    if cell.physical and cell.inputs:
        raise CellError(f"{name}: a cell without logic has signal ports {', '.join(cell.inputs)}")
    if not cell.physical and not cell.inputs and not cell.constant:
        raise CellError(f"{name}: a logic cell without inputs whose outputs are not constants")
    return cell
