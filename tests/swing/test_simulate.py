from pathlib import Path

import pytest

from benches.swing import __main__ as swing
from benches.swing import bench
from characterise import spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "swing"
INVERTER = ROOT / "tests" / "fixtures" / "characterise" / "evt_inv_1.spice"


def header(folder, models=None):
    models = models or spice.kit() / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    path = folder / "header.spice"
    path.write_text(f".lib {models} mos_tt\n.temp 27\n.param vdd=3.3\n")
    return path


def netlist(folder, *cells):
    path = folder / "cells.spice"
    path.write_text("".join(Path(cell).read_text() for cell in (*cells, INVERTER)))
    return path


def run(capsys, folder, cell, *extra, liberty=CASES / "known_adder.lib", cells=(CASES / "known_adder.spice",), models=None):
    code = swing.main([cell, "--liberty", str(liberty), "--header", str(header(folder, models)),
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


def test_samples_are_written_beside_the_run(capsys, tmp_path):
    run(capsys, tmp_path, "known_adder")
    rows = (tmp_path / "run" / "samples.csv").read_text().splitlines()
    assert rows[0] == "sample,A,B,CI,co_expected,co_volts,s_expected,s_volts"
    assert rows[1] == "1,0,0,1,0,0.264,1,2.97"
    assert len(rows) == 57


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
