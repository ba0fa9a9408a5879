"""One point of each side on the bench's own code, against a figure from elsewhere."""

import subprocess
from pathlib import Path

import pytest

from benches.compare import bench
from characterise import corners, libread, spice

ROOT = Path(__file__).resolve().parents[2]
INVERTER = ROOT / "tests" / "fixtures" / "characterise" / "evt_inv_1.spice"
OUR_LIBERTY = ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib"
KIT_CELLS = ["sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1", "sg13g2_inv_1"]
TYPICAL = corners.Corner("tt_3p30V_27C", "tt", 3.3, 27, None)


def kit_liberty():
    return libread.read(spice.kit() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    subprocess.run(["signoff", "extract", "signoff/evertemp.toml", "--out", str(folder / "signoff"),
                    "--to", str(folder / "extracted"), *KIT_CELLS],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return folder / "extracted"


@pytest.fixture(scope="module")
def our_buffer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ours")
    subprocess.run(["signoff", "extract", "signoff/evertemp.toml", "--out", str(folder / "signoff"),
                    "--to", str(folder / "extracted"), "evt_buf_1"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return folder / "extracted" / "evt_buf_1.spice"


def test_inverter_energy_per_output_edge_against_its_load(tmp_path):
    # C is what the inverter's supply has to charge when Y rises: the A capacitance of the four
    # load inverters, as our characteriser measured it into the committed typical Liberty, and
    # the extracted wire capacitance from Y to every node but VDD. Capacitance from Y to VDD
    # draws no net charge from VDD on a rising edge, because it is charged from its own rail.
    # The rising edge takes at least CV2 and at most 1.3 CV2, because the same Liberty gives
    # about 0.03 pJ of internal rise energy at fast slews and 10 fF, a fifth of CV2 here. Twice
    # or half the energy falls outside, and so does the falling edge (about -9 fJ).
    cell = libread.read(OUR_LIBERTY).one("cell", "evt_inv_1")
    pin_capacitance = float(cell.one("pin", "A").require("capacitance")) * 1e-12
    wires = 0.0
    for line in INVERTER.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and "Y" in words[1:3] and "VDD" not in words[1:3]:
            wires += float(words[3])
    capacitance = bench.FANOUT * pin_capacitance + wires
    assert 13e-15 < capacitance < 14e-15
    full = capacitance * TYPICAL.vdd ** 2

    side = bench.Side(TYPICAL, True, "evt_inv_1", [INVERTER])
    dut = bench.Dut("evt_inv_1", side, {"Y": "!A"}, INVERTER, 0)
    transitions = [bench.Transition("A", "fall", {}), bench.Transition("A", "rise", {})]
    (rising, falling), _ = bench.run_transitions(dut, bench.Bench(), tmp_path, transitions)

    assert rising.out_edge == {"Y": "rise"} and falling.out_edge == {"Y": "fall"}
    assert full <= rising.energy <= 1.3 * full
    assert not full <= falling.energy <= 1.3 * full


def test_kit_delay_against_the_kit_liberty(kit_netlists, tmp_path):
    # sg13g2_xor2_1 from A with B low rises about twice as slowly as it falls at this point,
    # so a swapped edge misses by far more than the 10 % allowed, and so does a factor of 2
    library = kit_liberty()
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert float(library.require(name)) == bench.INPUT_PCT == bench.OUTPUT_PCT
    lower = float(library.require("slew_lower_threshold_pct_rise"))
    upper = float(library.require("slew_upper_threshold_pct_rise"))
    derate = float(library.require("slew_derate_from_library"))
    assert (lower, upper, derate) == (20, 80, 1)
    assert float(library.require("nom_voltage")) == bench.KIT_CORNER.vdd
    assert float(library.require("nom_temperature")) == bench.KIT_CORNER.temp

    output = library.one("cell", "sg13g2_xor2_1").one("pin", "X")
    (timing,) = [group for group in output.find("timing")
                 if group.value("related_pin") == "A" and group.value("when") == "!B"]
    rise = libread.table(timing.one("cell_rise"), library)
    fall = libread.table(timing.one("cell_fall"), library)
    slew, load = rise.index_1[2], rise.index_2[4]
    expected = {"rise": rise.values[2][4], "fall": fall.values[2][4]}
    assert expected["rise"] > 1.5 * expected["fall"]

    side = bench.kit_side(kit_netlists)
    dut = bench.Dut("sg13g2_xor2_1", side, {"X": "A^B"}, kit_netlists / "sg13g2_xor2_1.spice", 0)
    setup = bench.Bench("ramp", slew * 1e-9 / derate / ((upper - lower) / 100), load * 1e-12)
    transitions = [bench.Transition("A", edge, {"B": 0}) for edge in ("rise", "fall")]
    results, _ = bench.run_transitions(dut, setup, tmp_path, transitions)

    for found in results:
        edge = found.transition.edge
        assert found.out_edge == {"X": edge}
        assert found.delay["X"] * 1e9 == pytest.approx(expected[edge], rel=0.10)


def test_buffer_delay_against_our_liberty(our_buffer, tmp_path):
    # At the fastest slew and the lightest load evt_buf_1 rises 16 % more slowly than it falls, and
    # the bench and the characteriser drive and measure alike, so 5 % separates the edges. A cell
    # of the wrong sense fails on its starting level.
    library = libread.read(OUR_LIBERTY)
    lower = float(library.require("slew_lower_threshold_pct_rise"))
    upper = float(library.require("slew_upper_threshold_pct_rise"))
    derate = float(library.require("slew_derate_from_library"))
    assert float(library.require("nom_voltage")) == TYPICAL.vdd
    assert float(library.require("nom_temperature")) == TYPICAL.temp

    output = library.one("cell", "evt_buf_1").one("pin", "X")
    (timing,) = output.find("timing")
    assert (timing.value("related_pin"), timing.value("timing_sense")) == ("A", "positive_unate")
    rise = libread.table(timing.one("cell_rise"), library)
    fall = libread.table(timing.one("cell_fall"), library)
    slew, load = rise.index_1[0], rise.index_2[0]
    expected = {"rise": rise.values[0][0], "fall": fall.values[0][0]}
    assert expected["rise"] > 1.12 * expected["fall"]

    side = bench.Side(TYPICAL, True, "evt_inv_1", [INVERTER])
    dut = bench.Dut("evt_buf_1", side, {"X": "A"}, our_buffer, 0)
    setup = bench.Bench("ramp", slew * 1e-9 / derate / ((upper - lower) / 100), load * 1e-12)
    transitions = [bench.Transition("A", edge, {}) for edge in ("rise", "fall")]
    results, _ = bench.run_transitions(dut, setup, tmp_path, transitions)

    for found in results:
        edge = found.transition.edge
        assert found.out_edge == {"X": edge}
        assert found.delay["X"] * 1e9 == pytest.approx(expected[edge], rel=0.05)
