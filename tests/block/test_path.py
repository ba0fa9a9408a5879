import re
from bisect import bisect_right
from pathlib import Path

import pytest

from block.exhaustive import path, transient
from characterise import corners, libread, spice

ROOT = Path(__file__).resolve().parents[2]
TYPICAL = ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib"
VERILOG = ROOT / "block" / "ripple4.v"


def subckt_ports(cell):
    line = next(line for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
                if line.lower().startswith(".subckt"))
    return line.split()[2:]


def schematic_instances():
    """One SPICE instance line for each cell instance of block/ripple4.v, an open pin on a net of its own."""
    lines, cells = [], set()
    text = (ROOT / "block" / "ripple4.v").read_text()
    for cell, name, pins in re.findall(r"^\s*(evt_\w+)\s+(\w+)\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL):
        nets = dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins))
        nodes = [nets.get(port) or f"{name}_{port}_open" if port not in ("VDD", "VSS") else port
                 for port in subckt_ports(cell)]
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
        cells.add(cell)
    return lines, sorted(cells)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """ripple4 from the hand-written cell netlists, its ports in an order of its own."""
    instances, cells = schematic_instances()
    parts = [(ROOT / "cells" / f"{name}.spice").read_text() for name in cells]
    parts.append("\n".join([
        ".subckt ripple4 VDD VSS CI A[0] A[1] A[2] A[3] B[0] B[1] B[2]",
        "+ B[3] S[0] S[1] S[2] S[3] CO D[4] D[3] D[2] D[1] D[0]",
        "+ E[4] E[0] E[1] E[2] E[3]",
        *instances,
        ".ends ripple4",
    ]))
    netlist = tmp_path_factory.mktemp("schematic") / "ripple4.spice"
    netlist.write_text("* ripple4 at schematic level, written by tests/block/test_path.py\n"
                       + "\n".join(parts) + "\n")
    return netlist


def test_schematic_holds_every_instance():
    instances, cells = schematic_instances()
    assert len(instances) == 29
    assert cells == ["evt_ama1_1", "evt_ama2_1", "evt_axa3_1", "evt_buf_1", "evt_ema_1", "evt_exa_1", "evt_inv_1",
                     "evt_sma_1", "evt_tiehi", "evt_tielo"]
    assert "xsign d4 zero one sign_CO_open diff4 VDD VSS evt_ama1_1" in instances
    assert "xtie_one one VDD VSS evt_tiehi" in instances
    assert "xxnor3 A[3] B[3] x3 E[4] E[3] VDD VSS evt_exa_1" in instances


def row(ratio):
    return {"path": "A[2] -> CO", "edge": "rise", "ngspice_ns": ratio, "liberty_ns": 1.0, "ratio": ratio}


# Band
@pytest.mark.parametrize("ratio", [0.7501, 1.0, 1.3299])
def test_ratio_inside_the_band_passes(ratio):
    assert path.check([row(ratio)]) == [row(ratio)]


@pytest.mark.parametrize("ratio", [0.7499, 1.3301, 0.5, 2.0])
def test_ratio_just_past_either_limit_fails(ratio):
    with pytest.raises(path.PathError, match=rf"A\[2\] -> CO rise: .*ratio {ratio:.3f}"):
        path.check([row(1.0), row(ratio)])


# Measurement
def level(edge, moved):
    return 3.3 if (edge == "rise") == moved else 0.0


def waves():
    """Each input steps 0.01 to 1 ns into its window and its output 1 to 2 ns in."""
    rows = []
    paths = [(source, target) for source, target, _ in path.PATHS]
    for source, target, edge, target_edge, start in path.windows():
        column = 1 + 2 * paths.index((source, target))
        for offset, moved in [(0.01, (False, False)), (1, (True, False)), (2, (True, True)), (5, (True, True))]:
            point = [(start + offset) * 1e-9] + [0.0] * (2 * len(paths))
            point[column:column + 2] = [level(edge, moved[0]), level(target_edge, moved[1])]
            rows.append(point)
    return [list(column) for column in zip(*rows)]


def test_windows_in_the_order_of_the_deck():
    assert [window[:4] for window in path.windows()] == [
        ("CI", "S[1]", "rise", "rise"), ("CI", "S[1]", "fall", "fall"),
        ("A[2]", "CO", "rise", "rise"), ("A[2]", "CO", "fall", "fall"),
        ("B[1]", "D[2]", "rise", "fall"), ("B[1]", "D[2]", "fall", "rise"),
        ("CI", "E[1]", "rise", "rise"), ("CI", "E[1]", "fall", "fall")]
    assert [window[4] for window in path.windows()] == [0, 5, 10, 15, 20, 25, 30, 35]


def test_delay_of_each_window():
    assert path.simulated(waves(), 3.3) == pytest.approx([0.995] * 8)


def test_second_path_from_one_input_reads_its_own_output():
    # CI moves in the windows of S[1] and of E[1]; E[1] held low in its rise window must fail
    data = waves()
    for index, time in enumerate(data[0]):
        if 30e-9 <= time < 35.005e-9:
            data[8][index] = 0.0
    with pytest.raises(path.PathError, match=r"CI rise to E\[1\] rise: E\[1\] ends its window at 0 V"):
        path.simulated(data, 3.3)


def test_output_at_the_wrong_rail_fails():
    data = waves()
    data[2][3] = 1.5
    with pytest.raises(path.PathError, match=r"CI rise to S\[1\] rise: S\[1\] ends its window at 1.5 V"):
        path.simulated(data, 3.3)


# D[2] following B[1] in place of its inverse
def test_inverting_path_with_the_output_in_phase_fails():
    data = waves()
    for index, time in enumerate(data[0]):
        data[6][index] = data[5][index] if time > 20e-9 else data[6][index]
    with pytest.raises(path.PathError, match=r"B\[1\] rise to D\[2\] fall: D\[2\] ends its window at 3.3 V"):
        path.simulated(data, 3.3)


def test_short_waveform_fails():
    data = [column[:-4] for column in waves()]
    with pytest.raises(path.PathError, match=r"ends at 35 ns, before 40 ns"):
        path.simulated(data, 3.3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(path.PathError, match=r"no netlist"):
        path.compare(ROOT, "tt_3p30V_27C", tmp_path / "ripple4.spice", tmp_path / "run")


# Real runs
def test_schematic_paths_at_typical(schematic, tmp_path):
    rows = path.compare(ROOT, "tt_3p30V_27C", schematic, tmp_path / "run")
    assert [(row["path"], row["edge"]) for row in rows] == [
        ("CI -> S[1]", "rise"), ("CI -> S[1]", "fall"), ("A[2] -> CO", "rise"), ("A[2] -> CO", "fall"),
        ("B[1] -> D[2]", "rise to fall"), ("B[1] -> D[2]", "fall to rise"),
        ("CI -> E[1]", "rise"), ("CI -> E[1]", "fall")]
    for found in rows:
        assert path.LOW <= found["ratio"] <= path.HIGH


# The Liberty's A to CO arc of AXA3 takes, for each edge, the slower of the two side states (B = 1
# with CI = 0, and B = 0 with CI = 1). Its CO falls twice as fast with B = 1 and CI = 0, where it follows
# A's inverter, and that is the state in which A[2] reaches E[4] here.
@pytest.mark.xfail(strict=True, raises=path.PathError,
                   reason="A[2] fall to E[4] fall takes 0.64 ns in ngspice against 1.18 ns in the Liberty, "
                          "ratio 0.54, because xnor2 sits in the fast state of its A to CO fall")
def test_schematic_a2_to_e4_through_two_carries(schematic, tmp_path, monkeypatch):
    monkeypatch.setattr(path, "PATHS", [("A[2]", "E[4]", "positive")])
    path.compare(ROOT, "tt_3p30V_27C", schematic, tmp_path / "run")


# Hand check of the Liberty sum
def interpolate(table, slew, load):
    def bracket(points, value):
        upper = min(max(bisect_right(points, value), 1), len(points) - 1)
        lower = upper - 1
        return lower, upper, (value - points[lower]) / (points[upper] - points[lower])

    row, next_row, across = bracket(table.index_1, slew)
    column, next_column, down = bracket(table.index_2, load)
    values = table.values
    top = values[row][column] + down * (values[row][next_column] - values[row][column])
    bottom = values[next_row][column] + down * (values[next_row][next_column] - values[next_row][column])
    return top + across * (bottom - top)


def stage(library, cell, pin, related, edge, slew, load):
    """Delay and output slew of one arc, from its timing group without when."""
    timing = [group for group in library.one("cell", cell).one("pin", pin).find("timing")
              if group.value("related_pin") == related and group.value("when") is None]
    assert len(timing) == 1
    delay = interpolate(libread.table(timing[0].one(f"cell_{edge}"), library), slew, load)
    slew = interpolate(libread.table(timing[0].one(f"{edge}_transition"), library), slew, load)
    return delay, slew


def capacitance(library, cell, pin, edge):
    return float(library.one("cell", cell).one("pin", pin).require(f"{edge}_capacitance"))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_sum_of_a2_to_co_by_hand(edge):
    library = libread.read(TYPICAL)

    # bit2 A to CO, bit3 CI to CO, then the buffer of CO
    first, slew = stage(library, "evt_ama2_1", "CO", "A", edge, transient.SLEW_NS,
                        capacitance(library, "evt_ema_1", "CI", edge))
    second, slew = stage(library, "evt_ema_1", "CO", "CI", edge, slew,
                         capacitance(library, "evt_buf_1", "A", edge))
    third, _ = stage(library, "evt_buf_1", "X", "A", edge, slew, transient.LOAD_PF)

    sums = dict(zip([(source, target, edge_name) for source, target, edge_name, _, _ in path.windows()],
                    path.liberty(TYPICAL, VERILOG)))
    assert sums[("A[2]", "CO", edge)] == pytest.approx(first + second + third, rel=0.02)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_sum_of_b1_to_d2_by_hand(edge):
    library = libread.read(TYPICAL)
    inverse = {"rise": "fall", "fall": "rise"}[edge]

    # b_inv1, sub1 B to CO, sub2 CI to S, then the buffer of D[2]
    first, slew = stage(library, "evt_inv_1", "Y", "A", inverse, transient.SLEW_NS,
                        capacitance(library, "evt_ama1_1", "B", inverse))
    second, slew = stage(library, "evt_ama1_1", "CO", "B", inverse, slew,
                         capacitance(library, "evt_sma_1", "CI", inverse))
    third, slew = stage(library, "evt_sma_1", "S", "CI", inverse, slew,
                        capacitance(library, "evt_buf_1", "A", inverse))
    fourth, _ = stage(library, "evt_buf_1", "X", "A", inverse, slew, transient.LOAD_PF)

    sums = dict(zip([(source, target, edge_name) for source, target, edge_name, _, _ in path.windows()],
                    path.liberty(TYPICAL, VERILOG)))
    assert sums[("B[1]", "D[2]", edge)] == pytest.approx(first + second + third + fourth, rel=0.02)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_sum_of_ci_to_e1_by_hand(edge):
    library = libread.read(TYPICAL)

    # xnor0 CI to CO into xnor1's CI, then xnor1 CI to S straight into the port's load. OpenSTA carries
    # the worst slew of all arcs into a pin, and at xnor0's CO that comes from A on the rise.
    load = capacitance(library, "evt_axa3_1", "CI", edge)
    first, _ = stage(library, "evt_exa_1", "CO", "CI", edge, transient.SLEW_NS, load)
    slews = {pin: stage(library, "evt_exa_1", "CO", pin, edge, transient.SLEW_NS, load)[1] for pin in ("A", "B", "CI")}
    assert max(slews, key=slews.get) == {"rise": "A", "fall": "CI"}[edge]
    second, _ = stage(library, "evt_axa3_1", "S", "CI", edge, max(slews.values()), transient.LOAD_PF)

    sums = dict(zip([(source, target, edge_name) for source, target, edge_name, _, _ in path.windows()],
                    path.liberty(TYPICAL, VERILOG)))
    assert sums[("CI", "E[1]", edge)] == pytest.approx(first + second, rel=0.02)


def test_path_deck_keeps_signoff_trtol():
    corner = corners.load(ROOT, "tt_3p30V_27C")
    text = path.deck(corner, ROOT / "tests" / "cases" / "block" / "ports_continued.spice")
    options = [line for line in text.splitlines() if line.startswith(".option ")]
    assert options == [".option " + spice.TRAN_OPTIONS.format(abstol=corner.vdd * 1e-9)]
    assert "trtol=0.15" in options[0]
