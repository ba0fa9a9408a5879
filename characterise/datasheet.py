#!/usr/bin/env python3
"""Datasheet and corner table of the cells, read from Liberty and LEF.

`sheet` reads the committed typical and slow Liberty files and the LEF files in
lef/, writes doc/datasheet.md and plots delay against load for every cell with
more than one input into build/datasheet/. `corners` prints Markdown tables of
the worst delay and the mean leakage of every cell in each Liberty file given.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
from matplotlib.backends.backend_agg import FigureCanvasAgg  # noqa: E402
from matplotlib.figure import Figure  # noqa: E402

import libread  # noqa: E402

TYPICAL = "lib/evt_hv_tt_3p30V_27C.lib"
SLOW = "lib/evt_hv_ss_3p00V_125C.lib"
LEF = "lef"
CELLS = "cells"
OUTPUT = "doc/datasheet.md"
PLOTS = "build/datasheet"
COMMAND = "make datasheet"
SCRIPT = "python3 characterise/datasheet.py sheet"
LIBRARY_PREFIX = "evt_hv_"

# Liberty units in the units we print (ps, fF, pW, V)
TIME_UNITS = {"1ps": 1, "10ps": 10, "100ps": 100, "1ns": 1000}
LOAD_UNITS = {"ff": 1, "pf": 1000}
POWER_UNITS = {"1mW": 1e9, "100uW": 1e8, "10uW": 1e7, "1uW": 1e6, "100nW": 1e5,
               "10nW": 1e4, "1nW": 1e3, "100pW": 100, "10pW": 10, "1pW": 1}
VOLTAGE_UNITS = {"1V": 1, "100mV": 0.1, "10mV": 0.01, "1mV": 0.001}

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
CONSTANTS = ("0", "1")
SIZE = re.compile(r"SIZE (\d+(?:\.\d*)?|\.\d+) BY (\d+(?:\.\d*)?|\.\d+) ;")


class DatasheetError(Exception):
    pass


@dataclass
class Arc:
    related: str
    output: str
    edge: str           # edge of the output
    when: str           # empty when the group has no condition
    line: int
    slew: float         # middle slew, library time unit
    loads: list         # index_2, library load unit
    delays: list        # row at the middle slew, library time unit
    middle: int         # position of the middle load

    @property
    def delay(self):
        return self.delays[self.middle]

    def name(self):
        text = f"{self.related} to {self.output} {self.edge}"
        return f"{text}, when {self.when}" if self.when else text


@dataclass
class CellFigures:
    name: str
    inputs: dict = field(default_factory=dict)     # pin name to capacitance (fF)
    functions: dict = field(default_factory=dict)  # output pin name to its function, or None
    arcs: list = field(default_factory=list)
    worst: Arc = None
    leakage: float = None                           # pW

    @property
    def logic(self):
        return bool(self.arcs)

    @property
    def tie(self):
        return (not self.arcs and not self.inputs and bool(self.functions)
                and all(function in CONSTANTS for function in self.functions.values()))


@dataclass
class Corner:
    path: str
    name: str
    time_ps: float
    load_ff: float
    voltage: float
    temperature: float
    cells: dict                                     # cell name to CellFigures
    point: tuple = None                             # middle (slew ns, load fF)


# Numbers
def rounded(value):
    """Three significant figures without an exponent."""
    value = float(f"{value:.3g}")
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def number(group, name):
    text = group.require(name)
    if not libread.NUMBER.fullmatch(text):
        raise group.error(f"{group.label()}: {name} is {text!r}, which is not a number")
    return float(text)


def middle(points, name, where):
    """Position of the middle point of an index with an odd number of points."""
    if len(points) % 2 == 0:
        raise DatasheetError(f"{where}: {name} has {len(points)} points, an even "
                             f"number, so it has no middle point")
    return len(points) // 2


# Liberty
def unit(library, name, known):
    text = library.require(name)
    if text not in known:
        raise library.error(f"{name} {text!r} is not one of {', '.join(known)}")
    return known[text]


def load_unit(library):
    attribute = library.complex("capacitive_load_unit")
    if attribute is None:
        raise library.error("capacitive_load_unit is missing")
    if len(attribute.values) != 2 or not libread.NUMBER.fullmatch(attribute.values[0]) \
            or attribute.values[1].lower() not in LOAD_UNITS or float(attribute.values[0]) <= 0:
        raise library.error(f"capacitive_load_unit ({', '.join(attribute.values)}) is "
                            f"not a positive number and one of {', '.join(LOAD_UNITS)}",
                            attribute.line)
    return float(attribute.values[0]) * LOAD_UNITS[attribute.values[1].lower()]


def variables(library, table_group):
    """Check that a table's template runs slew along index_1 and load along index_2."""
    for template in library.groups:
        if template.name.endswith("_template") and template.args[:1] == table_group.args[:1]:
            found = (template.value("variable_1"), template.value("variable_2"))
            if found != (SLEW_VARIABLE, LOAD_VARIABLE):
                raise table_group.error(f"{table_group.label()}: template {template.label()} "
                                        f"has variables {found[0]} and {found[1]}, expected "
                                        f"{SLEW_VARIABLE} and {LOAD_VARIABLE}")
            return
    raise table_group.error(f"{table_group.label()}: no template "
                            f"'{table_group.args[0] if table_group.args else ''}' in the library")


def read_arc(library, pin, timing, edge, where):
    group = timing.one(edge)
    if group is None:
        raise DatasheetError(f"{where}: the timing group on line {timing.line} has no {edge}")
    variables(library, group)
    table = libread.table(group, library)
    if not table.index_1 or not table.index_2:
        raise DatasheetError(f"{where}: {edge} on line {group.line} is not a "
                             f"two-dimensional table")
    row = middle(table.index_1, "index_1", f"{where}: {edge} on line {group.line}")
    column = middle(table.index_2, "index_2", f"{where}: {edge} on line {group.line}")
    return Arc(related=timing.require("related_pin"), output=", ".join(pin.args),
               edge=EDGES[edge], when=timing.value("when") or "", line=group.line,
               slew=table.index_1[row], loads=table.index_2, delays=table.values[row],
               middle=column)


def worst(arcs):
    """The arc with the largest delay at the middle entry; a tie keeps the first."""
    chosen = None
    for arc in arcs:
        if chosen is None or arc.delay > chosen.delay:
            chosen = arc
    return chosen


def cell_figures(library, shown, cell, load_ff, power_pw):
    name = cell.args[0]
    where = f"{shown}: cell {name}"
    figures = CellFigures(name)
    pins = []
    for group in cell.groups:
        if group.name in ("bus", "bundle"):
            raise DatasheetError(f"{where}: {group.label()} on line {group.line} is "
                                 f"not supported")
        if group.name == "pin":
            pins.append(group)
    if not pins:
        return figures

    for pin in pins:
        direction = pin.require("direction")
        if direction == "input":
            capacitance = number(pin, "capacitance") * load_ff
            for pin_name in pin.args:
                figures.inputs[pin_name] = capacitance
        elif direction == "output":
            for pin_name in pin.args:
                figures.functions[pin_name] = pin.value("function")
        for timing in pin.find("timing"):
            for edge in EDGES:
                figures.arcs.append(read_arc(library, pin, timing, edge, where))
    if not figures.arcs:
        untimed(figures, where)
    else:
        figures.worst = worst(figures.arcs)
    figures.leakage = number(cell, "cell_leakage_power") * power_pw
    return figures


def untimed(figures, where):
    """A cell with pins and no timing group must be a tie cell: no inputs, every output a constant."""
    reason = None
    if figures.inputs:
        reason = f"it has the input {', '.join(figures.inputs)}"
    elif not figures.functions:
        reason = "it has no output"
    else:
        for name, function in figures.functions.items():
            if function not in CONSTANTS:
                shown = "no function" if function is None else f"the function '{function}'"
                reason = f"output {name} has {shown}, not a constant"
                break
    if reason:
        raise DatasheetError(f"{where}: the cell has pins but no timing group, and {reason}")


def corner_name(library):
    name = library.args[0]
    return name[len(LIBRARY_PREFIX):] if name.startswith(LIBRARY_PREFIX) else name


def read_corner(path, shown):
    """Every cell of one Liberty file, with its units converted; shown names the file."""
    library = libread.read(path)
    if library.name != "library" or len(library.args) != 1:
        raise DatasheetError(f"{shown}:{library.line}: the top group is "
                             f"'{library.label()}', expected 'library (NAME)'")

    time_ps = unit(library, "time_unit", TIME_UNITS)
    load_ff = load_unit(library)
    power_pw = unit(library, "leakage_power_unit", POWER_UNITS)
    voltage = number(library, "nom_voltage") * unit(library, "voltage_unit", VOLTAGE_UNITS)

    cells = {}
    for cell in library.find("cell"):
        if len(cell.args) != 1:
            raise DatasheetError(f"{shown}:{cell.line}: cell group must name exactly one cell")
        if cell.args[0] in cells:
            raise DatasheetError(f"{shown}:{cell.line}: cell {cell.args[0]} is given twice")
        try:
            cells[cell.args[0]] = cell_figures(library, shown, cell, load_ff, power_pw)
        except libread.LibertyError as error:
            raise DatasheetError(f"cell {cell.args[0]}: {error}") from None
    if not cells:
        raise DatasheetError(f"{shown}: the library has no cell")

    corner = Corner(shown, corner_name(library), time_ps, load_ff, voltage,
                    number(library, "nom_temperature"), cells)

    # One middle entry for the whole file
    points = {}
    for figures in cells.values():
        for arc in figures.arcs:
            # Rounded so that one point in other units compares equal
            point = (float(f"{arc.slew * time_ps / 1000:.9g}"),
                     float(f"{arc.loads[arc.middle] * load_ff:.9g}"))
            points.setdefault(point, arc)
    if not points:
        raise DatasheetError(f"{shown}: no cell of the library has a timing group")
    if len(points) > 1:
        (first, one), (second, other) = list(points.items())[:2]
        raise DatasheetError(f"{shown}: the delay tables have no common middle entry "
                             f"(slew {first[0]:g} ns and load {first[1]:g} fF on line "
                             f"{one.line}, slew {second[0]:g} ns and load {second[1]:g} fF "
                             f"on line {other.line})")
    corner.point = next(iter(points))
    return corner


def shown_path(path, root):
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


# LEF
def read_lef(folder, shown):
    """Width and height of every MACRO in the folder's LEF files, by cell name."""
    if not folder.is_dir():
        raise DatasheetError(f"{shown}: no LEF folder")
    files = sorted(folder.glob("*.lef"))
    if not files:
        raise DatasheetError(f"{shown}: no LEF file in the folder")

    sizes = {}
    for path in files:
        where = f"{shown}/{path.name}"
        try:
            lines = path.read_text(encoding="utf-8").splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise DatasheetError(f"{where}: cannot read the file ({error})") from None

        macro = None
        size = None
        start = 0
        found = False
        ended = False
        for line_number, line in enumerate(lines, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if ended:
                raise DatasheetError(f"{where}:{line_number}: text after END LIBRARY")
            if words[0] == "MACRO":
                if macro is not None:
                    raise DatasheetError(f"{where}:{line_number}: MACRO begins inside "
                                         f"MACRO {macro} of line {start}")
                if len(words) != 2:
                    raise DatasheetError(f"{where}:{line_number}: MACRO must name one cell")
                macro, size, start, found = words[1], None, line_number, True
            elif words[0] == "SIZE" and macro is not None:
                match = SIZE.fullmatch(" ".join(words))
                if not match or size is not None:
                    raise DatasheetError(f"{where}:{line_number}: MACRO {macro} has an "
                                         f"unreadable or second SIZE")
                size = (Decimal(match.group(1)), Decimal(match.group(2)))
            elif words == ["END", macro]:
                if size is None:
                    raise DatasheetError(f"{where}:{start}: MACRO {macro} has no SIZE")
                if macro in sizes:
                    raise DatasheetError(f"{where}:{start}: MACRO {macro} is also in "
                                         f"{sizes[macro][2]}")
                sizes[macro] = (*size, where)
                macro = None
            elif words[0] == "SITE" and macro is None:
                found = True
            elif words == ["END", "LIBRARY"]:
                if macro is not None:
                    raise DatasheetError(f"{where}:{start}: MACRO {macro} is not closed")
                ended = True
        if not ended:
            raise DatasheetError(f"{where}: no END LIBRARY, the file is cut short")
        if not found:
            raise DatasheetError(f"{where}: the file holds no MACRO or SITE")
    return sizes


def read_devices(folder, shown, names):
    """Transistors of each cell, by name: the device lines of its .subckt in folder/CELL.spice."""
    counts = {}
    for name in names:
        path = folder / f"{name}.spice"
        where = f"{shown}/{name}.spice"
        try:
            text = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise DatasheetError(f"{where}: cannot read the netlist ({error})") from None
        inside, closed, count = False, False, 0
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if not inside:
                inside = key == ".subckt" and len(words) > 1 and words[1] == name
            elif key == ".ends":
                closed = True
                break
            elif key[0] in "xm":
                count += 1
        if not inside:
            raise DatasheetError(f"{where}: no .subckt {name}")
        if not closed:
            raise DatasheetError(f"{where}: .subckt {name} is not closed by .ends")
        counts[name] = count
    return counts


def area(size):
    width, height, _ = size
    return format((width * height).normalize(), "f")


# Checks across files
def same_cells(first, first_name, second, second_name):
    for name in first:
        if name not in second:
            raise DatasheetError(f"cell {name} is in {first_name} but not in {second_name}")
    for name in second:
        if name not in first:
            raise DatasheetError(f"cell {name} is in {second_name} but not in {first_name}")


def same_logic(corners):
    first = corners[0]
    for corner in corners[1:]:
        same_cells(first.cells, first.path, corner.cells, corner.path)
        for name, figures in first.cells.items():
            other = corner.cells[name]
            if figures.logic != other.logic or list(figures.inputs) != list(other.inputs):
                raise DatasheetError(f"cell {name} has other pins in {first.path} than "
                                     f"in {corner.path}")
            if figures.tie and figures.functions != other.functions:
                raise DatasheetError(f"cell {name} has other functions in {first.path} than "
                                     f"in {corner.path}")


# Datasheet
def cell_text(name, corners, size, devices):
    lines = [f"## {name}", ""]
    if not corners[0].cells[name].logic and not corners[0].cells[name].tie:
        return lines + [f"`{name}` has no logic and no signal pins, so only its area is given.",
                        "", "| Figure | Value |", "| --- | --- |",
                        f"| Area (µm²) | {area(size)} |", f"| Devices | {devices} |", ""]

    tie = corners[0].cells[name].tie
    if tie:
        lines += [f"`{name}` has no inputs and holds its output at a constant, so it has no delay.", ""]
    lines.append("| Figure | " + " | ".join(corner.name for corner in corners) + " |")
    lines.append("| --- " * (len(corners) + 1) + "|")

    def row(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    row("Area (µm²)", [area(size)] * len(corners))
    row("Devices", [str(devices)] * len(corners))
    if tie:
        for pin in corners[0].cells[name].functions:
            row(f"Function of {pin}", [corner.cells[name].functions[pin] for corner in corners])
        row("Leakage (pW)", [rounded(corner.cells[name].leakage) for corner in corners])
        return lines + [""]
    for pin in corners[0].cells[name].inputs:
        row(f"Capacitance of {pin} (fF)",
            [rounded(corner.cells[name].inputs[pin]) for corner in corners])
    row("Worst delay (ps)",
        [rounded(corner.cells[name].worst.delay * corner.time_ps) for corner in corners])
    row("Worst arc", [arc_text(corner.cells[name].worst) for corner in corners])
    row("Leakage (pW)", [rounded(corner.cells[name].leakage) for corner in corners])
    return lines + [""]


def arc_text(arc):
    text = f"{arc.related} to {arc.output} {arc.edge}"
    if arc.when:
        text += ", when `" + arc.when.replace("|", "\\|") + "`"
    return text


def corner_text(corner):
    return f"{corner.name} ({corner.voltage:g} V, {corner.temperature:g} °C)"


def point_text(corners):
    points = [corner.point for corner in corners]
    if all(point == points[0] for point in points):
        slew, load = points[0]
        return f"a slew of {slew:g} ns and a load of {load:g} fF at both corners"
    return " and ".join(f"a slew of {slew:g} ns and a load of {load:g} fF at {corner.name}"
                        for corner, (slew, load) in zip(corners, points))


def datasheet(typical, slow, sizes, devices, files):
    corners = [typical, slow]
    header = (f"<!-- Generated by `{COMMAND}` ({SCRIPT}) from {', '.join(files[:-1])} "
              f"and {files[-1]}; edit characterise/datasheet.py, not this file. -->")
    lines = [
        header,
        "# evertemp-adders datasheet",
        "",
        f"These are the figures of every cell in the committed Liberty and LEF views, at "
        f"the typical corner {corner_text(typical)} and the slow corner {corner_text(slow)}. "
        f"The area is the width times the height of the cell's SIZE in its LEF, and the "
        f"devices are the transistors of the cell's netlist in `{CELLS}/`, which the "
        f"synthesiser draws and signoff's LVS compares with the layout. The "
        f"capacitance of an input is its Liberty `capacitance`, and the leakage is the "
        f"cell's `cell_leakage_power`, the mean over its input vectors. A tie cell has no "
        f"inputs and no timing group, so its section gives the Liberty `function` of its "
        f"output in place of the delay. A leakage of exactly the operating point's current "
        f"resolution times VDD (0.0033 pW at 3.3 V) is the characteriser's lower bound, "
        f"not a measured figure.",
        "",
        f"The worst delay is the largest `cell_rise` or `cell_fall` of any timing group of "
        f"the cell at the middle entry of the table, which is the middle point of "
        f"`index_1` (input slew) and of `index_2` (output load). Here that is "
        f"{point_text(corners)}. An index with an even number of points has no middle "
        f"point and stops the generator. The worst arc is named by its input, its output "
        f"and the output's edge, with the `when` condition of its timing group where there "
        f"is one. When two timing groups give the same delay, the first in the Liberty file "
        f"is named.",
        "",
        f"`{COMMAND}` also plots the delay against load at the middle slew for every cell "
        f"with more than one input, both corners side by side, into "
        f"`{PLOTS}/CELL.png`. Each line is one input, output and output edge, and takes "
        f"the largest of its timing groups at each load.",
        "",
    ]
    for name in typical.cells:
        lines += cell_text(name, corners, sizes[name], devices[name])
    return "\n".join(lines)


# Plots
def plot_lines(figures, corner):
    """Delay (ps) against load (fF) at the middle slew, one line per input, output and edge."""
    lines = {}
    for arc in figures.arcs:
        key = (arc.related, arc.output, arc.edge)
        loads = [load * corner.load_ff for load in arc.loads]
        delays = [delay * corner.time_ps for delay in arc.delays]
        if key not in lines:
            lines[key] = (loads, delays)
            continue
        if lines[key][0] != loads:
            raise DatasheetError(f"{corner.path}: cell {figures.name}: the timing groups of "
                                 f"{arc.related} to {arc.output} have other loads on line "
                                 f"{arc.line}")
        lines[key] = (loads, [max(pair) for pair in zip(lines[key][1], delays)])
    return lines


def plot(name, corners, path):
    drawing = Figure(figsize=(11, 4.8))
    FigureCanvasAgg(drawing)
    axes = drawing.subplots(1, len(corners), sharey=True)
    colours = {}
    for axis, corner in zip(axes, corners):
        lines = plot_lines(corner.cells[name], corner)
        for (related, output, edge), (loads, delays) in lines.items():
            colour = colours.setdefault((related, output), f"C{len(colours) % 10}")
            axis.plot(loads, delays, color=colour, linestyle="-" if edge == "rise" else "--",
                      marker="o", markersize=3, label=f"{related} to {output} {edge}")
        ticks = sorted({load for loads, _ in lines.values() for load in loads})
        axis.set_xscale("log")
        axis.set_xticks(ticks, [f"{load:g}" for load in ticks])
        axis.set_xticks([], minor=True)
        axis.set_xlabel("Load (fF)")
        axis.set_title(f"{corner_text(corner)}, slew {corner.point[0]:g} ns")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("Delay (ps)")
    axes[0].legend(fontsize="small", ncol=2, loc="upper left")
    drawing.suptitle(name)
    drawing.tight_layout()
    drawing.savefig(path, format="png", dpi=100)


# Commands
def sheet(root, output, plots):
    files = [TYPICAL, SLOW, f"{LEF}/*.lef", f"{CELLS}/*.spice"]
    typical = read_corner(root / TYPICAL, TYPICAL)
    slow = read_corner(root / SLOW, SLOW)
    same_logic([typical, slow])
    sizes = read_lef(root / LEF, LEF)
    same_cells(typical.cells, TYPICAL, sizes, f"the LEF files in {LEF}/")
    devices = read_devices(root / CELLS, CELLS, typical.cells)
    text = datasheet(typical, slow, sizes, devices, files)

    adders = [name for name, figures in typical.cells.items() if len(figures.inputs) > 1]
    plots.mkdir(parents=True, exist_ok=True)
    written = []
    for name in adders:
        path = plots / f"{name}.png"
        plot(name, [typical, slow], path)
        written.append(path)

    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", encoding="utf-8", newline="\n") as handle:
        handle.write(text)
    return written


def corner_table(paths, root):
    corners = []
    for path in paths:
        corner = read_corner(path, shown_path(path, root))
        for other in corners:
            if other.name == corner.name:
                raise DatasheetError(f"{corner.path} and {other.path} are both corner "
                                     f"{corner.name}")
        corners.append(corner)
    same_logic(corners)
    if len({corner.point for corner in corners}) > 1:
        raise DatasheetError("the files have different middle entries: " + ", ".join(
            f"{corner.path} slew {corner.point[0]:g} ns and load {corner.point[1]:g} fF"
            for corner in corners))

    header = "| Cell | " + " | ".join(corner.name for corner in corners) + " |"
    rule = "| --- " * (len(corners) + 1) + "|"
    logic = [name for name, figures in corners[0].cells.items() if figures.logic]
    delays = [f"Worst delay (ps) at a slew of {corners[0].point[0]:g} ns and a load of "
              f"{corners[0].point[1]:g} fF:", "", header, rule]
    leakages = ["Leakage (pW), the mean over the input vectors:", "", header, rule]
    for name in logic:
        delays.append(f"| `{name}` | " + " | ".join(
            rounded(corner.cells[name].worst.delay * corner.time_ps) for corner in corners) + " |")
        leakages.append(f"| `{name}` | " + " | ".join(
            rounded(corner.cells[name].leakage) for corner in corners) + " |")
    return "\n".join(delays + [""] + leakages) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet and corner table from "
                                     "Liberty and LEF.")
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parent.parent,
                        help="project root holding lib/, lef/, doc/ and build/")
    commands = parser.add_subparsers(dest="command", required=True)
    sheet_parser = commands.add_parser("sheet", help=f"write {OUTPUT} and the plots")
    sheet_parser.add_argument("--output", type=Path, help=f"datasheet (default {OUTPUT})")
    sheet_parser.add_argument("--plots", type=Path, help=f"plot folder (default {PLOTS})")
    corners_parser = commands.add_parser("corners", help="print the corner table")
    corners_parser.add_argument("files", nargs="+", type=Path, help="Liberty files")
    arguments = parser.parse_args(argv)

    root = arguments.root
    try:
        if arguments.command == "sheet":
            output = arguments.output or root / OUTPUT
            plots = arguments.plots or root / PLOTS
            written = sheet(root, output, plots)
            print(f"datasheet: wrote {output} and {len(written)} plots in {plots}")
        else:
            sys.stdout.write(corner_table(arguments.files, root))
    except (DatasheetError, libread.LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
