"""Cells on a bench made of their own side's inverters.

Every input of the cell under test (the DUT) is driven by an inverter of its
side from a straight ramp, every output carries FANOUT more, and drivers, DUT
and loads have supplies of their own. A job is one ngspice process that runs a
list of transitions, each from a settled start, and a transition whose outputs
have not settled at the end of its window is run again with twice the window,
at most RETRIES times.
"""

from pathlib import Path

from characterise import cells, corners, logic, measure, simulate, spice

HERE = Path(__file__).resolve().parent

# Sides
OUR_CORNER = "tt_3p30V_27C"
OUR_INVERTER = "evt_inv_1"
# Every cell of ours with the two outputs of an adder
ADDERS = [name for name, functions in cells.FUNCTIONS.items() if set(functions) == {"CO", "S"}]
BUFFER = "evt_buf_1"
TIES = ["evt_tiehi", "evt_tielo"]

# The corner of the kit's sg13g2_stdcell_typ_1p20V_25C Liberty
KIT_CORNER = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25, None)
KIT_MODELS = "cornerMOSlv.lib"
KIT_INVERTER = "sg13g2_inv_1"
REFERENCE = "ref_adder"
REFERENCE_NETLIST = HERE / "ref_adder.spice"
EXACT = {"CO": "(A&B)+(CI&(A^B))", "S": "A^B^CI"}
KIT_LEF = "sg13g2_stdcell.lef"

# Our cell beside the kit cell it stands in for, on the bench or by area alone
KIT_BUFFER = "sg13g2_buf_1"
KIT_BUFFER_FUNCTIONS = {"X": "A"}
KIT_TIES = {"evt_tiehi": "sg13g2_tiehi", "evt_tielo": "sg13g2_tielo"}

# ref_adder.spice connects the kit's cells by position, in this port order
KIT_PORTS = {
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_xor2_1": ["X", "A", "B", "VDD", "VSS"],
    "sg13g2_and2_1": ["X", "A", "B", "VDD", "VSS"],
    "sg13g2_a21o_1": ["X", "A1", "A2", "B1", "VDD", "VSS"],
}

# Bench
FANOUT = 4
RAMP = 0.1e-9
RAMP_START = 0.1e-9
WINDOW = 3e-9
SETTLED_SHARE = simulate.SETTLED_SHARE
RETRIES = simulate.RETRIES
START_SHARE = 0.1
INPUT_PCT = simulate.INPUT_PCT
OUTPUT_PCT = simulate.OUTPUT_PCT
EDGES = ("rise", "fall")


class Side:
    def __init__(self, corner, thick, inverter, netlists):
        self.corner = corner
        self.thick = thick
        self.inverter = inverter
        self.netlists = [Path(netlist) for netlist in netlists]
        self.inverter_ports = cells.subckt_ports(self.netlists[0], inverter)

    @property
    def vdd(self):
        return self.corner.vdd

    def header(self, title, netlists):
        # A DUT that is also the side's inverter is included once
        netlists = list(dict.fromkeys(Path(netlist).resolve() for netlist in self.netlists + list(netlists)))
        if self.thick:
            lines = spice.header(title, self.corner, netlists[0])
            netlists = netlists[1:]
        else:
            # characterise.spice loads the thick-oxide models only
            models = spice.kit() / "libs.tech" / "ngspice" / "models" / KIT_MODELS
            if not models.is_file():
                raise spice.SpiceError(f"the kit has no {models}")
            lines = [
                f"* {title}",
                f".lib {models} {corners.MODEL_SECTIONS[self.corner.process]}",
                f".temp {self.corner.temp:g}",
            ]
        return lines + [f".include {netlist}" for netlist in netlists]


class Dut:
    def __init__(self, name, side, functions, netlist, area):
        self.name = name
        self.side = side
        self.functions = functions
        self.netlist = Path(netlist)
        self.area = area
        cell = cells.Cell(name, cells.subckt_ports(self.netlist, name), functions, area)
        missing = [port for port in list(functions) + list(cells.SUPPLIES) if port not in cell.ports]
        if missing:
            raise cells.CellError(f"{name}: {self.netlist} has no port {', '.join(missing)}")
        self.ports = cell.ports
        self.inputs = cell.inputs
        self.outputs = cell.outputs


class Bench:
    """driver is "inverter" or "ramp"; load None means FANOUT inverters, else farads."""

    def __init__(self, driver="inverter", ramp=RAMP, load=None):
        if driver not in ("inverter", "ramp"):
            raise ValueError(f"driver must be inverter or ramp, not {driver}")
        self.driver = driver
        self.ramp = ramp
        self.load = load

    def source_value(self, value):
        return 1 - value if self.driver == "inverter" else value


def state_text(state):
    return " ".join(f"{name}={value}" for name, value in state.items()) or "none"


class Transition:
    def __init__(self, pin, edge, state):
        self.pin = pin
        self.edge = edge
        self.state = dict(state)

    def start(self):
        return {**self.state, self.pin: 0 if self.edge == "rise" else 1}

    def end(self):
        return {**self.state, self.pin: 1 if self.edge == "rise" else 0}

    def side_state(self):
        return state_text(self.state)

    def describe(self, dut):
        return f"{dut.name} at {dut.side.corner.name}: {self.pin} {self.edge}, side state {self.side_state()}"


class Result:
    def __init__(self, transition, window):
        self.transition = transition
        self.window = window
        self.delay = {}
        self.out_edge = {}
        self.energy = 0.0


# Sides and adders
def our_side(root):
    corner = corners.load(root, OUR_CORNER)
    return Side(corner, True, OUR_INVERTER, [Path(root) / "build" / "extracted" / f"{OUR_INVERTER}.spice"])


def reference_cells(netlist=REFERENCE_NETLIST):
    return [line.split()[-1] for line in Path(netlist).read_text().splitlines()
            if line.split() and line.split()[0].lower().startswith("x")]


def kit_side(extracted):
    names = [KIT_INVERTER] + sorted(set(reference_cells()))
    netlists = [Path(extracted) / f"{name}.spice" for name in names]
    for name, netlist in zip(names, netlists):
        ports = cells.subckt_ports(netlist, name)
        if ports != KIT_PORTS[name]:
            raise cells.CellError(f"{name}: {netlist} has ports {' '.join(ports)}, "
                                  f"not {' '.join(KIT_PORTS[name])}")
    return Side(KIT_CORNER, False, KIT_INVERTER, netlists)


def our_area(root, name):
    return cells.lef_area(Path(root) / "lef" / f"{name}.lef", name)


def kit_area(name):
    return cells.lef_area(spice.kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / KIT_LEF, name)


def our_cell(root, side, name):
    netlist = Path(root) / "build" / "extracted" / f"{name}.spice"
    return Dut(name, side, cells.FUNCTIONS[name], netlist, our_area(root, name))


def reference_adder(side):
    area = round(sum(kit_area(name) for name in reference_cells()), 6)
    return Dut(REFERENCE, side, EXACT, REFERENCE_NETLIST, area)


def kit_buffer(side, extracted):
    netlist = Path(extracted) / f"{KIT_BUFFER}.spice"
    return Dut(KIT_BUFFER, side, KIT_BUFFER_FUNCTIONS, netlist, kit_area(KIT_BUFFER))


def failing_vectors(inputs, functions, exact):
    """Input vectors where functions differ from exact, each with the outputs that differ."""
    if set(functions) != set(exact):
        raise logic.FunctionError(f"outputs {', '.join(functions)} are not those of the exact cell, "
                                  f"{', '.join(exact)}")
    found = []
    for vector in logic.vectors(inputs):
        ours = logic.outputs_at(functions, vector)
        theirs = logic.outputs_at(exact, vector)
        wrong = [name for name in functions if ours[name] != theirs[name]]
        if wrong:
            found.append((vector, wrong))
    return found


# Decks
def instance(label, cell, ports, nodes):
    return f"{label} {' '.join(nodes[port] for port in ports)} {cell}"


def circuit(dut, bench, sources):
    """The bench's elements; sources gives each input's source value as SPICE text."""
    side = dut.side
    nodes = {port: port.lower() for port in dut.ports}
    nodes.update(VDD="vdd_dut", VSS="0")
    lines = [instance("xdut", dut.name, dut.ports, nodes), f"vdut vdd_dut 0 {side.vdd:g}"]

    if bench.driver == "inverter":
        lines.append(f"vdrive vdd_drive 0 {side.vdd:g}")
    for pin in dut.inputs:
        node = pin.lower()
        if bench.driver == "inverter":
            lines.append(instance(f"xdrive_{node}", side.inverter, side.inverter_ports,
                                  {"A": f"in_{node}", "Y": node, "VDD": "vdd_drive", "VSS": "0"}))
            lines.append(f"vin_{node} in_{node} 0 {sources[pin]}")
        else:
            lines.append(f"vin_{node} {node} 0 {sources[pin]}")

    if bench.load is None:
        lines.append(f"vload vdd_load 0 {side.vdd:g}")
    for output in dut.outputs:
        node = output.lower()
        if bench.load is None:
            for index in range(FANOUT):
                lines.append(instance(f"xload_{node}{index}", side.inverter, side.inverter_ports,
                                      {"A": node, "Y": f"{node}_load{index}", "VDD": "vdd_load", "VSS": "0"}))
        else:
            lines.append(f"cload_{node} {node} 0 {bench.load:.6g}")
    return lines


def source_wave(dut, bench, transition, name):
    vdd = dut.side.vdd
    if name != transition.pin:
        value = vdd * bench.source_value(transition.state[name])
        return [(0, value), (1000, value)]
    low = vdd * bench.source_value(transition.start()[name])
    high = vdd * bench.source_value(transition.end()[name])
    return [(0, low), (RAMP_START, low), (RAMP_START + bench.ramp, high), (1000, high)]


def stop_time(bench, attempt):
    return RAMP_START + bench.ramp + WINDOW * 2 ** attempt


def transient_deck(dut, bench, transitions, stop, title):
    vdd = dut.side.vdd
    lines = dut.side.header(title, [dut.netlist])
    lines += circuit(dut, bench, {pin: "pwl(0 0 1000 0)" for pin in dut.inputs})
    lines.append(".option " + spice.TRAN_OPTIONS.format(abstol=vdd * 1e-9))
    lines += [".control", "set wr_singlescale"]
    for index, transition in enumerate(transitions):
        for pin in dut.inputs:
            wave = simulate.pwl(source_wave(dut, bench, transition, pin))
            lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {wave} ]")
        step = stop / 200
        lines.append(f"tran {step:.6g} {stop:.6g} 0 {step * 10:.6g}")
        vectors = [f"v({transition.pin.lower()})"] + [f"v({name.lower()})" for name in dut.outputs] + ["i(vdut)"]
        lines.append(f"wrdata run{index}.txt {' '.join(vectors)}")
        lines.append("destroy all")
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def levels_deck(dut, bench, title):
    vdd = dut.side.vdd
    lines = dut.side.header(title, [dut.netlist])
    lines.append(".option " + spice.OP_OPTIONS)
    vectors = list(logic.vectors(dut.inputs))
    for index, vector in enumerate(vectors):
        lines.append(f".subckt vector{index}")
        lines += circuit(dut, bench, {pin: f"{vdd * bench.source_value(vector[pin]):g}" for pin in dut.inputs})
        lines.append(".ends")
        lines.append(f"xvector{index} vector{index}")
    lines += [".control", "op"]
    for index in range(len(vectors)):
        for name in dut.outputs:
            lines.append(f"let level{index}_{name.lower()} = v(xvector{index}.{name.lower()})")
            lines.append(f"print level{index}_{name.lower()}")
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), vectors


# Measurement
def greatest(values, what):
    values = list(values)
    if not values:
        raise measure.MeasureError(f"{what}: nothing to choose from")
    return max(values)


def least(values, what):
    values = list(values)
    if not values:
        raise measure.MeasureError(f"{what}: nothing to choose from")
    return min(values)


def evaluate(dut, transition, data):
    """Measures one transition; returns a Result, or None when an output has not settled."""
    what = transition.describe(dut)
    vdd = dut.side.vdd
    times, source = data[0], data[1]
    waves = dict(zip(dut.outputs, data[2:2 + len(dut.outputs)]))
    current = data[2 + len(dut.outputs)]

    before = logic.outputs_at(dut.functions, transition.start())
    after = logic.outputs_at(dut.functions, transition.end())
    for name, wave in waves.items():
        if abs(wave[0] - vdd * before[name]) > START_SHARE * vdd:
            raise measure.MeasureError(f"{what}: {name} starts at {wave[0]:.4g} V, not at {before[name]}")
        if not measure.settled(wave, vdd * after[name], vdd, SETTLED_SHARE):
            return None

    result = Result(transition, times[-1])
    try:
        split = measure.first_crossing(times, source, measure.level(vdd, INPUT_PCT), transition.edge, "input")
        for name, wave in waves.items():
            if before[name] == after[name]:
                continue
            edge = "rise" if after[name] else "fall"
            result.delay[name] = measure.delay(times, source, wave, vdd, transition.edge, edge,
                                               INPUT_PCT, OUTPUT_PCT)
            result.out_edge[name] = edge
            if result.delay[name] <= 0:
                raise measure.MeasureError(f"{name} crosses before its input")
        result.energy = measure.supply_energy(times, current, vdd, split)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{what}: {error}") from None
    return result


def run_transitions(dut, bench, folder, transitions):
    """Runs the transitions as one job; returns their results and the ngspice time."""
    def attempt(number, waiting):
        stop = stop_time(bench, number)
        run_folder = Path(folder) / f"attempt{number}"
        running = [transitions[index] for index in waiting]
        what = "; ".join(transition.describe(dut) for transition in running)
        _, elapsed = spice.run(run_folder, transient_deck(dut, bench, running, stop, what), what)
        found = []
        for position, index in enumerate(waiting):
            data = spice.read_table(run_folder / f"run{position}.txt", 2 + len(dut.outputs),
                                    transitions[index].describe(dut))
            found.append(evaluate(dut, transitions[index], data))
        return found, elapsed

    results, seconds, waiting = simulate.until_settled(len(transitions), attempt)
    if waiting:
        raise measure.MeasureError(f"{transitions[waiting[0]].describe(dut)}: outputs not within "
                                   f"{100 * SETTLED_SHARE:g} % of their rails after {RETRIES} longer runs "
                                   f"(last window {stop_time(bench, RETRIES) * 1e9:.4g} ns)")
    return results, seconds


def swings(dut, found):
    """Swing of every output from its static levels; found holds (vector, {output: volts})."""
    vdd = dut.side.vdd
    highs = {name: [] for name in dut.outputs}
    lows = {name: [] for name in dut.outputs}
    for vector, levels in found:
        expected = logic.outputs_at(dut.functions, vector)
        for name in dut.outputs:
            value = levels[name]
            right = value > vdd / 2 if expected[name] else value < vdd / 2
            if not right:
                raise measure.MeasureError(
                    f"{dut.name} at {dut.side.corner.name}: {name} is at {value:.4g} V with inputs "
                    f"{' '.join(f'{pin}={bit}' for pin, bit in vector.items())}, "
                    f"on the wrong side of VDD/2 for a {expected[name]}")
            (highs if expected[name] else lows)[name].append(value)
    result = {}
    for name in dut.outputs:
        what = f"{dut.name} {name}"
        high = least(highs[name], f"{what} high levels")
        low = greatest(lows[name], f"{what} low levels")
        result[name] = {"lowest_high": high, "highest_low": low, "swing": high - low}
    return result


def run_levels(dut, bench, folder):
    """Static output levels over every input vector; returns [(vector, levels)] and the time."""
    what = f"{dut.name} at {dut.side.corner.name}, static levels"
    deck, vectors = levels_deck(dut, bench, what)
    log, seconds = spice.run(folder, deck, what)
    names = [f"level{index}_{name.lower()}" for index in range(len(vectors)) for name in dut.outputs]
    values = spice.printed(log, names, what)
    found = [(vector, {name: values[f"level{index}_{name.lower()}"] for name in dut.outputs})
             for index, vector in enumerate(vectors)]
    return found, seconds


def jobs(dut):
    """One job an input edge, with every side state of that input."""
    for pin in dut.inputs:
        others = [name for name in dut.inputs if name != pin]
        for edge in EDGES:
            yield f"{pin.lower()}_{edge}", [Transition(pin, edge, state) for state in logic.vectors(others)]
