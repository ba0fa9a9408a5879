import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("mag_reload", Path(__file__).with_name("mag_reload.py"))
mag_reload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mag_reload)


def built_cells():
    found = re.search(r"^CELLS := (.+)$", (ROOT / "Makefile").read_text(), re.M)
    if not found:
        raise ValueError("no CELLS line in the Makefile")
    return found.group(1).split()


def built_gds(cell):
    return ROOT / "build" / "gds" / f"{cell}.gds"


# Copy of a GDS with one change made through klayout.db
def variant(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


@pytest.mark.parametrize("cell", built_cells())
def test_reloaded_mag_writes_the_same_gds(cell, tmp_path):
    reloaded = mag_reload.reload_gds(ROOT / "build" / "mag" / f"{cell}.mag", tmp_path)
    found = mag_reload.differences(built_gds(cell), reloaded)
    assert not found, f"{cell}: " + "; ".join(found)


# Comparer

def test_same_file_has_no_differences(tmp_path):
    copy = shutil.copy(built_gds("evt_inv_1"), tmp_path / "evt_inv_1.gds")
    assert mag_reload.differences(built_gds("evt_inv_1"), copy) == []


def test_one_contact_removed_is_found_both_ways(tmp_path):
    def remove_contact(layout, top):
        shapes = top.shapes(layout.find_layer(6, 0))
        shapes.erase(next(iter(shapes.each())))

    changed = variant(built_gds("evt_inv_1"), tmp_path / "evt_inv_1.gds", remove_contact)
    for first, second in [(built_gds("evt_inv_1"), changed), (changed, built_gds("evt_inv_1"))]:
        found = mag_reload.differences(first, second)
        assert len(found) == 1 and found[0].startswith("6/0 differs"), found


def test_one_database_unit_is_found_both_ways(tmp_path):
    def grow_nwell(layout, top):
        top.shapes(layout.find_layer(31, 0)).insert(db.Box(0, 1679, 1, 1680))

    changed = variant(built_gds("evt_inv_1"), tmp_path / "evt_inv_1.gds", grow_nwell)
    for first, second in [(built_gds("evt_inv_1"), changed), (changed, built_gds("evt_inv_1"))]:
        assert mag_reload.differences(first, second) == ["31/0 differs by 1 square database units, within (0,1679;1,1680)"]


def test_layer_in_one_file_only_is_found_both_ways(tmp_path):
    def remove_oxide(layout, top):
        top.shapes(layout.find_layer(44, 0)).clear()

    changed = variant(built_gds("evt_inv_1"), tmp_path / "evt_inv_1.gds", remove_oxide)
    for first, second in [(built_gds("evt_inv_1"), changed), (changed, built_gds("evt_inv_1"))]:
        assert mag_reload.differences(first, second) == [f"44/0 only in {built_gds('evt_inv_1')}"]


def test_moved_label_is_found(tmp_path):
    def move_label(layout, top):
        index = layout.find_layer(8, 25)
        label = next(iter(top.shapes(index).each()))
        label.text = db.Text(label.text.string, label.text.x + 1, label.text.y)

    changed = variant(built_gds("evt_inv_1"), tmp_path / "evt_inv_1.gds", move_label)
    assert mag_reload.differences(built_gds("evt_inv_1"), changed) == ["8/25 labels differ"]


def test_renamed_top_cell_is_found(tmp_path):
    def rename(layout, top):
        top.name = "evt_inv_2"

    changed = variant(built_gds("evt_inv_1"), tmp_path / "evt_inv_1.gds", rename)
    assert mag_reload.differences(built_gds("evt_inv_1"), changed) == ["top cell evt_inv_1 against evt_inv_2"]


def test_other_database_unit_is_found(tmp_path):
    def rescale(layout, top):
        layout.dbu = 0.0005

    changed = variant(built_gds("evt_inv_1"), tmp_path / "evt_inv_1.gds", rescale)
    assert mag_reload.differences(built_gds("evt_inv_1"), changed) == ["database unit 0.001 against 0.0005"]


def test_second_top_cell_fails(tmp_path):
    def add_top(layout, top):
        layout.create_cell("stray")

    changed = variant(built_gds("evt_inv_1"), tmp_path / "evt_inv_1.gds", add_top)
    with pytest.raises(mag_reload.ReloadError, match="has 2 top cells"):
        mag_reload.differences(built_gds("evt_inv_1"), changed)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(mag_reload.ReloadError, match="evt_inv_1.gds is missing"):
        mag_reload.differences(built_gds("evt_inv_1"), tmp_path / "evt_inv_1.gds")


def test_garbled_gds_fails():
    with pytest.raises(mag_reload.ReloadError, match="inverter.spice can't be read"):
        mag_reload.differences(CASES / "inverter.spice", built_gds("evt_inv_1"))


# Magic reload

def test_missing_mag_fails(tmp_path):
    with pytest.raises(mag_reload.ReloadError, match=r"^evt_inv_1: .*evt_inv_1\.mag is missing"):
        mag_reload.reload_gds(tmp_path / "mag" / "evt_inv_1.mag", tmp_path / "out")


def test_garbled_mag_fails(tmp_path):
    shutil.copy(CASES / "inverter.spice", tmp_path / "inverter.mag")
    with pytest.raises(mag_reload.ReloadError, match="^inverter: Magic: File inverter contained format error"):
        mag_reload.reload_gds(tmp_path / "inverter.mag", tmp_path / "out")


def test_magic_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mag_reload.ReloadError, match="magic is not on PATH"):
        mag_reload.reload_gds(ROOT / "build" / "mag" / "evt_inv_1.mag", tmp_path / "out")


def test_no_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mag_reload.ReloadError, match="PDK_ROOT is not set"):
        mag_reload.reload_gds(ROOT / "build" / "mag" / "evt_inv_1.mag", tmp_path / "out")


def test_kit_without_magic_startup_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mag_reload.ReloadError, match="no Magic startup file"):
        mag_reload.reload_gds(ROOT / "build" / "mag" / "evt_inv_1.mag", tmp_path / "out")


def test_magic_failure_fails(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    startup = kit / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    startup.parent.mkdir(parents=True)
    startup.write_text("exit 3\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(mag_reload.ReloadError, match="^evt_inv_1: Magic exited 3"):
        mag_reload.reload_gds(ROOT / "build" / "mag" / "evt_inv_1.mag", tmp_path / "out")


# The hint passed to Magic as one string, in a scratch copy of synth/

HINT_AS_WORDS = "    property $name {*}[lmap value $coordinates {row::um $value}]\n"
HINT_AS_STRING = (
    "    # Deliberate test bug: the coordinates go to Magic as one string, which\n"
    "    # the saved .mag keeps without values\n"
    "    property $name [join [lmap value $coordinates {row::um $value}]]\n"
)


def test_hint_as_one_string_is_caught(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(ROOT / "synth", root / "synth")
    (root / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "evt_inv_1.spice", root / "cells")
    draw = root / "synth" / "draw.tcl"
    text = draw.read_text()
    assert text.count(HINT_AS_WORDS) == 1
    draw.write_text(text.replace(HINT_AS_WORDS, HINT_AS_STRING))

    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(mag_reload.magicrc()), "synth/synth.tcl"],
        cwd=root, env=dict(os.environ, CELL="evt_inv_1"), stdin=subprocess.DEVNULL,
        capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    mag = root / "build" / "mag" / "evt_inv_1.mag"
    assert re.findall(r"^string MASKHINTS_\w+$", mag.read_text(), re.M) == [
        "string MASKHINTS_PSD", "string MASKHINTS_THKOX"]

    # pSD and ThickGateOx grow round the devices again
    reloaded = mag_reload.reload_gds(mag, tmp_path / "reload")
    found = mag_reload.differences(root / "build" / "gds" / "evt_inv_1.gds", reloaded)
    assert [line.split()[:2] for line in found] == [["14/0", "differs"], ["44/0", "differs"]], found
