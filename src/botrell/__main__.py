"""python -m botrell views --out build"""

import argparse
import sys
from pathlib import Path

from .layout import DrawError
from .views import write_views


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="draw every cell and write its GDS and LEF")
    views.add_argument("--out", default="build", help="output folder (default build)")
    args = parser.parse_args(argv)
    try:
        written = write_views(Path(args.out))
    except (DrawError, OSError) as error:
        print(f"botrell: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
