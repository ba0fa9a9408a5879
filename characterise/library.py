"""Characterisation of cells at one corner, from signoff's extracted netlists.

Every input is run in every side state in which it moves an output, over the
whole table and both edges, because each output's energy table holds the mean
over those states. Side states in which an input moves no output run at the
smallest load over every slew, for the input's own energy. Jobs of all cells
share one pool of workers.
"""

import concurrent.futures
import os
import shutil
import threading
from pathlib import Path

from . import cells, logic, measure, simulate, tables

EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}


def key(state):
    return tuple(sorted(state.items()))


def share(result, output, vdd):
    """Internal energy of one transient that is charged to output, in joules.

    The supply's energy less what it put on each rising output's load, shared
    equally by the outputs that switch. The load's charge is taken as measured,
    because a run stops within 1 % of the rail and a whole CV2 would take too much.
    """
    if output not in result.out_edge:
        raise measure.MeasureError(f"{result.transient.pin} does not move {output} in this run")
    energy = result.energy
    for name, edge in result.out_edge.items():
        if edge == "rise":
            energy -= vdd * result.load_charge[name]
    return energy / len(result.out_edge)


def greatest(values):
    if not values:
        raise ValueError("no value to pick the greatest from")
    return max(values)


def mean(values):
    if not values:
        raise ValueError("no value to average")
    return sum(values) / len(values)


class CellRun:
    def __init__(self, corner, cell, netlist, size, folder):
        self.corner = corner
        self.cell = cell
        self.netlist = Path(netlist)
        self.size = size
        self.folder = Path(folder) / cell.name
        self.results = {}
        self.seconds = 0.0
        self.lock = threading.Lock()
        self.leakage = []
        self.groups = [] if cell.physical else logic.groups(cell.functions, cell.inputs)

    def side_states(self, pin):
        return list(logic.vectors([name for name in self.cell.inputs if name != pin]))

    def moved(self, pin, state):
        """Outputs that the pin moves in this side state, each with its sense."""
        low = logic.outputs_at(self.cell.functions, {**state, pin: 0})
        high = logic.outputs_at(self.cell.functions, {**state, pin: 1})
        return {name: "positive_unate" if high[name] else "negative_unate"
                for name in self.cell.outputs if low[name] != high[name]}

    def quiet_states(self, pin):
        return [state for state in self.side_states(pin) if not self.moved(pin, state)]

    def store(self, found):
        results, seconds = found
        with self.lock:
            self.seconds += seconds
            for result in results:
                transient = result.transient
                self.results[(transient.pin, key(transient.state), transient.in_edge,
                              transient.slew, transient.load)] = result

    def result(self, pin, state, in_edge, slew, load):
        found = self.results.get((pin, key(state), in_edge, slew, load))
        if found is None:
            side = logic.condition(state) or "no side inputs"
            raise measure.MeasureError(f"{self.cell.name} {self.corner.name} {pin} {in_edge} ({side}): "
                                       f"no run at slew {slew} ns, load {load} pF")
        return found

    def state_label(self, state):
        return "".join(str(value) for _, value in key(state)) or "none"

    def jobs(self):
        if self.cell.physical:
            return []
        slews, loads = tables.axes(self.size)
        jobs = [("leakage", None)]
        for pin in self.cell.inputs:
            for state in self.side_states(pin):
                label = self.state_label(state)
                if self.moved(pin, state):
                    for in_edge in EDGES:
                        for row, slew in enumerate(slews):
                            transients = [simulate.Transient(pin, in_edge, state, slew, load) for load in loads]
                            jobs.append((f"sweep_{pin}_{in_edge}_{label}_{row}", transients))
                else:
                    transients = [simulate.Transient(pin, in_edge, state, slew, loads[0])
                                  for slew in slews for in_edge in EDGES]
                    jobs.append((f"quiet_{pin}_{label}", transients))
        return jobs

    def run_job(self, name, transients):
        folder = self.folder / name
        if transients is None:
            found, seconds = simulate.leakage(self.cell, self.corner, self.netlist, folder)
            with self.lock:
                self.leakage = found
                self.seconds += seconds
            return
        self.store(simulate.run_transients(self.cell, self.corner, self.netlist, folder, transients))

    # Tables
    def arc_tables(self, group):
        """Delay and transition of a timing group, each the worst of its states at every entry."""
        slews, loads = tables.axes(self.size)
        tables_by_edge = {}
        for in_edge in EDGES:
            delay, slew = [], []
            for row_slew in slews:
                found = [[self.result(group.pin, state, in_edge, row_slew, load) for state in group.states]
                         for load in loads]
                delay.append([greatest([run.delay[group.output] for run in runs]) * 1e9 for runs in found])
                slew.append([greatest([run.slew[group.output] for run in runs]) * 1e9 for runs in found])
            tables_by_edge[group.out_edge(in_edge)] = {"delay": delay, "slew": slew}
        return tables_by_edge

    def power_tables(self, output, pin):
        """Internal energy of output for pin, by output edge: the mean share over the moving states."""
        slews, loads = tables.axes(self.size)
        states = [state for state in self.side_states(pin) if output in self.moved(pin, state)]
        energy = {}
        for out_edge in EDGES:
            # The input edge that gives this output edge, state by state
            edges = [(state, out_edge if self.moved(pin, state)[output] == "positive_unate"
                      else OPPOSITE[out_edge]) for state in states]
            energy[out_edge] = [[mean([share(self.result(pin, state, in_edge, row_slew, load), output,
                                             self.corner.vdd) for state, in_edge in edges]) * 1e12
                                 for load in loads] for row_slew in slews]
        return energy

    def capacitance(self, pin):
        slews, loads = tables.axes(self.size)
        by_edge = {}
        for in_edge in EDGES:
            charges = [abs(self.result(pin, state, in_edge, slews[0], loads[0]).charge)
                       for state in self.side_states(pin)]
            by_edge[in_edge] = mean(charges) / self.corner.vdd * 1e12
        return by_edge

    def quiet_energy(self, pin):
        slews, loads = tables.axes(self.size)
        states = self.quiet_states(pin)
        if not states:
            return None
        energy = {}
        for in_edge in EDGES:
            energy[in_edge] = [greatest([self.result(pin, state, in_edge, slew, loads[0]).energy
                                         for state in states]) * 1e12 for slew in slews]
        return {"when": logic.when(states), "energy": energy}

    def data(self):
        """Everything the Liberty writer needs for this cell."""
        cell = self.cell
        found = {"name": cell.name, "area": cell.area, "physical": cells.PHYSICAL.get(cell.name)}
        if cell.physical:
            return found
        found["inputs"] = []
        for pin in cell.inputs:
            found["inputs"].append({"name": pin, "capacitance": self.capacitance(pin),
                                    "power": self.quiet_energy(pin)})
        found["outputs"] = []
        for output in cell.outputs:
            arcs, power = [], []
            for pin in cell.inputs:
                groups = [group for group in self.groups if group.output == output and group.pin == pin]
                built = [(group, self.arc_tables(group)) for group in groups]
                for group, edges in built:
                    arcs.append({"pin": pin, "sense": group.sense, "when": group.when, "tables": edges})
                if len(built) > 1:
                    arcs.append({"pin": pin, "sense": "non_unate", "when": None,
                                 "tables": worst_of([edges for _, edges in built])})
                if groups:
                    power.append({"pin": pin, "energy": self.power_tables(output, pin)})
            found["outputs"].append({"name": output, "function": cell.functions[output],
                                     "arcs": arcs, "power": power})
        found["leakage"] = [(logic.condition(state), power * 1e12) for state, power in self.leakage]
        return found


def worst_of(tables_list):
    """Per entry, the greatest delay and the greatest transition of the groups, each on its own."""
    merged = {}
    for edge in tables_list[0]:
        merged[edge] = {}
        for name in ("delay", "slew"):
            rows = zip(*(found[edge][name] for found in tables_list))
            merged[edge][name] = [[greatest(list(values)) for values in zip(*row)] for row in rows]
    return merged


def workers():
    return len(os.sched_getaffinity(0))


def characterise(root, corner, names, size, folder, jobs=None, report=print):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    runs = []
    for name in names:
        netlist = Path(root) / "build" / "extracted" / f"{name}.spice"
        runs.append(CellRun(corner, cells.load(root, name), netlist, size, folder))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = [pool.submit(run.run_job, name, transients) for run in runs for name, transients in run.jobs()]
        try:
            for future in concurrent.futures.as_completed(futures):
                future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    for run in runs:
        report(f"characterise {run.cell.name} {corner.name}: {len(run.results)} transients, "
               f"{run.seconds:.1f} s of ngspice on one core")
    return [run.data() for run in runs]
