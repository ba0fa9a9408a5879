from pathlib import Path

import pytest

from block.exhaustive import period

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
SLOW = "lib/evt_hv_ss_3p00V_125C.lib"


# Margin and rounding
@pytest.mark.parametrize("delay, expected", [
    (1.1035, 2.5),    # 2.207 rounds up to 2.5
    (1.25, 2.5),      # exactly on a step stays there
    (1.2501, 3.0),    # 2.5002 rounds up to 3.0
    (0.1, 0.5),
])
def test_period_is_twice_the_delay_rounded_up_to_half_a_nanosecond(delay, expected):
    assert (period.MARGIN, period.STEP_NS) == (2.0, 0.5)
    assert period.vector_period(delay) == expected


@pytest.mark.parametrize("delay", [0, -1.0, float("nan"), float("inf"), None])
def test_period_of_no_delay_fails(delay):
    with pytest.raises(period.PeriodError):
        period.vector_period(delay)


# Report parsing
@pytest.mark.parametrize("name", ["sta_two_paths.txt", "sta_two_paths_reversed.txt"])
def test_worst_of_two_paths_in_either_order(name):
    found = period.paths((CASES / name).read_text())
    assert sorted(path[4] for path in found) == [0.8, 1.2]
    assert period.worst(found) == (1.2, "A[2] fall to S[3] rise")


@pytest.mark.parametrize("name", ["sta_garbled.txt", "sta_none.txt"])
def test_garbled_or_empty_report_fails(name):
    with pytest.raises(period.PeriodError):
        period.paths((CASES / name).read_text())


# OpenSTA runs
def test_longest_path_on_the_slow_liberty():
    # B[0] through its inverter, the four carries of chain 2, the sign and its buffer
    delay, description = period.longest(ROOT, SLOW, "block/ripple4.v")
    assert description == "B[0] rise to D[4] rise"
    assert delay == pytest.approx(2.5127, abs=1e-4)
    assert period.vector_period(delay) == 5.5


def test_open_pin_ends_no_path(tmp_path):
    # The sign's CO is an endpoint of its own in an unconstrained report, but not an output of the block
    commands = period.setup(ROOT / SLOW, ROOT / "block" / "ripple4.v")
    commands.append("report_checks -unconstrained -path_delay max -group_path_count 1000 -digits 4")
    with pytest.raises(period.PeriodError, match=r"unparsed sta path"):
        period.paths(period.sta(commands, "every endpoint"))
    assert period.longest(ROOT, SLOW, "block/ripple4.v")[1].endswith("to D[4] rise")


def test_missing_liberty_fails():
    with pytest.raises(period.PeriodError, match=r"no file .*nokit.lib"):
        period.longest(ROOT, "lib/nokit.lib", "block/ripple4.v")


def test_missing_sta_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(period.PeriodError, match=r"sta \(OpenSTA\) is not installed"):
        period.longest(ROOT, SLOW, "block/ripple4.v")


def test_sta_error_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (broken) {\n  cell (x) {\n")
    with pytest.raises(period.PeriodError, match=r"sta exited"):
        period.longest(ROOT, broken, "block/ripple4.v")
