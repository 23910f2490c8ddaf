"""Resistance of the generator's ladder feeds on its "rc" extraction: VDDT from its pin to the top unit, VSST from
its pin to the enable switch's sources, and the enable switch's drains to the bottom unit (tap 0).

python -m botrell.studies.feeds NETLIST [--current MA]

NETLIST is brl_tvgen as `signoff extract signoff/botrell.toml brl_tvgen` writes it (build/extracted/brl_tvgen.spice).
Each figure is the resistance of the net's own wires between the two ends, with the terminals at each end joined,
and the excess over half the junction between two units (contacts and Metal1 that every unit end has).
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ..spice import NUMBER, subcircuit

CELL = "brl_tvgen"
UNITS = 64
CURRENT_MA = 0.938     # ladder current at tt, from the mismatch study's operating point
SCALE = {"": 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6, "u": 1e-6}


class FeedError(ValueError):
    """A netlist that lacks a feed's ends or whose elements cannot be read."""


def base(node):
    """The net of an extracted node: Magic names a net's pieces NET__something."""
    return node.split("__")[0]


def value(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[kmu]?)(ohm)?", text, flags=re.IGNORECASE)
    if not match:
        raise FeedError(f"{text!r} is not a resistance")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def elements(text, cell=CELL):
    """(resistors [(a, b, ohm)], units [(a, b)], switches [(drain, gate, source)]) of the subcircuit."""
    try:
        _, body = subcircuit(text, cell)
    except ValueError as error:
        raise FeedError(str(error)) from None
    resistors, units, switches = [], [], []
    for line in body:
        words = line.split()
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise FeedError(f"cannot read {line!r}")
            resistors.append((words[1], words[2], value(words[3])))
        elif words[0][0] in "Xx" and "rppd" in words:
            units.append((words[1], words[2]))
        elif words[0][0] in "Xx" and "sg13_lv_nmos" in words and words[2] == "ten":
            switches.append((words[1], words[2], words[3]))
    return resistors, units, switches


def resistance(resistors, start, ends):
    """Resistance from node start to the nodes ends joined, through resistors alone."""
    ends = set(ends)
    if start in ends:
        return 0.0
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | {start} | ends)
    index = {node: n for n, node in enumerate(nodes)}
    size = len(nodes)
    matrix = np.zeros((size, size))
    for a, b, ohm in resistors:
        if ohm <= 0:
            raise FeedError(f"a resistor of {ohm} ohm between {a} and {b}")
        g = 1.0 / ohm
        i, j = index[a], index[b]
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    grounded = [index[node] for node in ends]
    free = [n for n in range(size) if n not in grounded]
    reduced = matrix[np.ix_(free, free)]
    current = np.zeros(len(free))
    current[free.index(index[start])] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise FeedError(f"{start} is not joined to {sorted(ends)[0]} through resistors") from None
    result = voltage[free.index(index[start])]
    if not np.isfinite(result) or result > 1e6:
        raise FeedError(f"{start} is not joined to {sorted(ends)[0]} through resistors")
    return float(result)


def net_resistors(resistors, net):
    return [r for r in resistors if base(r[0]) == net and base(r[1]) == net]


def ladder_end(units, net):
    """The terminals on net of units whose other end is on another net (the dummies have both on one)."""
    found = [a if base(a) == net else b for a, b in units if (base(a) == net) != (base(b) == net)]
    if not found:
        raise FeedError(f"no unit of the ladder ends on {net}")
    return found


def junctions(resistors, units):
    """{tap: ohm} between the two units that meet at every tap that has a name (the used ones), through the
    Metal1 and contacts between them, which every unit of the ladder has at both ends."""
    found = {}
    for net in sorted({base(node) for pair in units for node in pair}):
        if not re.fullmatch(r"tap\d+", net) or net == "tap0":
            continue
        ends = ladder_end(units, net)
        if len(ends) == 2:
            found[net] = resistance(net_resistors(resistors, net), ends[0], ends[1:])
    if not found:
        raise FeedError("no tap joins two units")
    return found


AT_UNIT = ("VDDT", "tap0")     # feeds that end on a unit's terminal


def excess(found, junction):
    """Each feed, less the half junction that the end unit has anyway where the feed ends on a unit."""
    return {feed: ohm - (junction / 2 if feed in AT_UNIT else 0.0) for feed, ohm in found.items()
            if feed != "junction"}


def feeds(text):
    """{feed: ohm} of one extracted netlist, with the median junction between two units."""
    resistors, units, switches = elements(text)
    if not switches:
        raise FeedError("no enable switch (an NMOS with gate ten) in the netlist")
    sources = [s for d, _, s in switches if base(s) == "VSST"] + [d for d, _, s in switches if base(d) == "VSST"]
    drains = [d for d, _, s in switches if base(d) == "tap0"] + [s for d, _, s in switches if base(s) == "tap0"]
    if not sources or not drains:
        raise FeedError("the enable switch does not join VSST to tap0")
    return {"VDDT": resistance(net_resistors(resistors, "VDDT"), "VDDT", ladder_end(units, "VDDT")),
            "VSST": resistance(net_resistors(resistors, "VSST"), "VSST", sources),
            "tap0": resistance(net_resistors(resistors, "tap0"), ladder_end(units, "tap0")[0], drains),
            "junction": float(np.median(list(junctions(resistors, units).values())))}


def shift_mv(feed, ohm, tap, current_ma=CURRENT_MA):
    """How far a feed moves tap: VDDT's drop lowers it by its share above, the bottom's lifts it by the share
    below."""
    share = tap / UNITS if feed == "VDDT" else 1 - tap / UNITS
    sign = -1 if feed == "VDDT" else 1
    return sign * current_ma * ohm * share


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.studies.feeds", description=__doc__.split("\n")[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--current", type=float, default=CURRENT_MA, help="ladder current, mA")
    args = parser.parse_args(argv)
    try:
        found = feeds(args.netlist.read_text())
    except (OSError, FeedError) as error:
        print(f"feeds: {error}", file=sys.stderr)
        return 1
    print(f"junction between two units: {found['junction'] * 1e3:.1f} mohm (median over the used taps)")
    for feed, ohm in excess(found, found["junction"]).items():
        print(f"{feed}: {found[feed] * 1e3:.1f} mohm, {ohm * 1e3:.1f} mohm as feed, "
              f"tap 49 {shift_mv(feed, ohm, 49, args.current):+.3f} mV, tap 14 {shift_mv(feed, ohm, 14, args.current):+.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
