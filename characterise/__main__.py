"""python3 -m characterise --corner NAME [--size 5|7] [--jobs N] CELL ..."""

import argparse
import sys
import time
from pathlib import Path

from . import cells, corners, library, liberty, logic, measure, spice

ROOT = Path(__file__).resolve().parent.parent


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m characterise")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--size", type=int, default=5)
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)

    try:
        for name in options.corner:
            corner = corners.load(options.root, name)
            start = time.monotonic()
            folder = options.root / "build" / "characterise" / name
            found = library.characterise(options.root, corner, options.cells, options.size, folder, options.jobs)
            path = options.root / corner.lib
            liberty.write(path, corner, options.size, found)
            print(f"characterise {name}: wrote {corner.lib} in {time.monotonic() - start:.1f} s")
    except (cells.CellError, corners.CornerError, logic.FunctionError, measure.MeasureError,
            spice.SpiceError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
