"""python -m botrell.cells NAME [--SIZE UM ...] [--out build]: draw one cell into out/gds and out/lef."""

import argparse
import inspect
import sys

from ..layout import DrawError
from ..views import write_cell
from .bitcell import bitcell
from .dummy import dummy
from .equaliser import equaliser
from .precharge import precharge
from .strap import strap
from .vtswitch import vtswitch

GENERATORS = {"bitcell": bitcell, "dummy": dummy, "strap": strap, "vtswitch": vtswitch, "precharge": precharge,
              "equaliser": equaliser}


def size(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a size in um") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.cells", description="draw one leaf cell")
    cells = parser.add_subparsers(dest="cell", required=True)
    for name, generator in GENERATORS.items():
        one = cells.add_parser(name, help=generator.__doc__)
        for key, parameter in inspect.signature(generator).parameters.items():
            if isinstance(parameter.default, float):
                one.add_argument(f"--{key.replace('_', '-')}", type=size, default=parameter.default, metavar="UM",
                                 help=f"default {parameter.default:g}")
        one.add_argument("--out", default="build", help="output folder (default build)")
    args = parser.parse_args(argv)

    generator = GENERATORS[args.cell]
    sizes = {key: getattr(args, key) for key in inspect.signature(generator).parameters if hasattr(args, key)}
    try:
        written = write_cell(generator(**sizes), args.out)
    except (DrawError, OSError) as error:
        print(f"{parser.prog} {args.cell}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
