import re
import sys
from pathlib import Path

import pytest

from block.exhaustive import icarus, power, transient
from block.exhaustive.power import PowerError
from characterise import corners, libread

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
TYPICAL_LIB = ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib"
REPORT = (CASES / "power_sta.txt").read_text()
VDD = 3.3


def inverter_vcd(folder):
    """Ten toggles of A in 100 ns, each followed by Y 0.1 ns later."""
    lines = ["$timescale", "  1ps", "$end", "$scope module bench $end", "$scope module dut $end",
             "$scope module inv $end", "$var wire 1 ! A $end", '$var wire 1 " Y $end',
             "$upscope $end", "$upscope $end", "$upscope $end", "$enddefinitions $end",
             "#0", "$dumpvars", "0!", '1"', "$end"]
    level = 0
    for toggle in range(10):
        at = 5000 + 10000 * toggle
        level ^= 1
        lines += [f"#{at}", f"{level}!", f"#{at + 100}", f'{1 - level}"']
    lines.append("#100000")
    path = Path(folder) / "inverter.vcd"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(ratio):
    return {"ratio": ratio, "sta_pj": 100.0 * ratio, "ngspice_pj": 100.0}


# Band
@pytest.mark.parametrize("ratio", [0.901, 0.9, 1.0, 1.1, 1.099])
def test_ratio_inside_the_band_passes(ratio):
    assert (power.LOW, power.HIGH) == (0.9, 1.1)
    assert power.check(figures(ratio))["ratio"] == ratio


@pytest.mark.parametrize("ratio", [0.899, 1.101, 1.3, 1 / 1.3, 0.0, float("nan")])
def test_ratio_outside_the_band_fails(ratio):
    with pytest.raises(PowerError, match=r"outside 0.9 to 1.1"):
        power.check(figures(ratio))


# report_power and the annotation reports
def test_report_is_read_in_watts():
    assert power.read_report(REPORT) == {"internal": 5e-05, "switching": 3e-05, "leakage": 2e-11,
                                         "total": 8.000002e-05}


@pytest.mark.parametrize("old, new, message", [
    ("(Watts)", "(Milliwatts)", r"power in Milliwatts, not in Watts"),
    ("Power (Watts)", "Power", r"cannot read the units line"),
    ("Group                    Internal", "Group Dynamic", r"no header"),
    ("Total                5.000000e-05 3.000000e-05 2.000000e-11 8.000002e-05 100.0%\n", "",
     r"no row Total"),
    ("Total                5.000000e-05 3.000000e-05 2.000000e-11 8.000002e-05",
     "Total                5.000000e-05 3.000000e-05 2.000000e-11          NaN", r"Total total: NaN"),
    ("Total                5.000000e-05 3.000000e-05 2.000000e-11 8.000002e-05 100.0%",
     "Total                5.000000e-05 3.000000e-05", r"cannot read 'Total"),
    ("Total                5.000000e-05 3.000000e-05 2.000000e-11 8.000002e-05",
     "Total                5.000000e-05 3.000000e-05 2.000000e-11 1.600000e-04", r"neither the sum"),
    ("Pad                  0.000000e+00", "Pad                  0.000000e-00x", r"Pad internal: .* not a number"),
    ("Clock   ", "Clocks  ", r"cannot read 'Clocks"),
    (" VSS\n", " VSS\n bit0/CO\n", r"2 unannotated drivers found but 3 listed"),
    ("Found 2 unannotated drivers.\n VDD\n", "Found 3 unannotated drivers.\n VDD\n c1\n",
     r"no wires from the SPEF on c1"),
    ("Found 0 partially", "Found 1 partially", r"1 partially unannotated drivers found but 0 listed"),
    (" CI\n", " bit0/CI\n", r"the VCD gives no activity for bit0/CI"),
    ("unannotated     3", "unannotated     4", r"4 pins without activity but 3 listed"),
    ("vcd            24", "vcd             0", r"not all from the VCD"),
    ("vcd            24", "vcd            20\nuser            4", r"not all from the VCD"),
])
def test_garbled_report_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(PowerError, match=message):
        power.read_report(REPORT.replace(old, new))


def test_open_pin_without_wires_passes():
    text = REPORT.replace("Found 2 unannotated drivers.\n VDD\n VSS\n", "Found 3 unannotated drivers.\n VDD\n VSS\n sign/CO\n")
    assert text != REPORT
    assert power.read_report(text)["total"] == 8.000002e-05


@pytest.mark.parametrize("pin", ["sub3/CO", "sign/S", "sign"])
def test_other_pin_without_wires_fails(pin):
    text = REPORT.replace("Found 2 unannotated drivers.\n VDD\n VSS\n", f"Found 3 unannotated drivers.\n VDD\n VSS\n {pin}\n")
    with pytest.raises(PowerError, match=rf"no wires from the SPEF on {pin}$"):
        power.read_report(text)


@pytest.mark.parametrize("name, following", [
    ("parasitics", "== activities"), ("activities", "== power"), ("power", power.DONE)])
def test_missing_section_fails(name, following):
    start = REPORT.index(f"== {name}\n")
    with pytest.raises(PowerError, match=rf"sta printed no {name} report"):
        power.read_report(REPORT[:start] + REPORT[REPORT.index(following):])


@pytest.mark.parametrize("text", ["", "Error: ripple4.vcd line 80, unknown variable\n"])
def test_missing_report_fails(text):
    with pytest.raises(PowerError, match=r"sta printed no"):
        power.read_report(text)


def test_zero_power_fails():
    zero = REPORT.replace("5.000000e-05 3.000000e-05 2.000000e-11 8.000002e-05",
                          "0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00")
    with pytest.raises(PowerError, match=r"total 0 W"):
        power.read_report(zero)


# VCD
def test_vcd_window_in_ns(tmp_path):
    assert power.vcd_window(inverter_vcd(tmp_path)) == (0.0, 100.0)


@pytest.mark.parametrize("old, new, message", [
    ("  1ps", "  1 picosecond", r"no \$timescale"),
    ("$enddefinitions $end", "", r"no \$enddefinitions"),
    ("#15000\n", "#15000\nA goes up\n", r"line 23: cannot read 'A goes up'"),
    ("#25000", "#2500", r"line 26: time goes back"),
])
def test_garbled_vcd_fails(tmp_path, old, new, message):
    text = inverter_vcd(tmp_path).read_text()
    assert old in text
    (tmp_path / "garbled.vcd").write_text(text.replace(old, new))
    with pytest.raises(PowerError, match=message):
        power.vcd_window(tmp_path / "garbled.vcd")


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(PowerError, match=r"cannot read VCD .*absent.vcd"):
        power.vcd_window(tmp_path / "absent.vcd")


def test_vcd_without_time_fails(tmp_path):
    text = inverter_vcd(tmp_path).read_text()
    (tmp_path / "short.vcd").write_text(text[:text.index("#5000")])
    with pytest.raises(PowerError, match=r"holds 1 time stamps"):
        power.vcd_window(tmp_path / "short.vcd")


def test_vcd_that_stops_early_fails(tmp_path):
    # Vectors of 0.2 ns end at 102.4 ns, and the VCD stops at 100 ns
    with pytest.raises(PowerError, match=r"spans 0 to 100 ns, not the window 0.199 to 102.4 ns"):
        power.check_window(inverter_vcd(tmp_path), 0.2)


# Hand check: one inverter, ten toggles in 100 ns into LOAD_PF
def inverter_energy(pin, edge):
    library = libread.read(TYPICAL_LIB)
    cell = library.one("cell", "evt_inv_1")
    group = cell.one("pin", pin).one("internal_power")
    table = libread.table(group.one(f"{edge}_power"), library)
    return table.values[table.index_1.index(transient.SLEW_NS)][table.index_2.index(transient.LOAD_PF)]


def test_inverter_power_against_a_hand_calculation(tmp_path):
    output = power.sta(power.commands("inverter", TYPICAL_LIB, CASES / "power_inverter.v", None,
                                      inverter_vcd(tmp_path), 10.0), tmp_path / "sta", "inverter")
    watts = power.read_report(output, spef=False)

    # Ten toggles in 100 ns: Y charges its load five times, CV2 a charge from VDD
    toggles, seconds = 10, 100e-9
    switching = toggles / 2 * transient.LOAD_PF * 1e-12 * VDD ** 2 / seconds
    internal = toggles / 2 * (inverter_energy("Y", "rise") + inverter_energy("Y", "fall")) * 1e-12 / seconds
    # A is high half the time, so each leakage state counts half
    cell = libread.read(TYPICAL_LIB).one("cell", "evt_inv_1")
    leakage = sum(float(group.require("value")) for group in cell.find("leakage_power")) / 2 * 1e-12

    assert watts["switching"] == pytest.approx(switching, rel=1e-3)
    assert watts["internal"] == pytest.approx(internal, rel=1e-3)
    assert watts["leakage"] == pytest.approx(leakage, rel=1e-3)
    assert watts["total"] == pytest.approx(switching + internal + leakage, rel=1e-3)
    assert switching == pytest.approx(5.445e-6)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PowerError, match=r"sta is not installed"):
        power.sta(["puts done"], tmp_path, "empty")


def test_sta_error_fails(tmp_path):
    lines = power.commands("inverter", TYPICAL_LIB, CASES / "power_inverter.v", None, tmp_path / "absent.vcd", 10.0)
    with pytest.raises(PowerError, match=r"sta exited with \d+: Error"):
        power.sta(lines, tmp_path, "inverter")


# Tool runs, on a stand-in script that prints lines and exits with a given code
def stand_in(lines, code):
    text = "\n".join(lines)
    return [sys.executable, "-c", f"import sys; print({text!r}); sys.exit({code})"]


def test_clean_tool_passes(tmp_path):
    output = power.tool("stand-in", stand_in(["extracted", power.DONE], 0), tmp_path, "tool.log")
    assert output.splitlines() == ["extracted", power.DONE]
    assert (tmp_path / "tool.log").read_text() == output


@pytest.mark.parametrize("problem", ["Warning: ripple4.vcd line 80, unknown variable",
                                     "Error: no net c1",
                                     "[WARNING RCX-0111] no layer for Metal5",
                                     "[ERROR ORD-0005] cannot read ripple4.odb"])
def test_tool_that_warns_and_exits_0_fails(tmp_path, problem):
    with pytest.raises(PowerError, match=rf"exited with 0: {re.escape(problem)}; see "):
        power.tool("stand-in", stand_in(["extracted", problem, power.DONE], 0), tmp_path, "tool.log")


def test_tool_without_its_closing_line_fails(tmp_path):
    with pytest.raises(PowerError, match=r"exited with 0: extracted; see "):
        power.tool("stand-in", stand_in(["extracted"], 0), tmp_path, "tool.log")


def test_failed_tool_gives_the_last_300_characters(tmp_path):
    # Every tail of this text differs from the next longer one in its first character
    text = "".join(chr(ord("a") + index % 26) for index in range(1000))
    arguments = stand_in([text, power.DONE], 3)
    with pytest.raises(PowerError) as raised:
        power.tool("stand-in", arguments, tmp_path, "tool.log")
    tail = (text + "\n" + power.DONE)[-300:]
    assert len(tail) == 300
    assert str(raised.value) == f"stand-in: {sys.executable} exited with 3: {tail}; see {tmp_path / 'tool.log'}"


# The routed block
def test_routed_block_against_a_given_energy(tmp_path):
    icarus.run(ROOT, ROOT / "build" / "block" / "ripple4.v", 2.5, tmp_path / "icarus")
    found = power.compare(ROOT, corners.load(ROOT, "tt_3p30V_27C"), ROOT / "build" / "block" / "ripple4.v",
                          ROOT / "build" / "block" / "ripple4.odb", tmp_path / "icarus" / icarus.VCD, 2.5,
                          100e-12, tmp_path / "power")
    assert (found["start_ns"], found["end_ns"]) == pytest.approx((2.499, 1280.0))
    assert found["sta_pj"] == pytest.approx(found["watts"] * 1277.501e-9 * 1e12, rel=1e-9)
    assert found["ratio"] == pytest.approx(found["sta_pj"] / 100.0, rel=1e-9)
    assert found["switching_pj"] > 0 and found["internal_pj"] > 0
    assert "*D_NET" in (tmp_path / "power" / power.SPEF).read_text()


def test_missing_odb_fails(tmp_path):
    with pytest.raises(PowerError, match=r"no routed database"):
        power.extract(tmp_path / "ripple4.odb", tmp_path / "power")


def test_missing_openroad_fails(tmp_path, monkeypatch):
    (tmp_path / "ripple4.odb").write_text("")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PowerError, match=r"openroad is not installed"):
        power.extract(tmp_path / "ripple4.odb", tmp_path / "power")


def test_energy_that_is_not_positive_fails(tmp_path):
    with pytest.raises(PowerError, match=r"not a positive number"):
        power.compare(ROOT, corners.load(ROOT, "tt_3p30V_27C"), ROOT / "build" / "block" / "ripple4.v",
                      ROOT / "build" / "block" / "ripple4.odb", tmp_path / "ripple4.vcd", 2.5, 0.0, tmp_path)
