import os
import re
import sys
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
    # A[0] through xnor0's CO, the carries of xnor1 and xnor2 and xnor3's S, with no buffer
    delay, description = period.longest(ROOT, SLOW, "block/ripple4.v")
    assert description == "A[0] fall to E[3] rise"
    assert delay == pytest.approx(2.9712, abs=1e-4)
    assert period.vector_period(delay) == 6.0


def test_open_pin_ends_no_path(tmp_path):
    # The sign's CO is an endpoint of its own in an unconstrained report, but not an output of the block
    commands = period.setup(ROOT / SLOW, ROOT / "block" / "ripple4.v")
    commands.append("report_checks -unconstrained -path_delay max -group_path_count 1000 -digits 4")
    with pytest.raises(period.PeriodError, match=r"unparsed sta path"):
        period.paths(period.sta(commands, "every endpoint"))
    assert period.longest(ROOT, SLOW, "block/ripple4.v")[1].endswith("to E[3] rise")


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


# A stand-in sta on the PATH that prints the given lines and exits with the given code
def stand_in_sta(folder, lines, code, monkeypatch):
    script = folder / "sta"
    body = "".join(f"print({line!r})\n" for line in lines)
    script.write_text(f"#!{sys.executable}\n{body}raise SystemExit({code})\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("problem", ["Warning: liberty.lib line 3, unused attribute.", "Error: no cell evt_x."])
def test_sta_that_warns_and_exits_0_fails(tmp_path, monkeypatch, problem):
    stand_in_sta(tmp_path, ["report", problem, period.DONE], 0, monkeypatch)
    with pytest.raises(period.PeriodError, match=rf"sta exited with 0: {re.escape(problem)}$"):
        period.sta(["report_checks"], "stand-in")


def test_sta_without_its_closing_line_fails(tmp_path, monkeypatch):
    stand_in_sta(tmp_path, ["report"], 0, monkeypatch)
    with pytest.raises(period.PeriodError, match=r"sta exited with 0: report$"):
        period.sta(["report_checks"], "stand-in")


def test_failed_sta_gives_the_last_300_characters(tmp_path, monkeypatch):
    # Every tail of this text differs from the next longer one in its first character
    text = "".join(chr(ord("a") + index % 26) for index in range(1000))
    stand_in_sta(tmp_path, [text, period.DONE], 3, monkeypatch)
    with pytest.raises(period.PeriodError) as raised:
        period.sta(["report_checks"], "stand-in")
    tail = (text + "\n" + period.DONE)[-300:]
    assert str(raised.value) == f"stand-in: sta exited with 3: {tail}"
