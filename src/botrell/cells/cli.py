"""Command line of a single cell generator."""

import argparse
import inspect
import sys

from ..layout import DrawError
from ..views import write_cell


def size(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a size in um") from None


def run(generator, module, argv=None):
    """python -m botrell.cells.NAME [--SIZE UM ...] [--out build]: draw one cell into out/gds and out/lef."""
    sizes = {name: one.default for name, one in inspect.signature(generator).parameters.items()
             if isinstance(one.default, float)}
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=generator.__doc__)
    for name, default in sizes.items():
        parser.add_argument(f"--{name.replace('_', '-')}", type=size, default=default, metavar="UM", help=f"default {default:g}")
    parser.add_argument("--out", default="build", help="output folder (default build)")
    args = parser.parse_args(argv)
    try:
        drawn = generator(**{name: getattr(args, name) for name in sizes})
        written = write_cell(drawn, args.out)
    except (DrawError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0
