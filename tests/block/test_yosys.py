import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
SCRIPT = ROOT / "block" / "map.tcl"
MODELS = sorted((ROOT / "verilog").glob("*.v"))
TREE = ["block/map.tcl", "block/setting.tcl", "block/alu_map.v", "block/fa_map.v", "lib/evt_hv_tt_3p30V_27C.lib"]

# ABC's own notes, on a network without latches and on our Liberty, which has no two-input gate
# and has multi-output adders
ABC_NOTES = [
    r'ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.',
    r"ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate\.",
    r'ABC: Warning: Detected \d+ multi-output cells \(for example, "evt_\w+"\)\.',
]
ABC_STOP = (r"^map: abc failed on the cells of add4_and that are not ours, 3 \$_AND_ "
            r"\(ERROR: ABC failed with status \d+\)$")


def yosys(top, folder, script=SCRIPT, **settings):
    """block/map.tcl on a design of tests/cases/block/, its netlist written into folder.
    A setting given as None is left unset."""
    # A missing yosys fails outright, never as one of the expected misses below
    if not shutil.which("yosys"):
        pytest.fail("yosys is not installed")
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("DESIGN_NAME", "RTL_FILES", "RESULTS_DIR")}
    environment.update(DESIGN_NAME=top, RTL_FILES=str(CASES / f"{top}.v"), RESULTS_DIR=str(folder))
    for name, value in settings.items():
        if value is None:
            del environment[name]
        else:
            environment[name] = value
    return subprocess.run(["yosys", "-c", str(script)], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def script_tree(folder):
    """A copy of the script with the maps, the Liberty and the models in their folders around it."""
    for part in TREE:
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, folder / part)
    (folder / "verilog").mkdir()
    for model in MODELS:
        shutil.copy(model, folder / "verilog")
    return folder / "block" / "map.tcl"


def stops(result):
    return [line for line in result.stderr.splitlines() if line.startswith("map: ")]


def cells(netlist):
    return Counter(re.findall(r"^\s*(\S+) \S+ \($", netlist.read_text(), re.MULTILINE))


def instances(netlist):
    """Each cell of a mapped netlist as (cell, {pin: net})."""
    found = re.findall(r"^\s*(\S+) \S+ \((.*?)\);", netlist.read_text(), re.MULTILINE | re.DOTALL)
    return [(cell, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins))) for cell, pins in found]


def driver(found, net):
    drivers = [(cell, pins) for cell, pins in found
               if any(pins.get(pin) == net for pin in ("Y", "X", "CO", "S", "HI", "LO"))]
    assert len(drivers) == 1, f"{net} has {len(drivers)} drivers"
    return drivers[0]


def ripple(found, width):
    """The adders by bit, each CO read by the next adder's CI and by nothing else."""
    adders = {pins["A"]: pins for cell, pins in found if cell == "evt_ema_1"}
    assert sorted(adders) == sorted(f"A[{bit}]" for bit in range(width))
    chain = [adders[f"A[{bit}]"] for bit in range(width)]
    for bit, (low, high) in enumerate(zip(chain, chain[1:])):
        readers = [(cell, pin) for cell, pins in found for pin, net in pins.items()
                   if net == low["CO"] and pin != "CO"]
        assert high["CI"] == low["CO"] and readers == [("evt_ema_1", "CI")], \
            f"bit {bit}'s CO {low['CO']} reaches {readers}, bit {bit + 1}'s CI is {high['CI']}"
    return chain


def warnings(result):
    """Lines of the log that warn, less ABC's notes on our Liberty."""
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines()]
    return [line for line in lines if "warning" in line.lower()
            and not any(re.fullmatch(note, line) for note in ABC_NOTES)]


def same_function(tmp_path, design, netlist, inputs, outputs):
    """Icarus runs the design and its mapped netlist side by side over every input vector."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    gold = tmp_path / "gold.v"
    gold.write_text((CASES / f"{design}.v").read_text().replace(f"module {design} ", "module gold "))
    width = sum(inputs.values())
    declarations = [f"reg [{width - 1}:0] v;"] + [f"wire [{bits - 1}:0] {name}_gold, {name}_mapped;"
                                                  for name, bits in outputs.items()]
    slices, low = {}, width
    for name, bits in inputs.items():
        low -= bits
        slices[name] = f"v[{low + bits - 1}:{low}]"
    ports = ", ".join(f".{name}({value})" for name, value in slices.items())
    bench = "\n".join([
        "module compare;", *declarations, "integer count, wrong;",
        f"gold g ({ports}, " + ", ".join(f".{name}({name}_gold)" for name in outputs) + ");",
        f"{design} m ({ports}, " + ", ".join(f".{name}({name}_mapped)" for name in outputs) + ");",
        "initial begin",
        "  wrong = 0;",
        f"  for (count = 0; count < {1 << width}; count = count + 1) begin",
        "    v = count; #10;",
        "    if ({" + ", ".join(f"{name}_gold" for name in outputs) + "} !== {"
        + ", ".join(f"{name}_mapped" for name in outputs) + "}) wrong = wrong + 1;",
        "  end",
        "  $display(\"wrong %0d of %0d\", wrong, count);",
        "end",
        "endmodule",
    ])
    (tmp_path / "compare.v").write_text(bench + "\n")
    compiled = subprocess.run(["iverilog", "-o", "compare.vvp", "compare.v", str(gold), str(netlist),
                               *[str(model) for model in MODELS]], cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "compare.vvp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^wrong (\d+) of (\d+)$", run.stdout, re.MULTILINE)
    assert found == [("0", str(1 << width))], run.stdout + run.stderr


def test_sum_with_carry_maps_onto_mirror_adders(tmp_path):
    netlist = tmp_path / "add4_mapped.v"
    result = yosys("add4", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert cells(netlist) == {"evt_ema_1": 4}
    assert "1'h" not in netlist.read_text()
    chain = ripple(instances(netlist), 4)
    assert chain[0]["CI"] == "CI" and chain[-1]["CO"] == "CO"
    same_function(tmp_path, "add4", netlist, {"A": 4, "B": 4, "CI": 1}, {"CO": 1, "S": 4})


def test_eight_bit_sum_is_one_chain(tmp_path):
    netlist = tmp_path / "add8c_mapped.v"
    result = yosys("add8c", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert cells(netlist) == {"evt_ema_1": 8}
    chain = ripple(instances(netlist), 8)
    assert [adder["S"] for adder in chain] == [f"S[{bit}]" for bit in range(8)]
    assert chain[0]["CI"] == "CI" and chain[-1]["CO"] == "CO"
    same_function(tmp_path, "add8c", netlist, {"A": 8, "B": 8, "CI": 1}, {"CO": 1, "S": 8})


def test_difference_is_one_chain_with_b_inverted_and_a_tied_carry(tmp_path):
    netlist = tmp_path / "sub8_mapped.v"
    result = yosys("sub8", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert cells(netlist) == {"evt_ema_1": 8, "evt_inv_1": 9, "evt_tiehi": 1}
    found = instances(netlist)
    chain = ripple(found, 8)
    for bit, adder in enumerate(chain):
        assert driver(found, adder["B"]) == ("evt_inv_1", {"A": f"B[{bit}]", "Y": adder["B"]})
        assert adder["S"] == f"D[{bit}]"
    assert driver(found, chain[0]["CI"])[0] == "evt_tiehi"
    assert driver(found, "D[8]") == ("evt_inv_1", {"A": chain[-1]["CO"], "Y": "D[8]"})
    same_function(tmp_path, "sub8", netlist, {"A": 8, "B": 8}, {"D": 9})


def test_cell_between_adders_is_found(tmp_path):
    netlist = tmp_path / "sub8_mapped.v"
    assert yosys("sub8", tmp_path).returncode == 0
    chain = ripple(instances(netlist), 8)
    text = netlist.read_text()
    assert text.count(f".CI({chain[3]['CI']})") == 1
    buffered = tmp_path / "sub8_buffered.v"
    buffered.write_text(text.replace(f".CI({chain[3]['CI']})", ".CI(planted)").replace("endmodule", (
        "  // Deliberate test bug: a buffer between bits 2 and 3 of the chain\n"
        f"  wire planted;\n  evt_buf_1 planted_buffer (.A({chain[2]['CO']}), .X(planted));\nendmodule")))
    with pytest.raises(AssertionError, match=r"bit 2's CO .* reaches \[\('evt_buf_1', 'A'\)\]"):
        ripple(instances(buffered), 8)


def test_complement_beside_the_sum_maps_onto_inverters_on_b(tmp_path):
    netlist = tmp_path / "add4_not_b_mapped.v"
    result = yosys("add4_not_b", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert cells(netlist) == {"evt_ema_1": 4, "evt_inv_1": 5}
    found = instances(netlist)
    chain = ripple(found, 4)
    for bit, adder in enumerate(chain):
        assert driver(found, adder["B"]) == ("evt_inv_1", {"A": f"B[{bit}]", "Y": adder["B"]})
    assert chain[0]["CI"] == "CI"
    assert driver(found, "CO") == ("evt_inv_1", {"A": chain[-1]["CO"], "Y": "CO"})
    same_function(tmp_path, "add4_not_b", netlist, {"A": 4, "B": 4, "CI": 1}, {"CO": 1, "S": 4})


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="add4_and: abc stops on the AND, because our Liberty holds no AND, NAND, OR or NOR gate")
def test_logic_beside_the_sum_maps(tmp_path):
    result = yosys("add4_and", tmp_path)
    if result.returncode != 0 and not re.search(ABC_STOP, result.stderr, re.MULTILINE):
        pytest.fail(f"block/map.tcl stopped before abc: {result.stdout[-2000:]}{result.stderr}")
    assert result.returncode == 0, "ABC failed"


def test_sum_without_carry_takes_its_zero_from_a_tie_cell(tmp_path):
    netlist = tmp_path / "add8_no_carry_mapped.v"
    result = yosys("add8_no_carry", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert cells(netlist) == {"evt_ema_1": 8, "evt_tielo": 1}
    assert "1'h" not in netlist.read_text()
    same_function(tmp_path, "add8_no_carry", netlist, {"A": 8, "B": 8}, {"S": 9})


# Warnings
@pytest.mark.parametrize("design", ["add4", "sub8", "add8_no_carry"])
def test_recipe_reads_every_model_without_warning(tmp_path, design):
    result = yosys(design, tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert all(f"Verilog-2005 frontend: {model}\n" in result.stdout for model in MODELS)
    assert warnings(result) == []


def test_model_with_a_real_delay_warns(tmp_path):
    script = script_tree(tmp_path)
    # Deliberate test bug: the inverter's delays in ns as real numbers
    inverter = tmp_path / "verilog" / "evt_inv_1.v"
    text = inverter.read_text()
    delays = re.search(r"\(A -=> Y\) = \((\d+), (\d+)\);", text)
    assert delays, text
    inverter.write_text(text.replace(delays.group(0), f"(A -=> Y) = ({int(delays.group(1)) / 1000}, "
                                                      f"{int(delays.group(2)) / 1000});"))
    result = yosys("sub8", tmp_path, script)
    found = warnings(result)
    assert len(found) == 7, found
    assert all("evt_inv_1.v" in line and "Replacing floating point parameter" in line for line in found[:6])
    assert found[6] == "Warnings: 6 unique messages, 6 total"


# Readers
def test_systemverilog_is_read_by_slang_into_the_same_cells(tmp_path):
    plain = tmp_path / "plain"
    plain.mkdir()
    assert yosys("add4", plain).returncode == 0
    netlist = tmp_path / "add4_mapped.v"
    result = yosys("add4", tmp_path, RTL_FILES=str(CASES / "add4.sv"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert "Executing SLANG frontend" in result.stdout
    assert f"Verilog-2005 frontend: {CASES / 'add4.sv'}" not in result.stdout
    assert cells(netlist) == cells(plain / "add4_mapped.v") == {"evt_ema_1": 4}
    chain = ripple(instances(netlist), 4)
    assert chain[0]["CI"] == "CI" and chain[-1]["CO"] == "CO"
    same_function(tmp_path, "add4", netlist, {"A": 4, "B": 4, "CI": 1}, {"CO": 1, "S": 4})


# Stops
@pytest.mark.parametrize("settings, stop", [
    ({"DESIGN_NAME": None}, "map: DESIGN_NAME is not set"),
    ({"DESIGN_NAME": ""}, "map: DESIGN_NAME is not set"),
    ({"RTL_FILES": None}, "map: RTL_FILES is not set"),
    ({"DESIGN_NAME": "add 4"}, "map: DESIGN_NAME 'add 4' is not a plain Verilog module name"),
])
def test_missing_or_garbled_setting_stops(tmp_path, settings, stop):
    result = yosys("add4", tmp_path, **settings)
    assert result.returncode != 0
    assert stops(result) == [stop], result.stderr
    assert not list(tmp_path.iterdir())


def test_missing_file_stops(tmp_path):
    missing = tmp_path / "add5.v"
    result = yosys("add4", tmp_path, RTL_FILES=f"{CASES / 'add4.v'} {missing}")
    assert result.returncode != 0
    assert stops(result) == [f"map: no RTL file {missing}"], result.stderr


@pytest.mark.parametrize("design", ["add5", "evt_ema_1"])
def test_module_not_in_the_files_stops(tmp_path, design):
    result = yosys(design, tmp_path, RTL_FILES=str(CASES / "add4.v"))
    assert result.returncode != 0
    assert stops(result) == [f"map: no module {design} in RTL_FILES ({CASES / 'add4.v'})"], result.stderr
    assert not (tmp_path / f"{design}_mapped.v").exists()


def test_netlist_over_the_source_stops(tmp_path):
    source = tmp_path / "add4_mapped.v"
    shutil.copy(CASES / "add4.v", source)
    result = yosys("add4", tmp_path, RTL_FILES=str(source))
    assert result.returncode != 0
    assert stops(result) == [f"map: RESULTS_DIR {tmp_path} would overwrite the design's own add4_mapped.v"]
    assert source.read_text() == (CASES / "add4.v").read_text()


@pytest.mark.parametrize("part", ["verilog", "block/alu_map.v", "block/fa_map.v", "lib/evt_hv_tt_3p30V_27C.lib"])
def test_missing_part_beside_the_script_stops(tmp_path, part):
    tree = tmp_path / "tree"
    script = script_tree(tree)
    if part == "verilog":
        shutil.rmtree(tree / part)
        stop = f"map: no cell models in {tree / part}"
    else:
        (tree / part).unlink()
        stop = f"map: no file {tree / part}"
    result = yosys("add4", tmp_path, script)
    assert result.returncode != 0
    assert stops(result) == [stop], result.stderr


def test_abc_failure_stops_naming_the_cells_left(tmp_path):
    netlist = tmp_path / "add4_and_mapped.v"
    netlist.write_text("// an earlier netlist, which the run must delete\n")
    result = yosys("add4_and", tmp_path)
    assert result.returncode != 0
    assert len(stops(result)) == 1 and re.fullmatch(ABC_STOP, stops(result)[0]), result.stderr
    assert not netlist.exists() and not netlist.with_suffix(".v.partial").exists()


def test_cell_left_after_abc_stops(tmp_path):
    result = yosys("add4_reg", tmp_path)
    assert result.returncode != 0
    assert stops(result) == ["map: add4_reg keeps cells that are not ours, 5 $_DFF_P_"], result.stderr
    assert not (tmp_path / "add4_reg_mapped.v").exists()
