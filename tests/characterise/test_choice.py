"""Which state each Liberty entry takes, on made-up results without ngspice."""

import pytest

from characterise import cells, corners, library, measure, simulate, tables

VDD = 3.3
CORNER = corners.Corner("tt_3p30V_27C", "tt", VDD, 27, "build/lib/x.lib")
SLEWS, LOADS = tables.axes(5)


def cell_run(functions, inputs, tmp_path):
    outputs = list(functions)
    cell = cells.Cell("test_cell", inputs + outputs + ["VDD", "VSS"], functions, 1.0)
    return library.CellRun(CORNER, cell, tmp_path / "netlist.spice", 5, tmp_path)


def fill(run, figures):
    """A result for every planned transient; figures(transient) gives delay, slew and energy."""
    for _, transients in run.jobs():
        if transients is None:
            continue
        results = []
        for transient in transients:
            result = simulate.Result(transient)
            before = library.logic.outputs_at(run.cell.functions, transient.start())
            after = library.logic.outputs_at(run.cell.functions, transient.end())
            delay, slew, energy = figures(transient)
            for name in run.cell.outputs:
                if before[name] != after[name]:
                    result.out_edge[name] = "rise" if after[name] else "fall"
                    result.delay[name] = delay
                    result.slew[name] = slew
                    result.load_charge[name] = transient.load * 1e-12 * VDD * (after[name] - before[name])
            result.energy = energy
            result.charge = 0.0
            results.append(result)
        run.store((results, 0.0))


def side(transient):
    return tuple(value for _, value in library.key(transient.state))


# Y = A&(B+C): A moves Y in the side states (B, C) = 01, 10 and 11
AND_OR = {"Y": "A&(B+C)"}


@pytest.mark.parametrize("slow_first", [True, False])
def test_delay_and_slew_each_take_their_own_worst_state(tmp_path, slow_first):
    # One state has the longest delay and the faster edge, another the slower edge
    slow, sharp = ((0, 1), (1, 0)) if slow_first else ((1, 0), (0, 1))
    figures = {slow: (3e-10, 1e-10), sharp: (2e-10, 4e-10), (1, 1): (1e-10, 2e-10)}

    def made(transient):
        delay, slew = figures.get(side(transient), (1e-10, 1e-10))
        return delay, slew, 0.0

    run = cell_run(AND_OR, ["A", "B", "C"], tmp_path)
    fill(run, made)
    (group,) = [group for group in run.groups if group.pin == "A"]
    found = run.arc_tables(group)
    for edge in ("rise", "fall"):
        assert found[edge]["delay"][2][3] == pytest.approx(0.3)
        assert found[edge]["slew"][2][3] == pytest.approx(0.4)


@pytest.mark.parametrize("first_slower", [True, False])
def test_non_unate_group_takes_each_figure_on_its_own(first_slower):
    slow = {"rise": {"delay": [[5.0, 1.0]], "slew": [[1.0, 1.0]]},
            "fall": {"delay": [[1.0, 1.0]], "slew": [[1.0, 6.0]]}}
    sharp = {"rise": {"delay": [[2.0, 3.0]], "slew": [[4.0, 0.5]]},
             "fall": {"delay": [[7.0, 0.5]], "slew": [[0.5, 2.0]]}}
    merged = library.worst_of([slow, sharp] if first_slower else [sharp, slow])
    assert merged["rise"] == {"delay": [[5.0, 3.0]], "slew": [[4.0, 1.0]]}
    assert merged["fall"] == {"delay": [[7.0, 1.0]], "slew": [[1.0, 6.0]]}


def test_missing_run_names_pin_state_and_point(tmp_path):
    run = cell_run(AND_OR, ["A", "B", "C"], tmp_path)
    (group,) = [group for group in run.groups if group.pin == "A"]
    with pytest.raises(measure.MeasureError, match=r"test_cell tt_3p30V_27C A rise \(!B&C\): no run at slew 0.02 ns"):
        run.arc_tables(group)


# AMA2: A moves CO in every side state and S too where B=0 and CI=1
AMA2 = {"CO": "A", "S": "CI&(!A+B)"}


def test_output_energy_is_the_mean_share_over_moving_states(tmp_path):
    energies = {(0, 0): 4e-13, (0, 1): 9e-13, (1, 0): 6e-13, (1, 1): 8e-13}

    def made(transient):
        return 1e-10, 1e-10, energies[side(transient)] if transient.pin == "A" else 1e-13

    run = cell_run(AMA2, ["A", "B", "CI"], tmp_path)
    fill(run, made)
    entry = run.power_tables("CO", "A")["rise"][4][3]
    charge = LOADS[3] * 1e-12 * VDD
    # (B, CI) = (0, 1) switches S as well: its energy is shared by both outputs
    expected = (4e-13 - VDD * charge + (9e-13 - VDD * charge) / 2 + 6e-13 - VDD * charge
                + 8e-13 - VDD * charge) / 4
    assert entry == pytest.approx(expected * 1e12)

    # S moves only in that one state, where it falls as A rises
    assert run.power_tables("S", "A")["fall"][4][3] == pytest.approx((9e-13 - VDD * charge) / 2 * 1e12)


def test_output_edge_follows_the_sense_of_each_state(tmp_path):
    # Y = A^B: A rising lifts Y where B=0 and drops it where B=1
    energies = {("rise", (0,)): 1e-13, ("fall", (0,)): 2e-13, ("rise", (1,)): 3e-13, ("fall", (1,)): 5e-13}

    def made(transient):
        return 1e-10, 1e-10, energies[(transient.in_edge, side(transient))]

    run = cell_run({"Y": "A^B"}, ["A", "B"], tmp_path)
    fill(run, made)
    energy = run.power_tables("Y", "A")
    charge = LOADS[0] * 1e-12 * VDD
    assert energy["rise"][0][0] == pytest.approx((1e-13 - VDD * charge + 5e-13 - VDD * charge) / 2 * 1e12)
    assert energy["fall"][0][0] == pytest.approx((2e-13 + 3e-13) / 2 * 1e12)


def test_share_of_a_run_that_misses_the_output_fails():
    result = simulate.Result(simulate.Transient("B", "rise", {"A": 0, "CI": 0}, 0.2, 0.01))
    result.out_edge = {"S": "rise"}
    result.load_charge = {"S": 0.0}
    with pytest.raises(measure.MeasureError, match="B does not move CO"):
        library.share(result, "CO", VDD)


@pytest.mark.parametrize("largest_first", [True, False])
def test_quiet_energy_is_the_largest_over_quiet_states(tmp_path, largest_first):
    # B moves nothing in AMA2 unless A=1 and CI=1; two of its quiet states get unequal energies
    low, high = (3e-13, 1e-13) if largest_first else (1e-13, 3e-13)
    energies = {(0, 0): low, (0, 1): high, (1, 0): 2e-13}

    def made(transient):
        return 1e-10, 1e-10, energies.get(side(transient), 0.0) if transient.pin == "B" else 0.0

    run = cell_run(AMA2, ["A", "B", "CI"], tmp_path)
    fill(run, made)
    quiet = run.quiet_energy("B")
    assert quiet["when"] == "(!A&!CI)|(!A&CI)|(A&!CI)"
    assert quiet["energy"]["rise"] == pytest.approx([0.3] * len(SLEWS))


@pytest.mark.parametrize("heavier_first", [True, False])
def test_capacitance_is_the_mean_over_side_states(tmp_path, heavier_first):
    charges = [3e-15, 1e-15] if heavier_first else [1e-15, 3e-15]

    def made(transient):
        return 1e-10, 1e-10, 0.0

    run = cell_run({"Y": "A^B"}, ["A", "B"], tmp_path)
    fill(run, made)
    for (pin, state, _, slew, load), result in run.results.items():
        if pin == "A":
            result.charge = charges[dict(state)["B"]]
    assert run.capacitance("A") == {"rise": pytest.approx(2e-15 / VDD * 1e12),
                                    "fall": pytest.approx(2e-15 / VDD * 1e12)}


def test_jobs_sweep_every_moving_state_and_run_quiet_ones_at_the_smallest_load(tmp_path):
    run = cell_run(AMA2, ["A", "B", "CI"], tmp_path)
    transients = [transient for _, found in run.jobs() if found for transient in found]
    # A: 4 moving states, B: 1, CI: 3; each over 25 entries and 2 edges; 4 quiet states over 5 slews
    assert len(transients) == 8 * 25 * 2 + 4 * 5 * 2
    assert len({(t.pin, library.key(t.state), t.in_edge, t.slew, t.load) for t in transients}) == len(transients)


def test_greatest_and_mean_of_nothing_fail():
    with pytest.raises(ValueError):
        library.greatest([])
    with pytest.raises(ValueError):
        library.mean([])


def test_unknown_table_size_fails():
    with pytest.raises(ValueError):
        tables.axes(6)
