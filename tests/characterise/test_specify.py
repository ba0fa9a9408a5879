# Tests of characterise/specify.py, the generator of the models' specify blocks

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "characterise" / "specify.py"
CASES = ROOT / "tests" / "cases" / "characterise"
LIBERTY = "lib/evt_hv_tt_3p30V_27C.lib"
MODELS = ("case_even", "case_half", "case_inv", "case_tap", "case_tie", "case_xor2")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "verilog").mkdir()
    shutil.copy(CASES / "specify.lib", tmp_path / LIBERTY)
    for name in MODELS:
        shutil.copy(CASES / f"{name}.v", tmp_path / "verilog")
    return tmp_path


def run_specify(root, *names, script=SCRIPT, cwd=None, use_root=True):
    files = [str(root / "verilog" / f"{name}.v") for name in names or MODELS]
    options = ["--root", str(root)] if use_root else []
    result = subprocess.run([sys.executable, str(script), *options, *files],
                            capture_output=True, text=True, cwd=cwd)
    return result.returncode, result.stdout + result.stderr


def generated(root, name):
    return (root / "build" / "verilog" / f"{name}.v").read_text(encoding="utf-8")


def block(text):
    lines = text.splitlines()
    start = lines.index("  specify")
    return [line.strip() for line in lines[start + 1:lines.index("  endspecify")]]


def edit(path, old, new, count=1):
    text = path.read_text(encoding="utf-8")
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times in {path}"
    path.write_text(text.replace(old, new), encoding="utf-8")


def drop_when(path, condition, middle):
    edit(path, f'        when : "{condition}";\n        cell_rise (delay_3x3) {{\n'
               f'          values ("0.1, 0.2, 0.3", "0.2, {middle}',
         f'        cell_rise (delay_3x3) {{\n          values ("0.1, 0.2, 0.3", "0.2, {middle}')


def line_of(path, text):
    return path.read_text(encoding="utf-8").splitlines().index(text) + 1


def cut(path, pattern):
    text, found = re.subn(pattern, "", path.read_text(encoding="utf-8"), count=1, flags=re.S)
    assert found == 1, f"{pattern!r} not found in {path}"
    path.write_text(text, encoding="utf-8")


def fails(root, *names):
    status, output = run_specify(root, *names)
    assert status != 0, output
    assert not (root / "build" / "verilog").exists() or not any(
        (root / "build" / "verilog").iterdir()), "a failing run wrote models"
    return output


# Picked values
def test_middle_of_a_5x5_table(project):
    status, output = run_specify(project)
    assert status == 0, output
    assert block(generated(project, "case_inv")) == ["(A -=> Y) = (1220, 872);"]


def test_delay_rounded_to_the_nearest_picosecond(project):
    edit(project / LIBERTY, "1.2204", "1.2206")
    assert run_specify(project, "case_inv")[0] == 0
    assert block(generated(project, "case_inv")) == ["(A -=> Y) = (1221, 872);"]


def test_middle_of_an_even_table_replaces_old_paths(project):
    assert run_specify(project)[0] == 0
    assert block(generated(project, "case_even")) == ["(A +=> Y) = (3120, 4120);"]


def test_largest_over_when_groups_in_both_orders(project):
    assert run_specify(project)[0] == 0
    assert block(generated(project, "case_xor2")) == [
        "(A => Y) = (500, 400);",
        "(B => Y) = (610, 410);",
    ]


def test_group_without_when_and_port_order(project):
    assert run_specify(project)[0] == 0
    assert block(generated(project, "case_half")) == [
        "(A +=> CO) = (250, 150);",
        "(B +=> CO) = (270, 170);",
        "(A => S) = (700, 600);",
        "(B => S) = (720, 620);",
    ]


def test_one_group_without_when_is_taken_over_the_other(project):
    drop_when(project / LIBERTY, "!B", "0.500")
    assert run_specify(project, "case_xor2")[0] == 0
    assert block(generated(project, "case_xor2"))[0] == "(A +=> Y) = (500, 200);"


@pytest.mark.parametrize("sense, operator", [
    ("positive_unate", "+=>"),
    ("negative_unate", "-=>"),
    ("non_unate", "=>"),
])
def test_sense(project, sense, operator):
    set_inverter_sense(project / LIBERTY, sense)
    assert run_specify(project, "case_inv")[0] == 0
    assert block(generated(project, "case_inv")) == [f"(A {operator} Y) = (1220, 872);"]


def set_inverter_sense(path, sense):
    edit(path, "timing_sense : negative_unate;\n        timing_type : combinational;\n"
               "        cell_rise (delay_5x5)",
         f"timing_sense : {sense};\n        timing_type : combinational;\n"
         "        cell_rise (delay_5x5)")


# Copies
def test_rest_of_the_model_unchanged(project):
    assert run_specify(project)[0] == 0
    for name in ("case_tap", "case_tie"):
        assert generated(project, name) == (CASES / f"{name}.v").read_text(encoding="utf-8")
    written = generated(project, "case_half").splitlines(keepends=True)
    original = (CASES / "case_half.v").read_text(encoding="utf-8").splitlines(keepends=True)
    start = original.index("  specify\n") + 1
    assert written[:start] == original[:start]
    assert written[start + 4:] == original[start:]


def test_reproducible(project, tmp_path_factory):
    assert run_specify(project)[0] == 0
    first = {name: (project / "build" / "verilog" / f"{name}.v").read_bytes() for name in MODELS}
    assert run_specify(project)[0] == 0
    other = tmp_path_factory.mktemp("other")
    shutil.copytree(project / "lib", other / "lib")
    shutil.copytree(project / "verilog", other / "verilog")
    assert run_specify(other)[0] == 0
    for name in MODELS:
        assert (project / "build" / "verilog" / f"{name}.v").read_bytes() == first[name]
        assert (other / "build" / "verilog" / f"{name}.v").read_bytes() == first[name]


def test_root_in_a_copy(project):
    result = subprocess.run([sys.executable, str(SCRIPT), "--root", ".", "verilog/case_inv.v"],
                            capture_output=True, text=True, cwd=project)
    assert result.returncode == 0, result.stderr
    assert block(generated(project, "case_inv")) == ["(A -=> Y) = (1220, 872);"]
    assert not (ROOT / "build" / "verilog" / "case_inv.v").exists()


def test_default_root_is_the_scripts_parent(project):
    (project / "characterise").mkdir()
    for name in ("specify.py", "libread.py"):
        shutil.copy(ROOT / "characterise" / name, project / "characterise")
    status, output = run_specify(project, "case_inv", script=project / "characterise" / "specify.py",
                                 use_root=False)
    assert status == 0, output
    assert block(generated(project, "case_inv")) == ["(A -=> Y) = (1220, 872);"]


def test_only_the_typical_corner_is_read(project):
    for corner in ("evt_hv_ff_3p60V_m40C.lib", "evt_hv_ss_3p00V_125C.lib", "evt_hv_tt_3p30V_27C_old.lib"):
        text = (project / LIBERTY).read_text(encoding="utf-8").replace("1.2204", "7.7777")
        (project / "lib" / corner).write_text(text, encoding="utf-8")
    assert run_specify(project, "case_inv")[0] == 0
    assert block(generated(project, "case_inv")) == ["(A -=> Y) = (1220, 872);"]

    (project / LIBERTY).unlink()
    shutil.rmtree(project / "build")
    output = fails(project, "case_inv")
    assert f"{project / LIBERTY}: cannot read the file" in output


# Icarus
def test_icarus_shows_the_path_delays(project):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    assert run_specify(project, "case_half")[0] == 0
    compiled = project / "tb_case_half.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(compiled),
                    str(project / "build" / "verilog" / "case_half.v"),
                    str(CASES / "tb_case_half.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True,
                            check=True)
    events = [line for line in result.stdout.splitlines() if re.match(r"\d+\.\d{3} ", line)]
    assert events == [
        "0.150 CO=0",
        "0.600 S=0",
        "10.700 S=1",
        "20.270 CO=1",
        "20.620 S=0",
        "30.150 CO=0",
        "30.700 S=1",
    ]


# Yosys
def test_yosys_reads_the_delays_as_integers_without_warning(project):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    assert run_specify(project)[0] == 0
    models = sorted(str(path) for path in (project / "build" / "verilog").glob("*.v"))
    assert len(models) == len(MODELS)
    result = subprocess.run(["yosys", "-p", f"read_verilog -specify -lib {' '.join(models)}; write_rtlil -"],
                            capture_output=True, text=True, cwd=project, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert [line for line in result.stdout.splitlines() if "warning" in line.lower()] == []
    inverter = re.search(r"module \\case_inv\n(.*?)\nend\n", result.stdout, re.S)
    assert inverter, result.stdout[-2000:]
    assert re.findall(r"parameter signed \\T_(RISE|FALL)_MAX (\d+)", inverter.group(1)) == [
        ("RISE", "1220"), ("FALL", "872")]


# Errors in the Liberty file
def test_missing_liberty_fails(project):
    (project / LIBERTY).unlink()
    assert "evt_hv_tt_3p30V_27C.lib: cannot read the file" in fails(project)


def test_missing_semicolon_fails_with_its_line(project):
    edit(project / LIBERTY, 'time_unit : "1ns";', 'time_unit : "1ns"')
    assert f"{project / LIBERTY}:6: attribute 'time_unit' is not closed" in fails(project)


def test_missing_brace_fails_with_its_line(project):
    edit(project / LIBERTY, "      value : 0;\n    }\n", "      value : 0;\n")
    line = (project / LIBERTY).read_text(encoding="utf-8").splitlines().index(
        "    leakage_power () {") + 1
    assert f"{project / LIBERTY}:{line}: group 'leakage_power ()' is not closed" in fails(project)


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ('time_unit : "1ns";', 'time_unit : "1000ps";'),
    ('  time_unit : "1ns";\n', ""),
])
def test_time_unit_other_than_1ns_fails(project, old, new):
    edit(project / LIBERTY, old, new)
    assert "time_unit is" in fails(project)


# Errors in a model
def test_module_without_cell_fails(project):
    text = (project / "verilog" / "case_inv.v").read_text(encoding="utf-8")
    (project / "verilog" / "case_nand.v").write_text(text.replace("case_inv", "case_nand"),
                                                     encoding="utf-8")
    output = fails(project, *MODELS, "case_nand")
    assert "case_nand.v: cell case_nand is not in" in output


def test_module_named_unlike_its_file_fails(project):
    edit(project / "verilog" / "case_inv.v", "module case_inv", "module case_even")
    assert "case_inv.v: module case_even does not match the file name" in fails(project)


def test_arcs_without_marker_fail(project):
    cut(project / "verilog" / "case_inv.v", r"\n  // specify block.*endspecify\n")
    assert "case_inv.v: cell case_inv has timing arcs in the Liberty but no marker" \
        in fails(project)


def test_specify_without_marker_fails(project):
    cut(project / "verilog" / "case_inv.v", r"  // specify block[^\n]*\n")
    assert "case_inv.v: cell case_inv: specify block without the marker" in fails(project)


def test_marker_not_followed_by_specify_fails(project):
    edit(project / "verilog" / "case_inv.v", "lib\n  specify\n", "lib\n\n  specify\n")
    assert "case_inv.v:9: cell case_inv: the marker must be followed" in fails(project)


def test_specify_without_endspecify_fails(project):
    edit(project / "verilog" / "case_inv.v", "  endspecify\n", "")
    assert "case_inv.v:10: cell case_inv: 'specify' after the marker is not closed" \
        in fails(project)


@pytest.mark.parametrize("timescale", ["`timescale 1ns/1ps\n", "`timescale 1ps/1fs\n", ""])
def test_model_without_timescale_fails(project, timescale):
    edit(project / "verilog" / "case_inv.v", "`timescale 1ps/1ps\n", timescale)
    assert "case_inv.v: cell case_inv: the model must set `timescale 1ps/1ps" in fails(project)


def test_tap_missing_from_liberty_fails(project):
    edit(project / LIBERTY, "cell (case_tap)", "cell (case_other)")
    assert "case_tap.v: cell case_tap is not in" in fails(project, "case_tap")


# Errors in an arc
def test_related_pin_not_a_port_fails(project):
    edit(project / LIBERTY, 'related_pin : "A";\n        timing_sense : negative_unate;\n'
         '        timing_type : combinational;\n        cell_rise (delay_5x5)',
         'related_pin : "C";\n        timing_sense : negative_unate;\n'
         '        timing_type : combinational;\n        cell_rise (delay_5x5)')
    assert ": cell case_inv: arc C -> Y: C is not an input port of module case_inv" \
        in fails(project)


def test_related_pin_that_is_an_output_fails(project):
    edit(project / LIBERTY, 'related_pin : "B";\n        timing_sense : positive_unate;\n'
         '        timing_type : combinational;\n        cell_rise (delay_3x3) {\n'
         '          values ("0.1, 0.2, 0.3", "0.2, 0.270',
         'related_pin : "S";\n        timing_sense : positive_unate;\n'
         '        timing_type : combinational;\n        cell_rise (delay_3x3) {\n'
         '          values ("0.1, 0.2, 0.3", "0.2, 0.270')
    assert ": cell case_half: arc S -> CO: S is not an input port" in fails(project)


def test_output_not_a_port_fails(project):
    edit(project / LIBERTY, 'pin (Y) {\n      direction : output;\n      function : "!A";',
         'pin (Z) {\n      direction : output;\n      function : "!A";')
    assert ": cell case_inv: arc A -> Z: Z is not an output port of module case_inv" \
        in fails(project)


@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
def test_missing_delay_table_fails(project, edge):
    cut(project / LIBERTY, rf"        {edge} \(delay_5x5\) \{{.*?\n        \}}\n")
    assert f": cell case_inv: arc A -> Y: {edge} is missing" in fails(project)


@pytest.mark.parametrize("edge, middle", [("cell_rise", "0.850"), ("cell_fall", "0.820")])
def test_missing_delay_table_of_an_unpicked_group_fails(project, edge, middle):
    cut(project / LIBERTY, rf"        {edge} \(delay_3x3\) \{{\n[^\n]*{middle}[^\n]*\n        \}}\n")
    assert f": cell case_half: arc A -> S: {edge} is missing" in fails(project)


def test_two_groups_without_when_fail(project):
    drop_when(project / LIBERTY, "!B", "0.500")
    drop_when(project / LIBERTY, "B", "0.300")
    assert ": cell case_xor2: arc A -> Y: 2 timing groups without 'when'" in fails(project)


def test_unknown_sense_fails(project):
    set_inverter_sense(project / LIBERTY, "unate")
    assert ": cell case_inv: arc A -> Y: timing_sense unate" in fails(project)


def test_sequential_arc_fails(project):
    edit(project / LIBERTY, "timing_type : combinational;\n        cell_rise (delay_5x5)",
         "timing_type : rising_edge;\n        cell_rise (delay_5x5)")
    line = line_of(project / LIBERTY, "        timing_type : rising_edge;") - 3
    assert f": cell case_inv: timing group on line {line} has timing_type rising_edge" \
        in fails(project)


def test_negative_delay_fails(project):
    edit(project / LIBERTY, "1.2204", "-1.2204")
    line = line_of(project / LIBERTY, "        cell_rise (delay_5x5) {")
    assert f": cell case_inv: arc A -> Y: cell_rise on line {line} gives a negative delay" \
        in fails(project)


def test_bad_table_names_the_arc(project):
    edit(project / LIBERTY, '"1.20, 1.21, 1.2204, 1.23, 1.24"', '"1.20, 1.21, 1.2204, 1.23"')
    line = line_of(project / LIBERTY, '            "1.20, 1.21, 1.2204, 1.23", \\')
    assert (f": cell case_inv: arc A -> Y: {project / LIBERTY}:{line}: cell_rise (delay_5x5): "
            f"a row of values has 4 entries, expected 5") in fails(project)
