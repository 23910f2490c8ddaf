"""python -m botrell views --out build; python -m botrell compile --rows R --cols C --out build"""

import argparse
import sys
from pathlib import Path

from .layout import DrawError
from .views import write_views


def count(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="draw every cell and write its GDS and LEF")
    views.add_argument("--out", default="build", help="output folder (default build)")
    array = commands.add_parser("compile", help="tile an array and write its GDS, SPICE and LEF")
    array.add_argument("--rows", type=count, required=True, help="core rows, 2 to 32")
    array.add_argument("--cols", type=count, required=True, help="core columns, 2 to 32")
    array.add_argument("--out", default="build", help="output folder (default build)")
    array.add_argument("--cells", help="folder of the leaf schematics (default: the project's cells/)")
    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            written = write_views(Path(args.out))
        else:
            from .compiler.compile import CELLS, compile_array
            _, written = compile_array(args.rows, args.cols, Path(args.out), args.cells or CELLS)
    except (DrawError, OSError) as error:
        print(f"botrell: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
