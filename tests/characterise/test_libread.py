# Tests of characterise/libread.py, the strict Liberty reader

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "characterise"
sys.path.insert(0, str(ROOT / "characterise"))

import libread  # noqa: E402


@pytest.fixture(scope="module")
def syntax():
    return libread.read(CASES / "syntax.lib")


def failure(text):
    with pytest.raises(libread.LibertyError) as caught:
        libread.parse(text, "case.lib")
    return caught.value


# Groups and attributes
def test_library_group(syntax):
    assert (syntax.name, syntax.args, syntax.line) == ("library", ["syntax_case"], 3)
    assert syntax.path == str(CASES / "syntax.lib")
    assert syntax.value("time_unit") == "1ns"
    assert syntax.value("nom_voltage") == "3.3"
    assert syntax.value("default_max_fanout") is None


def test_complex_attribute(syntax):
    unit = syntax.complex("capacitive_load_unit")
    assert (unit.values, unit.simple, unit.line) == (["1", "pf"], False, 5)
    with pytest.raises(libread.LibertyError, match=r"syntax.lib:5: .*not a simple"):
        syntax.value("capacitive_load_unit")
    with pytest.raises(libread.LibertyError, match=r"syntax.lib:4: .*not a complex"):
        syntax.complex("time_unit")


def test_groups_in_order(syntax):
    cell = syntax.one("cell", "case_cell")
    assert [group.label() for group in cell.groups] == ["pin (A, B)", "bus (D)", "pin (Y)"]
    assert cell.one("pin", "B").line == 15
    assert cell.one("bus").one("pin").args == ["D[3:0]"]
    assert syntax.one("cell", "other") is None


def test_strings_and_continuations(syntax):
    timing = syntax.one("cell").one("pin", "Y").one("timing")
    assert timing.args == []
    assert timing.value("related_pin") == "A B"
    assert timing.value("when") == "!B&!CI"
    assert syntax.one("cell").one("pin", "Y").value("function") == "!(A&B)"
    rise = timing.one("cell_rise")
    assert rise.complex("index_1").values == ["0.1, 0.4"]
    assert rise.complex("index_2").line == 33
    values = rise.complex("values")
    assert values.line == 34
    assert values.value_lines == [35, 36]


def test_require_names_the_group(syntax):
    with pytest.raises(libread.LibertyError,
                       match=r"syntax.lib:13: cell \(case_cell\): attribute 'leakage' is missing"):
        syntax.one("cell").require("leakage")


def test_duplicates_fail():
    text = "library (x) {\n  a : 1;\n  a : 2;\n  g (b) {\n  }\n  g (b) {\n  }\n}\n"
    library = libread.parse(text, "case.lib")
    with pytest.raises(libread.LibertyError, match=r"^case.lib:3: .*'a' is given 2 times"):
        library.value("a")
    with pytest.raises(libread.LibertyError, match=r"^case.lib:6: .*'g \(b\)' is given 2 times"):
        library.one("g", "b")


# Tables
def test_table_from_its_own_indices(syntax):
    rise = syntax.one("cell").one("pin", "Y").one("timing").one("cell_rise")
    table = libread.table(rise)
    assert table.index_1 == [0.1, 0.4]
    assert table.index_2 == [0.005, 0.02, 0.08]
    assert table.values == [[1.0, 1.1, 1.2], [2.0, 2.1, 2.2]]


def test_table_from_template(syntax):
    fall = syntax.one("cell").one("pin", "Y").one("timing").one("cell_fall")
    with pytest.raises(libread.LibertyError, match=r"syntax.lib:39: .*index_1 is missing"):
        libread.table(fall)
    table = libread.table(fall, syntax)
    assert (table.index_1, table.index_2) == ([0.1, 0.4], [0.005, 0.02, 0.08])
    assert table.values[1] == [4.0, 4.1, -0.42]


def test_one_dimensional_and_scalar_tables(syntax):
    timing = syntax.one("cell").one("pin", "Y").one("timing")
    line = libread.table(timing.one("fall_power"), syntax)
    assert (line.index_1, line.index_2, line.values) == ([0.1, 0.2, 0.4], [], [[0.5, 0.6, 0.7]])
    scalar = libread.table(timing.one("rise_power"), syntax)
    assert (scalar.index_1, scalar.index_2, scalar.values) == ([], [], [[0.25]])


def table_failure(body):
    group = libread.parse("library (x) {\n  cell_rise (t) {\n" + body + "  }\n}\n").one("cell_rise")
    with pytest.raises(libread.LibertyError) as caught:
        libread.table(group)
    return str(caught.value)


@pytest.mark.parametrize("body, message", [
    ('    index_1 ("1, 2");\n    index_2 ("1, 2, 3");\n    values ("1, 2, 3");\n',
     ":5: .*values have 1 rows, expected 2"),
    ('    index_1 ("1, 2");\n    index_2 ("1, 2, 3");\n    values ("1, 2, 3", "1, 2, 3", "1, 2, 3");\n',
     ":5: .*values have 3 rows, expected 2"),
    ('    index_1 ("1, 2");\n    index_2 ("1, 2, 3");\n    values ("1, 2, 3", \\\n "1, 2");\n',
     ":6: .*a row of values has 2 entries, expected 3"),
    ('    index_1 ("1, 2");\n    index_2 ("1, 2, 3");\n    values ("1, 2, 3", "1, 2, 3, 4");\n',
     ":5: .*a row of values has 4 entries, expected 3"),
    ('    index_1 ("1, 2");\n    values ("1, 2, 3");\n',
     ":4: .*a row of values has 3 entries, expected 2"),
    ('    index_1 ("1, 2");\n    index_2 ("1, 2");\n    values ("1, 2", "1, x");\n',
     ":5: .*values holds 'x', which is not a number"),
    ('    index_1 ("1, 2");\n    index_2 ("1, 2");\n    values ("1, 2", "1, nan");\n',
     ":5: .*values holds 'nan', which is not a number"),
    ('    index_1 ("1, 2");\n    index_2 ("1, 2");\n    values ("1, 2", "1, 1e999");\n',
     ":5: .*values holds '1e999', which is out of range"),
    ('    index_1 ("1, 2");\n    index_2 ("1, 2");\n    values ("1, 2", "1,");\n',
     ":5: .*values holds '', which is not a number"),
    ('    index_1 ("1, 1");\n    index_2 ("1, 2");\n    values ("1, 2", "1, 2");\n',
     ":3: .*index_1 is not strictly increasing"),
    ('    index_1 ("1, 2");\n    index_2 ("2, 1");\n    values ("1, 2", "1, 2");\n',
     ":4: .*index_2 is not strictly increasing"),
    ('    index_1 ("1", "2");\n    values ("1, 2");\n',
     ":3: .*index_1 has 2 strings, expected one"),
    ('    index_2 ("1, 2");\n    values ("1, 2");\n',
     ":2: .*index_2 is given without index_1"),
    ('    index_1 ("1, 2");\n    index_2 ("1, 2");\n',
     ":2: .*values are missing"),
])
def test_bad_tables_fail(body, message):
    assert re.search(message, table_failure(body))


# Garbled files
def test_missing_brace_names_the_unclosed_group():
    with pytest.raises(libread.LibertyError) as caught:
        libread.read(CASES / "no_brace.lib")
    assert caught.value.line == 6
    assert str(caught.value).startswith(f"{CASES / 'no_brace.lib'}:6: group 'pin (A)'")
    assert "line 13" in str(caught.value)


def test_missing_semicolon_names_its_line():
    with pytest.raises(libread.LibertyError) as caught:
        libread.read(CASES / "no_semicolon.lib")
    assert caught.value.line == 8
    assert str(caught.value).startswith(f"{CASES / 'no_semicolon.lib'}:8: attribute 'capacitance'")


def test_extra_brace_names_its_line():
    text = ("library (x) {\n  cell (a) {\n    pin (A) {\n      direction : input;\n"
            "      }\n    }\n  }\n}\n")
    error = failure(text)
    assert error.line == 5
    assert "closes group 'pin (A)' of line 3" in str(error)
    assert "the '}' on line 8 closes no group" in str(error)


def test_missing_file_fails(tmp_path):
    with pytest.raises(libread.LibertyError, match="cannot read the file"):
        libread.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("text, line, message", [
    ("library (x) {\n  a : 1;\n", 1, "group 'library \\(x\\)' is not closed"),
    ("library (x) {\n  a : 1;\n}\n}\n", 4, "'}' closes no group"),
    ("library (x) {\n  a : 1\n}\n", 2, "attribute 'a' is not closed by ';'"),
    ("library (x) {\n  a : ;\n}\n", 2, "expected a value"),
    ("library (x) {\n  a b ;\n}\n", 2, "expected ':' or '\\(' after 'a'"),
    ("library (x) {\n  g (b) \n  a : 1;\n}\n", 2, "followed by neither ';' nor '{'"),
    ("library (x) {\n  g (b c) {\n  }\n}\n", 2, "arguments of 'g' are not closed"),
    ("library (x) {\n  g (b,) ;\n}\n", 2, "expected a value, found '\\)'"),
    ("library (x) {\n  g (b ;\n}\n", 2, "arguments of 'g' are not closed"),
    ("library (x) {\n  a : 1;\n  @ : 2;\n}\n", 3, "unexpected character '@'"),
    ("library (x) {\n  1a : 1;\n}\n", 2, "expected an attribute or group name"),
    ("library (x) {\n  a : \"open;\n}\n", 2, "string is not closed"),
    ("library (x) {\n  /* open\n  a : 1;\n}\n", 2, "comment '/\\*' is not closed"),
    ("library (x) {\n  a : 1; \\ b\n}\n", 2, "'\\\\' is not at the end of the line"),
    ("library (x) {\n  a : 1;\n  // note\n}\n", 3, "unexpected character '/'"),
    ("a : 1;\nlibrary (x) {\n}\n", 1, "outside every group"),
    ("library (x) {\n}\nlibrary (y) {\n}\n", 3, "exactly one top-level group, found 2"),
    ("/* nothing */\n", 1, "exactly one top-level group, found 0"),
])
def test_garbled_text_fails_with_its_line(text, line, message):
    error = failure(text)
    assert error.line == line
    assert re.search(f"^case.lib:{line}: .*{message}", str(error))


def test_continuation_keeps_line_numbers():
    library = libread.parse('library (x) {\n  a ("1, \\\n2", \\\n "3");\n  b : 4;\n}\n')
    assert library.complex("a").values == ["1, 2", "3"]
    assert library.complex("a").value_lines == [2, 4]
    assert library.value("b") == "4"
    assert library.attributes[1].line == 5
