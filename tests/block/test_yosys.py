import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
LIBERTY = ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib"
MODELS = [ROOT / "verilog" / f"{cell}.v"
          for cell in ("evt_ema_1", "evt_ama2_1", "evt_inv_1", "evt_buf_1", "evt_tiehi", "evt_tielo")]


def yosys(top, netlist):
    # A missing yosys fails outright, never as one of the expected misses below
    if not shutil.which("yosys"):
        pytest.fail("yosys is not installed")
    script = "; ".join([
        f"read_verilog -specify -lib {' '.join(str(model) for model in MODELS)}",
        f"read_verilog {CASES / (top + '.v')}",
        f"synth -top {top} -flatten",
        "extract_fa",
        f"techmap -map {ROOT / 'block' / 'fa_map.v'}",
        "opt_clean",
        f"abc -liberty {LIBERTY}",
        "opt_clean",
        "hilomap -singleton -hicell evt_tiehi HI -locell evt_tielo LO",
        f"write_verilog -noattr {netlist}",
    ])
    return subprocess.run(["yosys", "-p", script], cwd=netlist.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def cells(netlist):
    return Counter(re.findall(r"^\s*(\S+) \S+ \($", netlist.read_text(), re.MULTILINE))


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
    netlist = tmp_path / "add4.v"
    result = yosys("add4", netlist)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert cells(netlist) == {"evt_ema_1": 4}
    assert "1'h" not in netlist.read_text()
    same_function(tmp_path, "add4", netlist, {"A": 4, "B": 4, "CI": 1}, {"CO": 1, "S": 4})


def test_complement_beside_the_sum_maps_onto_inverters_and_buffers(tmp_path):
    # With the buffer in the Liberty ABC maps the complement of B, though it still finds no two-input gate
    netlist = tmp_path / "add4_not_b.v"
    result = yosys("add4_not_b", netlist)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    found = cells(netlist)
    assert found["evt_ema_1"] == 4
    assert set(found) <= {"evt_ema_1", "evt_inv_1", "evt_buf_1"}
    same_function(tmp_path, "add4_not_b", netlist, {"A": 4, "B": 4, "CI": 1}, {"CO": 1, "S": 4})


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="add4_and: abc stops on the AND, because our Liberty holds no AND, NAND, OR or NOR gate")
def test_logic_beside_the_sum_maps(tmp_path):
    netlist = tmp_path / "add4_and.v"
    result = yosys("add4_and", netlist)
    if result.returncode != 0 and "ABC failed" not in result.stdout + result.stderr:
        pytest.fail(f"yosys stopped before abc: {result.stdout[-2000:]}{result.stderr}")
    assert result.returncode == 0, "ABC failed"


def test_sum_without_carry_takes_its_zero_from_a_tie_cell(tmp_path):
    netlist = tmp_path / "add8_no_carry.v"
    result = yosys("add8_no_carry", netlist)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert cells(netlist) == {"evt_ema_1": 8, "evt_tielo": 1}
    assert "1'h" not in netlist.read_text()
    same_function(tmp_path, "add8_no_carry", netlist, {"A": 8, "B": 8}, {"S": 9})
