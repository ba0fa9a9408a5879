import shutil
from pathlib import Path

import pytest

from characterise import cells, corners

ROOT = Path(__file__).resolve().parent.parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "characterise"


def tree(tmp_path, netlist=True, lef=True):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    if netlist:
        shutil.copy(FIXTURES / "evt_inv_1.spice", tmp_path / "build" / "extracted")
    if lef:
        shutil.copy(ROOT / "lef" / "evt_inv_1.lef", tmp_path / "build" / "lef")
    return tmp_path


def test_inverter_loads_with_ports_and_area(tmp_path):
    cell = cells.load(tree(tmp_path), "evt_inv_1")
    assert (cell.inputs, cell.outputs, cell.area) == (["A"], ["Y"], 8.064)


def test_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(cells.CellError, match="evt_inv_1: no extracted netlist"):
        cells.load(tree(tmp_path, netlist=False), "evt_inv_1")


def test_missing_lef_names_the_cell(tmp_path):
    with pytest.raises(cells.CellError, match="evt_inv_1: no LEF"):
        cells.load(tree(tmp_path, lef=False), "evt_inv_1")


def test_netlist_without_the_output_port_fails(tmp_path):
    root = tree(tmp_path)
    netlist = root / "build" / "extracted" / "evt_inv_1.spice"
    netlist.write_text(netlist.read_text().replace(".subckt evt_inv_1 A Y VDD VSS", ".subckt evt_inv_1 A VDD VSS"))
    with pytest.raises(cells.CellError, match="no port Y"):
        cells.load(root, "evt_inv_1")


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(cells.CellError, match="nokit_inv"):
        cells.load(tree(tmp_path), "nokit_inv")


def test_corners_come_from_the_locked_limits():
    corner = corners.load(ROOT, "ss_3p00V_125C")
    assert (corner.process, corner.vdd, corner.temp, corner.lib) == ("ss", 3.0, 125.0,
                                                                     "build/lib/evt_hv_ss_3p00V_125C.lib")
    assert corners.load(ROOT, "ff_3p60V_m40C").lib.startswith("build/lib/corners/")


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="nokit_corner"):
        corners.load(ROOT, "nokit_corner")


# Tie cells
TIE_NETLIST = """* tie
.subckt evt_tiehi HI VDD VSS
XN1 lo lo VSS VSS sg13_hv_nmos w=0.4u l=0.45u
XN2 lo HI VSS VSS sg13_hv_nmos w=0.4u l=0.45u
XP1 HI lo VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
"""
TIE_LEF = """MACRO evt_tiehi
  SIZE 2.88 BY 4.2 ;
END evt_tiehi
"""


def tie_tree(tmp_path):
    root = tree(tmp_path, netlist=False, lef=False)
    (root / "build" / "extracted" / "evt_tiehi.spice").write_text(TIE_NETLIST)
    (root / "build" / "lef" / "evt_tiehi.lef").write_text(TIE_LEF)
    return root


def test_tie_cell_loads_as_a_constant_without_inputs(tmp_path):
    cell = cells.load(tie_tree(tmp_path), "evt_tiehi")
    assert (cell.inputs, cell.outputs, cell.constant, cell.physical) == ([], ["HI"], True, False)


def test_cell_without_inputs_and_a_varying_output_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.FUNCTIONS, "evt_tiehi", {"HI": "!A"})
    with pytest.raises(cells.CellError, match="without inputs whose outputs are not constants"):
        cells.load(tie_tree(tmp_path), "evt_tiehi")


def test_cell_with_inputs_is_no_constant(tmp_path):
    assert not cells.load(tree(tmp_path), "evt_inv_1").constant
