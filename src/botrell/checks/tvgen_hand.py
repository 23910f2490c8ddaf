"""One code of each mode of the tvgen_block bench at tt against a hand calculation: the ladder as an ideal divider
of equal units with their heads, the enable switch under it, and the load current through the Thevenin
resistance of the tap, the transmission gate and (in cell-supply mode) the VDDC switch.

python -m botrell.checks.tvgen_hand [--run build/signoff/botrell]
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..spice import NUMBER

VDD = 1.2
UNITS = 64
TOLERANCE_MV = 1.5     # the load term of cell-supply code 7 is 3.1 mV, a step of the ladder 18.75 mV

# kit's rppd at typ: sheet resistance, head resistance per width, width bias (resistors_mod.lib)
RSH = 260.0
RZSPEC = 35.0          # ohm um
WIDTH_BIAS = 0.006


@dataclass(frozen=True)
class Point:
    """One code of one mode, with the resistances met on its way to the point of use at tt."""

    name: str           # the bench's figure
    tap: int
    load_a: float       # drawn out of the point of use
    gate_ohm: float     # transmission gate, 20 fingers of 2.5 um each side
    switch_ohm: float   # VDDC switch, 150 um, or 0 in bitline mode


# ohm of the devices at tt, from the sizing run: 10 um of gate gave 512.4 ohm at 787.5 mV and 379.1 ohm at
# 525 mV, 10 um of PMOS 517.0 ohm at 787.5 mV, and 100 um of NMOS at VGS = 1.2 V 6.24 ohm
POINTS = (Point("cs_7_mv", 42, 7.4e-6, 512.4 / 5, 517.0 / 15),
          Point("bl_0_mv", 28, -0.9764e-9, 379.1 / 5, 0.0))
ENABLE_OHM = 6.24 * 100 / 720
UNIT = (10.0, 0.5)     # width, length


class HandError(ValueError):
    """A log that lacks a figure or holds one that cannot be read."""


def unit_ohm(width=UNIT[0], length=UNIT[1]):
    effective = width + WIDTH_BIAS
    return RSH * length / effective + 2 * RZSPEC / effective


def hand_mv(point, unit=None, enable=ENABLE_OHM):
    """The code's voltage at its point of use, mV."""
    unit = unit_ohm() if unit is None else unit
    total = UNITS * unit + enable
    divided = VDD * (point.tap * unit + enable) / total
    thevenin = unit * point.tap * (UNITS - point.tap) / UNITS + point.gate_ohm + point.switch_ohm
    return (divided - point.load_a * thevenin) * 1e3


def figure(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise HandError(f"{name} is missing from the log or printed more than once")
    if not re.fullmatch(NUMBER, found[0]):
        raise HandError(f"{name} = {found[0]!r} is not a number")
    return float(found[0])


def compare(log):
    """[(figure, bench mV, hand mV, agrees)] of the tt run's log."""
    rows = []
    for point in POINTS:
        bench, hand = figure(log, point.name), hand_mv(point)
        rows.append((point.name, bench, hand, abs(bench - hand) <= TOLERANCE_MV))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.checks.tvgen_hand", description=__doc__.split("\n")[0])
    parser.add_argument("--run", type=Path, default=Path("build/signoff/botrell"), help="a sign-off run's folder")
    args = parser.parse_args(argv)
    try:
        rows = compare((args.run / "spec" / "tvgen_block" / "tt" / "run.log").read_text(errors="replace"))
    except (OSError, HandError) as error:
        print(f"tvgen hand check: FAIL: {error}")
        return 1
    failed = False
    for name, bench, hand, agrees in rows:
        print(f"tt: {name}: bench {bench:.2f}, hand {hand:.2f}, {'agree' if agrees else 'FAIL'}")
        failed |= not agrees
    print(f"tvgen_block against the hand calculation (within {TOLERANCE_MV} mV): {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
