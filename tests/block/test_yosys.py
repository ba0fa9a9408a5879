import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
LIBERTY = ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib"
MODELS = [ROOT / "verilog" / f"{cell}.v" for cell in ("evt_ema_1", "evt_ama2_1", "evt_inv_1")]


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
        f"write_verilog -noattr {netlist}",
    ])
    return subprocess.run(["yosys", "-p", script], cwd=netlist.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def cells(netlist):
    return Counter(re.findall(r"^\s*(\S+) \S+ \($", netlist.read_text(), re.MULTILINE))


def test_sum_with_carry_maps_onto_mirror_adders(tmp_path):
    netlist = tmp_path / "add4.v"
    result = yosys("add4", netlist)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert cells(netlist) == {"evt_ema_1": 4}
    assert "1'h" not in netlist.read_text()


@pytest.mark.parametrize("design", [
    pytest.param("add4_and", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="add4_and: abc stops on the AND, because our Liberty holds only the inverter and adders")),
    pytest.param("add4_not_b", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="add4_not_b: abc stops on the inverters beside the adders, as ABC maps nothing with our Liberty")),
])
def test_logic_beside_the_sum_maps(tmp_path, design):
    netlist = tmp_path / f"{design}.v"
    result = yosys(design, netlist)
    if result.returncode != 0 and "ABC failed" not in result.stdout + result.stderr:
        pytest.fail(f"yosys stopped before abc: {result.stdout[-2000:]}{result.stderr}")
    assert result.returncode == 0, "ABC failed"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="add8_no_carry: bit 0's carry in is left at 1'h0, because no tie cell is built yet")
def test_sum_without_carry_has_no_constant(tmp_path):
    netlist = tmp_path / "add8_no_carry.v"
    result = yosys("add8_no_carry", netlist)
    if result.returncode != 0:
        pytest.fail(f"yosys stopped: {result.stdout[-2000:]}{result.stderr}")
    if cells(netlist) != {"evt_ema_1": 8}:
        pytest.fail(f"cells {dict(cells(netlist))}, expected eight evt_ema_1")
    assert "1'h" not in netlist.read_text()
