#!/usr/bin/env python3
"""Check Tables 1 and 2 of the mirror-adder approximation study.

Table 1 gives the truth table of the exact full adder and of six approximations,
Table 2 the vectors where each approximation fails and how many there are. We
recompute Table 2 from Table 1, list every place where the two disagree, and
simulate each Verilog model of ours over all eight vectors against its Table 1
column. Only unreadable input or a model that does not match Table 1 fails.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TITLE = "Comparison of Full Adder Topologies for Approximate Computing"

EXACT = "EXATO"
APPROXIMATIONS = ("SMA", "AMA1", "AMA2", "AXA1", "AXA2", "AXA3")
TOPOLOGIES = (EXACT,) + APPROXIMATIONS
VECTORS = tuple(f"{number:03b}" for number in range(8))

# Topology to the cells that implement it; AXA1 and AXA2 have none
CELLS = {
    EXACT: ("evt_ema_1", "evt_exa_1"),
    "SMA": ("evt_sma_1",),
    "AMA1": ("evt_ama1_1",),
    "AMA2": ("evt_ama2_1",),
    "AXA3": ("evt_axa3_1",),
}

# Headings as printed in the study (Portuguese)
TABLE1_CAPTION = "Table 1: "
TABLE1_INPUT = "INPUT"
TABLE1_BITS = ("A B Cin", "S Cout")
TABLE2_CAPTION = "Table 2: "
TABLE2_HEADING = ("Topologia", "# transistores", "Entradas de falha", "# falhas")

BIT_TRIPLE = re.compile(r"[01] [01] [01]")
BIT_PAIR = re.compile(r"[01] [01]")
VECTOR = re.compile(r"[01]{3}")
COUNT = re.compile(r"[0-9]+")
SIMULATED_LINE = re.compile(r"vector ([01]{3}) ([01xzXZ]) ([01xzXZ])")


class InputError(Exception):
    pass


@dataclass
class PrintedRow:
    transistors: int
    vectors: tuple
    count: int


@dataclass
class ModelResult:
    topology: str
    cell: str
    status: str
    detail: str = ""


@dataclass
class Outcome:
    table1: dict
    table2: dict
    recomputed: dict
    disagreements: list
    compared: int
    models: list = field(default_factory=list)


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_lines(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{shown(path)}: cannot read ({error})")
    return text.removesuffix("\n").split("\n")


def table_body(path, caption):
    """Lines after the caption and its blank line, with their line numbers."""
    lines = read_lines(path)
    if not lines or not lines[0].startswith(caption):
        raise InputError(f"{shown(path)}:1: expected the caption \"{caption.strip()}\"")
    if len(lines) < 2 or lines[1] != "":
        raise InputError(f"{shown(path)}:2: expected a blank line after the caption")
    return [(number, line) for number, line in enumerate(lines[2:], start=3)]


def parse_table1(path):
    """Return {topology: {vector: (S, Cout)}}."""
    body = table_body(path, TABLE1_CAPTION)
    place = shown(path)
    if len(body) < 2:
        raise InputError(f"{place}: the heading lines are missing")

    # Headings
    number, line = body[0]
    heading = tuple(line.split("\t"))
    if heading[0] != TABLE1_INPUT:
        raise InputError(f"{place}:{number}: expected \"{TABLE1_INPUT}\" first, got {line!r}")
    names = heading[1:]
    for name in names:
        if name not in TOPOLOGIES:
            raise InputError(f"{place}:{number}: unknown topology {name!r}")
        if names.count(name) > 1:
            raise InputError(f"{place}:{number}: topology {name} appears twice")
    for name in TOPOLOGIES:
        if name not in names:
            raise InputError(f"{place}:{number}: topology {name} is missing")
    number, line = body[1]
    bits = line.split("\t")
    if tuple(bits[:2]) != TABLE1_BITS or len(bits) != len(heading) or any(bits[2:]):
        raise InputError(f"{place}:{number}: expected \"A B Cin\", \"S Cout\" and empty fields, got {line!r}")

    # Rows
    table = {name: {} for name in names}
    seen = {}
    for number, line in body[2:]:
        fields = line.split("\t")
        if len(fields) != len(heading):
            raise InputError(f"{place}:{number}: expected {len(heading)} fields, got {len(fields)} in {line!r}")
        if not BIT_TRIPLE.fullmatch(fields[0]):
            raise InputError(f"{place}:{number}: input {fields[0]!r} is not three bits")
        vector = fields[0].replace(" ", "")
        if vector in seen:
            raise InputError(f"{place}:{number}: vector {vector} repeats line {seen[vector]}")
        seen[vector] = number
        for name, value in zip(names, fields[1:]):
            if not BIT_PAIR.fullmatch(value):
                raise InputError(f"{place}:{number}: {name} output {value!r} is not two bits")
            table[name][vector] = (value[0], value[2])

    missing = [vector for vector in VECTORS if vector not in seen]
    if missing:
        raise InputError(f"{place}: vector {', '.join(missing)} missing")
    return table


def parse_table2(path):
    """Return {topology: PrintedRow}."""
    body = table_body(path, TABLE2_CAPTION)
    place = shown(path)
    if not body:
        raise InputError(f"{place}: the heading line is missing")
    number, line = body[0]
    if tuple(line.split("\t")) != TABLE2_HEADING:
        raise InputError(f"{place}:{number}: unexpected heading {line!r}")

    table = {}
    for number, line in body[1:]:
        fields = line.split("\t")
        if len(fields) != len(TABLE2_HEADING):
            raise InputError(f"{place}:{number}: expected {len(TABLE2_HEADING)} fields, got {len(fields)} in {line!r}")
        name, transistors, listed, count = fields
        if name not in APPROXIMATIONS:
            raise InputError(f"{place}:{number}: unknown topology {name!r}")
        if name in table:
            raise InputError(f"{place}:{number}: topology {name} appears twice")
        if not COUNT.fullmatch(transistors) or not COUNT.fullmatch(count):
            raise InputError(f"{place}:{number}: counts {transistors!r} and {count!r} must be whole numbers")
        vectors = [item.strip() for item in listed.split(",")]
        for vector in vectors:
            if not VECTOR.fullmatch(vector):
                raise InputError(f"{place}:{number}: failing input {vector!r} is not three bits")
            if vectors.count(vector) > 1:
                raise InputError(f"{place}:{number}: failing input {vector} listed twice")
        table[name] = PrintedRow(int(transistors), tuple(vectors), int(count))

    for name in APPROXIMATIONS:
        if name not in table:
            raise InputError(f"{place}: topology {name} missing")
    return table


def pair(outputs):
    return f"{outputs[0]} {outputs[1]}"


def recompute(table1, table2):
    """Failing vectors of each approximation from Table 1, and every disagreement with Table 2."""
    exact = table1[EXACT]
    recomputed = {}
    disagreements = []

    # Exact column against arithmetic
    for vector in VECTORS:
        total = sum(int(bit) for bit in vector)
        expected = (str(total % 2), str(total // 2))
        if exact[vector] != expected:
            disagreements.append(
                f"{EXACT}: Table 1 gives S Cout {pair(exact[vector])} at {vector}, but a full adder gives {pair(expected)}"
            )

    compared = 0
    for name in APPROXIMATIONS:
        failing = []
        for vector in VECTORS:
            compared += 1
            if table1[name][vector] != exact[vector]:
                failing.append(vector)
        failing = tuple(failing)
        recomputed[name] = failing
        printed = table2[name]
        for vector in failing:
            if vector not in printed.vectors:
                disagreements.append(
                    f"{name}: Table 1 gives S Cout {pair(table1[name][vector])} at {vector}, where the exact "
                    f"adder gives {pair(exact[vector])}, but Table 2 does not list {vector}"
                )
        for vector in printed.vectors:
            if vector not in failing:
                disagreements.append(
                    f"{name}: Table 2 lists {vector}, but Table 1 gives the exact S Cout {pair(exact[vector])} there"
                )
        if printed.count != len(failing):
            disagreements.append(f"{name}: Table 2 counts {printed.count} failures, Table 1 gives {len(failing)}")
        if printed.count != len(printed.vectors):
            disagreements.append(
                f"{name}: Table 2 counts {printed.count} failures but lists {len(printed.vectors)} vectors"
            )

    return recomputed, disagreements, compared


def pending_cells(path):
    cells = set()
    for line in read_lines(path):
        words = line.split()
        if words and words[0].startswith("library:cell:"):
            cells.add(words[0].removeprefix("library:cell:"))
    return cells


BENCH = """`timescale 1ns/1ps
module bench;
  reg A, B, CI;
  wire CO, S;
  integer vector;

  {cell} dut (.*);

  initial begin
    for (vector = 0; vector < 8; vector = vector + 1) begin
      {{A, B, CI}} = vector[2:0];
      #10 $display("vector %b%b%b %b %b", A, B, CI, S, CO);
    end
  end
endmodule
"""


def run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        return None


def first_lines(text, count=3):
    lines = [line for line in text.strip().splitlines() if line.strip()]
    return "; ".join(lines[:count])


def simulate(cell, model, expected, folder):
    """Compare one model with its Table 1 column; return (status, detail)."""
    bench = folder / f"bench_{cell}.v"
    bench.write_text(BENCH.format(cell=cell), encoding="utf-8")
    compiled = folder / f"{cell}.vvp"

    # The bench connects by .*, so a port it lacks (a supply pin, say) is an error. A warning
    # fails the model too, because Icarus only warns about a port of the wrong width.
    result = run(["iverilog", "-g2012", "-o", str(compiled), str(bench), str(model.resolve())], folder)
    if result is None:
        return "failed", "iverilog did not finish within 60 s"
    messages = (result.stdout + result.stderr).replace(str(model.resolve()), shown(model))
    messages = messages.replace(f"{folder}{os.sep}", "").strip()
    if result.returncode != 0 or messages:
        return "failed", f"iverilog: {first_lines(messages) or f'exit {result.returncode}'}"

    result = run(["vvp", "-n", str(compiled)], folder)
    if result is None:
        return "failed", "vvp did not finish within 60 s"
    if result.returncode != 0 or result.stderr.strip():
        return "failed", f"vvp exit {result.returncode}: {first_lines(result.stderr)}"

    simulated = {}
    for line in result.stdout.splitlines():
        match = SIMULATED_LINE.fullmatch(line.strip())
        if not match:
            return "failed", f"vvp printed an unexpected line {line!r}"
        vector, sum_bit, carry = match.groups()
        if vector in simulated:
            return "failed", f"vector {vector} simulated twice"
        simulated[vector] = (sum_bit.lower(), carry.lower())

    problems = []
    for vector in VECTORS:
        if vector not in simulated:
            problems.append(f"{vector} not simulated")
            continue
        got = simulated[vector]
        if any(bit not in "01" for bit in got):
            problems.append(f"{vector} gives S CO {pair(got)}")
        elif got != expected[vector]:
            problems.append(f"{vector} gives S CO {pair(got)}, Table 1 {pair(expected[vector])}")
    if problems:
        return "failed", "; ".join(problems)
    return "matches", "S and CO equal Table 1 on all 8 vectors"


def check_models(table1, verilog, pending):
    if not verilog.is_dir():
        raise InputError(f"{shown(verilog)}: no such folder of Verilog models")
    on_pending = pending_cells(pending)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise InputError(f"{tool} is not installed, so no model can be simulated")

    results = []
    with tempfile.TemporaryDirectory(prefix="evt-study-") as scratch:
        folder = Path(scratch)
        for topology, cells in CELLS.items():
            for cell in cells:
                model = verilog / f"{cell}.v"
                if model.is_file():
                    status, detail = simulate(cell, model, table1[topology], folder)
                elif cell in on_pending:
                    status, detail = "not built yet", f"no {cell}.v, and library:cell:{cell} is on the pending list"
                else:
                    status, detail = "failed", f"no {cell}.v, and {cell} is not on the pending list"
                results.append(ModelResult(topology, cell, status, detail))
    return results


def check(fixtures, verilog, pending):
    table1 = parse_table1(fixtures / "table1.txt")
    table2 = parse_table2(fixtures / "table2.txt")
    recomputed, disagreements, compared = recompute(table1, table2)
    outcome = Outcome(table1, table2, recomputed, disagreements, compared)
    outcome.models = check_models(table1, verilog, pending)
    return outcome


def listed(vectors):
    return ", ".join(vectors) if vectors else "none"


def report_text(outcome, command, fixtures):
    lines = [
        f"<!-- Generated by `{command}`; edit study/tables.py, not this file. -->",
        "# Tables of the mirror-adder approximation study",
        "",
        f"The full adders of our library follow \"{TITLE}\". Section 2 (Full Adders) "
        "gives the truth table of the exact adder (EXATO) and of six approximations in Table 1, "
        "and the failing input vectors of each approximation in Table 2. Both tables are copied "
        f"unchanged into `{fixtures}/`. We recompute Table 2 from Table 1 and simulate every "
        "Verilog model of ours against its Table 1 column. A vector is written as the bits of A, B and CI "
        "(Cin in the study), so 010 has only B set.",
        "",
        "## Error counts",
        "",
        f"A vector fails when an approximation's S and Cout differ from the exact column. "
        f"Every approximation was compared with it on every vector ({outcome.compared} comparisons).",
        "",
        "| Topology | Transistors (printed) | Failing vectors (recomputed) | Count (recomputed) "
        "| Failing vectors (printed) | Count (printed) | Agree |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name in APPROXIMATIONS:
        printed = outcome.table2[name]
        failing = outcome.recomputed[name]
        agree = set(failing) == set(printed.vectors) and printed.count == len(failing) == len(printed.vectors)
        lines.append(
            f"| {name} | {printed.transistors} | {listed(failing)} | {len(failing)} "
            f"| {listed(printed.vectors)} | {printed.count} | {'yes' if agree else 'no'} |"
        )

    lines += ["", "## Disagreements", ""]
    if outcome.disagreements:
        lines.append("The two printed tables disagree in these places:")
        lines.append("")
        lines += [f"- {item}" for item in outcome.disagreements]
    else:
        lines.append("The recomputed failing vectors and counts equal Table 2 for every approximation.")
    lines.append("")
    lines.append(
        "The exact column is also checked against the sum of A, B and CI, and a difference there "
        "would be listed above. The transistor counts are printed only, because Table 1 says nothing about them."
    )

    lines += [
        "",
        "## Models",
        "",
        "Each model in `verilog/` is compiled with Icarus Verilog (`iverilog -g2012`) and run "
        "with `vvp` over all 8 vectors, and its S and CO must equal its topology's Table 1 column. "
        "A level of x or z fails, and so does any compiler warning. A cell without a model is reported "
        "as not built yet when the pending list (`signoff/pending`) names it, and fails otherwise. "
        "AXA1 and AXA2 have no cell in our library, so they are not simulated.",
        "",
        "| Topology | Cell | Result | Detail |",
        "| --- | --- | --- | --- |",
    ]
    for result in outcome.models:
        lines.append(f"| {result.topology} | `{result.cell}` | {result.status} | {result.detail} |")
    return "\n".join(lines) + "\n"


def command_line(options, defaults):
    """The command as run from the repository, for the report's first line."""
    words = ["python3", "study/tables.py"]
    for name in ("fixtures", "verilog", "pending"):
        if getattr(options, name).resolve() != getattr(defaults, name).resolve():
            words.append(f"--{name} {shown(getattr(options, name))}")
    words.append(f"--report {shown(options.report)}")
    return " ".join(words)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(description="Check Tables 1 and 2 of the mirror-adder approximation study.")
    parser.add_argument("--fixtures", type=Path, default=ROOT / "tests/fixtures/study",
                        help="folder with table1.txt and table2.txt")
    parser.add_argument("--verilog", type=Path, default=ROOT / "verilog", help="folder of CELL.v models")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending", help="the pending list")
    parser.add_argument("--report", type=Path, help="write the markdown report here")
    options = parser.parse_args(arguments)
    defaults = parser.parse_args([])

    try:
        outcome = check(options.fixtures, options.verilog, options.pending)
    except InputError as error:
        print(f"study: {error}", file=sys.stderr)
        print("study: FAIL, the check did not run to the end", file=sys.stderr)
        return 1

    # Plain-text summary
    print(f"study: Table 2 recomputed from Table 1 ({outcome.compared} comparisons with the exact column)")
    for name in APPROXIMATIONS:
        print(f"  {name}: failing {listed(outcome.recomputed[name])} ({len(outcome.recomputed[name])}), "
              f"printed {listed(outcome.table2[name].vectors)} ({outcome.table2[name].count})")
    print(f"study: {len(outcome.disagreements)} disagreements between the printed tables")
    for item in outcome.disagreements:
        print(f"  disagreement: {item}")
    for result in outcome.models:
        print(f"  model {result.cell} ({result.topology}): {result.status}, {result.detail}")

    if options.report:
        text = report_text(outcome, command_line(options, defaults), shown(options.fixtures))
        options.report.parent.mkdir(parents=True, exist_ok=True)
        options.report.write_text(text, encoding="utf-8")
        print(f"study: report written to {shown(options.report)}")

    failed = [result.cell for result in outcome.models if result.status == "failed"]
    if failed:
        print(f"study: FAIL, models that do not match Table 1: {', '.join(failed)}")
        return 1
    simulated = sum(result.status == "matches" for result in outcome.models)
    print(f"study: PASS, models that match Table 1: {simulated}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
