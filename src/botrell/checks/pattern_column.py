"""One read of the pattern bench against the column bench at the same corner: the split of bit column 15 read on
word line 15 at the column bench's sampling point, and the bitline step above VDD.

python -m botrell.checks.pattern_column [--run build/signoff/botrell]
"""

import argparse
import sys
from pathlib import Path

from ..characterize.pattern import COMPARED, PatternError, compared, expected, one_value, printed, steps
from ..characterize.plots import CORNERS

# the column bench samples where its split reaches 100 mV
SAMPLED = 0.100
TOLERANCE = 0.15

# pattern and the column bench's delay of the read of the same value
READS = (("chk", "zero_ns"), ("inv", "one_ns"))


def split_at(points, picoseconds):
    """BL minus BLB at a time between two of the pattern's compare points, by straight lines."""
    for (before, low), (after, high) in zip(points, points[1:]):
        if before <= picoseconds <= after:
            return low + (high - low) * (picoseconds - before) / (after - before)
    raise PatternError(f"{picoseconds:.1f} ps lies outside the pattern's compare points, {points[0][0]} to {points[-1][0]} ps")


def within(value, reference):
    return abs(value - reference) <= TOLERANCE * abs(reference)


def compare(pattern_log, column_log):
    """[(what, pattern figure, column figure, agrees)] of one corner."""
    column = printed(column_log)
    rows = []
    word, bit = COMPARED
    for pattern, delay in READS:
        picoseconds = one_value(column, delay) * 1e3
        sense = 1 if expected(pattern, word, bit) else -1
        split = sense * split_at(compared(pattern_log, pattern), picoseconds)
        rows.append((f"{pattern} split at {picoseconds:.1f} ps, mV", split * 1e3, SAMPLED * 1e3, within(split, SAMPLED)))
    step = max(steps(pattern_log)) * 1e3
    reference = one_value(column, "bl_step_mv")
    rows.append(("bitline step, mV", step, reference, within(step, reference)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.checks.pattern_column", description=__doc__.split("\n")[0])
    parser.add_argument("--run", type=Path, default=Path("build/signoff/botrell"), help="a sign-off run's folder")
    args = parser.parse_args(argv)

    failed = False
    for corner in CORNERS:
        try:
            logs = [(args.run / "spec" / bench / corner / "run.log").read_text(errors="replace") for bench in ("pattern", "column")]
            rows = compare(*logs)
        except (OSError, PatternError) as error:
            print(f"{corner}: FAIL: {error}")
            failed = True
            continue
        for what, found, reference, agrees in rows:
            print(f"{corner}: {what}: pattern {found:.2f}, column {reference:.2f}, {'agree' if agrees else 'FAIL'}")
            failed |= not agrees
    print(f"pattern against column (within {TOLERANCE:.0%}): {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
