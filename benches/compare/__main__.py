"""python3 -m benches.compare [--jobs N] [--kit FOLDER] [--out FOLDER]"""

import argparse
import concurrent.futures
import datetime
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from characterise import cells, corners, logic, measure, spice

from . import bench, report

ROOT = Path(__file__).resolve().parent.parent.parent
ERRORS = (cells.CellError, corners.CornerError, logic.FunctionError, measure.MeasureError, spice.SpiceError)


def commit(root):
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown (no git)"
    if found.returncode != 0:
        return "unknown (not a git checkout)"
    return found.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def measure_all(duts, folder, workers):
    """Runs every job of every cell; returns {cell: (results, levels)} and the job count."""
    bench_setup = bench.Bench()
    planned = []
    for dut in duts:
        planned.append((dut, "levels", None))
        planned += [(dut, name, transitions) for name, transitions in bench.jobs(dut)]

    def run(dut, name, transitions):
        job_folder = folder / dut.name / name
        if transitions is None:
            return bench.run_levels(dut, bench_setup, job_folder)[0]
        return bench.run_transitions(dut, bench_setup, job_folder, transitions)[0]

    outcomes = [None] * len(planned)
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, *job): index for index, job in enumerate(planned)}
        for future in concurrent.futures.as_completed(futures):
            try:
                outcomes[futures[future]] = future.result()
            except concurrent.futures.CancelledError:
                continue
            except ERRORS as error:
                failures.append(str(error))
                # Jobs not yet started are dropped once one has failed
                for other in futures:
                    other.cancel()
    if failures:
        raise measure.MeasureError("\n".join(failures))

    found = {dut.name: ([], None) for dut in duts}
    for (dut, name, _), outcome in zip(planned, outcomes):
        results, levels = found[dut.name]
        if name == "levels":
            found[dut.name] = (results, outcome)
        else:
            results.extend(outcome)
    return found, len(planned)


def main(arguments=None):
    # The cores this process may run on, which under taskset or a CI runner's limit are fewer than the machine's
    cores = len(os.sched_getaffinity(0))
    parser = argparse.ArgumentParser(prog="python3 -m benches.compare")
    parser.add_argument("--jobs", type=int, default=cores)
    parser.add_argument("--kit", type=Path, help="folder of the kit cells' extracted netlists")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--root", type=Path, default=ROOT)
    options = parser.parse_args(arguments)
    options.kit = options.kit or options.root / "build" / "compare" / "extracted"
    options.out = options.out or options.root / "build" / "compare"
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    markdown = options.out / "report.md"
    table = options.out / "transitions.csv"
    runs = options.out / "runs"
    for stale in (markdown, table):
        stale.unlink(missing_ok=True)
    shutil.rmtree(runs, ignore_errors=True)

    # The tree is read before the run, because a commit made while it runs is not what ran
    start = time.monotonic()
    tree = commit(options.root)
    try:
        our_side = bench.our_side(options.root)
        kit_side = bench.kit_side(options.kit)
        reference = bench.reference_adder(kit_side)
        pairs = [(bench.our_cell(options.root, our_side, name), reference) for name in bench.ADDERS]
        pairs.append((bench.our_cell(options.root, our_side, bench.BUFFER), bench.kit_buffer(kit_side, options.kit)))
        ties = [report.AreaRow(name, bench.our_area(options.root, name), bench.KIT_TIES[name],
                               bench.kit_area(bench.KIT_TIES[name]), "area only") for name in bench.TIES]
        duts = [ours for ours, _ in pairs] + list({kit.name: kit for _, kit in pairs}.values())
        found, count = measure_all(duts, runs, options.jobs)
        workers = min(options.jobs, count)
        figures = {dut.name: report.Figures(dut, *found[dut.name]) for dut in duts}
        comparisons = [report.Comparison(figures[ours.name], figures[kit.name]) for ours, kit in pairs]
        run = {
            "commit": tree,
            "date": datetime.date.today().isoformat(),
            "cores": cores,
            "workers": workers,
            "jobs": count,
            "seconds": time.monotonic() - start,
        }
        report.write_markdown(markdown, comparisons, ties, run)
        report.write_csv(table, list(figures.values()))
    except ERRORS as error:
        markdown.unlink(missing_ok=True)
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"compare: {count} ngspice jobs on {workers} workers in {run['seconds']:.0f} s; "
          f"wrote {markdown} and {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
