"""Stream the routed ripple4 DEF into GDS, with our own cells' GDS in place of their LEF.

KLayout reads the DEF with the kit's layer map, which leaves every component an
empty ghost cell, and then reads each cell's GDS from build/gds into the same
layout, which fills the ghost of that name. A component whose GDS is missing or
empty stops the run, and so does a top cell that isn't ripple4.
"""

import argparse
import os
import sys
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


def components(def_path):
    names = set()
    inside = False
    for line in def_path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            return names
        elif inside and words[:1] == ["-"]:
            if len(words) < 3:
                raise StreamError(f"{def_path}: unreadable component line: {line.strip()}")
            names.add(words[2])
    raise StreamError(f"{def_path}: no COMPONENTS section")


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
    names = components(def_path)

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
    if tops != ["ripple4"]:
        raise StreamError(f"{def_path}: top cells {tops}, expected ripple4 alone")

    # Each placed cell must carry its drawn shapes, not an empty stand-in
    for name in names:
        if not layout.has_cell(name) or layout.cell(name).bbox().empty():
            raise StreamError(f"{name} has no layout in the streamed block")

    out_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    return sorted(names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="def_path", default=ROOT / "build" / "block" / "ripple4.def", type=Path)
    parser.add_argument("--gds-dir", default=ROOT / "build" / "gds", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "block" / "ripple4.gds", type=Path)
    args = parser.parse_args(argv)
    try:
        lefs = [kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef", ROOT / "lef" / "evt_hv_site.lef"]
        lefs += sorted(path for path in (ROOT / "lef").glob("evt_*.lef") if path.name != "evt_hv_site.lef")
        names = stream(args.def_path, lefs, args.gds_dir, args.out)
    except (StreamError, OSError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: {args.out} with {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
