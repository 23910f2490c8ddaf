"""python -m botrell.studies.bitline_mode --out DIR [--workers N]: bitline-mode test switches compared on the
extracted array, at every code of the bitline window and every corner."""

import argparse
import dataclasses
import math
import re
import sys
import time
from pathlib import Path

from .. import spice
from ..cells.frame import CONTACT_REGION
from ..cells.periphery import columns
from .cell_sizing import StudyError, load_limits
from .sizes import positive
from .windows import (ARRAY, ROOT, Job, array_cells, bitline_taps, bitline_window, extract, net, run_jobs, table,
                      write_csv, write_headers)

COLUMN = ROOT / "benches" / "column.sp"
SWITCH = "brl_vtswitch"
HEIGHT = 4.36    # um, one bit column
GAP = 1.8        # um, the periphery column's well gap, which an NMOS-only cell fills

# sequence, ns
PCH_OFF = 0.5
TPCH_ON = 0.7
HIGH = 25.0      # TPCH high, from the slowest settling at ss_cold
EDGE = 0.05
RESIDUE_AT = 0.5    # after TPCH falls through 10 % of VDD
DELAY = 1.0         # word line's rise after the same point
SINK = (2.0, 1.0, 2e-6)    # check run: start after the 10 % point (ns), length (ns) and current (A) drawn from BL[15]

SOURCE = 600.0    # ohm, the generator's output resistance
CURRENT_AGREE = (0.01, 1e-12)    # relative, and A: the current out of VT against its drop over SOURCE
EARLIER = 1.0     # ns before TPCH falls, a second reading of the current out of VT
SLOPE = 5e6       # V/s: a bitline slower than this has finished its turn-off step

# budget, mV
SETTLE = 1.0
TURN_OFF = 3.5    # residue and drift together

# check of the plain switch's residue against a hand estimate
CHECK = {"corner": "tt", "design": "plain", "code": 7, "bitline": "bl15"}
AGREE = (0.7, 1.4)    # simulated over hand estimate

# complement's timing: codes and corners run at each stated skew
SKEW_CODES = (0, 7)
SKEW_CORNERS = ("tt", "ss_cold", "ff_hot")

# drivers of TPCH and of its complement, as made on the chip: (nmos, pmos) widths in um, L 0.13 um
DRIVERS = {"first": (1.0, 2.0), "tpch": (4.0, 8.0), "complement": (4.0, 8.0)}


@dataclasses.dataclass(frozen=True)
class Design:
    name: str
    about: str
    devices: tuple    # (name, drain, gate, source, body, model, w, l) of one bitline's switch
    extra: float = 0.0    # um of cell width past the well gap
    placed: bool = False


def nmos(name, drain, gate, source, width, length=0.13):
    return (name, drain, gate, source, "vss", "sg13_lv_nmos", width, length)


DESIGNS = {
    "plain": Design("plain", "minimum NMOS", (nmos("xn", "bl", "tpch", "vt", 0.15),)),
    "pair": Design("pair", "NMOS and PMOS, 0.15 um each, PMOS gate on TPCH_B",
                   (nmos("xn", "bl", "tpch", "vt", 0.15), ("xp", "bl", "tpch_b", "vt", "vdd", "sg13_lv_pmos", 0.15, 0.13)),
                   extra=columns(CONTACT_REGION)[3]),
    "half": Design("half", "NMOS 0.30 um, half-size dummy 0.15 um on TPCH_B",
                   (nmos("xn", "bl", "tpch", "vt", 0.30), nmos("xd", "bl", "tpch_b", "bl", 0.15))),
    "tuned": Design("tuned", "NMOS 0.25 um, dummy 0.15 um on TPCH_B",
                    (nmos("xn", "bl", "tpch", "vt", 0.25), nmos("xd", "bl", "tpch_b", "bl", 0.15))),
    "drawn": Design("drawn", "NMOS 0.35 um, dummy 0.15 um on TPCH_B, the sizes of brl_vtswitch",
                    (nmos("xn", "bl", "tpch", "vt", 0.35), nmos("xd", "bl", "tpch_b", "bl", 0.15))),
    "load": Design("load", "minimum NMOS, NMOS gate capacitor 3 x 1.3 um to VDD",
                   (nmos("xn", "bl", "tpch", "vt", 0.15), nmos("xc", "bl", "vdd", "bl", 3.0, 1.3)),
                   extra=columns(3.0)[3]),
    "placed": Design("placed", f"{SWITCH} as drawn, in the extracted array", (), placed=True),
}


def area(design, drawn=None):
    """um2 of one bit column's switch cell: the drawn outline, or the gap plus the extra width."""
    if design.placed:
        if drawn is None:
            raise StudyError(f"{SWITCH} has no drawn outline")
        return drawn
    return (GAP + design.extra) * HEIGHT


def drawn_area(lef):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {lef}: {error.strerror}") from None
    match = re.search(rf"SIZE\s+({spice.NUMBER})\s+BY\s+({spice.NUMBER})\s*;", text)
    if not match:
        raise StudyError(f"{lef} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def subckt(design):
    lines = [f".subckt vtsw_{design.name} bl vt tpch tpch_b vdd vss"]
    for name, drain, gate, source, body, model, width, length in design.devices:
        lines.append(f"{name} {drain} {gate} {source} {body} {model} w={width:g}u l={length:g}u")
    return "\n".join(lines + [".ends"])


# decks

def array_ports(text):
    try:
        ports, _ = spice.subcircuit(text, ARRAY)
    except ValueError as error:
        raise StudyError(str(error)) from None
    return ports


def bitlines(ports):
    return [net(port) for port in ports if re.fullmatch(r"BLB?\[\d+\]", port)]


def check_ports(ports, design):
    """The array has its own switches exactly when the design is the placed one."""
    own = {"TPCH", "TPCH_B", "VT"} <= set(ports)
    if design.placed and not own:
        raise StudyError(f"{ARRAY} has no TPCH, TPCH_B and VT ports, so no switches of its own")
    if not design.placed and own:
        raise StudyError(f"{ARRAY} has switches of its own; design {design.name} is compared on one without them")


def inverter(name, output, gate, widths):
    n, p = widths
    return [f"x{name}n {output} {gate} 0 0 sg13_lv_nmos w={n:g}u l=0.13u",
            f"x{name}p {output} {gate} vdd vdd sg13_lv_pmos w={p:g}u l=0.13u"]


def drivers(vdd, off, skew=None):
    """TPCH from a source through two inverters, its complement through a third one; with a skew in ps, the
    complement from a source of its own through two inverters, rising that long after TPCH's source falls."""
    def edges(start, high, low, at):
        return ["0", f"{start:g}", f"{TPCH_ON:g}n", f"{start:g}", f"{TPCH_ON + EDGE:g}n", f"{high:g}", f"{at:g}n",
                f"{high:g}", f"{at + EDGE:g}n", f"{low:g}"]

    lines = [f"vtpch tpch_in 0 pwl({' '.join(edges(0, vdd, 0, off))})",
             *inverter("first", "tpch_mid", "tpch_in", DRIVERS["first"]),
             *inverter("tpch", "tpch", "tpch_mid", DRIVERS["tpch"])]
    if skew is None:
        return lines + inverter("complement", "tpch_b", "tpch", DRIVERS["complement"])
    return lines + [f"vtpch_b tpch_b_in 0 pwl({' '.join(edges(vdd, 0, vdd, off + skew / 1e3))})",
                    *inverter("first_b", "tpch_b_mid", "tpch_b_in", DRIVERS["first"]),
                    *inverter("tpch_b", "tpch_b", "tpch_b_mid", DRIVERS["tpch"])]


def background(text, vdd, solid=False):
    """.ic lines of a checkerboard in every cell, or of q = 0 in every cell."""
    settings = []
    for prefix, row, column in array_cells(text):
        high = not solid and (row + column) % 2
        settings.append(f"v(xarray.{prefix}_q)={vdd if high else 0:g} v(xarray.{prefix}_qb)={0 if high else vdd:g}")
    if not settings:
        raise StudyError(f"{ARRAY} has no cells with q nodes")
    return [".ic " + " ".join(settings[start:start + 8]) for start in range(0, len(settings), 8)]


def deck(title, header, netlist, text, design, vdd, target, check=False, skew=None, solid=False):
    """One code: precharge off, TPCH high for HIGH ns, TPCH falls, bitlines read at the residue point and at the
    word line's rise. The check run then draws a known charge from one bitline."""
    ports = array_ports(text)
    check_ports(ports, design)
    lines_ = bitlines(ports)
    off = TPCH_ON + HIGH
    stop = off + (SINK[0] + SINK[1] + 0.3 if check else DELAY + 1.0)
    lines = [f"* {title}", f".include {header}", f".include {netlist}", ".options klu",
             f"vvdd vdd 0 {vdd:g}", f"vvddc vddc 0 {vdd:g}",
             f"vgen vt_source 0 {target / 1e3:g}", f"rgen vt_source vt {SOURCE:g}",
             f"xarray {' '.join(net(port) for port in ports)} {ARRAY}",
             f"vpch pch_b 0 pwl(0 0 {PCH_OFF:g}n 0 {PCH_OFF + EDGE:g}n {vdd:g})",
             *drivers(vdd, off, skew)]
    lines += [f"v{name} {name} 0 0" for name in map(net, ports) if re.fullmatch(r"wl\d+", name)]
    if not design.placed:
        lines.append(subckt(design))
        lines += [f"xs{name} {name} vt tpch tpch_b vdd 0 vtsw_{design.name}" for name in lines_]
    for name in lines_[:1] + lines_[-1:]:
        lines.append(f"bslope_{name} slope_{name} 0 v=abs(ddt(v({name})))")
    if check:
        start, length, current = SINK
        lines.append(f"isink {CHECK['bitline']} 0 pwl(0 0 {off + start:g}n 0 {off + start + 0.01:g}n {current:g} "
                     f"{off + start + length:g}n {current:g} {off + start + length + 0.01:g}n 0)")
    lines += background(text, vdd, solid)

    control = [f"tran 5p {stop:g}n 0 20p",
               f"meas tran mfall when v(tpch)={0.1 * vdd:g} fall=1 from={off:g}n",
               f"meas tran mhalf when v(tpch)={0.5 * vdd:g} fall=1 from={off:g}n",
               f"meas tran mtop when v(tpch)={0.9 * vdd:g} fall=1 from={off:g}n",
               f"meas tran mrise when v(tpch_b)={0.5 * vdd:g} rise=1 from={off:g}n",
               f"let mres = mfall + {RESIDUE_AT:g}e-9", f"let mwl = mfall + {DELAY:g}e-9"]
    for name in lines_:
        control += [f"meas tran ms_{name} find v({name}) at={off:g}n",
                    f"meas tran mr_{name} find v({name}) at=$&mres",
                    f"meas tran mw_{name} find v({name}) at=$&mwl",
                    f'echo "bitline {name} $&ms_{name} $&mr_{name} $&mw_{name}"']
    for name in lines_[:1] + lines_[-1:]:
        control += [f"meas tran mq_{name} when v(slope_{name})={SLOPE:g} fall=last from={off:g}n",
                    f'echo "rest {name} $&mq_{name}"']

    # ngspice counts a source's current as flowing in at its positive node, so the array's draw is -i(vgen)
    control += ["let vt_draw = -i(vgen)", "let vt_drop = v(vt_source) - v(vt)",
                f"meas tran mvt find vt_draw at={off:g}n", f"meas tran mvt_drop find vt_drop at={off:g}n",
                f"meas tran mvt_early find vt_draw at={off - EARLIER:g}n",
                'echo "vt_current $&mvt $&mvt_drop $&mvt_early"']
    control.append('echo "times $&mfall $&mhalf $&mrise $&mtop"')
    if check:
        start, length, _ = SINK
        bitline = CHECK["bitline"]
        control += [f"meas tran mc0 find v({bitline}) at={off + start - 0.05:g}n",
                    f"meas tran mc1 find v({bitline}) at={off + start + length + 0.06:g}n",
                    'echo "sink $&mc0 $&mc1"']
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# results

@dataclasses.dataclass(frozen=True)
class Sample:
    settled: float    # V just before TPCH falls
    residue: float    # V at the residue point
    wordline: float   # V at the word line's rise


@dataclasses.dataclass(frozen=True)
class Run:
    samples: dict    # {bitline: Sample}
    rest: dict       # {bitline: s, last time faster than SLOPE}
    fall: float      # s, TPCH through 10 % of VDD
    half: float
    rise: float      # s, TPCH_B through 50 %
    top: float       # s, TPCH through 90 %
    sink: tuple = None    # check run: V before and after the sink
    current: float = None    # A out of VT into the array just before TPCH falls, positive when the array draws
    drop: float = None       # V, VT's source less the VT pin at the same time
    earlier: float = None    # A, the current EARLIER ns before


def number(text, what):
    if not re.fullmatch(spice.NUMBER, text):
        raise StudyError(f"{what}: {text!r} is not a number")
    return float(text)


def parse(log, names, check=False):
    """The run's echo lines; a missing, garbled or repeated line fails."""
    samples, rest, times, sink, vt = {}, {}, None, None, None
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("bitline", "rest", "times", "sink", "vt_current"):
            continue
        kind = words[0]
        if kind == "bitline":
            if len(words) != 5 or words[1] not in names or words[1] in samples:
                raise StudyError(f"garbled or repeated line: {line.strip()}")
            samples[words[1]] = Sample(*(number(word, words[1]) for word in words[2:]))
        elif kind == "rest":
            if len(words) != 3 or words[1] in rest:
                raise StudyError(f"garbled or repeated line: {line.strip()}")
            rest[words[1]] = number(words[2], f"rest {words[1]}")
        elif kind == "times":
            if len(words) != 5 or times is not None:
                raise StudyError(f"garbled or repeated line: {line.strip()}")
            times = tuple(number(word, "times") for word in words[1:])
        elif kind == "vt_current":
            if len(words) != 4 or vt is not None:
                raise StudyError(f"garbled or repeated line: {line.strip()}")
            vt = tuple(number(word, "VT current") for word in words[1:])
        else:
            if len(words) != 3 or sink is not None:
                raise StudyError(f"garbled or repeated line: {line.strip()}")
            sink = tuple(number(word, "sink") for word in words[1:])
    missing = [name for name in names if name not in samples]
    if missing:
        raise StudyError(f"no sample of {missing[0]}")
    if len(rest) != 2:
        raise StudyError("the turn-off measures are missing")
    if times is None:
        raise StudyError("the TPCH times are missing")
    if vt is None:
        raise StudyError("the VT current is missing")
    if check and sink is None:
        raise StudyError("the check run has no sink figures")
    return Run(samples, rest, *times, sink=sink, current=vt[0], drop=vt[1], earlier=vt[2])


def worst(values):
    """The value of largest magnitude, its sign kept; the first of equals."""
    values = list(values)
    if not values:
        raise StudyError("no values to take the worst of")
    return max(values, key=abs)


@dataclasses.dataclass(frozen=True)
class Figures:
    settle: float     # mV from the target just before TPCH falls
    residue: float    # mV, step from before TPCH falls to the residue point
    drift: float      # mV, residue point to the word line's rise
    turn_off: float   # mV, residue and drift together
    error: float      # mV from the target at the word line's rise
    rest: float       # ns after the 10 % point at which the bitlines have finished the step
    skew: float       # ps, TPCH_B's rise after TPCH's fall, both at 50 %
    edge: float       # ps, TPCH's fall from 90 to 10 %


def figures(run, target_mv):
    target = target_mv / 1e3
    samples = run.samples.values()
    return Figures(
        settle=worst((sample.settled - target) * 1e3 for sample in samples),
        residue=worst((sample.residue - sample.settled) * 1e3 for sample in samples),
        drift=worst((sample.wordline - sample.residue) * 1e3 for sample in samples),
        turn_off=worst((sample.wordline - sample.settled) * 1e3 for sample in samples),
        error=worst((sample.wordline - target) * 1e3 for sample in samples),
        rest=(max(run.rest.values()) - run.fall) * 1e9,
        skew=(run.rise - run.half) * 1e12,
        edge=(run.fall - run.top) * 1e12)


def misses(found):
    """Budget terms missed: [(term, value)], in the order settle, turn-off, delay."""
    missed = []
    if abs(found.settle) > SETTLE:
        missed.append(("settle", found.settle))
    if abs(found.turn_off) > TURN_OFF:
        missed.append(("turn-off", found.turn_off))
    if found.rest > DELAY:
        missed.append(("delay", found.rest))
    return missed


def meets(by_point):
    return all(not misses(found) for found in by_point.values())


def choose(candidates):
    """Name of the design of least area that meets the budget everywhere, the smaller worst turn-off between equal
    areas; None when none meets it. candidates: {name: (meets, area, worst turn-off mV)}."""
    passing = [(area_, abs(turn_off), name) for name, (ok, area_, turn_off) in candidates.items() if ok]
    if not passing:
        return None
    return min(passing, key=lambda item: (round(item[0], 6), item[1]))[2]


# current out of VT

def worst_current(by_code):
    """(code, A) of the largest magnitude, its sign kept; the first of equals. by_code: {code: A}."""
    if not by_code:
        raise StudyError("no VT currents to take the worst of")
    return max(by_code.items(), key=lambda item: abs(item[1]))


def current_agrees(current, drop):
    relative, absolute = CURRENT_AGREE
    return math.isclose(current, drop / SOURCE, rel_tol=relative, abs_tol=absolute)


# hand estimate of the plain switch's residue

def op_deck(header, vdd, target, design):
    name, _, _, _, _, model, width, length = design.devices[0]
    return "\n".join([f"* {design.name} switch at its operating point before turn-off", f".include {header}",
                      f"vg g 0 {vdd:g}", f"vt vt 0 {target / 1e3:g}",
                      f"xn vt g vt 0 {model} w={width:g}u l={length:g}u",
                      ".control", "op", "show all", ".endc", ".end"]) + "\n"


SHOWN = ("cgg", "cgsol", "cgdol", "vth")


def parse_op(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in SHOWN:
            if words[0] in found:
                raise StudyError(f"{words[0]} shown twice")
            found[words[0]] = number(words[1], words[0])
    missing = [key for key in SHOWN if key not in found]
    if missing:
        raise StudyError(f"the operating point shows no {missing[0]}")
    return found


def hand_residue(op, vdd, target_mv, capacitance):
    """mV: the overlap charge over the whole swing and half the channel charge, over the bitline. The model's cgg
    holds the channel only; the overlaps are cgsol and cgdol."""
    channel = op["cgg"] * (vdd - target_mv / 1e3 - op["vth"])
    return -(op["cgdol"] * vdd + channel / 2) / capacitance * 1e3


def sink_capacitance(sink):
    start, length, current = SINK
    before, after = sink
    if not before > after:
        raise StudyError("the bitline did not fall while the sink drew from it")
    return current * length * 1e-9 / (before - after)


def agrees(simulated, hand):
    if hand == 0 or simulated * hand <= 0:
        return False
    return AGREE[0] <= simulated / hand <= AGREE[1]


# split time with the design in place

def column_deck(title, header, netlist, column, design, vdd):
    text = Path(column).read_text()
    if not text.startswith("*"):
        raise StudyError(f"{column} has no title line")
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".param vdd={vdd:g}"]
    if not design.placed:
        # switches off in normal mode; VT at 0 V gives the off switches their largest drain-source voltage
        lines += [subckt(design), "vswitch_vt switch_vt 0 0", f"vswitch_tpchb switch_tpch_b 0 {vdd:g}"]
        names = [f"bl{k}" for k in range(16)] + [f"blb{k}" for k in range(16)]
        lines += [f"xs{name} {name} switch_vt 0 switch_tpch_b vdd 0 vtsw_{design.name}" for name in names]
    return "\n".join(lines) + "\n" + text


SPLIT = re.compile(rf"^split_time_ns\s*=\s*({spice.NUMBER})", re.MULTILINE)


def parse_split(log):
    found = SPLIT.findall(log)
    if len(found) != 1:
        raise StudyError("the column deck printed no single split_time_ns")
    return float(found[0])


# runs

def jobs_for(out, headers, corners, netlist, column, designs, targets):
    text = Path(netlist).read_text()
    names = bitlines(array_ports(text))
    jobs = []
    for corner, header in headers.items():
        vdd = corners[corner]["vdd"]
        for design in designs:
            for code, target in enumerate(targets):
                folder = out / "runs" / f"{design.name}_{corner}_code{code}"
                title = f"bitline mode, {design.name}, {corner}, code {code}"
                jobs.append(Job(("code", design.name, corner, code), folder,
                                deck(title, header, netlist, text, design, vdd, target),
                                lambda log, run, names=names: parse(log, names)))
            folder = out / "runs" / f"{design.name}_{corner}_split"
            jobs.append(Job(("split", design.name, corner), folder,
                            column_deck(f"column bench with {design.name} switches, {corner}", header, netlist, column,
                                        design, vdd),
                            lambda log, run: parse_split(log)))
    return jobs, names


def variant_jobs(out, headers, corners, netlist, designs, targets, skews, solid):
    """The complement at each skew, and a solid background, at SKEW_CODES and SKEW_CORNERS."""
    text = Path(netlist).read_text()
    names = bitlines(array_ports(text))
    jobs = []
    for design in designs if solid else ():
        for corner in (name for name in SKEW_CORNERS if name in headers):
            for code in SKEW_CODES:
                folder = out / "runs" / f"{design.name}_{corner}_code{code}_solid"
                title = f"bitline mode, {design.name}, {corner}, code {code}, q = 0 in every cell"
                jobs.append(Job(("solid", design.name, corner, code), folder,
                                deck(title, headers[corner], netlist, text, design, corners[corner]["vdd"],
                                     targets[code], solid=True),
                                lambda log, run, names=names: parse(log, names)))
    for design in designs:
        for corner in (name for name in SKEW_CORNERS if name in headers):
            for code in SKEW_CODES:
                for skew in skews:
                    folder = out / "runs" / f"{design.name}_{corner}_code{code}_skew{skew:g}"
                    title = f"bitline mode, {design.name}, {corner}, code {code}, complement {skew:g} ps late"
                    jobs.append(Job(("skew", design.name, corner, code, skew), folder,
                                    deck(title, headers[corner], netlist, text, design, corners[corner]["vdd"],
                                         targets[code], skew=skew),
                                    lambda log, run, names=names: parse(log, names)))
    return jobs


def skew_list(text):
    try:
        skews = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of skews in ps") from None
    if len(set(skews)) != len(skews):
        raise argparse.ArgumentTypeError(f"{text!r} repeats a skew")
    return skews


def check_jobs(out, headers, corners, netlist, targets):
    corner, design = CHECK["corner"], DESIGNS[CHECK["design"]]
    vdd, target = corners[corner]["vdd"], targets[CHECK["code"]]
    text = Path(netlist).read_text()
    names = bitlines(array_ports(text))
    return [Job(("check",), out / "runs" / "check",
                deck(f"check: {design.name} at {corner}, code {CHECK['code']}, with a sink", headers[corner], netlist,
                     text, design, vdd, target, check=True),
                lambda log, run: parse(log, names, check=True)),
            Job(("op",), out / "runs" / "check_op", op_deck(headers[corner], vdd, target, design),
                lambda log, run: parse_op(log))]


def design_list(text):
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in DESIGNS]
    if unknown or len(set(names)) != len(names) or not names:
        raise argparse.ArgumentTypeError(f"{text!r}: designs are {', '.join(DESIGNS)}, each once")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.studies.bitline_mode")
    parser.add_argument("--out", type=Path, required=True, help="study folder, one run folder a deck")
    parser.add_argument("--workers", type=positive, default=1, help="ngspice runs side by side (default 1)")
    parser.add_argument("--designs", type=design_list, default=[name for name in DESIGNS if name != "placed"],
                        help=f"designs to compare (default all but placed; of {', '.join(DESIGNS)})")
    parser.add_argument("--netlist", type=Path, help="an extracted array to use instead of extracting it")
    parser.add_argument("--column", type=Path, default=COLUMN, help="column deck for the split time")
    parser.add_argument("--corners", help="comma-separated corners of the limits file (default all)")
    parser.add_argument("--skews", type=skew_list, default=(),
                        help="ps of the complement's source after TPCH's, each run at codes "
                             f"{' and '.join(map(str, SKEW_CODES))} at {', '.join(SKEW_CORNERS)}")
    parser.add_argument("--solid", action="store_true",
                        help="also run q = 0 in every cell at the same codes and corners as the skews")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef" / f"{SWITCH}.lef", help="drawn switch cell")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    start = time.monotonic()
    designs = [DESIGNS[name] for name in args.designs]

    try:
        corners, _ = load_limits()
        if args.corners:
            names = args.corners.split(",")
            unknown = [name for name in names if name not in corners]
            if unknown:
                raise StudyError(f"the limits file has no corner {unknown[0]}")
            corners = {name: corners[name] for name in names}
        supplies = {corner["vdd"] for corner in corners.values()}
        if len(supplies) != 1:
            raise StudyError("the corners do not share one VDD, so the ladder's taps differ between them")
        vdd = supplies.pop()
        targets = bitline_window(vdd * 1e3)
        spice.kit()
        netlist = args.netlist.resolve() if args.netlist else extract((ARRAY,))[ARRAY]
        areas = {design.name: area(design, drawn_area(args.lef) if design.placed else None) for design in designs}
        headers = write_headers(out, corners)
        jobs, _ = jobs_for(out, headers, corners, netlist, args.column, designs, targets)
        jobs += variant_jobs(out, headers, corners, netlist, designs, targets, args.skews, args.solid)
        checked = CHECK["design"] in args.designs and CHECK["corner"] in corners
        if checked:
            jobs += check_jobs(out, headers, corners, netlist, targets)
    except (StudyError, spice.SpiceError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    results, errors = run_jobs(jobs, args.workers)

    # figures
    found, rows = {}, []
    for design in designs:
        for corner in corners:
            for code, target in enumerate(targets):
                run = results.get(("code", design.name, corner, code))
                if run is None:
                    continue
                one = figures(run, target)
                found.setdefault(design.name, {})[corner, code] = one
                rows.append([design.name, corner, code, f"{target:g}", f"{one.settle:+.3f}", f"{one.residue:+.3f}",
                             f"{one.drift:+.3f}", f"{one.turn_off:+.3f}", f"{one.error:+.3f}", f"{one.rest:.3f}",
                             f"{one.skew:.1f}", f"{one.edge:.1f}", " ".join(f"{term} {value:+.2f}" for term, value in misses(one))])
    complete = {design.name: len(found.get(design.name, {})) == len(corners) * len(targets) for design in designs}
    for name, whole in complete.items():
        if not whole:
            errors.append(f"{name}: some codes or corners have no figures, so it cannot be chosen")

    summary, candidates = [], {}
    for design in designs:
        by_point = found.get(design.name, {})
        splits = [results.get(("split", design.name, corner)) for corner in corners]
        if None in splits:
            errors.append(f"{design.name}: a split time is missing")
        ok = complete[design.name] and meets(by_point) and None not in splits
        pick = lambda attribute: worst(getattr(one, attribute) for one in by_point.values()) if by_point else None
        turn_off = pick("turn_off")
        if complete[design.name]:
            candidates[design.name] = (ok, areas[design.name], turn_off)
        where = max(by_point, key=lambda key: abs(by_point[key].turn_off)) if by_point else None
        summary.append([design.name, design.about, f"{areas[design.name]:.2f}",
                        "-" if not by_point else f"{pick('settle'):+.2f}",
                        "-" if not by_point else f"{pick('residue'):+.2f}",
                        "-" if not by_point else f"{pick('drift'):+.2f}",
                        "-" if turn_off is None else f"{turn_off:+.2f} ({where[0]}, code {where[1]})",
                        "-" if not by_point else f"{max(one.rest for one in by_point.values()):.2f}",
                        " ".join("-" if split is None else f"{split * 1e3:.1f}" for split in splits),
                        "yes" if ok else "no"])
    chosen = choose(candidates) if all(complete.values()) else None

    skewed, solid = [], []
    for key in sorted((job.key for job in jobs if job.key[0] in ("skew", "solid")), key=str):
        run = results.get(key)
        if run is None:
            continue
        name, corner, code = key[1:4]
        one = figures(run, targets[code])
        row = [name, corner, code, f"{one.skew:.1f}", f"{one.edge:.1f}", f"{one.residue:+.3f}", f"{one.drift:+.3f}", f"{one.turn_off:+.3f}",
               f"{one.rest:.3f}", "no" if misses(one) else "yes"]
        if key[0] == "skew":
            skewed.append(row[:3] + [f"{key[4]:g}"] + row[3:])
        else:
            solid.append(row)

    # current out of VT
    currents, readings, largest = [], [], None
    for design in designs:
        for corner in corners:
            by_code = {}
            for code, target in enumerate(targets):
                run = results.get(("code", design.name, corner, code))
                if run is None:
                    continue
                by_code[code] = run.current
                readings.append([design.name, corner, "checkerboard", code, f"{target:g}", f"{run.current:.6e}",
                                 f"{run.earlier:.6e}", f"{run.drop:.6e}"])
                if largest is None or abs(run.current) > abs(largest[3].current):
                    largest = (design.name, corner, code, run)
            if len(by_code) < len(targets):
                currents.append([design.name, corner, "-", "-", "-"])
                continue
            code, current = worst_current(by_code)
            earlier = results["code", design.name, corner, code].earlier
            currents.append([design.name, corner, f"{current * 1e9:+.4g}", code, f"{earlier * 1e9:+.4g}"])
    for key in sorted((job.key for job in jobs if job.key[0] == "solid"), key=str):
        run = results.get(key)
        if run is not None:
            name, corner, code = key[1:4]
            readings.append([name, corner, "q=0", code, f"{targets[code]:g}", f"{run.current:.6e}",
                             f"{run.earlier:.6e}", f"{run.drop:.6e}"])
    if largest is not None and not current_agrees(largest[3].current, largest[3].drop):
        name, corner, code, run = largest
        errors.append(f"check: VT current {run.current * 1e9:+.4g} nA at {name}, {corner}, code {code}, against "
                      f"{run.drop / SOURCE * 1e9:+.4g} nA from the drop over {SOURCE:g} ohm")

    # check
    check = None
    if checked:
        run, op = results.get(("check",)), results.get(("op",))
        if run is None or op is None:
            errors.append("check: the check run or the operating point is missing")
        else:
            try:
                capacitance = sink_capacitance(run.sink)
                sample = run.samples[CHECK["bitline"]]
                simulated = (sample.residue - sample.settled) * 1e3
                target = targets[CHECK["code"]]
                hand = hand_residue(op, corners[CHECK["corner"]]["vdd"], target, capacitance)
                check = (simulated, hand, capacitance)
                if not agrees(simulated, hand):
                    errors.append(f"check: simulated residue {simulated:+.2f} mV against {hand:+.2f} mV by hand, "
                                  f"outside {AGREE[0]:g} to {AGREE[1]:g} of it")
            except StudyError as error:
                errors.append(f"check: {error}")

    # print
    print(f"bitline window, {bitline_taps()}: " + " ".join(f"{target:g}" for target in targets) + " mV")
    print(f"sequence: PCH_B rises at {PCH_OFF:g} ns, TPCH rises at {TPCH_ON:g} ns for {HIGH:g} ns, VT through "
          f"{SOURCE:g} ohm; residue {RESIDUE_AT:g} ns and word line {DELAY:g} ns after TPCH falls through 10 %")
    print("per design, code and corner: worst over the bitlines, mV (rest in ns after the 10 % point; skew and TPCH's 90 to 10 % edge in ps)")
    header = ["design", "corner", "code", "target", "settle", "residue", "drift", "turn-off", "error", "rest", "skew", "edge",
              "missed"]
    print(table(header, rows))
    print(f"designs: worst over codes and corners, mV; split time in ps at {', '.join(corners)}; "
          f"budget settle {SETTLE:g} mV, residue and drift {TURN_OFF:g} mV")
    print(table(["design", "about", "area um2", "settle", "residue", "drift", "turn-off", "rest ns", "split ps",
                 "meets"], summary))
    if skewed:
        print("complement's source late by the stated skew: measured skew (TPCH_B rising past TPCH falling, at 50 %), "
              "worst over the bitlines, mV")
        print(table(["design", "corner", "code", "source ps", "skew ps", "edge ps", "residue", "drift", "turn-off", "rest",
                     "meets"], skewed))
    if solid:
        print("q = 0 in every cell: worst over the bitlines, mV")
        print(table(["design", "corner", "code", "skew ps", "edge ps", "residue", "drift", "turn-off", "rest", "meets"], solid))
    print(f"current out of VT into the array just before TPCH falls, nA, positive when the array draws from VT: "
          f"worst over the codes, and the same code {EARLIER:g} ns earlier")
    print(table(["design", "corner", "current nA", "code", "earlier nA"], currents))
    if check:
        simulated, hand, capacitance = check
        print(f"check: {CHECK['design']} at {CHECK['corner']}, code {CHECK['code']}, {CHECK['bitline']}: residue "
              f"{simulated:+.2f} mV simulated, {hand:+.2f} mV by hand over {capacitance * 1e15:.2f} fF")
    if largest is not None:
        name, corner, code, run = largest
        print(f"check: VT current at {name}, {corner}, code {code}: {run.current * 1e9:+.4g} nA measured, "
              f"{run.drop / SOURCE * 1e9:+.4g} nA from {run.drop * 1e6:+.4g} uV over {SOURCE:g} ohm")
    print("chosen: " + ("none meets the budget" if chosen is None else chosen))

    write_csv(out / "bitline_mode.csv", header, rows)
    write_csv(out / "vt_current.csv",
              ["design", "corner", "cells", "code", "target", "current A", "earlier A", "drop V"], readings)
    print(f"{len(jobs)} runs, {len(errors)} errors, {time.monotonic() - start:.0f} s, tables in {out}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
