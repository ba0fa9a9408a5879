"""Stream a routed DEF into GDS, with our own cells' GDS in place of their LEF.

KLayout reads the DEF with the kit's layer map, which leaves every component an
empty ghost cell, and then reads each cell's GDS from build/gds into the same
layout, which fills the ghost of that name. The top cell is named by the DEF's
own DESIGN statement. A DEF cut short, one without exactly one DESIGN, a
component whose GDS is missing or empty, a top cell other than the design and an
instance that did not arrive in it each stop the run.
"""

import argparse
import os
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent


class StreamError(Exception):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise StreamError(f"no ihp-sg13g2 under PDK_ROOT ({root})")
    return Path(root) / "ihp-sg13g2"


def read(def_path):
    """Text of a DEF, which must end with END DESIGN as every complete one does."""
    text = def_path.read_text()
    if text.split()[-2:] != ["END", "DESIGN"]:
        raise StreamError(f"{def_path} does not end with END DESIGN, so it was cut short; "
                          "delete it and run the flow again")
    return text


def design(def_path):
    names = []
    for line in read(def_path).splitlines():
        words = line.split()
        if words[:1] == ["DESIGN"]:
            if len(words) != 3 or words[2] != ";":
                raise StreamError(f"{def_path}: unreadable DESIGN line: {line.strip()}")
            names.append(words[1])
    if not names:
        raise StreamError(f"{def_path}: no DESIGN statement")
    if len(names) > 1:
        raise StreamError(f"{def_path}: {len(names)} DESIGN statements ({', '.join(names)}), expected one")
    return names[0]


def instances(def_path):
    placed = {}
    declared = None
    for line in read(def_path).splitlines():
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            if len(words) != 3 or not words[1].isdigit():
                raise StreamError(f"{def_path}: unreadable COMPONENTS line: {line.strip()}")
            declared = int(words[1])
        elif words[:2] == ["END", "COMPONENTS"]:
            break
        elif declared is not None and words[:1] == ["-"]:
            if len(words) < 3 or words[1] in placed:
                raise StreamError(f"{def_path}: unreadable component line: {line.strip()}")
            placed[words[1]] = words[2]
    else:
        if declared is None:
            raise StreamError(f"{def_path}: no COMPONENTS section")
        raise StreamError(f"{def_path}: COMPONENTS section without END COMPONENTS")
    if not placed:
        raise StreamError(f"{def_path}: no component in the COMPONENTS section")
    if len(placed) != declared:
        raise StreamError(f"{def_path}: COMPONENTS declares {declared} and lists {len(placed)}")
    return placed


def components(def_path):
    return set(instances(def_path).values())


def cell_paths(gds_dir, names):
    paths = []
    for name in sorted(names):
        path = gds_dir / f"{name}.gds"
        if not path.is_file():
            raise StreamError(f"no GDS for {name} ({path})")
        paths.append(path)
    return paths


def stream(def_path, lef_paths, gds_dir, out_path):
    tech = kit() / "libs.tech" / "klayout" / "tech"
    top = design(def_path)
    placed = instances(def_path)
    names = set(placed.values())

    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(tech / "sg13g2.map")
    config.lef_files = [str(path) for path in lef_paths]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.produce_cell_outlines = False
    config.produce_regions = False
    config.produce_placement_blockages = False
    config.produce_blockages = False
    config.produce_obstructions = False
    config.produce_lef_pins = False
    config.produce_lef_labels = False

    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)
    for path in cell_paths(gds_dir, names):
        layout.read(str(path))

    tops = [cell.name for cell in layout.top_cells()]
    if tops != [top]:
        raise StreamError(f"{def_path}: top cells {tops}, expected {top} alone")

    # Each placed cell must carry its drawn shapes, not an empty stand-in
    for name in names:
        if not layout.has_cell(name) or layout.cell(name).bbox().empty():
            raise StreamError(f"{name} has no layout in the streamed block")

    # Every component once in the top cell, by master
    expected = Counter(placed.values())
    found = Counter(layout.cell(instance.cell_index).name for instance in layout.cell(top).each_inst()
                    if layout.cell(instance.cell_index).name in names)
    if found != expected:
        missing = sorted((expected - found).elements())
        extra = sorted((found - expected).elements())
        raise StreamError(f"{top}: instances differ from the DEF (missing {missing}, extra {extra})")

    out_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    return top, sorted(names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="def_path", default=ROOT / "build" / "block" / "ripple4.def", type=Path)
    parser.add_argument("--gds-dir", default=ROOT / "build" / "gds", type=Path)
    parser.add_argument("--out", type=Path, help="GDS to write (default: the design's name beside the DEF)")
    args = parser.parse_args(argv)
    try:
        lefs = [kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef", ROOT / "lef" / "evt_hv_site.lef"]
        lefs += sorted(path for path in (ROOT / "lef").glob("evt_*.lef") if path.name != "evt_hv_site.lef")
        out = args.out or args.def_path.parent / f"{design(args.def_path)}.gds"
        top, names = stream(args.def_path, lefs, args.gds_dir, out)
    except (StreamError, OSError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: {out} as {top} with {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
