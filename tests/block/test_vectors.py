from pathlib import Path

import pytest

from block.exhaustive import vectors
from block.exhaustive.vectors import ResultError

CASES = Path(__file__).resolve().parent.parent / "cases" / "block"


def exact_results(**changed):
    """Exact results, with some vectors' (sum, D, E) given as vNUMBER=(sum, D, E)."""
    results = {v: vectors.exact_result(v) for v in range(vectors.COUNT)}
    results.update({int(v.removeprefix("v")): result for v, result in changed.items()})
    return results


def with_chain(chain, v, distance):
    result = list(vectors.exact_result(v))
    result[vectors.CHAINS.index(chain)] = vectors.code(vectors.exact(v, chain) + distance, chain)
    return tuple(result)


def with_sum(v, distance):
    return with_chain("sum", v, distance)


def with_difference(v, distance):
    return with_chain("difference", v, distance)


def with_xnor_sum(v, distance):
    return with_chain("xnor_sum", v, distance)


# Order of the runs
def test_gray_order_applies_every_vector_once():
    order = [vectors.applied(slot) for slot in range(vectors.COUNT)]
    assert order[:5] == [0, 1, 3, 2, 6]
    assert sorted(order) == list(range(vectors.COUNT))


def test_gray_order_changes_one_input_a_step():
    order = [vectors.applied(slot) for slot in range(vectors.COUNT)]
    assert all(bin(before ^ after).count("1") == 1 for before, after in zip(order, order[1:]))


@pytest.mark.parametrize("slot", [-1, 512, True, 1.0, None])
def test_period_outside_the_run_fails(slot):
    with pytest.raises(ResultError, match="period"):
        vectors.applied(slot)


# Operands and exact results
def test_operands_from_the_vector_index():
    assert vectors.operands(0) == (0, 0, 0)
    assert vectors.operands((5 << 5) | (9 << 1) | 1) == (5, 9, 1)
    assert vectors.operands(511) == (15, 15, 1)
    assert vectors.exact(511, "sum") == 31
    assert vectors.exact((5 << 5) | (9 << 1) | 1, "sum") == 15
    assert vectors.exact(511, "xnor_sum") == 31
    assert vectors.exact((5 << 5) | (9 << 1) | 1, "xnor_sum") == 15


def test_exact_difference_at_both_ends():
    assert vectors.exact(15 << 5, "difference") == 15
    assert vectors.exact(15 << 1, "difference") == -15
    assert vectors.exact((5 << 5) | (9 << 1) | 1, "difference") == -4
    assert vectors.exact_result((5 << 5) | (9 << 1) | 1) == (15, 28, 15)


@pytest.mark.parametrize("v", [-1, 512, True, 1.0, "3", None])
def test_vector_outside_the_range_fails(v):
    with pytest.raises(ResultError, match="vector"):
        vectors.operands(v)


@pytest.mark.parametrize("chain", ["D", "", None])
def test_unknown_chain_fails(chain):
    with pytest.raises(ResultError, match="chain"):
        vectors.exact(0, chain)


# Codes
@pytest.mark.parametrize("code, number", [(0, 0), (15, 15), (16, -16), (31, -1), (28, -4)])
def test_d_reads_as_twos_complement(code, number):
    assert vectors.value(code, "difference") == number
    assert vectors.code(number, "difference") == code


@pytest.mark.parametrize("chain", ["sum", "xnor_sum"])
@pytest.mark.parametrize("code", [0, 16, 31])
def test_sum_reads_unsigned(code, chain):
    assert vectors.value(code, chain) == code
    assert vectors.code(code, chain) == code


@pytest.mark.parametrize("number, chain", [(16, "difference"), (-17, "difference"), (32, "sum"), (-1, "sum"),
                                           (1.0, "sum"), (32, "xnor_sum"), (-1, "xnor_sum")])
def test_number_just_past_either_end_has_no_code(number, chain):
    with pytest.raises(ResultError, match="has no 5-bit code"):
        vectors.code(number, chain)


@pytest.mark.parametrize("chain", ["sum", "xnor_sum"])
def test_error_distance_above_and_below(chain):
    v = (5 << 5) | (9 << 1) | 1

    def result(code):
        return (code, 28, 15) if chain == "sum" else (15, 28, code)

    assert vectors.error_distance(v, result(17), chain) == 2
    assert vectors.error_distance(v, result(13), chain) == 2
    assert vectors.error_distance(v, result(15), chain) == 0
    assert vectors.error_distance(0, (31, 0, 31) if chain == "sum" else (0, 0, 31), chain) == 31


def test_distance_of_one_chain_ignores_the_others():
    v = (5 << 5) | (9 << 1) | 1
    assert vectors.error_distance(v, (15, 28, 11), "sum") == 0
    assert vectors.error_distance(v, (15, 28, 11), "difference") == 0
    assert vectors.error_distance(v, (15, 28, 11), "xnor_sum") == 4
    assert vectors.error_distance(v, (11, 28, 15), "xnor_sum") == 0


def test_difference_distance_across_zero():
    # A - B = -4: D = 4 reads +4 (sign lost), D = 30 reads -2, D = 12 reads +12
    v = (5 << 5) | (9 << 1) | 1
    assert vectors.error_distance(v, (15, 4, 15), "difference") == 8
    assert vectors.error_distance(v, (15, 30, 15), "difference") == 2
    assert vectors.error_distance(v, (15, 12, 15), "difference") == 16
    assert vectors.error_distance(v, (15, 28, 15), "difference") == 0


@pytest.mark.parametrize("result, message", [
    ((-1, 0, 0), "vector 7: sum -1"),
    ((32, 0, 0), "vector 7: sum 32"),
    ((0, 32, 0), "vector 7: difference 32"),
    ((0, -1, 0), "vector 7: difference -1"),
    ((0, 0, 32), "vector 7: xnor_sum 32"),
    ((0, 0, -1), "vector 7: xnor_sum -1"),
    ((False, 0, 0), "vector 7: sum False"),
    ((2.0, 0, 0), "vector 7: sum 2.0"),
    ((0, "1", 0), "vector 7: difference '1'"),
    ((0, 0, True), "vector 7: xnor_sum True"),
    (3, "vector 7: result 3 is not a triple"),
    ((3,), "vector 7: result \\(3,\\) is not a triple"),
    ((3, 0), "vector 7: result \\(3, 0\\) is not a triple"),
    ((3, 0, 0, 0), "vector 7: result \\(3, 0, 0, 0\\) is not a triple"),
    ([3, 0, 0], "vector 7: result \\[3, 0, 0\\] is not a triple"),
])
def test_result_outside_the_range_fails(result, message):
    with pytest.raises(ResultError, match=message):
        vectors.error_distance(7, result, "sum")


# Figures of one run
def test_exact_run_has_no_errors():
    for chain in vectors.CHAINS:
        figures = vectors.summary(exact_results(), chain)
        assert figures == {"vectors": 512, "errors": 0, "error_rate": 0.0, "mean": 0.0, "largest": 0,
                           "largest_at": [], "smallest": None, "smallest_at": [], "total": 0}


@pytest.mark.parametrize("chain, changed", [("sum", with_sum), ("difference", with_difference),
                                            ("xnor_sum", with_xnor_sum)])
@pytest.mark.parametrize("first, second", [(3, 1), (1, 3)])
def test_largest_and_smallest_in_both_orders(chain, changed, first, second):
    results = exact_results(v10=changed(10, first), v400=changed(400, -second))
    figures = vectors.summary(results, chain)
    assert figures["errors"] == 2
    assert figures["error_rate"] == 2 / 512
    assert figures["total"] == 4
    assert figures["mean"] == 4 / 512
    assert figures["largest"] == 3
    assert figures["smallest"] == 1
    assert figures["largest_at"] == ([10] if first == 3 else [400])
    assert figures["smallest_at"] == ([400] if first == 3 else [10])

    for other in vectors.CHAINS:
        if other != chain:
            assert vectors.summary(results, other)["errors"] == 0


def test_equal_distances_name_every_vector():
    results = exact_results(v3=with_sum(3, 2), v300=with_sum(300, 2), v5=with_sum(5, 1))
    figures = vectors.summary(results, "sum")
    assert figures["largest_at"] == [3, 300]
    assert figures["smallest_at"] == [5]


def test_figures_of_every_result_off_by_one():
    figures = vectors.summary({v: with_sum(v, 1 if vectors.exact(v, "sum") < 31 else -1)
                               for v in range(vectors.COUNT)}, "sum")
    assert figures["errors"] == 512
    assert figures["error_rate"] == 1.0
    assert figures["mean"] == 1.0
    assert figures["largest_at"] == list(range(512))


def test_one_wrong_d_against_a_hand_calculation():
    # Vector 179 is A = 5, B = 9, CI = 1, so A - B = -4. The file gives D = 00100, which reads +4,
    # a distance of 8, and every other vector exact: 1 error in 512, mean 8 / 512 = 0.015625.
    results = vectors.read_results(CASES / "d_one_wrong.txt", "hand")
    figures = vectors.summary(results, "difference")
    assert figures == {"vectors": 512, "errors": 1, "error_rate": 0.001953125, "mean": 0.015625, "largest": 8,
                       "largest_at": [179], "smallest": 8, "smallest_at": [179], "total": 8}
    assert vectors.summary(results, "sum")["errors"] == 0
    assert vectors.summary(results, "xnor_sum")["errors"] == 0


def test_one_wrong_e_against_a_hand_calculation():
    # Vector 179 is A = 5, B = 9, CI = 1, so A + B + CI = 15. The file gives E = 01011 = 11, a distance
    # of 4, and every other vector exact: 1 error in 512, mean 4 / 512 = 0.0078125.
    results = vectors.read_results(CASES / "e_one_wrong.txt", "hand")
    figures = vectors.summary(results, "xnor_sum")
    assert figures == {"vectors": 512, "errors": 1, "error_rate": 0.001953125, "mean": 0.0078125, "largest": 4,
                       "largest_at": [179], "smallest": 4, "smallest_at": [179], "total": 4}
    assert vectors.summary(results, "sum")["errors"] == 0
    assert vectors.summary(results, "difference")["errors"] == 0


@pytest.mark.parametrize("results, message", [
    ({v: (0, 0, 0) for v in range(511)}, "lack vector 511"),
    ({v: (0, 0, 0) for v in range(512) if v not in (7, 8, 9, 40)}, "lack vector 7 to 9, 40"),
    ({**{v: (0, 0, 0) for v in range(512)}, 512: (0, 0, 0)}, "vector 512 is not"),
    ({**{v: (0, 0, 0) for v in range(512)}, 6: (32, 0, 0)}, "vector 6: sum 32"),
    ({**{v: (0, 0, 0) for v in range(512)}, 6: (0, 32, 0)}, "vector 6: difference 32"),
    ({**{v: (0, 0, 0) for v in range(512)}, 6: (0, 0, 32)}, "vector 6: xnor_sum 32"),
    ({**{v: (0, 0, 0) for v in range(512)}, 6: 0}, "vector 6: result 0 is not a triple"),
    ({**{v: (0, 0, 0) for v in range(512)}, 6: (0, 0)}, "vector 6: result \\(0, 0\\) is not a triple"),
    ([(0, 0, 0)] * 512, "not a mapping"),
])
def test_incomplete_or_garbled_run_fails(results, message):
    with pytest.raises(ResultError, match=message):
        vectors.summary(results, "difference")


def test_summary_of_an_unknown_chain_fails():
    with pytest.raises(ResultError, match="chain 'carry'"):
        vectors.summary(exact_results(), "carry")


# Disagreements
def test_runs_that_agree():
    assert vectors.disagreements({"icarus": exact_results(), "ngspice_tt": exact_results()}) == []
    assert vectors.disagreements({"icarus": exact_results()}) == []


def test_disagreements_in_vector_order_with_every_result():
    runs = {
        "icarus": exact_results(),
        "ngspice_tt": exact_results(v300=(0, 3, 15)),
        "ngspice_ss": exact_results(v7=(4, 0, 4), v9=(5, 28, 1)),
    }
    assert vectors.disagreements(runs) == [
        (7, {"icarus": (4, 29, 4), "ngspice_tt": (4, 29, 4), "ngspice_ss": (4, 0, 4)}),
        (9, {"icarus": (5, 28, 5), "ngspice_tt": (5, 28, 5), "ngspice_ss": (5, 28, 1)}),
        (300, {"icarus": (15, 3, 15), "ngspice_tt": (0, 3, 15), "ngspice_ss": (15, 3, 15)}),
    ]


@pytest.mark.parametrize("chain", [0, 1, 2])
def test_disagreement_on_either_chain_alone_is_found(chain):
    changed = list(vectors.exact_result(100))
    changed[chain] ^= 1
    runs = {"icarus": exact_results(), "ngspice_ss": exact_results(v100=tuple(changed))}
    assert [v for v, _ in vectors.disagreements(runs)] == [100]


def test_no_runs_fails():
    with pytest.raises(ResultError, match="no runs"):
        vectors.disagreements({})


def test_run_with_a_missing_vector_fails():
    short = exact_results()
    del short[100]
    with pytest.raises(ResultError, match="run ngspice_ss lack vector 100"):
        vectors.disagreements({"icarus": exact_results(), "ngspice_ss": short})


# Results files
def test_results_file_round_trip(tmp_path):
    results = {v: ((v * 7) % 32, (v * 3) % 32, (v * 11) % 32) for v in range(vectors.COUNT)}
    vectors.write_results(tmp_path / "icarus.txt", results)
    lines = (tmp_path / "icarus.txt").read_text().splitlines()
    assert lines[0].startswith("# ") and "generated by" in lines[0]
    assert lines[1:3] == ["0 0 0 0", "1 7 3 11"]
    assert lines[-1] == "511 25 29 21"
    assert len(lines) == 513
    assert vectors.read_results(tmp_path / "icarus.txt", "Icarus Verilog") == results


def test_results_at_the_largest_codes_are_read(tmp_path):
    lines = [f"{v} 31 31 31" for v in range(vectors.COUNT)]
    (tmp_path / "largest.txt").write_text("\n".join(lines) + "\n")
    assert set(vectors.read_results(tmp_path / "largest.txt", "ngspice tt").values()) == {(31, 31, 31)}


def test_results_in_any_order_are_read(tmp_path):
    lines = [" ".join(str(number) for number in (v, *vectors.exact_result(v))) for v in reversed(range(vectors.COUNT))]
    (tmp_path / "reversed.txt").write_text("\n".join(lines) + "\n")
    assert vectors.read_results(tmp_path / "reversed.txt", "ngspice tt") == exact_results()


def test_incomplete_run_is_not_written(tmp_path):
    results = exact_results()
    del results[0]
    with pytest.raises(ResultError, match="lack vector 0"):
        vectors.write_results(tmp_path / "icarus.txt", results)
    assert not (tmp_path / "icarus.txt").exists()


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", r"line 4: expected 'vector sum D E', found '2 1 31'"),
    ("extra_word.txt", r"line 3: expected 'vector sum D E', found '1 1 0 1 0'"),
    ("negative.txt", r"line 3: expected 'vector sum D E', found '1 1 -1 1'"),
    ("hex.txt", r"line 2: expected 'vector sum D E', found '0 0x0 0 0'"),
    ("repeated.txt", r"line 5: vector 1 repeats line 3"),
    ("result_32.txt", r"line 3: sum 32 for vector 511 is out of range"),
    ("d_32.txt", r"line 3: difference 32 for vector 511 is out of range"),
    ("e_32.txt", r"line 3: xnor_sum 32 for vector 511 is out of range"),
    ("vector_512.txt", r"line 3: vector 512 is out of range"),
    ("short.txt", r"holds 3 of 512 vectors; vector 3 to 511 missing"),
    ("missing_vector.txt", r"holds 511 of 512 vectors; vector 200 missing"),
    ("empty.txt", r"holds 0 of 512 vectors"),
    ("absent.txt", r"cannot read"),
])
def test_bad_results_file_fails_with_run_and_line(case, message):
    with pytest.raises(ResultError, match=rf"^run ngspice ss_3p00V_125C: .*{message}") as error:
        vectors.read_results(CASES / case, "ngspice ss_3p00V_125C")
    assert case in str(error.value)
