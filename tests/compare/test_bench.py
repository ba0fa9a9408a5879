from pathlib import Path

import pytest

from benches.compare import __main__ as driver
from benches.compare import bench, report
from characterise import cells, corners, logic, measure, spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "compare"
INVERTER = ROOT / "tests" / "fixtures" / "characterise" / "evt_inv_1.spice"
VDD = 3.3
CORNER = corners.Corner("tt_3p30V_27C", "tt", VDD, 27, None)
SIDE = bench.Side(CORNER, True, "evt_inv_1", [INVERTER])
ADDER = bench.Dut("evt_ema_1", SIDE, cells.FUNCTIONS["evt_ema_1"], CASES / "adder.spice", 64.512)

# A rises with B=0 CI=1, so CO rises and S falls
TRANSITION = bench.Transition("A", "rise", {"B": 0, "CI": 1})
NAMED = r"evt_ema_1 at tt_3p30V_27C: A rise, side state B=0 CI=1"


def waves(co, s, source=None, current=None):
    """Samples 0.1 ns apart; the input is at 50 % at 0.15 ns unless given."""
    times = [index * 1e-10 for index in range(len(co))]
    source = source or [0, 0, VDD] + [VDD] * (len(co) - 3)
    current = current or [0.0] * len(co)
    return [times, source, co, s, current]


RISING = [0, 0, 0, 0.5 * VDD, VDD, VDD]
FALLING = [VDD, VDD, VDD, VDD, 0.5 * VDD, 0, 0]


def evaluate(co=RISING, s=FALLING[:6], **options):
    return bench.evaluate(ADDER, TRANSITION, waves(co, s, **options))


# Delay and energy
def test_both_outputs_get_their_delay_and_edge():
    result = evaluate()
    assert result.out_edge == {"CO": "rise", "S": "fall"}
    assert result.delay["CO"] == pytest.approx(0.3e-9 - 0.15e-9, rel=1e-9, abs=0)
    assert result.delay["S"] == pytest.approx(0.4e-9 - 0.15e-9, rel=1e-9, abs=0)


def test_energy_is_the_supply_charge_above_its_static_level():
    # 1 mA above a 1 uA static level from 0.2 to 0.3 ns, with 0.1 ns ramps: a trapezoid of 0.2 pC
    current = [-1e-6, -1e-6, -1e-3 - 1e-6, -1e-3 - 1e-6, -1e-6, -1e-6]
    result = evaluate(current=current)
    assert result.energy == pytest.approx(0.2e-12 * VDD, rel=1e-9, abs=0)


def test_output_just_reaching_half_is_measured_there():
    result = evaluate(co=[0, 0, 0, 0.5 * VDD, VDD, VDD])
    assert result.delay["CO"] == pytest.approx(0.15e-9, rel=1e-9, abs=0)


def test_output_just_short_of_half_crosses_later():
    result = evaluate(co=[0, 0, 0, 0.499 * VDD, VDD, VDD])
    assert result.delay["CO"] == pytest.approx(0.15e-9 + 0.1e-9 * 0.001 / 0.501, rel=1e-9, abs=0)


def test_output_that_stops_just_short_of_half_has_not_settled():
    assert evaluate(co=[0, 0, 0, 0.499 * VDD, 0.499 * VDD, 0.499 * VDD]) is None


def test_input_just_reaching_half_is_measured():
    result = evaluate(source=[0, 0, 0.5 * VDD, VDD, VDD, VDD])
    assert result.delay["CO"] == pytest.approx(0.1e-9, rel=1e-9, abs=0)


def test_input_just_short_of_half_fails_with_the_transition_named():
    with pytest.raises(measure.MeasureError, match=NAMED + r": input never crosses"):
        evaluate(source=[0, 0, 0.499 * VDD, 0.499 * VDD, 0.499 * VDD, 0.499 * VDD])


def test_output_crossing_before_its_input_fails():
    with pytest.raises(measure.MeasureError, match=NAMED + r": CO crosses before its input"):
        evaluate(source=[0, 0, 0, 0, 0.6 * VDD, VDD])


# Settling and the starting level
@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.01, True), (0.0101, False)])
def test_settle_share_is_inclusive(share, settled):
    result = evaluate(co=[0, 0, 0, 0.5 * VDD, VDD, (1 - share) * VDD])
    assert (result is not None) == settled


def test_output_just_inside_the_start_share_measures():
    assert evaluate(s=[0.901 * VDD] + FALLING[1:6]) is not None


def test_output_just_outside_the_start_share_fails():
    with pytest.raises(measure.MeasureError, match=NAMED + r": S starts at 2.967 V, not at 1"):
        evaluate(s=[0.899 * VDD] + FALLING[1:6])


# Jobs
def unsettled_run(runs, settle_from=None):
    def fake_run(folder, deck, what):
        runs.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        attempt = int(folder.name.removeprefix("attempt"))
        end = VDD if settle_from is not None and attempt >= settle_from else 0.6 * VDD
        rows = [f"0 0 0 {VDD} 0", f"1e-10 {VDD} 0 {VDD} 0", f"2e-10 {VDD} {end} 0 0", f"3e-10 {VDD} {end} 0 0"]
        (folder / "run0.txt").write_text("\n".join(rows) + "\n")
        return "", 0.0
    return fake_run


def test_output_that_never_settles_fails_after_the_retries(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(bench.spice, "run", unsettled_run(runs))
    with pytest.raises(measure.MeasureError, match=NAMED + r": outputs not within 1 % of their rails after 3"):
        bench.run_transitions(ADDER, bench.Bench(), tmp_path, [TRANSITION])
    assert len(runs) == bench.RETRIES + 1
    stops = [float(line.split()[2]) for deck in runs for line in deck.splitlines() if line.startswith("tran ")]
    assert stops == pytest.approx([bench.stop_time(bench.Bench(), attempt) for attempt in range(bench.RETRIES + 1)])
    assert stops[1] - stops[0] == pytest.approx(bench.WINDOW)


def test_output_that_settles_on_a_retry_measures(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(bench.spice, "run", unsettled_run(runs, settle_from=1))
    (result,), _ = bench.run_transitions(ADDER, bench.Bench(), tmp_path, [TRANSITION])
    assert len(runs) == 2
    assert result.out_edge == {"CO": "rise", "S": "fall"}


def test_garbled_waveform_fails_with_the_transition_named(monkeypatch, tmp_path):
    def fake_run(folder, deck, what):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run0.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
        return "", 0.0

    monkeypatch.setattr(bench.spice, "run", fake_run)
    with pytest.raises(spice.SpiceError, match=NAMED + r": run0.txt line 2 is not numeric"):
        bench.run_transitions(ADDER, bench.Bench(), tmp_path, [TRANSITION])


def test_missing_waveform_fails_with_the_transition_named(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.spice, "run", lambda folder, deck, what: ("", 0.0))
    with pytest.raises(spice.SpiceError, match=NAMED + r": ngspice wrote no run0.txt"):
        bench.run_transitions(ADDER, bench.Bench(), tmp_path, [TRANSITION])


def test_levels_missing_from_the_log_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.spice, "run", lambda folder, deck, what: ((CASES / "levels_short.log").read_text(), 0.0))
    with pytest.raises(spice.SpiceError, match=r"evt_ema_1 .*static levels: ngspice printed no level1_s, level2_co"):
        bench.run_levels(ADDER, bench.Bench(), tmp_path)


def test_failed_job_stops_the_run_with_its_message(monkeypatch, tmp_path):
    def levels(dut, setup, folder):
        return [(vector, {name: VDD * value for name, value in logic.outputs_at(dut.functions, vector).items()})
                for vector in logic.vectors(dut.inputs)], 0.0

    def transitions(dut, setup, folder, found):
        if folder.name == "b_fall":
            raise measure.MeasureError(found[0].describe(dut) + ": outputs not settled")
        return [], 0.0

    monkeypatch.setattr(bench, "run_levels", levels)
    monkeypatch.setattr(bench, "run_transitions", transitions)
    with pytest.raises(measure.MeasureError, match=r"evt_ema_1 at tt_3p30V_27C: B fall, side state A=0 CI=0"):
        driver.measure_all([ADDER], tmp_path, 1)


def test_missing_kit_netlist_exits_non_zero(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "signoff" / "evertemp.limits.toml").write_text((ROOT / "signoff" / "evertemp.limits.toml").read_text())
    (tmp_path / "build" / "extracted" / "evt_inv_1.spice").write_text(INVERTER.read_text())
    arguments = ["--root", str(tmp_path), "--kit", str(tmp_path / "kit"), "--jobs", "1"]
    assert driver.main(arguments) == 1
    assert "sg13g2_inv_1: no extracted netlist" in capsys.readouterr().err


# Static levels and swing
def levels(**changed):
    """Every vector at its rails, except the (vector index, output) entries given."""
    found = []
    for index, vector in enumerate(logic.vectors(ADDER.inputs)):
        expected = logic.outputs_at(ADDER.functions, vector)
        found.append((vector, {name: changed.get(f"{name}{index}", VDD * expected[name]) for name in ADDER.outputs}))
    return found


def test_swing_is_lowest_high_less_highest_low():
    # Vector 1 (CI only) has S high, CO low; vector 7 has both high
    swing = bench.swings(ADDER, levels(S1=3.1, S7=3.2, CO1=0.2))
    assert swing["S"] == {"lowest_high": 3.1, "highest_low": 0.0, "swing": 3.1}
    assert swing["CO"] == pytest.approx({"lowest_high": VDD, "highest_low": 0.2, "swing": VDD - 0.2})


def test_swing_picks_the_same_levels_in_the_other_order():
    swing = bench.swings(ADDER, levels(S1=3.2, S7=3.1, CO0=0.2, CO1=0.1))
    assert swing["S"]["lowest_high"] == 3.1
    assert swing["CO"]["highest_low"] == 0.2


def test_high_level_just_above_half_passes():
    assert bench.swings(ADDER, levels(S1=0.5001 * VDD))["S"]["lowest_high"] == pytest.approx(0.5001 * VDD)


@pytest.mark.parametrize("value", [0.5 * VDD, 0.4999 * VDD])
def test_high_level_at_or_below_half_fails(value):
    with pytest.raises(measure.MeasureError, match=r"evt_ema_1 at tt_3p30V_27C: S is at 1.65 V with inputs "
                                                   r"A=0 B=0 CI=1, on the wrong side of VDD/2 for a 1"):
        bench.swings(ADDER, levels(S1=value))


@pytest.mark.parametrize("value, passes", [(0.4999 * VDD, True), (0.5 * VDD, False), (0.5001 * VDD, False)])
def test_low_level_must_be_below_half(value, passes):
    if passes:
        assert bench.swings(ADDER, levels(CO1=value))["CO"]["highest_low"] == value
    else:
        with pytest.raises(measure.MeasureError, match=r"CO is at 1.65 V with inputs A=0 B=0 CI=1, .* for a 0"):
            bench.swings(ADDER, levels(CO1=value))


# Worst and least
@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_greatest_and_least_in_both_orders(values):
    assert bench.greatest(values, "x") == 2.0
    assert bench.least(values, "x") == 1.0


def test_nothing_to_choose_from_fails():
    with pytest.raises(measure.MeasureError, match="S delays: nothing to choose from"):
        bench.greatest([], "S delays")
    with pytest.raises(measure.MeasureError, match="highs: nothing to choose from"):
        bench.least([], "highs")


def result(delay, energy):
    found = bench.Result(TRANSITION, 3e-9)
    found.delay = {"CO": delay, "S": 2 * delay}
    found.out_edge = {"CO": "rise", "S": "fall"}
    found.energy = energy
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_delay_and_largest_energy_in_both_orders(order):
    figures = report.Figures(ADDER, [result(1e-10, 5e-15), result(3e-10, 1e-15)][::order], levels())
    assert figures.delay == {"CO": 3e-10, "S": 6e-10}
    assert figures.energy_largest == 5e-15
    assert figures.energy_mean == pytest.approx(3e-15, abs=0)


# Bench and areas
def test_deck_drives_through_inverters_with_supplies_apart():
    deck = bench.transient_deck(ADDER, bench.Bench(), [TRANSITION], 3e-9, "deck")
    lines = deck.splitlines()
    assert "xdut a b ci co s vdd_dut 0 evt_ema_1" in lines
    assert "xdrive_a in_a a vdd_drive 0 evt_inv_1" in lines
    assert sum(line.startswith("xload_") and " vdd_load 0 evt_inv_1" in line for line in lines) == 2 * bench.FANOUT
    # A rises at the adder, so its driver's input falls
    assert f"alter @vin_a[pwl] = [ 0 {VDD:g} 1e-10 {VDD:g} 2e-10 0 1000 0 ]" in lines
    assert "alter @vin_ci[pwl] = [ 0 0 1000 0 ]" in lines
    assert "wrdata run0.txt v(a) v(co) v(s) i(vdut)" in lines


def test_every_input_edge_and_side_state_is_a_transition():
    found = [(transition.pin, transition.edge, transition.side_state())
             for _, transitions in bench.jobs(ADDER) for transition in transitions]
    assert len(found) == len(set(found)) == 24


def test_adder_without_an_output_port_fails():
    with pytest.raises(cells.CellError, match="has no port S"):
        bench.Dut("evt_ema_1", SIDE, cells.FUNCTIONS["evt_ema_1"], CASES / "adder_no_s.spice", 0)


def test_kit_cell_with_other_port_order_fails():
    with pytest.raises(cells.CellError, match="sg13g2_a21o_1: .* has ports X B1 A1 A2 VDD VSS, not X A1 A2 B1"):
        bench.kit_side(CASES / "kit_ports")


def test_macro_area_reads_its_own_macro():
    assert cells.lef_area(CASES / "two_macros.lef", "cell_a") == pytest.approx(1.44 * 3.78)


@pytest.mark.parametrize("name, message", [("cell_b", "has no SIZE"), ("cell_c", "has no MACRO cell_c")])
def test_macro_without_size_or_missing_fails(name, message):
    with pytest.raises(cells.CellError, match=message):
        cells.lef_area(CASES / "two_macros.lef", name)


def test_reference_area_is_the_sum_of_its_four_cells():
    assert bench.reference_cells() == ["sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_xor2_1", "sg13g2_a21o_1"]
    lef = spice.kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    parts = [cells.lef_area(lef, name) for name in bench.reference_cells()]
    assert bench.reference_adder(SIDE).area == pytest.approx(sum(parts))


@pytest.mark.parametrize("ours, theirs, shown", [(3.0, 2.0, "1.50"), (2.0, 3.0, "0.67")])
def test_ratio_is_ours_over_the_kit(ours, theirs, shown):
    assert report.ratio(ours, theirs) == shown


def test_ratio_to_a_kit_figure_of_zero_fails():
    with pytest.raises(measure.MeasureError, match="a kit figure of 0 gives no ratio"):
        report.ratio(1.0, 0.0)


# Exactness
ADDER_PORTS = ["A", "B", "CI", "CO", "S", "VDD", "VSS"]


def ports_only(folder, name, ports):
    netlist = folder / f"{name}.spice"
    netlist.write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
    return netlist


def our_dut(folder, name, side=SIDE):
    return bench.Dut(name, side, cells.FUNCTIONS[name], ports_only(folder, name, ADDER_PORTS), 0)


# Worked out from each cell's function against S = A^B^CI and CO = (A&B)+(CI&(A^B)); the vectors are
# those of Table 2 of the approximation study
@pytest.mark.parametrize("name, failing", [
    ("evt_ema_1", []),
    ("evt_sma_1", [("010", ["CO", "S"]), ("100", ["S"])]),
    ("evt_ama1_1", [("000", ["S"]), ("010", ["CO", "S"]), ("111", ["S"])]),
    ("evt_ama2_1", [("010", ["S"]), ("011", ["CO", "S"]), ("100", ["CO", "S"])]),
    ("evt_exa_1", []),
    ("evt_axa3_1", [("010", ["S"]), ("100", ["S"])]),
])
def test_failing_vectors_by_hand(name, failing):
    found = bench.failing_vectors(["A", "B", "CI"], cells.FUNCTIONS[name], bench.EXACT)
    assert [("".join(str(bit) for bit in vector.values()), wrong) for vector, wrong in found] == failing


def test_failing_vectors_name_which_way_each_output_is_wrong(tmp_path):
    comparison = report.Comparison(figures(our_dut(tmp_path, "evt_sma_1")), figures(bench.reference_adder(SIDE)))
    assert report.failing_table([comparison])[2:] == [
        "| `evt_sma_1` | `ref_adder` | A=0 B=1 CI=0 | CO=1 S=0 | CO=0 S=1 | CO, S |",
        "| `evt_sma_1` | `ref_adder` | A=1 B=0 CI=0 | CO=0 S=0 | CO=0 S=1 | S |",
    ]
    assert comparison.logic() == "approximate, 2 of 8 vectors wrong"


def test_exact_cells_have_no_failing_rows():
    comparison = report.Comparison(figures(ADDER), figures(bench.reference_adder(SIDE)))
    assert comparison.logic() == "exact"
    assert report.failing_table([comparison]) == ["Every cell is exact."]


def test_failing_vectors_of_other_outputs_fail():
    with pytest.raises(logic.FunctionError, match="outputs Y are not those of the exact cell, CO, S"):
        bench.failing_vectors(["A", "B", "CI"], {"Y": "A"}, bench.EXACT)


def test_exact_function_of_a_missing_input_fails():
    with pytest.raises(logic.FunctionError, match="pin CI has no value"):
        bench.failing_vectors(["A", "B"], {"CO": "A&B", "S": "A^B"}, bench.EXACT)


# Single-input cells and areas
BUFFER = bench.Dut("evt_buf_1", SIDE, {"X": "A"}, CASES / "buffer.spice", 16.128)
KIT_SIDE = bench.Side(bench.KIT_CORNER, False, "sg13g2_inv_1", [CASES / "kit_ports" / "sg13g2_inv_1.spice"])
KIT_BUFFER = bench.Dut("sg13g2_buf_1", KIT_SIDE, bench.KIT_BUFFER_FUNCTIONS, CASES / "kit_buffer.spice", 7.2576)


def test_buffer_has_one_transition_an_edge():
    found = [(name, [(transition.pin, transition.edge, transition.side_state()) for transition in transitions])
             for name, transitions in bench.jobs(BUFFER)]
    assert found == [("a_rise", [("A", "rise", "none")]), ("a_fall", [("A", "fall", "none")])]


def test_buffer_levels_deck_has_both_vectors():
    deck, vectors = bench.levels_deck(BUFFER, bench.Bench(), "levels")
    assert vectors == [{"A": 0}, {"A": 1}]
    assert "xdut a x vdd_dut 0 evt_buf_1" in deck.splitlines()
    assert "print level1_x" in deck.splitlines()


def test_missing_kit_buffer_netlist_fails(tmp_path):
    with pytest.raises(cells.CellError, match="sg13g2_buf_1: no extracted netlist"):
        bench.kit_buffer(SIDE, tmp_path)


def test_kit_areas_by_hand():
    # SIZE 1.92 BY 3.78 for each of the three in the kit's LEF
    for name in ("sg13g2_buf_1", "sg13g2_tiehi", "sg13g2_tielo"):
        assert bench.kit_area(name) == pytest.approx(7.2576, rel=1e-9, abs=0)


def test_our_tie_and_buffer_areas_by_hand():
    # SIZE 2.880 BY 4.200 for the tie cells and 3.840 BY 4.200 for the buffer
    assert bench.our_area(ROOT, "evt_tiehi") == pytest.approx(12.096, rel=1e-9, abs=0)
    assert bench.our_area(ROOT, "evt_tielo") == pytest.approx(12.096, rel=1e-9, abs=0)
    assert bench.our_area(ROOT, "evt_buf_1") == pytest.approx(16.128, rel=1e-9, abs=0)


def test_tie_area_row():
    row = report.AreaRow("evt_tiehi", 12.096, "sg13g2_tiehi", 7.2576, "area only")
    assert report.area_table([row])[2] == "| `evt_tiehi` | area only | 12.096 | `sg13g2_tiehi` | 7.2576 | 1.67 |"


# Report
def figures(dut, delay=1e-10, energy=1e-15):
    """Figures of a cell whose every transition moves every output it can, at its rails."""
    found = []
    for _, transitions in bench.jobs(dut):
        for transition in transitions:
            one = bench.Result(transition, 3e-9)
            before = logic.outputs_at(dut.functions, transition.start())
            after = logic.outputs_at(dut.functions, transition.end())
            for name in dut.outputs:
                if before[name] != after[name]:
                    one.delay[name] = delay
                    one.out_edge[name] = "rise" if after[name] else "fall"
            one.energy = energy
            found.append(one)
    levels = [(vector, {name: dut.side.vdd * value for name, value in logic.outputs_at(dut.functions, vector).items()})
              for vector in logic.vectors(dut.inputs)]
    return report.Figures(dut, found, levels)


RUN = {"commit": "abc1234", "date": "2026-12-20", "cores": 2, "workers": 2, "jobs": 41, "seconds": 50}


def comparisons(tmp_path):
    reference = figures(bench.reference_adder(KIT_SIDE), 2e-10, 2e-15)
    return [report.Comparison(figures(ADDER, 3e-10), reference),
            report.Comparison(figures(our_dut(tmp_path, "evt_sma_1"), 1e-10), reference),
            report.Comparison(figures(BUFFER, 1.5e-10, 3e-15), figures(KIT_BUFFER, 0.5e-10, 1e-15))]


def test_markdown_puts_exactness_beside_every_figure(tmp_path):
    ties = [report.AreaRow("evt_tiehi", 12.096, "sg13g2_tiehi", 7.2576, "area only")]
    path = tmp_path / "report.md"
    report.write_markdown(path, comparisons(tmp_path), ties, RUN)
    lines = path.read_text().splitlines()
    assert "| `evt_sma_1` | `ref_adder` | A=1 B=0 CI=0 | CO=0 S=0 | CO=0 S=1 | S |" in lines
    assert "| `evt_ema_1` | exact | S | 300.0 | `ref_adder` | 200.0 | 1.50 |" in lines
    assert "| `evt_sma_1` | approximate, 2 of 8 vectors wrong | CO | 100.0 | `ref_adder` | 200.0 | 0.50 |" in lines
    assert "| `evt_buf_1` | exact | X | 150.0 | `sg13g2_buf_1` | 50.0 | 3.00 |" in lines
    assert "| `evt_sma_1` | approximate, 2 of 8 vectors wrong | mean of 24 transitions | 1.0 | `ref_adder` | 2.0 " \
           "| 0.50 |" in lines
    assert "| `evt_buf_1` | exact | mean of 2 transitions | 3.0 | `sg13g2_buf_1` | 1.0 | 3.00 |" in lines
    assert "| `evt_sma_1` | approximate, 2 of 8 vectors wrong | 0 | `ref_adder` | 50.8032 | 0.00 |" in lines
    assert "| `evt_tiehi` | area only | 12.096 | `sg13g2_tiehi` | 7.2576 | 1.67 |" in lines
    assert "| Cell | Input | Edge | Side state | CO | S | Energy (fJ) |" in lines
    assert "| Cell | Input | Edge | Side state | X | Energy (fJ) |" in lines
    assert "| `evt_buf_1` | A | rise | none | rise 150.0 ps | 3.0 |" in lines
    assert lines[4].endswith("joined by ideal wires. Tie cells are compared by area alone.")
    tables = [index for index, line in enumerate(lines) if line.startswith("| Cell | Input |")]
    adders = [line.split(" | ")[0] for line in lines[tables[0] + 2:tables[1] - 1]]
    assert list(dict.fromkeys(adders)) == ["| `evt_ema_1`", "| `evt_sma_1`", "| `ref_adder`"]


def test_markdown_without_tie_cells_does_not_name_them(tmp_path):
    path = tmp_path / "report.md"
    report.write_markdown(path, comparisons(tmp_path), [], RUN)
    assert "Tie cells" not in path.read_text() and "area only" not in path.read_text()


def test_markdown_without_the_reference_adder_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no cell is compared with ref_adder"):
        report.write_markdown(tmp_path / "report.md", comparisons(tmp_path)[2:], [], RUN)


def test_energy_of_unequal_transition_counts_fails(tmp_path):
    comparison = report.Comparison(figures(BUFFER), figures(KIT_BUFFER))
    comparison.kit.results = comparison.kit.results[:1]
    with pytest.raises(measure.MeasureError, match="evt_buf_1 has 2 transitions and sg13g2_buf_1 1"):
        report.energy_table([comparison])


def test_transitions_of_cells_with_other_outputs_fail():
    with pytest.raises(measure.MeasureError, match="evt_buf_1 has outputs X, not CO, S"):
        report.transition_table([figures(ADDER), figures(BUFFER)])


def test_csv_has_a_column_pair_for_every_output(tmp_path):
    path = tmp_path / "transitions.csv"
    report.write_csv(path, [figures(ADDER), figures(BUFFER)])
    lines = path.read_text().splitlines()
    assert lines[1] == ("cell,corner,input,edge,side_state,co_edge,co_delay_ps,s_edge,s_delay_ps,"
                        "x_edge,x_delay_ps,energy_fj,window_ns")
    assert "evt_buf_1,tt_3p30V_27C,A,fall,none,,,,,fall,100.00,1.000,3" in lines
    assert "evt_ema_1,tt_3p30V_27C,A,rise,B=0 CI=0,,,rise,100.00,,,1.000,3" in lines
