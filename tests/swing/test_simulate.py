import re
from pathlib import Path

import pytest

from benches.swing import __main__ as swing
from benches.swing import bench
from characterise import spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "swing"
INVERTER = ROOT / "tests" / "fixtures" / "characterise" / "evt_inv_1.spice"


def header(folder, models=None, seed=None):
    """The typical corner's header, or its mismatch section with a seed."""
    models = models or spice.kit() / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    path = folder / "header.spice"
    if seed is None:
        path.write_text(f".lib {models} mos_tt\n.temp 27\n.param vdd=3.3\n")
    else:
        path.write_text(f".lib {models} mos_tt_mismatch\n.options seed={seed}\n.temp 27\n.param vdd=3.3\n")
    return path


def netlist(folder, *cells):
    path = folder / "cells.spice"
    path.write_text("".join(Path(cell).read_text() for cell in (*cells, INVERTER)))
    return path


def run(capsys, folder, cell, *extra, liberty=CASES / "known_adder.lib", cells=(CASES / "known_adder.spice",), models=None,
        seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    code = swing.main([cell, "--liberty", str(liberty), "--header", str(header(folder, models, seed)),
                       "--netlist", str(netlist(folder, *cells)), "--folder", str(folder / "run"), *extra])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, err


# Known levels: S 90 % or 5 % of VDD, CO 97 % or 8 %
def test_known_adder_prints_its_levels_and_the_swing_by_hand(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_adder")
    assert code == 0, err
    assert values["s_high"] == pytest.approx(0.90 * 3.3, abs=1e-6)
    assert values["s_low"] == pytest.approx(0.05 * 3.3, abs=1e-6)
    assert values["co_high"] == pytest.approx(0.97 * 3.3, abs=1e-6)
    assert values["co_low"] == pytest.approx(0.08 * 3.3, abs=1e-6)
    assert values["supply"] == pytest.approx(3.3, abs=1e-9)
    # 0.90 less 0.08 of VDD
    assert values["swing_pct"] == pytest.approx(82.0, abs=1e-4)


def test_levels_that_arrive_after_the_sample_give_a_negative_swing(capsys, tmp_path):
    # 5.5 ns behind its inputs, every sample reads the vector before
    code, values, err = run(capsys, tmp_path, "late_adder")
    assert code == 0, err
    assert values["swing_pct"] == pytest.approx(-92.0, abs=1e-4)


def test_probe_reads_a_node_inside_the_cell(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_adder", "--probe", "ci_bit=CI")
    assert code == 0, err
    assert values["ci_bit_high"] == pytest.approx(1.0, abs=1e-6)
    assert values["ci_bit_low"] == pytest.approx(0.0, abs=1e-6)
    assert values["swing_pct"] == pytest.approx(82.0, abs=1e-4)
    assert "slowest_delay_ns" not in values


def test_samples_are_written_beside_the_run(capsys, tmp_path):
    run(capsys, tmp_path, "known_adder")
    rows = (tmp_path / "run" / "samples.csv").read_text().splitlines()
    assert rows[0] == "sample,A,B,CI,co_expected,co_volts,s_expected,s_volts"
    assert rows[1] == "1,0,0,1,0,0.264,1,2.97"
    assert len(rows) == 57


# Probes on a pass node restored by evt_inv_1, with and without a keeper
PASS = {"liberty": CASES / "pass_restorer.lib", "cells": (CASES / "pass_restorer.spice",)}


def test_railed_probe_prints_the_slowest_delay_in_place_of_its_levels(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "kept_restorer", "--probe", "n=A", **PASS)
    assert code == 0, err
    assert list(values) == ["y_high", "y_low", "supply", "swing_pct", "slowest_delay_ns"]
    rows = (tmp_path / "run" / "delays.csv").read_text().splitlines()
    assert [row.split(",")[:3] for row in rows] == [["change", "output", "edge"], ["1", "y", "fall"], ["2", "y", "rise"]]
    assert values["slowest_delay_ns"] == pytest.approx(max(float(row.split(",")[3]) for row in rows[1:]), rel=1e-5)


def test_slowest_delay_moves_with_the_mismatch_seed_and_repeats_with_it(capsys, tmp_path):
    found = {}
    for seed, folder in ((1, "first"), (2, "second"), (1, "again")):
        code, values, err = run(capsys, tmp_path / folder, "kept_restorer", "--probe", "n=A", seed=seed, **PASS)
        assert code == 0, err
        assert "n_high" not in values
        found[folder] = values["slowest_delay_ns"]
    assert found["first"] != found["second"]
    assert found["again"] == found["first"]


def test_probe_short_of_the_rail_prints_its_level_which_moves_with_the_seed(capsys, tmp_path):
    found = {}
    for seed in (1, 2):
        code, values, err = run(capsys, tmp_path / f"seed{seed}", "pass_restorer", "--probe", "n=A", seed=seed, **PASS)
        assert code == 0, err
        assert "slowest_delay_ns" not in values
        # An NMOS passes a high a threshold short of VDD
        assert values["n_high"] < 0.99 * 3.3
        found[seed] = values["n_high"]
    assert found[1] != found[2]


# ngspice's own .meas on a deck written by hand, at the characteriser's tolerances
TRIGGERED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s+targ=\s*\S+\s+trig=\s*\S+\s*$", re.I)


def test_walk_delays_match_a_hand_written_deck(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "kept_restorer", "--probe", "n=A", **PASS)
    assert code == 0, err
    walk = {row.split(",")[2]: float(row.split(",")[3]) for row in (tmp_path / "run" / "delays.csv").read_text().splitlines()[1:]}

    hand = tmp_path / "hand"
    hand.mkdir()
    for name in ("header.spice", "cells.spice"):
        (hand / name).write_text((tmp_path / name).read_text())
    log = bench.run(hand, (CASES / "kept_restorer_delay.sp").read_text(), "delay")
    measured = bench.read_measures(log, ["fall_delay", "rise_delay"], TRIGGERED)

    # The two edges differ by far more than the tolerance, so a swapped edge fails
    assert measured["fall_delay"] > 1.2 * measured["rise_delay"]
    assert walk["fall"] == pytest.approx(measured["fall_delay"] * 1e9, rel=0.01)
    assert walk["rise"] == pytest.approx(measured["rise_delay"] * 1e9, rel=0.01)
    assert values["slowest_delay_ns"] == pytest.approx(measured["fall_delay"] * 1e9, rel=0.01)


# The rail margin, past it each way, on a stand-in log and waveform
def stand_in_run(n_high):
    """A run of kept_restorer's walk; y falls through 1.65 V 0.3 ns after A rises and rises 0.5 ns after A falls."""
    names = bench.measure_names(["y", "n"], 2)
    values = {"y_1": 0.0, "y_2": 3.3, "n_1": n_high, "n_2": 0.0, "supply": 3.3}
    log = "\n".join(f"{name} = {values[name]:.9e}" for name in names)
    # Time (ns), A and Y; A crosses at 6.1 and 12.1 ns, Y at 6.4 and 12.6 ns
    rows = [(0, 0, 3.3), (6.0, 0, 3.3), (6.2, 3.3, 3.3), (6.3, 3.3, 3.3), (6.5, 3.3, 0), (12.0, 3.3, 0),
            (12.2, 0, 0), (12.4, 0, 0), (12.8, 0, 3.3), (18, 0, 3.3)]

    def printed(folder, deck):
        Path(folder).mkdir(parents=True)
        (Path(folder) / bench.WAVES).write_text("".join(f"{time * 1e-9:.6e} {a} {y}\n" for time, a, y in rows))
        return log

    return printed


@pytest.mark.parametrize("share, railed", [(0.9901, True), (0.9899, False)])
def test_a_probe_within_1_pct_of_the_rail_prints_the_delay(capsys, tmp_path, monkeypatch, share, railed):
    monkeypatch.setattr(bench, "run", stand_in_run(share * 3.3))
    code, values, err = run(capsys, tmp_path, "kept_restorer", "--probe", "n=A", **PASS)
    assert code == 0, err
    if railed:
        assert "n_high" not in values
        assert values["slowest_delay_ns"] == pytest.approx(0.5, abs=1e-6)
    else:
        assert values["n_high"] == pytest.approx(share * 3.3, rel=1e-9)
        assert "slowest_delay_ns" not in values


def test_a_railed_probe_without_waveforms_prints_no_figure(capsys, tmp_path, monkeypatch):
    def printed(folder, deck):
        Path(folder).mkdir(parents=True)
        return "\n".join(f"{name} = {value}" for name, value in
                         {"y_1": 0, "y_2": 3.3, "n_1": 3.3, "n_2": 0, "supply": 3.3}.items())

    monkeypatch.setattr(bench, "run", printed)
    code, values, err = run(capsys, tmp_path, "kept_restorer", "--probe", "n=A", **PASS)
    assert code == 1
    assert values == {}
    assert "wrote no walk.txt" in err


# Runs that fail print no figure
def test_failed_run_prints_no_figure(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_adder", models=tmp_path / "nokit.lib")
    assert code == 1
    assert values == {}
    assert "swing known_adder: ngspice" in err


def test_probe_of_a_missing_node_prints_no_figure(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_adder", "--probe", "nowhere=CI")
    assert code == 1
    assert values == {}
    assert "nowhere" in err


@pytest.mark.parametrize("line, message", [("co_5                =  3.3.0e+00", "the line for co_5 is not 'name = number'"),
                                           ("", "ngspice printed no co_5")])
def test_garbled_or_missing_sample_prints_no_figure(capsys, tmp_path, monkeypatch, line, message):
    names = bench.measure_names(["co", "s"], 56)
    text = "\n".join(line if name == "co_5" else f"{name} = 1.0e+00" for name in names)

    def printed(folder, deck):
        Path(folder).mkdir(parents=True)
        return text

    monkeypatch.setattr(bench, "run", printed)
    code, values, err = run(capsys, tmp_path, "known_adder")
    assert code == 1
    assert values == {}
    assert message in err


def test_probe_without_a_function_stops(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_adder", "--probe", "ci_bit")
    assert code == 1
    assert values == {}
    assert "a probe is NODE=FUNCTION" in err


def test_cell_missing_from_the_netlist_prints_no_figure(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_adder", cells=())
    assert code == 1
    assert values == {}
    assert "no .subckt known_adder" in err


def test_probe_on_a_pin_the_cell_lacks_stops_before_the_run(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_adder", "--probe", "ci_bit=CIN")
    assert code == 1
    assert values == {}
    assert "pin CIN has no value" in err
    assert not (tmp_path / "run" / "swing.log").exists()


def test_run_outside_signoff_needs_its_files(monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(SystemExit):
        swing.main(["known_adder"])


# A cell of the library from its schematic
def test_ama2_schematic_swings_full_rail(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "evt_ama2_1", liberty=ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib",
                            cells=(ROOT / "cells" / "evt_ama2_1.spice",))
    assert code == 0, err
    assert values["swing_pct"] > 99.9
