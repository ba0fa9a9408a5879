from pathlib import Path

import pytest

from benches.level import __main__ as level
from benches.level import bench
from characterise import spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "level"


def header(folder, models=None):
    models = models or spice.kit() / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    path = folder / "header.spice"
    path.write_text(f".lib {models} mos_tt\n.temp 27\n.param vdd=3.3\n")
    return path


def run(capsys, folder, cell, liberty=CASES / "known_tie.lib", netlist=CASES / "known_tie.spice", models=None,
        header_path=None):
    code = level.main([cell, "--liberty", str(liberty), "--header", str(header_path or header(folder, models)),
                       "--netlist", str(netlist), "--folder", str(folder / "run")])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, err


# Known levels: a resistor to the rail carries the 10 uA
def test_tiehi_through_10_kohm_holds_vdd_less_0p1_v(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_tiehi")
    assert code == 0, err
    assert values["level"] == pytest.approx(3.3 - 10e-6 * 10e3, abs=1e-6)
    assert values["supply"] == pytest.approx(3.3, abs=1e-9)
    # 3.2 V of 3.3 V
    assert values["level_pct"] == pytest.approx(96.9697, abs=1e-4)


def test_tielo_through_22_kohm_holds_0p22_v(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_tielo")
    assert code == 0, err
    assert values["level"] == pytest.approx(10e-6 * 22e3, abs=1e-6)
    # 3.08 V of 3.3 V
    assert values["level_pct"] == pytest.approx(93.3333, abs=1e-4)


def test_a_tie_too_weak_for_its_load_reads_far_below_the_limit(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "weak_tiehi")
    assert code == 0, err
    # 1 Mohm at 10 uA: 3.3 V less 10 V
    assert values["level_pct"] == pytest.approx(-203.0303, abs=1e-4)


# Runs that fail print no figure
def test_an_output_still_moving_at_the_end_prints_no_figure(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "slow_tiehi")
    assert (code, values) == (1, {})
    assert "has not settled" in err


def test_a_cell_whose_output_is_not_a_constant_prints_no_figure(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_buffer")
    assert (code, values) == (1, {})
    assert "level known_buffer: known_buffer has inputs (A), so its output is not a constant" in err
    assert not (tmp_path / "run" / "level.log").exists()


def test_a_failed_simulation_prints_no_figure(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_tiehi", models=tmp_path / "nokit.lib")
    assert (code, values) == (1, {})
    assert "level known_tiehi: ngspice" in err


def test_a_missing_netlist_prints_no_figure(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_tiehi", netlist=tmp_path / "cells.spice")
    assert (code, values) == (1, {})
    assert "cells.spice does not exist" in err


def test_a_missing_header_prints_no_figure(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_tiehi", header_path=tmp_path / "header.spice")
    assert (code, values) == (1, {})
    assert "header.spice does not exist" in err


def test_a_missing_liberty_prints_no_figure(capsys, tmp_path):
    code, values, err = run(capsys, tmp_path, "known_tiehi", liberty=tmp_path / "cells.lib")
    assert (code, values) == (1, {})
    assert "level known_tiehi:" in err


@pytest.mark.parametrize("line, message", [("level = 3.2.0", "the line for level is not 'name = number'"),
                                           ("", "ngspice printed no level")])
def test_a_garbled_or_missing_level_prints_no_figure(capsys, tmp_path, monkeypatch, line, message):
    text = "\n".join([line, "spread = 0.0 from= 1.5e-05 to= 2e-05", "supply = 3.3"])

    def printed(folder, deck):
        Path(folder).mkdir(parents=True)
        return text

    monkeypatch.setattr(bench, "run", printed)
    code, values, err = run(capsys, tmp_path, "known_tiehi")
    assert (code, values) == (1, {})
    assert message in err


def test_run_outside_signoff_needs_its_files(monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(SystemExit):
        level.main(["known_tiehi"])


# The library's tie cells from their schematics
@pytest.mark.parametrize("cell", ["evt_tiehi", "evt_tielo"])
def test_tie_schematic_holds_its_rail(capsys, tmp_path, cell):
    code, values, err = run(capsys, tmp_path, cell, liberty=ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib",
                            netlist=ROOT / "cells" / f"{cell}.spice")
    assert code == 0, err
    assert values["level_pct"] > 95
