"""python -m botrell.characterize cell"""

import os

# one thread: numpy's BLAS would start one a core for a few interpolations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse
import sys

from .. import spice
from .cell import BenchError, measure, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.characterize")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("cell", help="margins and leakage of one bitcell netlist at one corner or sample")
    bench.add_argument("--cell", default="brl_bitcell", help="subcircuit to measure (default brl_bitcell)")
    bench.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, default $SIGNOFF_HEADER")
    bench.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    bench.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in V, default $SIGNOFF_VDD")
    args = parser.parse_args(argv)

    try:
        for name in ("header", "netlist", "dir", "vdd"):
            if not getattr(args, name):
                raise BenchError(f"no {name}: pass --{name} or run under signoff")
        try:
            vdd = spice.number(args.vdd)
        except ValueError:
            raise BenchError(f"the supply {args.vdd!r} is not a number of volts") from None
        if not 0.3 <= vdd <= 2.0:
            raise BenchError(f"the supply {vdd:g} V is outside 0.3 to 2.0 V")
        values = measure(args.dir, args.header, args.netlist, vdd, args.cell)
    except (BenchError, spice.SpiceError, ValueError, OSError) as error:
        print(f"{parser.prog} cell: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
