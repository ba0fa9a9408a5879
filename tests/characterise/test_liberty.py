from characterise import corners, liberty, libread

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent


def tie_data(value):
    return {"name": "evt_tiehi", "area": 12.096, "physical": None, "inputs": [],
            "outputs": [{"name": "HI", "function": value, "arcs": [], "power": []}],
            "leakage": [("", 2.5)]}


def written(tmp_path, data):
    corner = corners.load(ROOT, "tt_3p30V_27C")
    path = tmp_path / "tie.lib"
    liberty.write(path, corner, 5, [data])
    return path


def test_tie_cell_has_its_constant_and_no_arc(tmp_path):
    path = written(tmp_path, tie_data("1"))
    cell = libread.read(path).one("cell", "evt_tiehi")
    pins = cell.find("pin")
    assert [pin.args[0] for pin in pins] == ["HI"]
    assert (pins[0].value("direction"), pins[0].value("function")) == ("output", "1")
    assert pins[0].find("timing") == [] and pins[0].find("internal_power") == []


def test_tie_cell_leakage_has_no_empty_condition(tmp_path):
    text = written(tmp_path, tie_data("0")).read_text()
    assert "cell_leakage_power : 2.5;" in text
    assert 'when : ""' not in text and "leakage_power ()" not in text


def test_cell_with_states_keeps_a_leakage_group_each(tmp_path):
    data = tie_data("1")
    data["leakage"] = [("!A", 1.0), ("A", 3.0)]
    text = written(tmp_path, data).read_text()
    assert text.count("leakage_power ()") == 2 and "cell_leakage_power : 2;" in text
