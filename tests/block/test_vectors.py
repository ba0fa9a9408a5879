from pathlib import Path

import pytest

from block.exhaustive import vectors
from block.exhaustive.vectors import ResultError

CASES = Path(__file__).resolve().parent.parent / "cases" / "block"


def exact_results(**changed):
    results = {v: vectors.exact(v) for v in range(vectors.COUNT)}
    results.update({int(v.removeprefix("v")): result for v, result in changed.items()})
    return results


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


# Operands and exact sum
def test_operands_from_the_vector_index():
    assert vectors.operands(0) == (0, 0, 0)
    assert vectors.operands((5 << 5) | (9 << 1) | 1) == (5, 9, 1)
    assert vectors.operands(511) == (15, 15, 1)
    assert vectors.exact(511) == 31
    assert vectors.exact((5 << 5) | (9 << 1) | 1) == 15


@pytest.mark.parametrize("v", [-1, 512, True, 1.0, "3", None])
def test_vector_outside_the_range_fails(v):
    with pytest.raises(ResultError, match="vector"):
        vectors.operands(v)


def test_error_distance_above_and_below():
    v = (5 << 5) | (9 << 1) | 1
    assert vectors.error_distance(v, 17) == 2
    assert vectors.error_distance(v, 13) == 2
    assert vectors.error_distance(v, 15) == 0
    assert vectors.error_distance(0, 31) == 31


@pytest.mark.parametrize("result", [-1, 32, False, 2.0, "1"])
def test_result_outside_the_range_fails(result):
    with pytest.raises(ResultError, match="vector 7: result"):
        vectors.error_distance(7, result)


# Figures of one run
def test_exact_run_has_no_errors():
    figures = vectors.summary(exact_results())
    assert figures == {"vectors": 512, "errors": 0, "error_rate": 0.0, "mean": 0.0, "largest": 0,
                       "largest_at": [], "smallest": None, "smallest_at": [], "total": 0}


@pytest.mark.parametrize("first, second", [(3, 1), (1, 3)])
def test_largest_and_smallest_in_both_orders(first, second):
    results = exact_results(v10=vectors.exact(10) + first, v400=vectors.exact(400) - second)
    figures = vectors.summary(results)
    assert figures["errors"] == 2
    assert figures["error_rate"] == 2 / 512
    assert figures["total"] == 4
    assert figures["mean"] == 4 / 512
    assert figures["largest"] == 3
    assert figures["smallest"] == 1
    assert figures["largest_at"] == ([10] if first == 3 else [400])
    assert figures["smallest_at"] == ([400] if first == 3 else [10])


def test_equal_distances_name_every_vector():
    results = exact_results(v3=vectors.exact(3) + 2, v300=vectors.exact(300) + 2, v5=vectors.exact(5) + 1)
    figures = vectors.summary(results)
    assert figures["largest_at"] == [3, 300]
    assert figures["smallest_at"] == [5]


def test_figures_of_every_result_off_by_one():
    figures = vectors.summary({v: vectors.exact(v) + 1 if vectors.exact(v) < 31 else 30
                               for v in range(vectors.COUNT)})
    assert figures["errors"] == 512
    assert figures["error_rate"] == 1.0
    assert figures["mean"] == 1.0
    assert figures["largest_at"] == list(range(512))


@pytest.mark.parametrize("results, message", [
    ({v: 0 for v in range(511)}, "lack vector 511"),
    ({v: 0 for v in range(512) if v not in (7, 8, 9, 40)}, "lack vector 7 to 9, 40"),
    ({**{v: 0 for v in range(512)}, 512: 0}, "vector 512 is not"),
    ({**{v: 0 for v in range(512)}, 6: 32}, "vector 6: result 32"),
    ([0] * 512, "not a mapping"),
])
def test_incomplete_or_garbled_run_fails(results, message):
    with pytest.raises(ResultError, match=message):
        vectors.summary(results)


# Disagreements
def test_runs_that_agree():
    assert vectors.disagreements({"icarus": exact_results(), "ngspice_tt": exact_results()}) == []
    assert vectors.disagreements({"icarus": exact_results()}) == []


def test_disagreements_in_vector_order_with_every_result():
    runs = {
        "icarus": exact_results(),
        "ngspice_tt": exact_results(v300=0),
        "ngspice_ss": exact_results(v7=0),
    }
    assert vectors.disagreements(runs) == [
        (7, {"icarus": 4, "ngspice_tt": 4, "ngspice_ss": 0}),
        (300, {"icarus": 15, "ngspice_tt": 0, "ngspice_ss": 15}),
    ]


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
    results = {v: (v * 7) % 32 for v in range(vectors.COUNT)}
    vectors.write_results(tmp_path / "icarus.txt", results)
    lines = (tmp_path / "icarus.txt").read_text().splitlines()
    assert lines[0].startswith("# ") and "generated by" in lines[0]
    assert lines[1:3] == ["0 0", "1 7"]
    assert lines[-1] == "511 25"
    assert len(lines) == 513
    assert vectors.read_results(tmp_path / "icarus.txt", "Icarus Verilog") == results


def test_results_in_any_order_are_read(tmp_path):
    lines = [f"{v} {vectors.exact(v)}" for v in reversed(range(vectors.COUNT))]
    (tmp_path / "reversed.txt").write_text("\n".join(lines) + "\n")
    assert vectors.read_results(tmp_path / "reversed.txt", "ngspice tt") == exact_results()


def test_incomplete_run_is_not_written(tmp_path):
    results = exact_results()
    del results[0]
    with pytest.raises(ResultError, match="lack vector 0"):
        vectors.write_results(tmp_path / "icarus.txt", results)
    assert not (tmp_path / "icarus.txt").exists()


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", r"line 4: expected 'vector result', found '2 1 1'"),
    ("negative.txt", r"line 3: expected 'vector result', found '1 -1'"),
    ("hex.txt", r"line 2: expected 'vector result', found '0 0x0'"),
    ("repeated.txt", r"line 5: vector 1 repeats line 3"),
    ("result_32.txt", r"line 3: result 32 for vector 511 is out of range"),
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
