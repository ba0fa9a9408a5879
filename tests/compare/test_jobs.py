from types import SimpleNamespace

import pytest

from benches.compare import __main__ as driver
from benches.compare import bench, report

JOBS = 21


@pytest.fixture
def pinned(monkeypatch, tmp_path):
    """Runs the driver on two of the machine's cores with the benches and the report replaced."""
    seen = {}

    def measure_all(duts, folder, workers):
        seen["pool"] = workers
        seen.setdefault("order", []).append("measure")
        return {dut.name: ([], None) for dut in duts}, JOBS

    monkeypatch.setattr(driver.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(bench, "our_side", lambda root: None)
    monkeypatch.setattr(bench, "kit_side", lambda extracted: None)
    monkeypatch.setattr(bench, "our_cell", lambda root, side, name: SimpleNamespace(name=name))
    monkeypatch.setattr(bench, "reference_adder", lambda side: SimpleNamespace(name="reference"))
    monkeypatch.setattr(bench, "kit_buffer", lambda side, extracted: SimpleNamespace(name="buffer"))
    monkeypatch.setattr(bench, "our_area", lambda root, name: 1.0)
    monkeypatch.setattr(bench, "kit_area", lambda name: 1.0)
    monkeypatch.setattr(driver, "measure_all", measure_all)
    monkeypatch.setattr(driver, "commit", lambda root: seen.setdefault("order", []).append("commit") or "abc1234")
    monkeypatch.setattr(report, "Figures", lambda dut, results, levels: dut)
    monkeypatch.setattr(report, "Comparison", lambda ours, kit: (ours, kit))
    monkeypatch.setattr(report, "write_markdown",
                        lambda path, comparisons, ties, run: seen.update(run, comparisons=comparisons, ties=ties))
    monkeypatch.setattr(report, "write_csv", lambda path, everything: None)

    def run(*arguments):
        assert driver.main(["--root", str(tmp_path), "--out", str(tmp_path / "out"), *arguments]) == 0
        return seen
    return run


def test_default_jobs_are_the_cores_the_process_may_use(pinned, capsys):
    seen = pinned()
    assert seen["pool"] == 2
    assert (seen["cores"], seen["workers"]) == (2, 2)
    assert f"{JOBS} ngspice jobs on 2 workers" in capsys.readouterr().out


def test_given_jobs_win_over_the_cores(pinned, capsys):
    seen = pinned("--jobs", "3")
    assert seen["pool"] == 3
    assert (seen["cores"], seen["workers"]) == (2, 3)
    assert f"{JOBS} ngspice jobs on 3 workers" in capsys.readouterr().out


def test_workers_reported_are_no_more_than_the_jobs(pinned):
    seen = pinned("--jobs", "64")
    assert seen["pool"] == 64
    assert seen["workers"] == JOBS


def test_every_adder_against_the_reference_and_the_buffer_against_the_kit_buffer(pinned):
    assert bench.ADDERS == ["evt_ema_1", "evt_sma_1", "evt_ama1_1", "evt_ama2_1", "evt_exa_1", "evt_axa3_1"]
    seen = pinned()
    pairs = [(ours.name, kit.name) for ours, kit in seen["comparisons"]]
    assert pairs == [(name, "reference") for name in bench.ADDERS] + [("evt_buf_1", "buffer")]
    assert [(row.name, row.kit_name, row.logic) for row in seen["ties"]] == [
        ("evt_tiehi", "sg13g2_tiehi", "area only"), ("evt_tielo", "sg13g2_tielo", "area only")]


def test_commit_is_read_before_the_run(pinned):
    seen = pinned()
    assert seen["order"] == ["commit", "measure"]
    assert seen["commit"] == "abc1234"
