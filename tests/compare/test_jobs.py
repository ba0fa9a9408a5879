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
        return {dut.name: ([], None) for dut in duts}, JOBS

    monkeypatch.setattr(driver.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(bench, "our_side", lambda root: None)
    monkeypatch.setattr(bench, "kit_side", lambda extracted: None)
    monkeypatch.setattr(bench, "our_adder", lambda root, side, name: SimpleNamespace(name=name))
    monkeypatch.setattr(bench, "reference_adder", lambda side: SimpleNamespace(name="reference"))
    monkeypatch.setattr(driver, "measure_all", measure_all)
    monkeypatch.setattr(report, "Figures", lambda dut, results, levels: dut)
    monkeypatch.setattr(report, "write_markdown", lambda path, ours, kit, run: seen.update(run))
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
