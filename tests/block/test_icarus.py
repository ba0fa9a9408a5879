import re
import shutil
from pathlib import Path

import pytest

from block.exhaustive import icarus, vectors
from block.exhaustive.icarus import IcarusError

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases" / "block"
UNIT_DELAY = CASES / "unit_delay"

# Longest path of the unit-delay cells: B[0] through its inverter, the four carries of chain 2,
# the sign's S and its buffer
UNIT_DELAY_LONGEST_NS = 7.0


# Faulty copies of the block, each one edit of block/ripple4.v
VARIANTS = {
    # the buffer of S[3] drives a net of its own, so S[3] is undriven
    "ripple4_open_s3.v": ("  evt_buf_1  s_buf3 (.A(sum3), .X(S[3]));",
                          "  wire s3;\n  evt_buf_1  s_buf3 (.A(sum3), .X(s3));"),
    # the buffer of D[4] drives a net of its own, so D[4] is undriven
    "ripple4_open_d4.v": ("  evt_buf_1  d_buf4 (.A(diff4), .X(D[4]));",
                          "  wire d4_open;\n  evt_buf_1  d_buf4 (.A(diff4), .X(d4_open));"),
    # the carry out of xnor3 drives a net of its own, so E[4] is undriven
    "ripple4_open_e4.v": ("  evt_exa_1  xnor3 (.A(A[3]), .B(B[3]), .CI(x3), .CO(E[4]), .S(E[3]));",
                          "  wire e4_open;\n  evt_exa_1  xnor3 (.A(A[3]), .B(B[3]), .CI(x3), .CO(e4_open), .S(E[3]));"),
    # the instance of sub1 lacks its semicolon
    "ripple4_syntax.v": (".CO(d2), .S(diff1));", ".CO(d2), .S(diff1))"),
    # bit 0 takes two bits of A on its one-bit port
    "ripple4_wide_a.v": ("bit0 (.A(A[0]),", "bit0 (.A(A[1:0]),"),
}


def variant(folder, name):
    old, new = VARIANTS[name]
    text = (ROOT / "block" / "ripple4.v").read_text()
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in block/ripple4.v"
    path = folder / name
    path.write_text(text.replace(old, new))
    return path


def full_adder(a, b, ci):
    return (a & b) | (ci & (a ^ b)), a ^ b ^ ci


def ama2(a, b, ci):
    return a, ci & ((1 - a) | b)


def sma(a, b, ci):
    return b | (a & ci), ci & (1 - (a ^ b))


def ama1(a, b, ci):
    carry = b | (a & ci)
    return carry, 1 - carry


def axa3(a, b, ci):
    return full_adder(a, b, ci)[0], ci & (1 - (a ^ b))


def reference(v):
    """ripple4 from the cells' functions: the sum (CO << 4) | S of chain 1, D of chain 2 and E of chain 3."""
    a, b, ci = vectors.operands(v)
    total, carry = 0, ci
    for bit, cell in enumerate([full_adder, ama2, ama2, full_adder]):
        carry, s = cell((a >> bit) & 1, (b >> bit) & 1, carry)
        total |= s << bit
    difference, borrow = 0, 1
    for bit, cell in enumerate([sma, ama1, sma, ama1]):
        borrow, s = cell((a >> bit) & 1, 1 - ((b >> bit) & 1), borrow)
        difference |= s << bit
    _, sign = ama1(borrow, 0, 1)
    xnor_total, xnor_carry = 0, ci
    for bit, cell in enumerate([full_adder, axa3, axa3, full_adder]):
        xnor_carry, s = cell((a >> bit) & 1, (b >> bit) & 1, xnor_carry)
        xnor_total |= s << bit
    return (carry << 4) | total, difference | (sign << 4), (xnor_carry << 4) | xnor_total


REFERENCE = {v: reference(v) for v in range(vectors.COUNT)}


def test_reference_figures():
    # Distances from bit arithmetic alone: A = v[8:5], B = v[4:1], CI = v[0], D signed
    sums = [abs(REFERENCE[v][0] - ((v >> 5) + ((v >> 1) & 15) + (v & 1))) for v in range(512)]
    nonzero = [distance for distance in sums if distance]
    assert (len(nonzero), sum(sums), max(sums), min(nonzero)) == (304, 960, 6, 2)
    differences = [abs((REFERENCE[v][1] ^ 16) - 16 - ((v >> 5) - ((v >> 1) & 15))) for v in range(512)]
    nonzero = [distance for distance in differences if distance]
    assert (len(nonzero), sum(differences), max(differences), min(nonzero)) == (318, 1656, 10, 2)
    xnor_sums = [abs(REFERENCE[v][2] - ((v >> 5) + ((v >> 1) & 15) + (v & 1))) for v in range(512)]
    nonzero = [distance for distance in xnor_sums if distance]
    assert (len(nonzero), sum(xnor_sums), max(xnor_sums), min(nonzero)) == (192, 768, 6, 2)

    for chain, distances, expected in [("sum", sums, (304, 960, 6, 2)), ("difference", differences, (318, 1656, 10, 2)),
                                       ("xnor_sum", xnor_sums, (192, 768, 6, 2))]:
        figures = vectors.summary(REFERENCE, chain)
        assert (figures["errors"], figures["total"], figures["largest"], figures["smallest"]) == expected
        assert figures["error_rate"] == expected[0] / 512
        assert figures["mean"] == expected[1] / 512
        assert figures["largest_at"] == [v for v in range(512) if distances[v] == expected[2]]
        assert figures["smallest_at"] == [v for v in range(512) if distances[v] == expected[3]]


def test_chain_3_only_ever_falls_short():
    # AXA3's carry is exact and its S drops to 0 at A B CI = 010 and 100, so E never exceeds A + B + CI,
    # and it falls short by 2 or 4 for each AXA3 bit that drops its S
    for v in range(512):
        shortfall = ((v >> 5) + ((v >> 1) & 15) + (v & 1)) - REFERENCE[v][2]
        assert shortfall in (0, 2, 4, 6)
    assert axa3(0, 1, 0) == (0, 0) and axa3(1, 0, 0) == (0, 0)
    assert [axa3(*bits) == full_adder(*bits) for bits in [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1),
                                                          (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]] == [
        True, True, False, True, False, True, True, True]


def test_sign_cell_is_exact_where_it_is_used():
    # AMA1 with B = 0 and CI = 1 gives the exact sum bit of A + 0 + 1, the complement of A
    for a in (0, 1):
        assert ama1(a, 0, 1) == full_adder(a, 0, 1)
        assert ama1(a, 0, 1)[1] == 1 - a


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
    assert "[3:0]" not in text and "[4:0]" not in text

    # Every cell instance of the block, and no signal above the cells
    instances = re.findall(r"^\s*evt_\w+\s+(\w+)\s*\(", (ROOT / "block" / "ripple4.v").read_text(), re.MULTILINE)
    assert len(instances) == 29
    scope, dumped = [], set()
    for line in text.split("$enddefinitions")[0].splitlines():
        if line.startswith("$scope module "):
            scope.append(line.split()[2])
        elif line.startswith("$upscope"):
            scope.pop()
        elif line.startswith("$var "):
            assert scope[:2] == ["bench", "dut"] and len(scope) == 3, f"{line} in {'.'.join(scope)}"
            dumped.add(scope[2])
    assert sorted(dumped) == sorted(instances)


def test_bench_without_a_vcd_fails(tmp_path, monkeypatch):
    bench = tmp_path / "bench.v"
    text = re.sub(r"\$dumpvars\(.*?\);", "", icarus.BENCH.read_text(), flags=re.DOTALL)
    bench.write_text(text.replace("$dumpfile", "// $dumpfile"))
    monkeypatch.setattr(icarus, "BENCH", bench)
    with pytest.raises(IcarusError, match=r"the bench wrote no .*ripple4.vcd"):
        icarus.run(ROOT, ROOT / "block" / "ripple4.v", 5.0, tmp_path / "run")


def test_routed_netlist_with_tap_and_fill(tmp_path):
    assert icarus.run(ROOT, CASES / "ripple4_routed.v", 5.0, tmp_path / "run") == REFERENCE
    assert "inout VDD;" in (CASES / "ripple4_routed.v").read_text()


def test_period_just_above_the_longest_specify_path(tmp_path):
    period = UNIT_DELAY_LONGEST_NS + 2 * icarus.STEP_NS
    assert icarus.run(UNIT_DELAY, ROOT / "block" / "ripple4.v", period, tmp_path / "run") == REFERENCE


def test_period_at_the_longest_specify_path_reads_the_old_sign(tmp_path):
    # In the Gray order only 477 to 479 (B from 14 to 15 with A = 14) sends a B[0] change the whole
    # way to D[4], where D goes from 0 to -1
    results = icarus.run(UNIT_DELAY, ROOT / "block" / "ripple4.v", UNIT_DELAY_LONGEST_NS, tmp_path / "run")
    assert [v for v in range(vectors.COUNT) if results[v] != REFERENCE[v]] == [479]
    assert results[479] == (REFERENCE[479][0], REFERENCE[479][1] ^ 16, REFERENCE[479][2])


def test_output_not_yet_driven_reads_x(tmp_path):
    # At vector 0 bit 1's S leaves after 2 ns and its buffer after 3 ns, and D waits for the inverters.
    # Chain 3 has no buffers, and with A = B = 0 every xnor cell's CO is 0 after 1 ns, so E is known after 2 ns.
    with pytest.raises(IcarusError, match=r"vector 0: output CO 0 S xxx0 D xxxxx E 00000 is not 0 or 1"):
        icarus.run(UNIT_DELAY, ROOT / "block" / "ripple4.v", 3.0, tmp_path / "run")


def test_chain_3_output_not_yet_driven_reads_x(tmp_path):
    # At 1.999 ns xnor0's S and xnor3's CO have left after 1 ns, and the S of xnor1 to xnor3 waits for a carry
    with pytest.raises(IcarusError, match=r"vector 0: output CO x S xxxx D xxxxx E 0xxx0 is not 0 or 1"):
        icarus.run(UNIT_DELAY, ROOT / "block" / "ripple4.v", 2.0, tmp_path / "run")


@pytest.mark.parametrize("case, message", [
    ("ripple4_open_s3.v", r"vector 0: output CO \d S z\d\d\d D \d{5} "),
    ("ripple4_open_d4.v", r"vector 0: output CO \d S \d{4} D z\d{4} "),
    ("ripple4_open_e4.v", r"vector 0: output CO \d S \d{4} D \d{5} E z\d{4} "),
])
def test_undriven_output_of_either_chain_fails(tmp_path, case, message):
    with pytest.raises(IcarusError, match=message):
        icarus.run(UNIT_DELAY, variant(tmp_path, case), 5.0, tmp_path / "run")


def test_netlist_that_does_not_compile_fails(tmp_path):
    with pytest.raises(IcarusError, match="iverilog exited with"):
        icarus.run(ROOT, variant(tmp_path, "ripple4_syntax.v"), 5.0, tmp_path / "run")
    assert "ripple4_syntax.v" in (tmp_path / "run" / "compile.log").read_text()


@pytest.mark.parametrize("missing", ["evt_inv_1.v", "evt_tielo.v"])
def test_missing_cell_model_fails(tmp_path, missing):
    models = tmp_path / "root" / "verilog"
    models.mkdir(parents=True)
    for model in UNIT_DELAY.glob("verilog/evt_*.v"):
        if model.name != missing:
            shutil.copy(model, models)
    with pytest.raises(IcarusError, match="iverilog exited with"):
        icarus.run(tmp_path / "root", ROOT / "block" / "ripple4.v", 5.0, tmp_path / "run")
    assert f"Unknown module type: {missing[:-2]}" in (tmp_path / "run" / "compile.log").read_text()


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
    lines = [f"vector {vectors.applied(slot)} CO 0 S 0000 D 00000 E 00000" for slot in range(count)]
    for index, line in (changes or {}).items():
        lines[index] = line
    return "\n".join(lines + ["bench done"]) + "\n"


def test_bench_output_is_read():
    # The sixth period applies vector 7 in the Gray order
    text = bench_output(changes={5: "vector 7 CO 1 S 0110 D 11101 E 10100"})
    assert icarus.parse(text, "run")[7] == (22, 29, 20)


def test_vcd_notice_is_passed_over():
    text = icarus.VCD_OPENED + "\n" + bench_output()
    assert icarus.parse(text, "run")[0] == (0, 0, 0)
    with pytest.raises(IcarusError, match="line 1: cannot read 'VCD info: dumpfile other.vcd"):
        icarus.parse(text.replace(icarus.VCD, "other.vcd"), "run")


@pytest.mark.parametrize("text, message", [
    (bench_output(changes={9: "vector 13 CO 1 S 01z0 D 00000 E 00000"}), "vector 13: output CO 1 S 01z0 D 00000"),
    (bench_output(changes={9: "vector 13 CO 1 S 0100 D 0x000 E 00000"}), "vector 13: output CO 1 S 0100 D 0x000"),
    (bench_output(changes={9: "vector 13 CO 1 S 0100 D 00000 E 000x0"}), "vector 13: output .* E 000x0 is not"),
    (bench_output(changes={9: "vector 13 CO 1 S 0100 D 00000 E z0000"}), "vector 13: output .* E z0000 is not"),
    (bench_output(changes={511: "vector 256 CO x S 0000 D 00000 E 00000"}), "vector 256: output CO x S 0000"),
    (bench_output(changes={3: "vector 3 CO 0 S 0000 D 00000 E 00000"}), "line 4: vector 3 where vector 2 was due"),
    (bench_output(changes={3: "vector 2 CO 0 S 000 D 00000 E 00000"}),
     "line 4: vector 2: CO 0 S 000 D 00000 E 00000 are not 1, 4"),
    (bench_output(changes={3: "vector 2 CO 0 S 0000 D 0000 E 00000"}),
     "line 4: vector 2: CO 0 S 0000 D 0000 E 00000 are not 1, 4"),
    (bench_output(changes={3: "vector 2 CO 0 S 0000 D 000000 E 00000"}), "line 4: vector 2: .* D 000000 E 00000 are not"),
    (bench_output(changes={3: "vector 2 CO 0 S 0000 D 00000 E 0000"}), "line 4: vector 2: .* E 0000 are not 1, 4"),
    (bench_output(changes={3: "vector 2 CO 0 S 0000 D 00000 E 000000"}), "line 4: vector 2: .* E 000000 are not"),
    (bench_output(changes={3: "vector 2 CO 0 S 0000 D 00000"}), "line 4: cannot read"),
    (bench_output(changes={3: "vector 2 CO 0 S 0000"}), "line 4: cannot read"),
    (bench_output(changes={3: "vector 3: 0 0000"}), "line 4: cannot read"),
    (bench_output(count=511), "stopped after 511 of 512"),
    (bench_output().replace("bench done\n", ""), "stopped after 512 of 512"),
    (bench_output() + "vector 512 CO 0 S 0000 D 00000 E 00000\n", "line 514: output after the end"),
    (bench_output(count=512).replace("bench done", "vector 512 CO 0 S 0000 D 00000 E 00000\nbench done"),
     "line 513: vector 512 is beyond the last"),
    ("", "stopped after 0 of 512"),
])
def test_bad_bench_output_fails(text, message):
    with pytest.raises(IcarusError, match=message):
        icarus.parse(text, "run")


def test_port_width_warning_fails(tmp_path):
    with pytest.raises(IcarusError, match="warns"):
        icarus.run(ROOT, variant(tmp_path, "ripple4_wide_a.v"), 5.0, tmp_path / "run")
