from pathlib import Path

import pytest

from block.exhaustive import icarus, transient
from characterise import corners, spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
VDD = 3.3


def read(name):
    # Two vectors of 1 ns, read at 0.995 and 1.995 ns, band 0.33 V
    return transient.results(CASES / name, VDD, 1.0, count=2)


# Waveform reader
def test_levels_just_inside_both_rails_read():
    # Vector 0: S = 1010, CO = 0, D = 01010, E = 01010; vector 1: S = 0101, CO = 1, D = 10101, E = 10101
    assert read("levels_inside.txt") == {0: (0b01010, 0b01010, 0b01010), 1: (0b10101, 0b10101, 0b10101)}


@pytest.mark.parametrize("name, message", [
    ("levels_low_outside.txt", r"^vector 0: S\[0\] is at 0.34 V"),
    ("levels_high_outside.txt", r"^vector 1: CO is at 2.96 V"),
    ("levels_d_low_outside.txt", r"^vector 1: D\[3\] is at 0.34 V"),
    ("levels_d_high_outside.txt", r"^vector 1: D\[4\] is at 2.96 V"),
    ("levels_e_low_outside.txt", r"^vector 1: E\[3\] is at 0.34 V"),
    ("levels_e_high_outside.txt", r"^vector 1: E\[4\] is at 2.96 V"),
])
def test_level_just_outside_a_band_on_either_chain_fails(name, message):
    with pytest.raises(transient.TransientError, match=message):
        read(name)


def test_short_waveform_names_the_vector():
    with pytest.raises(transient.TransientError, match=r"^vector 1: levels_short.txt ends at 1.1 ns"):
        read("levels_short.txt")


@pytest.mark.parametrize("name, message", [
    ("levels_garbled.txt", r"levels_garbled.txt line 5, in vector 1: not numeric"),
    ("levels_columns.txt", r"levels_columns.txt line 5, in vector 1: 15 columns, not 16"),
])
def test_garbled_line_names_line_and_vector(name, message):
    with pytest.raises(transient.TransientError, match=message):
        read(name)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(transient.TransientError, match=r"wrote no .*outputs.txt"):
        transient.results(tmp_path / "outputs.txt", VDD, 1.0, count=2)


# Netlist ports
def test_ports_follow_a_continued_subckt_line():
    assert transient.ports(CASES / "ports_continued.spice")[8:] == [
        "CI", "S[0]", "S[1]", "S[2]", "S[3]", "CO", "D[0]", "D[1]", "D[2]", "D[3]", "D[4]",
        "E[0]", "E[1]", "E[2]", "E[3]", "E[4]", "VDD", "VSS"]
    assert transient.instance(CASES / "ports_continued.spice").split()[9:11] == ["ci", "s0"]
    assert transient.instance(CASES / "ports_continued.spice").split()[15:20] == ["d0", "d1", "d2", "d3", "d4"]
    assert transient.instance(CASES / "ports_continued.spice").split()[20:25] == ["e0", "e1", "e2", "e3", "e4"]


@pytest.mark.parametrize("name, message", [
    ("ports_missing.spice", r"missing \['CO'\]"),
    ("ports_no_d4.spice", r"missing \['D\[4\]'\]"),
    ("ports_no_e4.spice", r"missing \['E\[4\]'\], unexpected none"),
    ("ports_two_chains.spice", r"missing \['E\[0\]', 'E\[1\]', 'E\[2\]', 'E\[3\]', 'E\[4\]'\], unexpected none"),
    ("ports_plain.spice", r"unexpected \['A0'"),
    ("ports_repeated.spice", r"missing \['VSS'\], unexpected none"),
    ("ports_none.spice", r"has no .subckt ripple4"),
    ("no_such.spice", r"cannot read netlist"),
])
def test_wrong_ports_fail(name, message):
    with pytest.raises(transient.TransientError, match=message):
        transient.ports(CASES / name)


def test_deck_loads_and_writes_every_output():
    deck = transient.deck(corners.load(ROOT, "tt_3p30V_27C"), CASES / "ports_continued.spice", 2.5).splitlines()
    loads = [line.split()[1] for line in deck if line.startswith("cload_")]
    assert loads == ["s0", "s1", "s2", "s3", "co", "d0", "d1", "d2", "d3", "d4", "e0", "e1", "e2", "e3", "e4"]
    assert ("wrdata outputs.txt v(s0) v(s1) v(s2) v(s3) v(co) v(d0) v(d1) v(d2) v(d3) v(d4) "
            "v(e0) v(e1) v(e2) v(e3) v(e4)") in deck


# Stimulus
def test_a3_moves_once_at_vector_256():
    points = transient.input_points("A[3]", 2.5)
    assert points == [(0.0, 0), (640.0, 0), (640.0 + transient.ramp_ns(), 1)]


def test_ci_moves_at_every_second_vector():
    points = transient.input_points("CI", 2.5)
    assert len(points) == 1 + 2 * 256
    assert [time for time, _ in points[1::2]] == [2.5 * slot for slot in range(1, 512, 2)]


def test_one_input_moves_at_each_vector():
    moves = {}
    for port in transient.INPUTS:
        for time, _ in transient.input_points(port, 2.5)[1::2]:
            moves[time] = moves.get(time, 0) + 1
    assert moves == {2.5 * slot: 1 for slot in range(1, 512)}


# Failed run
def test_failed_run_names_the_vector_from_the_log(tmp_path, monkeypatch):
    netlist = tmp_path / "ripple4.spice"
    netlist.write_text((CASES / "ports_continued.spice").read_text())

    def fake_run(folder, deck, what):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1e-20\n")
        raise transient.spice.SpiceError(f"{what}: ngspice says 'Timestep too small'")

    monkeypatch.setattr(transient.spice, "run", fake_run)
    with pytest.raises(transient.TransientError, match=r"Timestep too small.*stopped in vector 1$"):
        transient.run(ROOT, "tt_3p30V_27C", netlist, 2.5, tmp_path / "run")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(transient.TransientError, match=r"no corner nokit"):
        transient.run(ROOT, "nokit", CASES / "ports_continued.spice", 2.5, tmp_path / "run")


# Supply energy, checked on three charges of 100 fF from 3.3 V
def test_supply_energy_of_a_switched_capacitor(tmp_path):
    corner = corners.load(ROOT, "tt_3p30V_27C")
    deck = (CASES / "switched_capacitor.spice").read_text().splitlines()
    deck += transient.transient_run(corner, 12.0, transient.MAX_STEP_NS, "out.txt", ["out"],
                                    transient.charge_measure(0.5, 12.0))
    spice.run(tmp_path, "\n".join(deck), "switched capacitor")

    # Gear integration of the supply current gives about 1 % less than C V2 at these steps
    assert transient.supply_energy(tmp_path, corner.vdd) == pytest.approx(3 * 100e-15 * VDD ** 2, rel=0.02)


@pytest.fixture
def log_folder(tmp_path):
    def write(text):
        (tmp_path / "run.log").write_text(text)
        return tmp_path
    return write


def test_supply_energy_is_the_charge_times_vdd(log_folder):
    folder = log_folder((CASES / "ngspice_charge.txt").read_text())
    assert transient.supply_energy(folder, VDD) == pytest.approx(3e-11 * VDD, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("vdd_charge = -3.00000e-11\n", "", r"printed no vdd_charge"),
    ("vdd_charge = -3.00000e-11", "vdd_charge = 3.00000e-11", r"delivered -9.9e-11 J .* not a positive energy"),
    ("vdd_charge = -3.00000e-11", "vdd_charge = 0", r"delivered -?0 J"),
])
def test_supply_energy_that_cannot_be_read_fails(log_folder, old, new, message):
    folder = log_folder((CASES / "ngspice_charge.txt").read_text().replace(old, new))
    with pytest.raises(transient.TransientError, match=message):
        transient.supply_energy(folder, VDD)


def test_missing_log_fails(tmp_path):
    with pytest.raises(transient.TransientError, match=r"cannot read .*run.log"):
        transient.supply_energy(tmp_path, VDD)


def test_deck_measures_the_vcd_window():
    deck = transient.deck(corners.load(ROOT, "tt_3p30V_27C"), CASES / "ports_continued.spice", 2.5)
    assert "meas tran vdd_charge integ i(vvdd) from=2.499000n to=1280.000000n" in deck.splitlines()
    assert transient.energy_window(2.5) == (2.5 - icarus.STEP_NS, 1280.0)


# Tolerances
def option_words(deck):
    lines = [line for line in deck.splitlines() if line.startswith(".option ")]
    assert len(lines) == 1
    return lines[0].split()[1:]


def test_vector_run_keeps_signoff_options_but_trtol():
    corner = corners.load(ROOT, "tt_3p30V_27C")
    words = option_words(transient.deck(corner, CASES / "ports_continued.spice", 2.5))
    signoff = spice.TRAN_OPTIONS.format(abstol=corner.vdd * 1e-9).split()
    assert [word for word in words if not word.startswith("trtol=")] == [
        word for word in signoff if not word.startswith("trtol=")]
    assert "trtol=7" in words and "trtol=0.15" in signoff


def test_options_without_another_trtol_are_signoff_own():
    corner = corners.load(ROOT, "ss_3p00V_125C")
    assert transient.options(corner) == spice.TRAN_OPTIONS.format(abstol=corner.vdd * 1e-9)


def test_options_without_a_trtol_to_replace_fail(monkeypatch):
    monkeypatch.setattr(spice, "TRAN_OPTIONS", "noinit klu reltol=1e-3 abstol={abstol:.4g}")
    with pytest.raises(transient.TransientError, match="0 trtol settings"):
        transient.options(corners.load(ROOT, "tt_3p30V_27C"), trtol=7)
