import shutil
from pathlib import Path

import pytest

from block.exhaustive import icarus, vectors
from block.exhaustive.icarus import IcarusError

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases" / "block"
UNIT_DELAY = CASES / "unit_delay"

# Longest path of the unit-delay cells: A[2] to bit 2 CO, bit 3 CI to CO and the two inverters
UNIT_DELAY_LONGEST_NS = 4.0


def reference(v):
    """ripple4 from the cells' functions: EMA in bits 0 and 3, AMA2 in bits 1 and 2."""
    a, b, carry = vectors.operands(v)
    total = 0
    for bit in range(4):
        x, y = (a >> bit) & 1, (b >> bit) & 1
        if bit in (1, 2):
            s, carry = carry & ((1 - x) | y), x
        else:
            s, carry = x ^ y ^ carry, (x & y) | (carry & (x ^ y))
        total |= s << bit
    return (carry << 4) | total


REFERENCE = {v: reference(v) for v in range(vectors.COUNT)}


def test_reference_figures():
    # Distances from bit arithmetic alone: A = v[8:5], B = v[4:1], CI = v[0]
    distances = [abs(REFERENCE[v] - ((v >> 5) + ((v >> 1) & 15) + (v & 1))) for v in range(512)]
    nonzero = [distance for distance in distances if distance]
    assert (len(nonzero), sum(distances), max(distances), min(nonzero)) == (304, 960, 6, 2)

    figures = vectors.summary(REFERENCE)
    assert (figures["errors"], figures["total"], figures["largest"], figures["smallest"]) == (304, 960, 6, 2)
    assert figures["error_rate"] == 304 / 512
    assert figures["mean"] == 960 / 512
    assert figures["largest_at"] == [v for v in range(512) if distances[v] == 6]
    assert figures["smallest_at"] == [v for v in range(512) if distances[v] == 2]


# Whole runs
def test_block_matches_the_cell_functions(tmp_path):
    assert icarus.run(ROOT, ROOT / "block" / "ripple4.v", 5.0, tmp_path / "run") == REFERENCE
    assert (tmp_path / "run" / "compile.log").is_file()
    assert (tmp_path / "run" / "run.log").read_text().count("\nvector ") == 511


def test_vcd_of_the_cell_pins_from_the_first_read(tmp_path):
    icarus.run(ROOT, ROOT / "block" / "ripple4.v", 5.0, tmp_path / "run")
    text = (tmp_path / "run" / icarus.VCD).read_text()
    times = [line for line in text.splitlines() if line.startswith("#")]
    assert "$timescale\n\t1ps\n$end" in text
    assert (times[0], times[-1]) == ("#4999", "#2560000")
    assert "$scope module co_inv1 $end" in text
    assert "[3:0]" not in text


def test_bench_without_a_vcd_fails(tmp_path, monkeypatch):
    bench = tmp_path / "bench.v"
    bench.write_text(icarus.BENCH.read_text().replace("$dumpfile", "// $dumpfile").replace("$dumpvars", "// $dumpvars"))
    monkeypatch.setattr(icarus, "BENCH", bench)
    with pytest.raises(IcarusError, match=r"the bench wrote no .*ripple4.vcd"):
        icarus.run(ROOT, ROOT / "block" / "ripple4.v", 5.0, tmp_path / "run")


def test_routed_netlist_with_tap_and_fill(tmp_path):
    assert icarus.run(ROOT, CASES / "ripple4_routed.v", 5.0, tmp_path / "run") == REFERENCE


def test_period_just_above_the_longest_specify_path(tmp_path):
    period = UNIT_DELAY_LONGEST_NS + 2 * icarus.STEP_NS
    assert icarus.run(UNIT_DELAY, ROOT / "block" / "ripple4.v", period, tmp_path / "run") == REFERENCE


def test_period_at_the_longest_specify_path_reads_the_old_carry(tmp_path):
    # In the Gray order only 448 to 320 (A from 14 to 10) sends an A[2] change the whole way to CO
    results = icarus.run(UNIT_DELAY, ROOT / "block" / "ripple4.v", UNIT_DELAY_LONGEST_NS, tmp_path / "run")
    assert [v for v in range(vectors.COUNT) if results[v] != REFERENCE[v]] == [320]
    assert results[320] == REFERENCE[320] ^ 16


def test_output_not_yet_driven_reads_x(tmp_path):
    # At vector 0 CO leaves bit 3 after 1 ns and needs 2 ns more through the inverters
    with pytest.raises(IcarusError, match=r"vector 0: output CO x S 0000 is not 0 or 1"):
        icarus.run(UNIT_DELAY, ROOT / "block" / "ripple4.v", 3.0, tmp_path / "run")


def test_undriven_output_fails(tmp_path):
    with pytest.raises(IcarusError, match=r"vector 0: output CO \d S z\d\d\d"):
        icarus.run(ROOT, CASES / "ripple4_open_s3.v", 5.0, tmp_path / "run")


def test_netlist_that_does_not_compile_fails(tmp_path):
    with pytest.raises(IcarusError, match="iverilog exited with"):
        icarus.run(ROOT, CASES / "ripple4_syntax.v", 5.0, tmp_path / "run")
    assert "ripple4_syntax.v" in (tmp_path / "run" / "compile.log").read_text()


def test_missing_cell_model_fails(tmp_path):
    models = tmp_path / "root" / "verilog"
    models.mkdir(parents=True)
    for model in UNIT_DELAY.glob("verilog/evt_*_1.v"):
        if model.name != "evt_inv_1.v":
            shutil.copy(model, models)
    with pytest.raises(IcarusError, match="iverilog exited with"):
        icarus.run(tmp_path / "root", ROOT / "block" / "ripple4.v", 5.0, tmp_path / "run")


def test_no_cell_models_fails(tmp_path):
    with pytest.raises(IcarusError, match="no cell models"):
        icarus.run(tmp_path, ROOT / "block" / "ripple4.v", 5.0, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(IcarusError, match="no netlist"):
        icarus.run(ROOT, tmp_path / "ripple4.v", 5.0, tmp_path / "run")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcarusError, match="iverilog is not installed"):
        icarus.run(ROOT, ROOT / "block" / "ripple4.v", 5.0, tmp_path / "run")


@pytest.mark.parametrize("period", [0, -5.0, 2 * icarus.STEP_NS, "5", True, None])
def test_period_that_is_not_a_positive_number_fails(tmp_path, period):
    with pytest.raises(IcarusError, match="period"):
        icarus.run(ROOT, ROOT / "block" / "ripple4.v", period, tmp_path / "run")


# Bench output
def bench_output(count=512, changes=None):
    lines = [f"vector {vectors.applied(slot)} CO 0 S 0000" for slot in range(count)]
    for index, line in (changes or {}).items():
        lines[index] = line
    return "\n".join(lines + ["bench done"]) + "\n"


def test_bench_output_is_read():
    # The sixth period applies vector 7 in the Gray order
    text = bench_output(changes={5: "vector 7 CO 1 S 0110"})
    assert icarus.parse(text, "run")[7] == 22


def test_vcd_notice_is_passed_over():
    text = icarus.VCD_OPENED + "\n" + bench_output()
    assert icarus.parse(text, "run")[0] == 0
    with pytest.raises(IcarusError, match="line 1: cannot read 'VCD info: dumpfile other.vcd"):
        icarus.parse(text.replace(icarus.VCD, "other.vcd"), "run")


@pytest.mark.parametrize("text, message", [
    (bench_output(changes={9: "vector 13 CO 1 S 01z0"}), "vector 13: output CO 1 S 01z0"),
    (bench_output(changes={511: "vector 256 CO x S 0000"}), "vector 256: output CO x S 0000"),
    (bench_output(changes={3: "vector 3 CO 0 S 0000"}), "line 4: vector 3 where vector 2 was due"),
    (bench_output(changes={3: "vector 2 CO 0 S 000"}), "line 4: vector 2: CO 0 S 000 are not 1 and 4 bits"),
    (bench_output(changes={3: "vector 3: 0 0000"}), "line 4: cannot read"),
    (bench_output(count=511), "stopped after 511 of 512"),
    (bench_output().replace("bench done\n", ""), "stopped after 512 of 512"),
    (bench_output() + "vector 512 CO 0 S 0000\n", "line 514: output after the end"),
    (bench_output(count=512).replace("bench done", "vector 512 CO 0 S 0000\nbench done"),
     "line 513: vector 512 is beyond the last"),
    ("", "stopped after 0 of 512"),
])
def test_bad_bench_output_fails(text, message):
    with pytest.raises(IcarusError, match=message):
        icarus.parse(text, "run")


def test_port_width_warning_fails(tmp_path):
    with pytest.raises(IcarusError, match="warns"):
        icarus.run(ROOT, CASES / "ripple4_wide_a.v", 5.0, tmp_path / "run")
