"""Reload a saved .mag in Magic, write its GDS, and XOR it layer by layer
against the GDS the synthesiser wrote. The XOR runs over the union of both
files' layers on the top cell with its hierarchy flattened, and labels are
compared as text and position."""

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db

# Magic reports these and carries on with an empty or partial cell
MAGIC_FAULTS = re.compile(r"format error|couldn't be read|Creating new cell|Expected ")


class ReloadError(Exception):
    pass


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReloadError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise ReloadError(f"no Magic startup file at {path}")
    return path


def reload_gds(mag, folder):
    """Write folder/CELL.gds from mag, with Magic run in folder."""
    mag = Path(mag).resolve()
    cell = mag.stem
    if not mag.is_file():
        raise ReloadError(f"{cell}: {mag} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell}.gds"
    gds.unlink(missing_ok=True)

    # A .mag that can't be read loads as a new cell with a zero timestamp
    script = folder / "reload.tcl"
    script.write_text(
        "if {[catch {\n"
        f"    load {{{mag.with_suffix('')}}}\n"
        f"    if {{[cellname timestamp {cell}] == 0}} {{error \"{cell} did not load\"}}\n"
        f"    gds write {{{gds}}}\n"
        "} message]} {\n"
        '    puts stderr "reload: $message"\n'
        "    exit 1\n"
        "}\n"
        "quit -noprompt\n"
    )
    try:
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True)
    except FileNotFoundError:
        raise ReloadError(f"{cell}: magic is not on PATH")
    output = run.stdout
    (folder / "reload.log").write_text(output)

    fault = MAGIC_FAULTS.search(output)
    if fault:
        line = output[output.rfind("\n", 0, fault.start()) + 1:].splitlines()[0]
        raise ReloadError(f"{cell}: Magic: {line}")
    if run.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise ReloadError(f"{cell}: Magic exited {run.returncode}: {tail}")
    if not gds.is_file():
        raise ReloadError(f"{cell}: Magic wrote no {gds.name}")
    return gds


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReloadError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReloadError(f"{path} can't be read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReloadError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def layers(layout):
    return {(layout.get_info(index).layer, layout.get_info(index).datatype): index
            for index in layout.layer_indexes()}


def labels(cell, index):
    return sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())


def differences(first, second):
    """Each way second differs from first, as a line naming the layer."""
    first_layout, first_top = read(first)
    second_layout, second_top = read(second)
    found = []
    if first_layout.dbu != second_layout.dbu:
        return [f"database unit {first_layout.dbu} against {second_layout.dbu}"]
    if first_top.name != second_top.name:
        found.append(f"top cell {first_top.name} against {second_top.name}")

    first_layers = layers(first_layout)
    second_layers = layers(second_layout)
    for key in sorted(first_layers.keys() | second_layers.keys()):
        name = f"{key[0]}/{key[1]}"
        if key not in second_layers:
            found.append(f"{name} only in {first}")
            continue
        if key not in first_layers:
            found.append(f"{name} only in {second}")
            continue
        first_region = db.Region(first_top.begin_shapes_rec(first_layers[key]))
        second_region = db.Region(second_top.begin_shapes_rec(second_layers[key]))
        xor = first_region ^ second_region
        if not xor.is_empty():
            found.append(f"{name} differs by {xor.area()} square database units, within {xor.bbox()}")
        if labels(first_top, first_layers[key]) != labels(second_top, second_layers[key]):
            found.append(f"{name} labels differ")
    return found
