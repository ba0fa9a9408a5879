import re
from pathlib import Path

import pytest

from benches.level import bench
from benches.level.bench import LevelError
from benches.swing.levels import SwingError
from characterise import libread

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "level"
LIBERTY = CASES / "known_tie.lib"
NETLIST = CASES / "known_tie.spice"


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=3.3\n")
    return path


def deck(header, cell="known_tiehi", output="HI", value=1, netlist=NETLIST):
    return bench.deck(cell, output, value, header, netlist)


# Output and rail from the Liberty function
@pytest.mark.parametrize("cell, found", [("known_tiehi", ("HI", 1)), ("known_tielo", ("LO", 0))])
def test_output_and_its_constant_come_from_the_function(cell, found):
    assert bench.tie_output(LIBERTY, cell) == found


@pytest.mark.parametrize("cell, message", [
    ("known_buffer", "known_buffer has inputs \\(A\\), so its output is not a constant"),
    ("named_tie", "named_tie output HI = EN is not a constant"),
    ("two_ties", "two_ties has 2 outputs"),
    ("silent_tie", "silent_tie output HI has no function"),
    ("evt_tiehi", "has no cell evt_tiehi"),
])
def test_a_cell_that_is_no_tie_stops(cell, message):
    with pytest.raises(LevelError, match=message):
        bench.tie_output(LIBERTY, cell)


def test_a_garbled_liberty_stops(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBERTY.read_text().replace('function : "1";', 'function : "1"', 1))
    with pytest.raises(libread.LibertyError):
        bench.tie_output(path, "known_tiehi")


# Supply, load and measures
def test_supply_ramps_from_0_v_and_the_load_is_there_from_the_start(header):
    lines = deck(header).splitlines()
    assert "vsupply vdd 0 pwl(0 0 10u {vdd})" in lines
    assert [line for line in lines if line.startswith("bload")] == ["bload hi 0 i=1e-05*v(vdd)/{vdd}"]


def test_a_constant_0_has_the_current_pushed_into_it(header):
    lines = deck(header, "known_tielo", "LO", 0).splitlines()
    assert [line for line in lines if line.startswith("bload")] == ["bload 0 lo i=1e-05*v(vdd)/{vdd}"]
    assert "pushed into it" in lines[0]


def test_level_is_read_at_the_end_of_the_settling_time(header):
    text = deck(header)
    assert re.search(r"(?m)^\.tran \S+ 20u$", text)
    assert ".meas tran level find v(hi) at=20u" in text.splitlines()
    assert ".meas tran spread pp v(hi) from=15u to=20u" in text.splitlines()
    assert ".meas tran supply find v(vdd) at=20u" in text.splitlines()
    assert bench.RAMP + bench.SETTLE == pytest.approx(20e-6, abs=0)


def test_deck_includes_header_then_netlist_after_its_title(header):
    lines = deck(header).splitlines()
    assert lines[0].startswith("* level of known_tiehi: HI at 1")
    assert lines[1:3] == [f'.include "{header}"', f'.include "{NETLIST}"']
    assert "xdut hi vdd 0 known_tiehi" in lines
    assert lines[-1] == ".end"


# Missing inputs
def test_a_missing_header_stops(tmp_path):
    with pytest.raises(LevelError, match="the header .*nothing.spice does not exist"):
        deck(tmp_path / "nothing.spice")


def test_a_missing_netlist_stops(header, tmp_path):
    with pytest.raises(LevelError, match="the netlist .*nothing.spice does not exist"):
        deck(header, netlist=tmp_path / "nothing.spice")


def test_a_cell_missing_from_the_netlist_stops(header):
    with pytest.raises(SwingError, match="no .subckt evt_tiehi"):
        deck(header, cell="evt_tiehi")


def test_a_port_that_is_neither_output_nor_supply_stops(header):
    with pytest.raises(SwingError, match="known_buffer port A is neither"):
        deck(header, cell="known_buffer", output="Y")


# Measures in the log
def log(lines):
    head = ["Circuit: * level", "", "  Measurements for Transient Analysis", ""]
    return "\n".join(head + lines) + "\n"


GOOD = ["level               =  3.259051e+00",
        "spread              =  3.685940e-14 from=  1.500000e-05 to=  2.000000e-05",
        "supply              =  3.300000e+00"]


def test_every_measure_is_read_with_the_times_after_it():
    assert bench.read_measures(log(GOOD), bench.MEASURES) == {"level": 3.259051, "spread": 3.68594e-14, "supply": 3.3}


def test_a_missing_measure_stops():
    with pytest.raises(LevelError, match="ngspice printed no spread"):
        bench.read_measures(log([GOOD[0], GOOD[2]]), bench.MEASURES)


@pytest.mark.parametrize("garbled", ["level = 3.2.5", "level = nan", "level =", "level = 3.2 V",
                                     "level = 3.2 at 1e-05", "level = 3.2 when= 1e-05"])
def test_a_garbled_line_stops(garbled):
    with pytest.raises(LevelError, match="the line for level is not 'name = number'"):
        bench.read_measures(log([garbled, *GOOD[1:]]), bench.MEASURES)


def test_a_failed_measure_stops():
    text = log(GOOD[1:]) + " .meas tran level find v(hi) at=20u failed!\n"
    with pytest.raises(LevelError, match="the measure level failed"):
        bench.read_measures(text, bench.MEASURES)


def test_a_measure_printed_twice_stops():
    with pytest.raises(LevelError, match="supply is printed twice"):
        bench.read_measures(log(GOOD + [GOOD[2]]), bench.MEASURES)


# The figure by hand
def test_constant_1_is_its_level_as_a_share_of_vdd():
    found = bench.figures({"level": 3.2, "spread": 0.0, "supply": 3.3}, 1)
    assert found == {"level_pct": pytest.approx(100 * 3.2 / 3.3, abs=1e-9), "level": 3.2, "supply": 3.3}


def test_constant_0_is_vdd_less_its_level_as_a_share_of_vdd():
    found = bench.figures({"level": 0.22, "spread": 0.0, "supply": 3.3}, 0)
    assert found["level_pct"] == pytest.approx(100 * 3.08 / 3.3, abs=1e-9)


def test_a_high_output_held_as_a_0_reads_near_nothing():
    assert bench.figures({"level": 3.2, "spread": 0.0, "supply": 3.3}, 0)["level_pct"] == pytest.approx(3.0303, abs=1e-4)


# Settled by 0.01 % of the supply: 330 uV at 3.3 V
@pytest.mark.parametrize("spread", [0.0, 329e-6])
def test_a_settled_output_gives_its_figure(spread):
    assert bench.figures({"level": 3.2, "spread": spread, "supply": 3.3}, 1)["level"] == 3.2


def test_an_output_just_past_the_settling_limit_stops():
    with pytest.raises(LevelError, match="has not settled"):
        bench.figures({"level": 3.2, "spread": 331e-6, "supply": 3.3}, 1)


def test_no_supply_stops():
    with pytest.raises(LevelError, match="the supply is 0.0 V"):
        bench.figures({"level": 0.0, "spread": 0.0, "supply": 0.0}, 1)
