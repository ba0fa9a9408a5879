import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from block import spice_path
from block.exhaustive import path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
SETTINGS = ("DESIGN_NAME", "RESULTS_DIR", "SDC_FILE")
SUMMARY = re.compile(r"^timing ripple4 (\w+): longest path (.+), arrival ([0-9.]+) ns, slack ([-0-9.]+) ns$",
                     re.MULTILINE)


def timing(folder, **settings):
    sta = shutil.which("sta")
    assert sta, "sta (OpenSTA) is not installed"
    names = {name: value for name, value in os.environ.items() if name not in SETTINGS}
    names.update(settings)
    return subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "timing.tcl")], cwd=folder,
                          env=names, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def last_line(result):
    """OpenSTA sends Tcl's stderr to its own report on stdout, so the message may be on either."""
    lines = (result.stdout + result.stderr).strip().splitlines()
    return lines[-1] if lines else ""


@pytest.fixture
def results(tmp_path):
    """ripple4 as the flow leaves it: the routed netlist and its SPEF."""
    out = tmp_path / "results"
    out.mkdir()
    shutil.copy(CASES / "ripple4_routed.v", out / "ripple4.v")
    shutil.copy(CASES / "ripple4_routed.spef", out / "ripple4.spef")
    return out


def spef_without(text, net):
    """The SPEF with the wires of one net taken out."""
    (number,) = re.findall(rf"^(\*\d+) {re.escape(net)}$", text, re.MULTILINE)
    cut = re.sub(rf"^\*D_NET {re.escape(number)} .*?^\*END\n", "", text, count=1, flags=re.MULTILINE | re.DOTALL)
    assert cut != text
    return cut


# Longest path at both corners

def test_longest_path_of_ripple4_at_both_corners(results):
    result = timing(results, DESIGN_NAME="ripple4", RESULTS_DIR=str(results))
    assert result.returncode == 0, result.stderr
    found = SUMMARY.findall(result.stdout)
    assert [row[0] for row in found] == ["tt_3p30V_27C", "ss_3p00V_125C"]
    # Both end in chain 3, from B[0] at the typical corner and from A[0] at the slow one
    assert [row[1] for row in found] == ["B[0] rise to E[3] rise", "A[0] fall to E[3] rise"]
    typical, slow = (float(row[2]) for row in found)
    assert 0 < typical < slow
    for row in found:
        assert float(row[3]) == pytest.approx(10 - float(row[2]), abs=0.0015)
    assert "Corner: tt_3p30V_27C" in result.stdout and "Corner: ss_3p00V_125C" in result.stdout


def test_wire_capacitance_of_the_spef_counts(results):
    wired = timing(results, DESIGN_NAME="ripple4", RESULTS_DIR=str(results))
    spef = results / "ripple4.spef"
    lines, section = [], None
    for line in spef.read_text().splitlines():
        if line.startswith("*"):
            section = line.split()[0]
        elif section == "*CAP":
            line = re.sub(r"\S+$", "0", line)
        lines.append(line)
    spef.write_text("\n".join(lines) + "\n")
    bare = timing(results, DESIGN_NAME="ripple4", RESULTS_DIR=str(results))
    assert wired.returncode == 0 and bare.returncode == 0, wired.stderr + bare.stderr
    for with_wires, without in zip(SUMMARY.findall(wired.stdout), SUMMARY.findall(bare.stdout)):
        assert float(without[2]) < float(with_wires[2])


# What stops the script

@pytest.mark.parametrize("settings, message", [
    ({"DESIGN_NAME": "ripple 4"}, "timing ripple 4: DESIGN_NAME 'ripple 4' is not a plain Verilog module name"),
    ({"SDC_FILE": "absent.sdc"}, "timing ripple4: no SDC_FILE {results}/absent.sdc"),
])
def test_bad_setting_stops_the_script(results, settings, message):
    result = timing(results, **{"DESIGN_NAME": "ripple4", "RESULTS_DIR": str(results), **settings})
    assert result.returncode != 0
    assert last_line(result) == message.format(results=results)


@pytest.mark.parametrize("missing, message", [
    ("ripple4.v", "no routed netlist {results}/ripple4.v"),
    ("ripple4.spef", "no SPEF {results}/ripple4.spef"),
])
def test_missing_result_stops_the_script(results, missing, message):
    (results / missing).unlink()
    result = timing(results, DESIGN_NAME="ripple4", RESULTS_DIR=str(results))
    assert result.returncode != 0
    assert last_line(result) == "timing ripple4: " + message.format(results=results)
    assert "longest path" not in result.stdout


def test_net_without_wires_stops_the_script(results):
    spef = results / "ripple4.spef"
    spef.write_text(spef_without(spef.read_text(), "d4"))
    result = timing(results, DESIGN_NAME="ripple4", RESULTS_DIR=str(results))
    assert result.returncode != 0
    assert last_line(result) == f"timing ripple4: {spef} has no wires for the nets driven by sub3/CO"


def test_warning_of_opensta_stops_the_script(results, tmp_path):
    sdc = tmp_path / "typo.sdc"
    sdc.write_text((ROOT / "block" / "block.sdc").read_text() + "set_load 0.01 [get_ports {Q[0]}]\n")
    result = timing(results, DESIGN_NAME="ripple4", RESULTS_DIR=str(results), SDC_FILE=str(sdc))
    assert result.returncode != 0
    assert re.fullmatch(r"timing ripple4: SDC_FILE: Warning \d+: .*port 'Q\[0\]' not found\.", last_line(result))


def test_error_of_opensta_stops_the_script(results):
    for suffix in (".v", ".spef"):
        (results / f"ripple4{suffix}").rename(results / f"ripple8{suffix}")
    result = timing(results, DESIGN_NAME="ripple8", RESULTS_DIR=str(results))
    assert result.returncode != 0
    assert last_line(result).startswith("timing ripple8: netlist: ")


def test_spef_of_another_block_stops_the_script(results):
    spef = results / "ripple4.spef"
    spef.write_text(spef.read_text().replace("\n*36 d4\n", "\n*36 d9\n"))
    result = timing(results, DESIGN_NAME="ripple4", RESULTS_DIR=str(results))
    assert result.returncode != 0
    assert last_line(result).startswith("timing ripple4: SPEF: Warning ")


def test_sdc_without_a_clock_stops_the_script(results, tmp_path):
    sdc = tmp_path / "no_clock.sdc"
    sdc.write_text("set_input_transition 0.2 [all_inputs]\nset_load 0.01 [all_outputs]\n")
    result = timing(results, DESIGN_NAME="ripple4", RESULTS_DIR=str(results), SDC_FILE=str(sdc))
    assert result.returncode != 0
    assert last_line(result) == ("timing ripple4: no constrained path from an input to an output "
                                     "at tt_3p30V_27C")


# block/spice_path.py short of its ngspice run

def test_drive_of_the_block_sdc():
    assert spice_path.drive(ROOT / "block" / "block.sdc") == (0.2, 0.01)


def test_drive_just_above_zero(tmp_path):
    sdc = tmp_path / "small.sdc"
    sdc.write_text("set_input_transition 0.001 [all_inputs]\nset_load 0.001 [all_outputs]\n")
    assert spice_path.drive(sdc) == (0.001, 0.001)


@pytest.mark.parametrize("text, message", [
    ("set_load 0.01 [all_outputs]\n", "0 set_input_transition lines"),
    ("set_input_transition 0.2 [all_inputs]\nset_load 0.01 [all_outputs]\nset_load 0.02 [all_outputs]\n",
     "2 set_load lines"),
    ("set_input_transition fast [all_inputs]\nset_load 0.01 [all_outputs]\n", "'fast' is not a number"),
    ("set_input_transition 0 [all_inputs]\nset_load 0.01 [all_outputs]\n", "0 is not above 0"),
])
def test_drive_of_a_garbled_sdc(tmp_path, text, message):
    sdc = tmp_path / "garbled.sdc"
    sdc.write_text(text)
    with pytest.raises(spice_path.PathError, match=re.escape(message)):
        spice_path.drive(sdc)


def test_directions_of_a_routed_netlist():
    inputs, outputs = spice_path.directions(CASES / "ripple4_routed.v", "ripple4")
    assert inputs == ["CI"] + [f"A[{bit}]" for bit in range(4)] + [f"B[{bit}]" for bit in range(4)]
    assert outputs == (["CO"] + [f"D[{bit}]" for bit in range(5)] + [f"E[{bit}]" for bit in range(5)]
                       + [f"S[{bit}]" for bit in range(4)])


@pytest.mark.parametrize("text, message", [
    ("module ripple8 (A);\n  input A;\nendmodule\n", "has no module ripple4"),
    ("module ripple4 (A, VDD);\n  input A;\n  inout VDD;\nendmodule\n", "inout ports ['VDD'], expected ['VDD', 'VSS']"),
])
def test_directions_of_a_garbled_netlist(tmp_path, text, message):
    verilog = tmp_path / "ripple4.v"
    verilog.write_text(text)
    with pytest.raises(spice_path.PathError, match=re.escape(message)):
        spice_path.directions(verilog, "ripple4")


INPUTS = ["CI"] + [f"A[{bit}]" for bit in range(4)]


def test_levels_of_buses_and_bits():
    assert spice_path.levels(["A=0xa", "CI=1"], INPUTS) == {"A[0]": 0, "A[1]": 1, "A[2]": 0, "A[3]": 1, "CI": 1}
    assert spice_path.levels(["A[2]=1"], INPUTS) == {"A[2]": 1}
    assert spice_path.levels(["A=15", "CI=0"], INPUTS) == {"A[0]": 1, "A[1]": 1, "A[2]": 1, "A[3]": 1, "CI": 0}


@pytest.mark.parametrize("hold, message", [
    ("A", "is not NAME=VALUE"),
    ("A=-1", "is not NAME=VALUE"),
    ("A=ten", "is not NAME=VALUE"),
    ("B=1", "the block has no input B"),
    ("CI=2", "CI is one bit"),
    ("A=16", "16 does not fit in the 4 bits of A"),
])
def test_levels_refuse_a_bad_hold(hold, message):
    with pytest.raises(spice_path.PathError, match=re.escape(message)):
        spice_path.levels([hold], INPUTS)


def ramp(times, at, first, vdd):
    return [vdd * (first if time < at else 1 - first) for time in times]


def test_simulated_delay_from_the_midpoints():
    times = [step * 1e-11 for step in range(1000)]
    data = [times, ramp(times, 1e-9, 0, 3.3), ramp(times, 3.5e-9, 1, 3.3)]
    delay = spice_path.simulated(data, 3.3, ("B[0]", "rise", "S[7]", "fall"))
    assert delay == pytest.approx(2.5, abs=0.011)


def test_simulated_refuses_a_path_the_holds_keep_shut():
    times = [step * 1e-11 for step in range(1000)]
    data = [times, ramp(times, 1e-9, 0, 3.3), [3.3] * len(times)]
    with pytest.raises(spice_path.PathError, match="S\\[7\\] is at 3.3 V at the end, not within 10% of 0 V, "
                                                   "so the held inputs do not open the path"):
        spice_path.simulated(data, 3.3, ("B[0]", "rise", "S[7]", "fall"))


@pytest.mark.parametrize("end_edge", ["rise", "fall"])
@pytest.mark.parametrize("moment, share, passes", [
    ("before the edge", 0.099, True),
    ("before the edge", 0.101, False),
    ("at the end", 0.099, True),
    ("at the end", 0.101, False),
])
def test_simulated_output_within_the_band_of_its_rails(end_edge, moment, share, passes):
    times = [step * 1e-11 for step in range(1000)]
    first, last = (0.0, 3.3) if end_edge == "rise" else (3.3, 0.0)
    if moment == "before the edge":
        first += share * (last - first)
    else:
        last += share * (first - last)
    data = [times, ramp(times, 1e-9, 0, 3.3), [first if time < 3.5e-9 else last for time in times]]
    route = ("B[0]", "rise", "S[7]", end_edge)
    if passes:
        assert spice_path.simulated(data, 3.3, route) == pytest.approx(2.5, abs=0.011)
    else:
        with pytest.raises(spice_path.PathError, match=rf"S\[7\] is at \S+ V {moment}, not within 10% of"):
            spice_path.simulated(data, 3.3, route)


def test_stop_follows_the_arrival():
    assert spice_path.stop_ns(0.5) == path.WINDOW_NS
    assert spice_path.stop_ns(1.5) == path.WINDOW_NS
    assert spice_path.stop_ns(1.51) == path.WINDOW_NS + 1
    assert spice_path.stop_ns(3.8) == 12


def test_longest_is_the_line_of_the_script(results):
    printed = SUMMARY.findall(timing(results, DESIGN_NAME="ripple4", RESULTS_DIR=str(results)).stdout)
    assert len(printed) == 2
    starts = {"tt_3p30V_27C": ("B[0]", "rise"), "ss_3p00V_125C": ("A[0]", "fall")}
    for corner, route, arrival, _ in printed:
        found = spice_path.longest("ripple4", results, ROOT / "block" / "block.sdc", corner)
        assert found == (*starts[corner], "E[3]", "rise", float(arrival))


@pytest.mark.parametrize("missing, corner, message", [
    ("ripple4.spef", "tt_3p30V_27C", "timing ripple4: no SPEF {results}/ripple4.spef"),
    (None, "nocorner", "block/timing.tcl printed 0 longest paths of ripple4 at nocorner, not one"),
])
def test_longest_stops_without_its_line(results, missing, corner, message):
    if missing:
        (results / missing).unlink()
    with pytest.raises(spice_path.PathError) as error:
        spice_path.longest("ripple4", results, ROOT / "block" / "block.sdc", corner)
    assert str(error.value) == message.format(results=results)


@pytest.mark.parametrize("case, message", [
    ("no netlist", "no routed netlist {results}/ripple4.v"),
    ("no extraction", "no extraction {results}/ripple4.spice"),
    ("no SDC", "no SDC {results}/absent.sdc"),
    ("another subckt", "{results}/ripple4.spice has no .subckt ripple4"),
    ("no corner", "no corner nocorner in "),
])
def test_compare_stops_on_a_missing_or_garbled_input(results, case, message):
    inputs, outputs = spice_path.directions(results / "ripple4.v", "ripple4")
    name = "ripple8" if case == "another subckt" else "ripple4"
    if case != "no extraction":
        (results / "ripple4.spice").write_text(f".subckt {name} {' '.join(outputs + ['VDD', 'VSS'] + inputs)}\n.ends\n")
    if case == "no netlist":
        (results / "ripple4.v").unlink()
    sdc = results / "absent.sdc" if case == "no SDC" else None
    corner = "nocorner" if case == "no corner" else "tt_3p30V_27C"
    with pytest.raises(spice_path.PathError) as error:
        spice_path.compare(ROOT, "ripple4", results, ["A=0", "B=0", "CI=0"], corner, sdc)
    assert str(error.value).startswith(message.format(results=results))


def test_compare_wants_every_input_but_the_start_held(results):
    inputs, outputs = spice_path.directions(results / "ripple4.v", "ripple4")
    (results / "ripple4.spice").write_text(f".subckt ripple4 {' '.join(outputs + ['VDD', 'VSS'] + inputs)}\n.ends\n")
    message = "no level for CI, A[0], A[1], A[2], A[3]; hold every input but B[0]"
    with pytest.raises(spice_path.PathError, match=re.escape(message)):
        spice_path.compare(ROOT, "ripple4", results, ["B=0"])


def test_compare_wants_the_ports_of_the_netlist(results):
    (results / "ripple4.spice").write_text(".subckt ripple4 A[0] VDD VSS\n.ends\n")
    with pytest.raises(spice_path.PathError, match=r"\.subckt ripple4 has ports A\[0\] VDD VSS, not those of "):
        spice_path.compare(ROOT, "ripple4", results, [])


@pytest.mark.parametrize("ratio, passes", [(0.9, True), (1.1, True), (0.899, False), (1.101, False)])
def test_band(ratio, passes):
    figures = {"path": "B[0] fall to S[7] rise", "sta_ns": 1.0, "ngspice_ns": ratio, "ratio": ratio}
    if passes:
        assert spice_path.check(figures) == figures
    else:
        with pytest.raises(spice_path.PathError, match="outside 0.9 to 1.1"):
            spice_path.check(figures)
