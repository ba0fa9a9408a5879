import os
import re
from pathlib import Path

import pytest

from benches.swing import bench, sequence
from benches.swing.levels import SwingError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "swing"
INVERTER = ROOT / "tests" / "fixtures" / "characterise" / "evt_inv_1.spice"
INPUTS = ["A", "B", "CI"]
OUTPUTS = ["CO", "S"]


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "known_adder.spice").read_text() + INVERTER.read_text())
    return path


@pytest.fixture
def deck(netlist):
    return bench.deck("known_adder", INPUTS, OUTPUTS, {}, Path("header.spice"), netlist)


def pwl_points(deck, pin):
    line = next(line for line in deck.splitlines() if line.startswith(f"vsource_{pin.lower()} "))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(time[:-1]) * 1e-9 if time.endswith("n") else float(time), 1.0 if level == "{vdd}" else float(level))
            for time, level in zip(words[::2], words[1::2])]


def source_at(points, time):
    """A PWL source's value, in units of vdd, at time."""
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before + (after - before) * (time - start) / (end - start) if end > start else after
    return points[-1][1]


def measure_times(deck, signal):
    return [float(time) * 1e-9 for time in re.findall(rf"(?m)^\.meas tran {signal}_\d+ find v\({signal}\) at=(\S+)n$", deck)]


# Samples and sources
def test_each_output_is_sampled_5_ns_after_each_of_the_56_changes(deck):
    for signal in ("co", "s"):
        times = measure_times(deck, signal)
        assert len(times) == 56
        assert times == pytest.approx([change * bench.PERIOD + 5e-9 for change in range(1, 57)], abs=1e-15)


def test_every_source_holds_the_complement_of_its_input_at_every_sample(deck):
    walk = sequence.vectors(INPUTS)
    times = measure_times(deck, "s")
    for pin in INPUTS:
        points = pwl_points(deck, pin)
        assert source_at(points, 0.0) == 1 - walk[0][pin]
        for number, time in enumerate(times, 1):
            assert source_at(points, time) == 1 - walk[number][pin], f"{pin} at sample {number}"


def test_every_edge_starts_at_its_change_and_lasts_0p1_ns(deck):
    for pin in INPUTS:
        points = pwl_points(deck, pin)[1:]
        for (start, before), (end, after) in zip(points[::2], points[1::2]):
            assert before != after
            assert end - start == pytest.approx(0.1e-9, abs=1e-15)
            assert start / bench.PERIOD == pytest.approx(round(start / bench.PERIOD), abs=1e-9)


def test_the_run_ends_after_the_last_sample(deck):
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)n$", deck).group(1)) * 1e-9
    assert stop == pytest.approx(57 * bench.PERIOD)
    assert max(measure_times(deck, "co")) < stop


# Instances
def test_cell_drivers_and_loads_are_connected_by_port_name(deck):
    lines = deck.splitlines()
    assert "xdut a b ci co s vdd 0 known_adder" in lines
    assert "xdrive_ci source_ci ci vdd 0 evt_inv_1" in lines
    for output in ("co", "s"):
        loads = [line for line in lines if line.startswith(f"xload_{output}_")]
        assert loads == [f"xload_{output}_{number} {output} load_{output}_{number} vdd 0 evt_inv_1" for number in range(1, 5)]


def test_deck_includes_header_then_netlist_after_its_title(deck, netlist):
    lines = deck.splitlines()
    assert lines[0].startswith("* swing of known_adder")
    assert lines[1:3] == ['.include "header.spice"', f'.include "{netlist}"']
    assert lines[-1] == ".end"


def test_probe_samples_a_node_inside_the_cell(netlist):
    text = bench.deck("known_adder", INPUTS, OUTPUTS, {"x1_n": "x1.n"}, Path("header.spice"), netlist)
    assert ".meas tran x1_n_56 find v(xdut.x1.n) at=341n" in text.splitlines()


def test_probe_deck_writes_the_pins_waveforms_after_its_one_run(netlist):
    text = bench.deck("known_adder", INPUTS, OUTPUTS, {"x1_n": "x1.n"}, Path("header.spice"), netlist)
    lines = text.splitlines()
    assert f".options method=gear {bench.DELAY_OPTIONS}" in lines
    control = lines[lines.index(".control"):]
    assert control == [".control", "set wr_singlescale", "run", "wrdata walk.txt v(a) v(b) v(ci) v(co) v(s)",
                       "quit", ".endc", ".end"]


def test_deck_without_probes_has_no_control_block(deck):
    lines = deck.splitlines()
    assert ".options method=gear" in lines
    assert ".control" not in lines


def test_port_that_is_neither_pin_nor_supply_stops():
    with pytest.raises(SwingError, match="known_adder port BIAS is neither a Liberty pin nor a supply"):
        bench.instance("xdut", "known_adder", ["A", "BIAS"], {"A": "a"})


# Netlist and Liberty
def test_ports_skip_parameters_and_join_continuations():
    text = ".SUBCKT known_adder A B CI\n+ CO S VDD VSS td=4n\nX1 a b c\n.ends\n"
    assert bench.subckt_ports(text, "known_adder") == ["A", "B", "CI", "CO", "S", "VDD", "VSS"]


def test_cell_missing_from_the_netlist_stops():
    with pytest.raises(SwingError, match="no .subckt evt_ema_1"):
        bench.subckt_ports(INVERTER.read_text(), "evt_ema_1")


def test_liberty_gives_inputs_in_order_and_output_functions():
    inputs, functions = bench.liberty_pins(CASES / "known_adder.lib", "known_adder")
    assert inputs == INPUTS
    assert functions == {"CO": "A", "S": "CI&(!A+B)"}


def test_cell_missing_from_the_liberty_stops():
    with pytest.raises(SwingError, match="has no cell evt_ema_1"):
        bench.liberty_pins(CASES / "known_adder.lib", "evt_ema_1")


# Measures in the log
def log(values):
    lines = ["Circuit: * swing", "Total analysis time (seconds) = 0.06", "", "  Measurements for Transient Analysis", ""]
    return "\n".join(lines + [f"{name:<20}=  {value}" for name, value in values.items()]) + "\n"


NAMES = bench.measure_names(["co", "s"], 3)
GOOD = {name: "3.300000e+00" for name in NAMES}


def test_every_wanted_measure_is_read():
    values = bench.read_measures(log(GOOD | {"co_2": "-1.5e-06"}), NAMES)
    assert values["co_2"] == pytest.approx(-1.5e-6)
    assert list(values) == NAMES


def test_a_missing_sample_stops():
    values = dict(GOOD)
    del values["s_2"]
    with pytest.raises(SwingError, match="ngspice printed no s_2"):
        bench.read_measures(log(values), NAMES)


@pytest.mark.parametrize("garbled", ["3.3.0e+00", "failed", "nan", "", "3.3 V"])
def test_a_garbled_value_stops(garbled):
    with pytest.raises(SwingError, match="the line for co_3 is not 'name = number'"):
        bench.read_measures(log(GOOD | {"co_3": garbled}), NAMES)


def test_a_failed_measure_stops():
    text = log(GOOD) + " .meas tran s_1 find v(s) at=11n failed!\n"
    with pytest.raises(SwingError, match="the measure s_1 failed"):
        bench.read_measures(text, NAMES)


def test_a_measure_printed_twice_stops():
    text = log(GOOD) + "s_3                 =  0.000000e+00\n"
    with pytest.raises(SwingError, match="s_3 is printed twice"):
        bench.read_measures(text, NAMES)


# Runner
def test_a_kit_missing_from_pdk_root_is_named_and_ngspice_never_starts(tmp_path, monkeypatch):
    # A stand-in ngspice on PATH records each start
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text(f'#!/bin/sh\necho "$@" >> {tmp_path / "ngspice_calls"}\nexit 1\n')
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    (tmp_path / "pdk").mkdir()

    with pytest.raises(SwingError, match=r"no ihp-sg13g2 under PDK_ROOT"):
        bench.run(tmp_path / "run", "* swing\n.end\n")
    assert not (tmp_path / "ngspice_calls").exists()


def test_a_netlist_cut_short_is_named_with_the_error(tmp_path):
    netlist = ROOT / "tests" / "cases" / "characterise" / "inv_cut_short.spice"
    text = f'* cut short\n.include "{netlist}"\n.end\n'
    message = (f"ngspice exited with 1 on {netlist}, saying 'Error: Mismatch of .subckt ... .ends statements!'; "
               f"see {tmp_path / 'run' / 'swing.log'}")
    with pytest.raises(SwingError) as failure:
        bench.run(tmp_path / "run", text)
    assert str(failure.value) == message


def test_an_exit_without_an_error_line_says_so(tmp_path):
    text = "* early quit\n.control\nquit 3\n.endc\n.end\n"
    with pytest.raises(SwingError, match=r"^ngspice exited with 3 on a deck that includes no netlist, "
                                         r"with no error line in its log; see "):
        bench.run(tmp_path / "run", text)


# Waveforms
def test_waveforms_are_read_by_pin(tmp_path):
    (tmp_path / bench.WAVES).write_text("0 0 3.3\n1e-10 1.65 1.65\n2e-10 3.3 0\n")
    times, waves = bench.read_waves(tmp_path, ["A", "Y"])
    assert times == [0.0, 1e-10, 2e-10]
    assert waves == {"a": [0.0, 1.65, 3.3], "y": [3.3, 1.65, 0.0]}


@pytest.mark.parametrize("text, message", [(None, "wrote no walk.txt"), ("0 0 3.3\n1e-10 1.65\n2e-10 3.3 0\n", "line 2 has 2 columns"),
                                           ("0 0 3.3\n1e-10 x 1.65\n2e-10 3.3 0\n", "line 2 is not numeric")])
def test_missing_or_garbled_waveforms_stop(tmp_path, text, message):
    if text is not None:
        (tmp_path / bench.WAVES).write_text(text)
    with pytest.raises(SwingError, match=message):
        bench.read_waves(tmp_path, ["A", "Y"])
