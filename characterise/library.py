"""Characterisation of cells at one corner, from signoff's extracted netlists.

Each cell is planned as ngspice jobs in two rounds. The first runs leakage and
every side state of every input at the three probe points; the second sweeps
the slowest states over the whole table, and the states in which an input
moves no output over every slew. Jobs of all cells share one pool of workers.
"""

import concurrent.futures
import os
import shutil
import threading
from pathlib import Path

from . import cells, logic, measure, simulate, tables

EDGES = ("rise", "fall")


def key(state):
    return tuple(sorted(state.items()))


class CellRun:
    def __init__(self, root, corner, name, size, folder):
        self.root = Path(root)
        self.corner = corner
        self.cell = cells.load(root, name)
        self.netlist = self.root / "build" / "extracted" / f"{name}.spice"
        self.size = size
        self.folder = Path(folder) / name
        self.results = {}
        self.seconds = 0.0
        self.lock = threading.Lock()
        self.leakage = []
        self.groups = [] if self.cell.physical else logic.groups(self.cell.functions, self.cell.inputs)

    def side_states(self, pin):
        return list(logic.vectors([name for name in self.cell.inputs if name != pin]))

    def store(self, found):
        results, seconds = found
        with self.lock:
            self.seconds += seconds
            for result in results:
                transient = result.transient
                self.results[(transient.pin, key(transient.state), transient.in_edge,
                              transient.slew, transient.load)] = result

    def result(self, pin, state, in_edge, slew, load):
        return self.results[(pin, key(state), in_edge, slew, load)]

    # First round
    def probe_jobs(self):
        if self.cell.physical:
            return []
        jobs = [("leakage", None)]
        for pin in self.cell.inputs:
            for index, state in enumerate(self.side_states(pin)):
                transients = [simulate.Transient(pin, edge, state, slew, load)
                              for slew, load in tables.probe_points(self.size) for edge in EDGES]
                jobs.append((f"probe_{pin}_{index}", transients))
        return jobs

    # Second round
    def sweep_jobs(self):
        slews, loads = tables.axes(self.size)
        wanted = []
        for group in self.groups:
            for in_edge in EDGES:
                by_point = []
                for slew, load in tables.probe_points(self.size):
                    by_point.append({key(state): self.result(group.pin, state, in_edge, slew, load).delay[group.output]
                                     for state in group.states})
                for state in tables.states_to_sweep(by_point):
                    if (group.pin, state, in_edge) not in wanted:
                        wanted.append((group.pin, state, in_edge))

        jobs = []
        for pin, state, in_edge in wanted:
            for row, slew in enumerate(slews):
                # Probe points already ran
                transients = [simulate.Transient(pin, in_edge, dict(state), slew, load) for load in loads
                              if (pin, state, in_edge, slew, load) not in self.results]
                jobs.append((f"sweep_{pin}_{in_edge}_{self.state_label(state)}_{row}", transients))
        for pin in self.cell.inputs:
            for state in self.quiet_states(pin):
                transients = [simulate.Transient(pin, edge, state, slew, loads[0])
                              for slew in slews for edge in EDGES
                              if (pin, key(state), edge, slew, loads[0]) not in self.results]
                jobs.append((f"quiet_{pin}_{self.state_label(key(state))}", transients))
        return [(name, transients) for name, transients in jobs if transients]

    def state_label(self, state):
        return "".join(str(value) for _, value in state) or "none"

    def quiet_states(self, pin):
        """Side states in which the pin moves no output."""
        quiet = []
        for state in self.side_states(pin):
            low = logic.outputs_at(self.cell.functions, {**state, pin: 0})
            high = logic.outputs_at(self.cell.functions, {**state, pin: 1})
            if low == high:
                quiet.append(state)
        return quiet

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
        slews, loads = tables.axes(self.size)
        tables_by_edge = {}
        for in_edge in EDGES:
            out_edge = group.out_edge(in_edge)
            delay, slew, energy = [], [], []
            for row_slew in slews:
                delay_row, slew_row, energy_row = [], [], []
                for load in loads:
                    # Every state ran at the probe points, the swept ones everywhere
                    candidates = {}
                    for state in group.states:
                        found = self.results.get((group.pin, key(state), in_edge, row_slew, load))
                        if found is not None:
                            candidates[key(state)] = found
                    if not candidates:
                        raise measure.MeasureError(
                            f"{self.cell.name} {self.corner.name} {group.pin}->{group.output}: "
                            f"no run at slew {row_slew} ns, load {load} pF")
                    worst = candidates[tables.slowest({name: found.delay[group.output]
                                                       for name, found in candidates.items()})]
                    delay_row.append(worst.delay[group.output] * 1e9)
                    slew_row.append(worst.slew[group.output] * 1e9)
                    energy_row.append(self.internal_energy(worst, group.output) * 1e12)
                delay.append(delay_row)
                slew.append(slew_row)
                energy.append(energy_row)
            tables_by_edge[out_edge] = {"delay": delay, "slew": slew, "energy": energy}
        return tables_by_edge

    def internal_energy(self, result, output):
        # The supplies' energy less what they put on each rising output's load, shared by
        # the outputs that switch. The load's charge is taken as measured, because a
        # run stops within 1 % of the rail and a whole CV2 would then take too much.
        energy = result.energy
        for name, edge in result.out_edge.items():
            if edge == "rise":
                energy -= self.corner.vdd * result.load_charge[name]
        return energy / len(result.out_edge)

    def capacitance(self, pin):
        slew, load = tables.probe_points(self.size)[0]
        by_edge = {}
        for in_edge in EDGES:
            charges = [abs(self.result(pin, state, in_edge, slew, load).charge)
                       for state in self.side_states(pin)]
            by_edge[in_edge] = sum(charges) / len(charges) / self.corner.vdd * 1e12
        return by_edge

    def quiet_energy(self, pin):
        slews, loads = tables.axes(self.size)
        states = self.quiet_states(pin)
        if not states:
            return None
        energy = {}
        for in_edge in EDGES:
            energy[in_edge] = [max(self.result(pin, state, in_edge, slew, loads[0]).energy for state in states) * 1e12
                               for slew in slews]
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
            arcs = []
            for pin in cell.inputs:
                groups = [group for group in self.groups if group.output == output and group.pin == pin]
                built = [(group, self.arc_tables(group)) for group in groups]
                for group, edges in built:
                    arcs.append({"pin": pin, "sense": group.sense, "when": group.when, "tables": edges})
                if len(built) > 1:
                    arcs.append({"pin": pin, "sense": "non_unate", "when": None,
                                 "tables": worst_of([edges for _, edges in built])})
            found["outputs"].append({"name": output, "function": cell.functions[output], "arcs": arcs})
        found["leakage"] = [(logic.condition(state), power * 1e12) for state, power in self.leakage]
        return found


def worst_of(tables_list):
    """Per entry, the delay, slew and energy of the group with the greatest delay."""
    merged = {}
    for edge in tables_list[0]:
        first = tables_list[0][edge]
        merged[edge] = {name: [row[:] for row in first[name]] for name in first}
        for other in tables_list[1:]:
            for row, values in enumerate(other[edge]["delay"]):
                for column, value in enumerate(values):
                    if value > merged[edge]["delay"][row][column]:
                        for name in merged[edge]:
                            merged[edge][name][row][column] = other[edge][name][row][column]
    return merged


def workers():
    return len(os.sched_getaffinity(0))


def characterise(root, corner, names, size, folder, jobs=None, report=print):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    runs = [CellRun(root, corner, name, size, folder) for name in names]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        for round_jobs in ("probe_jobs", "sweep_jobs"):
            futures = []
            for run in runs:
                for name, transients in getattr(run, round_jobs)():
                    futures.append(pool.submit(run.run_job, name, transients))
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
