import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"

spec = importlib.util.spec_from_file_location("stream", ROOT / "block" / "stream.py")
stream = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stream)


def lefs():
    kit = stream.kit()
    return [kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"] + sorted((ROOT / "lef").glob("*.lef"))


def test_components_of_the_routed_def():
    names = stream.components(ROOT / "build" / "block" / "ripple4.def")
    assert names == {"evt_ema_1", "evt_ama2_1", "evt_sma_1", "evt_ama1_1", "evt_exa_1", "evt_axa3_1", "evt_inv_1",
                     "evt_buf_1", "evt_tiehi", "evt_tielo", "evt_tap", "evt_fill_1", "evt_fill_2", "evt_fill_4"}


def test_def_without_components_fails():
    with pytest.raises(stream.StreamError, match="no COMPONENTS"):
        stream.components(CASES / "no_components.def")


def test_missing_cell_gds_fails(tmp_path):
    cells = tmp_path / "gds"
    cells.mkdir()
    for gds in (ROOT / "build" / "gds").glob("*.gds"):
        if gds.stem != "evt_tap":
            shutil.copy(gds, cells)
    with pytest.raises(stream.StreamError, match="no GDS for evt_tap"):
        stream.stream(ROOT / "build" / "block" / "ripple4.def", lefs(), cells, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_streamed_cells_hold_their_drawn_shapes(tmp_path):
    import klayout.db as db

    out = tmp_path / "ripple4.gds"
    stream.stream(ROOT / "build" / "block" / "ripple4.def", lefs(), ROOT / "build" / "gds", out)
    block = db.Layout()
    block.read(str(out))
    drawn = db.Layout()
    drawn.read(str(ROOT / "build" / "gds" / "evt_ema_1.gds"))
    assert block.cell("evt_ema_1").bbox() == drawn.cell("evt_ema_1").bbox()
    assert [cell.name for cell in block.top_cells()] == ["ripple4"]


def test_design_of_the_routed_def():
    assert stream.design(ROOT / "build" / "block" / "ripple4.def") == "ripple4"


@pytest.mark.parametrize("case, message", [
    ("two_designs.def", r"2 DESIGN statements \(ripple4, ripple8\), expected one"),
    ("no_design.def", "no DESIGN statement"),
])
def test_def_without_exactly_one_design_fails(tmp_path, case, message):
    with pytest.raises(stream.StreamError, match=message):
        stream.stream(CASES / case, lefs(), ROOT / "build" / "gds", tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("case, message", [
    ("two_designs.def", "2 DESIGN statements"),
    ("no_design.def", "no DESIGN statement"),
    ("components_miscounted.def", "COMPONENTS declares 2 and lists 1"),
])
def test_command_stops_on_a_bad_def(tmp_path, capsys, case, message):
    assert stream.main(["--def", str(CASES / case), "--out", str(tmp_path / "out.gds")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("stream: ") and message in error
    assert not (tmp_path / "out.gds").exists()


def test_command_names_the_gds_for_the_design(tmp_path, capsys):
    routed = tmp_path / "routed.def"
    shutil.copy(ROOT / "build" / "block" / "ripple4.def", routed)
    assert stream.main(["--def", str(routed)]) == 0
    assert (tmp_path / "ripple4.gds").is_file()
    assert f"stream: {tmp_path / 'ripple4.gds'} as ripple4 with " in capsys.readouterr().out


# A DEF cut short
@pytest.mark.parametrize("cut", ["half", "last word", "empty"])
def test_def_cut_short_fails(tmp_path, capsys, cut):
    text = (ROOT / "build" / "block" / "ripple4.def").read_text()
    short = {"half": text[:len(text) // 2], "last word": text.rstrip()[:-len("DESIGN")], "empty": ""}[cut]
    routed = tmp_path / "ripple4.def"
    routed.write_text(short)
    message = f"{routed} does not end with END DESIGN, so it was cut short; delete it and run the flow again"
    for reader in (stream.design, stream.instances):
        with pytest.raises(stream.StreamError) as error:
            reader(routed)
        assert str(error.value) == message
    assert stream.main(["--def", str(routed)]) == 1
    assert capsys.readouterr().err == f"stream: {message}\n"
    assert not (tmp_path / "ripple4.gds").exists()


def test_def_with_blank_lines_after_its_end_is_whole(tmp_path):
    routed = tmp_path / "ripple4.def"
    routed.write_text((ROOT / "build" / "block" / "ripple4.def").read_text() + "\n\n")
    assert stream.design(routed) == "ripple4"
    assert len(stream.instances(routed)) == len(stream.instances(ROOT / "build" / "block" / "ripple4.def"))
