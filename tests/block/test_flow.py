import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import pytest

from block import spice_path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
RIPPLE8 = CASES / "ripple8.v"
SETTINGS = ("DESIGN_NAME", "VERILOG_FILES", "CORE_ROWS", "CORE_SITES", "INSERT_TIE_CELLS", "BUFFER_PORTS",
            "RESULTS_DIR")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def environment(settings):
    names = {name: value for name, value in os.environ.items() if name not in SETTINGS}
    names.update(settings)
    return names


def flow(folder, script=ROOT / "block" / "flow.tcl", **settings):
    return subprocess.run([tool("openroad"), "-no_init", "-exit", str(script)],
                          cwd=folder, env=environment(settings), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def extract(folder, **settings):
    magicrc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    return subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc),
                           str(ROOT / "block" / "extract.tcl")],
                          cwd=folder, env=environment(settings), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def components(def_path):
    text = def_path.read_text()
    section = text[text.index("\nCOMPONENTS "):text.index("\nEND COMPONENTS")]
    return dict(re.findall(r"^\s+- (\S+) (\S+)", section, re.MULTILINE))


def placed(def_path):
    return Counter(components(def_path).values())


def routed_nets(def_path):
    text = def_path.read_text()
    section = text[text.index("\nNETS "):text.index("\nEND NETS")]
    return {match[0]: match[1] for match in re.findall(r"^\s+- (\S+) (.*?);$", section, re.MULTILINE | re.DOTALL)}


def connections(net):
    """(instance, pin) pairs of a DEF net, without the coordinates of its wires."""
    return re.findall(r"\( ([A-Za-z_]\S*) ([A-Za-z_]\S*) \)", net)


def special_nets(def_path):
    text = def_path.read_text()
    section = text.split("\nSPECIALNETS ")[1].split("\nEND SPECIALNETS")[0]
    return {match[0]: match[1] for match in re.findall(r"^\s+- (\S+) (.*?);$", section, re.MULTILINE | re.DOTALL)}


def spef_nets(spef_path):
    """Names of the nets that a SPEF gives wires for, through its name map."""
    text = spef_path.read_text()
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text.split("*NAME_MAP")[1].split("*PORTS")[0], re.MULTILINE))
    return {names.get(net, net) for net in re.findall(r"^\*D_NET (\S+) ", text, re.MULTILINE)}


# Flow, stream and extraction of ripple8

@pytest.fixture(scope="module")
def ripple8(tmp_path_factory):
    assert (ROOT / "build" / "gds" / "evt_ema_1.gds").is_file(), "no build/gds; run make cells first"
    out = tmp_path_factory.mktemp("ripple8")
    settings = {"DESIGN_NAME": "ripple8", "VERILOG_FILES": str(RIPPLE8), "CORE_ROWS": "4", "CORE_SITES": "112",
                "RESULTS_DIR": str(out)}
    routed = flow(out, **settings)
    (out / "flow.log").write_text(routed.stdout + routed.stderr)
    assert routed.returncode == 0, routed.stdout[-2000:] + routed.stderr[-2000:]
    streamed = subprocess.run([sys.executable, str(ROOT / "block" / "stream.py"), "--def", str(out / "ripple8.def")],
                              capture_output=True, text=True)
    assert streamed.returncode == 0, streamed.stderr
    extracted = extract(out, **settings)
    assert extracted.returncode == 0, extracted.stdout[-2000:] + extracted.stderr[-2000:]
    return SimpleNamespace(out=out, log=routed.stdout + routed.stderr, stream=streamed.stdout,
                           extract=extracted.stdout)


def test_ripple8_routes_without_violations(ripple8):
    violations = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", ripple8.log)
    assert violations, "detailed routing printed no violation count"
    assert violations[-1] == "0"
    assert (ripple8.out / "route_drc.rpt").stat().st_size == 0

    text = (ripple8.out / "ripple8.def").read_text()
    assert re.findall(r"^DESIGN (\S+) ;", text, re.MULTILINE) == ["ripple8"]
    assert re.findall(r"^ROW \S+ evt_hv_site \d+ \d+ \S+ DO (\d+) BY 1 ", text, re.MULTILINE) == ["112"] * 4
    assert (ripple8.out / "ripple8.odb").is_file()
    assert "module ripple8" in (ripple8.out / "ripple8.v").read_text()
    assert not list(ripple8.out.glob("*.partial"))


def test_ripple8_parasitics_cover_every_signal_net(ripple8):
    spef = ripple8.out / "ripple8.spef"
    assert re.search(r'^\*DESIGN "ripple8"$', spef.read_text(), re.MULTILINE)
    nets = set(routed_nets(ripple8.out / "ripple8.def"))
    assert len(nets) == 8 + 8 + 1 + 8 + 1 + 7
    assert spef_nets(spef) == nets
    assert "[WARNING EST" not in ripple8.log


def test_ripple8_taps_within_the_template_pitch(ripple8):
    pitch = int(re.search(r"^\s+tap_pitch\s+(\d+)$", (ROOT / "synth" / "row.tcl").read_text(), re.MULTILINE)[1])
    taps = {}
    for x, y in re.findall(r"^\s+- \S+ evt_tap .*\( (\d+) (\d+) \)", (ripple8.out / "ripple8.def").read_text(),
                           re.MULTILINE):
        taps.setdefault(int(y), []).append(int(x))
    assert len(taps) == 4
    for y, xs in taps.items():
        xs.sort()
        assert len(xs) >= 3, f"row at {y} nm has taps at {xs}"
        assert max(right - left for left, right in zip(xs, xs[1:])) <= pitch, f"row at {y} nm has taps at {xs}"


def test_ripple8_streams_every_instance_under_its_own_name(ripple8):
    import klayout.db as db

    gds = ripple8.out / "ripple8.gds"
    assert ripple8.stream.startswith(f"stream: {gds} as ripple8 with ")
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["ripple8"]

    expected = placed(ripple8.out / "ripple8.def")
    assert expected["evt_ema_1"] == 8
    assert expected["evt_tap"] > 0
    found = Counter(layout.cell(instance.cell_index).name for instance in layout.top_cell().each_inst()
                    if layout.cell(instance.cell_index).name in expected)
    assert found == expected


def test_ripple8_extracts_eight_adders(ripple8):
    devices = len(re.findall(r"^X\S+ .* sg13_hv_[np]mos ", (ROOT / "cells" / "evt_ema_1.spice").read_text(),
                             re.MULTILINE))
    assert ripple8.extract.strip().splitlines()[-1] == f"extract ripple8: {8 * devices} devices"
    netlist = (ripple8.out / "ripple8.spice").read_text()
    assert re.search(r"^\.subckt ripple8 ", netlist, re.MULTILINE)
    assert len(re.findall(r"pre_layout=0$", netlist, re.MULTILINE)) == 8 * devices


def test_ripple8_longest_path_agrees_with_ngspice(ripple8):
    figures = spice_path.compare(ROOT, "ripple8", ripple8.out, ["A=255", "B=0", "CI=0"])
    assert re.fullmatch(r"[AB]\[0\] fall to (S\[7\] rise|CO fall)", figures["path"]), figures["path"]
    assert figures["sta_ns"] > 2
    assert spice_path.LOW <= figures["ratio"] <= spice_path.HIGH, figures


# Tie cells and port buffers, both asked for

@pytest.fixture(scope="module")
def constant_carries(tmp_path_factory):
    out = tmp_path_factory.mktemp("constant_carries")
    routed = flow(out, DESIGN_NAME="constant_carries", VERILOG_FILES=str(CASES / "constant_carries.v"),
                  CORE_ROWS="2", CORE_SITES="128", INSERT_TIE_CELLS="1", BUFFER_PORTS="1", RESULTS_DIR=str(out))
    log = routed.stdout + routed.stderr
    (out / "flow.log").write_text(log)
    assert routed.returncode == 0, routed.stdout[-2000:] + routed.stderr[-2000:]
    assert re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)[-1:] == ["0"]
    return SimpleNamespace(out=out, log=log, def_path=out / "constant_carries.def")


def test_tie_cells_drive_the_constant_carries(constant_carries):
    cells = components(constant_carries.def_path)
    nets = routed_nets(constant_carries.def_path)
    for master, pin, load in (("evt_tielo", "LO", "bit0"), ("evt_tiehi", "HI", "bit1")):
        (tie,) = [name for name, cell in cells.items() if cell == master]
        (net,) = [text for text in nets.values() if f"( {tie} {pin} )" in text]
        assert sorted(connections(net)) == sorted([(tie, pin), (load, "CI")])
        assert "+ USE SIGNAL" in net and "+ ROUTED " in net


def test_every_port_of_constant_carries_has_its_own_buffer(constant_carries):
    cells = components(constant_carries.def_path)
    nets = routed_nets(constant_carries.def_path)
    ports = {"A[0]": "A", "A[1]": "A", "B[0]": "A", "B[1]": "A", "S[0]": "X", "S[1]": "X", "CO[0]": "X", "CO[1]": "X"}
    buffers = []
    for port, pin in ports.items():
        (net,) = [text for text in nets.values() if f"( PIN {port} )" in text]
        (load,) = [found for found in connections(net) if found[0] != "PIN"]
        assert cells[load[0]] == "evt_buf_1" and load[1] == pin, f"{port}: {net}"
        buffers.append(load[0])
    assert len(set(buffers)) == 8
    assert placed(constant_carries.def_path)["evt_buf_1"] == 8

    # Buffers inserted after the first global connect still sit on the rails' nets
    supplies = special_nets(constant_carries.def_path)
    for buffer in buffers:
        assert f"( {buffer} VDD )" in supplies["VDD"] and f"( {buffer} VSS )" in supplies["VSS"]


def test_resizer_of_constant_carries_takes_the_kit_wire_rc(constant_carries):
    assert "[INFO RSZ-0027] Inserted 4 evt_buf_1 input buffers." in constant_carries.log
    assert "[INFO RSZ-0028] Inserted 4 evt_buf_1 output buffers." in constant_carries.log
    assert not re.search(r"EST-00(18|27)", constant_carries.log)
    assert "[WARNING EST" not in constant_carries.log


# Parameters that stop the flow before it reads a view

@pytest.mark.parametrize("settings, message", [
    ({"DESIGN_NAME": "ripple8"}, "DESIGN_NAME ripple8 has no VERILOG_FILES"),
    ({"VERILOG_FILES": str(RIPPLE8)}, "VERILOG_FILES given without DESIGN_NAME"),
    ({"DESIGN_NAME": "ripple 8", "VERILOG_FILES": str(RIPPLE8)}, "DESIGN_NAME 'ripple 8' is not a plain Verilog"),
    ({"DESIGN_NAME": "../ripple8", "VERILOG_FILES": str(RIPPLE8)}, "DESIGN_NAME '../ripple8' is not a plain"),
    ({"DESIGN_NAME": "ripple8", "VERILOG_FILES": str(CASES / "absent.v")}, f"no Verilog file {CASES / 'absent.v'}"),
    ({"DESIGN_NAME": "ripple9", "VERILOG_FILES": str(RIPPLE8)}, "no module ripple9 in VERILOG_FILES"),
    ({"CORE_ROWS": "0"}, "CORE_ROWS must be a whole number above 0, not '0'"),
    ({"CORE_ROWS": "-2"}, "CORE_ROWS must be a whole number above 0, not '-2'"),
    ({"CORE_SITES": "90.5"}, "CORE_SITES must be a whole number above 0, not '90.5'"),
    ({"CORE_SITES": "090"}, "CORE_SITES must be a whole number above 0, not '090'"),
    ({"CORE_SITES": "ninety"}, "CORE_SITES must be a whole number above 0, not 'ninety'"),
    ({"INSERT_TIE_CELLS": "yes"}, "INSERT_TIE_CELLS must be 0 or 1, not 'yes'"),
    ({"INSERT_TIE_CELLS": "01"}, "INSERT_TIE_CELLS must be 0 or 1, not '01'"),
    ({"BUFFER_PORTS": "2"}, "BUFFER_PORTS must be 0 or 1, not '2'"),
    ({"BUFFER_PORTS": "on"}, "BUFFER_PORTS must be 0 or 1, not 'on'"),
])
def test_bad_setting_stops_the_flow(tmp_path, settings, message):
    out = tmp_path / "out"
    result = flow(tmp_path, RESULTS_DIR=str(out), **settings)
    assert result.returncode != 0
    assert f"block: {message}" in result.stdout + result.stderr
    assert not out.exists()


def test_results_beside_the_source_stop_the_flow(tmp_path):
    source = tmp_path / "ripple8.v"
    shutil.copy(RIPPLE8, source)
    result = flow(tmp_path, DESIGN_NAME="ripple8", VERILOG_FILES=str(source), RESULTS_DIR=str(tmp_path))
    assert result.returncode != 0
    assert f"block: RESULTS_DIR {tmp_path} would overwrite the design's own ripple8.v" in result.stdout + result.stderr
    assert source.read_text() == RIPPLE8.read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ripple8.v"]


@pytest.mark.parametrize("design, net, kind", [("constant_zero", "zero_", "GROUND"), ("constant_one", "one_", "POWER")])
def test_constant_without_a_tie_cell_stops_the_flow(tmp_path, design, net, kind):
    out = tmp_path / "out"
    result = flow(tmp_path, DESIGN_NAME=design, VERILOG_FILES=str(CASES / "constant_carry.v"), CORE_ROWS="1",
                  CORE_SITES="60", RESULTS_DIR=str(out))
    assert result.returncode != 0
    assert f"block: net {net} is of type {kind}, not SIGNAL" in result.stdout + result.stderr
    assert not (out / f"{design}.def").exists()


# A crash while the results are written

CRASH = """# Deliberate test bug: detailed routing skipped, and the run stopped halfway through writing the DEF
rename detailed_route {{}}
proc detailed_route {{args}} {{}}
rename write_def real_write_def
proc write_def {{path}} {{
    real_write_def $path
    set handle [open $path r+]
    chan truncate $handle [expr {{[file size $path] / 2}}]
    close $handle
    exit 1
}}
source {flow}
"""


def test_crash_while_writing_leaves_no_def_for_make(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "ripple8.def").write_text("DESIGN ripple8 ;\nEND DESIGN\n")
    wrapper = tmp_path / "crash.tcl"
    wrapper.write_text(CRASH.format(flow=ROOT / "block" / "flow.tcl"))
    result = flow(tmp_path, script=wrapper, DESIGN_NAME="ripple8", VERILOG_FILES=str(RIPPLE8), CORE_ROWS="4",
                  CORE_SITES="112", RESULTS_DIR=str(out))
    assert result.returncode != 0

    # No DEF, old or cut short, stands in the target's place, so make runs the flow again
    assert not (out / "ripple8.def").exists()
    partial = out / "ripple8.def.partial"
    assert partial.is_file() and not partial.read_text().rstrip().endswith("END DESIGN")

    streamed = subprocess.run([sys.executable, str(ROOT / "block" / "stream.py"), "--def", str(partial)],
                              capture_output=True, text=True)
    assert streamed.returncode == 1
    assert streamed.stderr.strip() == (f"stream: {partial} does not end with END DESIGN, so it was cut short; "
                                       "delete it and run the flow again")
    assert not (out / "ripple8.gds").exists()


# The kit's wire RC and RCX rules

def kit(folder, edit=None, config=True, rules=True):
    """The kit with its LibreLane configuration edited (old, new) or left out, and its RCX rules left out."""
    real = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    copy = folder / "kit" / "ihp-sg13g2"
    librelane = copy / "libs.tech" / "librelane"
    (librelane / "openrcx").mkdir(parents=True)
    for path in real.iterdir():
        if path.name != "libs.tech":
            (copy / path.name).symlink_to(path)
    for path in (real / "libs.tech").iterdir():
        if path.name != "librelane":
            (copy / "libs.tech" / path.name).symlink_to(path)
    if rules:
        shutil.copy(real / "libs.tech" / "librelane" / "openrcx" / "IHP_rcx_patterns.rules", librelane / "openrcx")
    if config:
        text = (real / "libs.tech" / "librelane" / "config.tcl").read_text()
        if edit:
            assert text.count(edit[0]) == 1, edit[0]
            text = text.replace(*edit)
        (librelane / "config.tcl").write_text(text)
    return SimpleNamespace(root=folder / "kit", config=librelane / "config.tcl",
                           rules=librelane / "openrcx" / "IHP_rcx_patterns.rules")


@pytest.mark.parametrize("edit, config, rules, message", [
    (('"*" Metal3 cap 1.82832E-04', '"*" Metal3 cap 0'), True, True,
     "{config} gives Metal3 cap '0', not a positive number"),
    (('"*" Via2 res 2.0E-3', '"*" Via2 res -2.0E-3'), True, True,
     "{config} gives Via2 res '-2.0E-3', not a positive number"),
    (('"*" Metal4 res 6.31424E-04', '"*" Metal4 res fast'), True, True,
     "{config} gives Metal4 res 'fast', not a positive number"),
    (('dict set ::env(VIAS_R) "*" Via3 res 2.0E-3\n', ""), True, True, "{config} gives no res for Via3"),
    (('dict set ::env(LAYERS_RC) "*" Metal5 cap 8.57431E-05', '#dict set ::env(LAYERS_RC) "*" Metal5 cap 8.57431E-05'),
     True, True, "{config} gives no cap for Metal5"),
    (None, False, True, "the kit has no LibreLane configuration {config}"),
    (None, True, False, "the kit has no RCX rules {rules}"),
])
def test_garbled_or_missing_kit_file_stops_the_flow(tmp_path, edit, config, rules, message):
    copy = kit(tmp_path, edit, config, rules)
    out = tmp_path / "out"
    result = flow(tmp_path, PDK_ROOT=str(copy.root), RESULTS_DIR=str(out))
    assert result.returncode != 0
    assert f"block: {message.format(config=copy.config, rules=copy.rules)}" in result.stdout + result.stderr
    assert not out.exists()


def test_wire_rc_just_above_zero_passes_the_check(tmp_path):
    copy = kit(tmp_path, ('"*" Metal3 cap 1.82832E-04', '"*" Metal3 cap 1e-12'))
    out = tmp_path / "out"
    result = flow(tmp_path, PDK_ROOT=str(copy.root), DESIGN_NAME="constant_zero",
                  VERILOG_FILES=str(CASES / "constant_carry.v"), CORE_ROWS="1", CORE_SITES="60", RESULTS_DIR=str(out))
    assert result.returncode != 0
    assert "block: net zero_ is of type GROUND, not SIGNAL" in result.stdout + result.stderr
    assert "not a positive number" not in result.stdout + result.stderr


# The routed ripple4 of make block

def test_tie_nets_of_ripple4_are_routed_signal_nets():
    routed = ROOT / "build" / "block" / "ripple4.def"
    assert routed.is_file(), f"no {routed}; run make block first"
    nets = routed_nets(routed)
    expected = {"one": ["( tie_one HI )", "( sub0 CI )", "( sign CI )"], "zero": ["( tie_zero LO )", "( sign B )"]}
    for name, pins in expected.items():
        assert re.findall(r"\( [A-Za-z_]\S* [A-Za-z_]\S* \)", nets[name]) == pins
        assert "+ USE SIGNAL" in nets[name] and "+ ROUTED " in nets[name]
    special = routed.read_text().split("\nSPECIALNETS ")[1].split("\nEND SPECIALNETS")[0]
    assert re.findall(r"^\s+- (\S+)", special, re.MULTILINE) == ["VDD", "VSS"]


def test_extraction_without_gds_fails(tmp_path):
    result = extract(tmp_path, DESIGN_NAME="ripple8", RESULTS_DIR=str(tmp_path))
    assert result.returncode != 0
    assert f"extract ripple8: no GDS {tmp_path / 'ripple8.gds'}" in result.stdout + result.stderr
    assert not (tmp_path / "ripple8.spice").exists()
