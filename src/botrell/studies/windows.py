import argparse
import csv
import dataclasses
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .. import child_environment, spice
from . import cell_sizing
from .cell_sizing import StudyError, held_limit, load_limits
from .sizes import positive

ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/botrell.toml"
CELL = "brl_bitcell"
PRECHARGE = "brl_precharge"
EQUALISER = "brl_equaliser"
ARRAY = "brl_array16"
HOLD_PATH = (CELL, PRECHARGE, EQUALISER)

# ladders
UNITS = (64, 32)    # the first is the one placed, the others are printed beside it
CODES = 8
BITLINE = {"units": 64, "top": 28, "stride": 2}    # the plan's bitline window, every second tap

# cells under test: pull-down threshold offset on the q side, in mV
OFFSETS = (0.0, 30.0, 60.0, 100.0)
STATES = ("q=1", "q=0")

# fail rule
SPLIT = 0.050    # V, a right read
COLLAPSE = 0.1    # of VDDC, as the word line falls

# held test
HELD_BELOW = 10.0    # mV under the lowest cell-supply target
HELD_FLOOR = 500.0    # mV
HELD_STEP = 2.5    # mV
HELD_CONDITIONS = ("path", "vdd")    # bitlines held by the precharge and equaliser, or by a source at VDD

# grids, mV
SUPPLY_GRID = (1200.0, 500.0, 2.5)
SUPPLY_CHUNK = 48    # points a run
HELD_GRID = (1200.0, 0.0, 12.5)
BITLINE_GRID = (750.0, 0.0, 12.5)
CHUNK = 8    # bitline points a run

# cell-supply read, ns
PULSE = 20.0    # word line high in the test read
PULSES = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
PULSE_CORNERS = ("tt", "ss_cold", "ff_hot")
PULSE_GRID = (950.0, 600.0, 5.0)

# each bitline of the single-cell decks: BL[15] of the extracted brl_array16 at tt, by the bitline bench
# (signoff sim signoff/bitline.toml bitline --corner tt, commit 2886fed)
BITLINE_C = 20.66e-15    # F


def supply_times(pulse=PULSE):
    """Times in ns of the cell-supply sequence: VDDC down, test read, VDDC back, PCH_B up, normal read."""
    fall = 1.0 + pulse
    return {"ramp": 0.2, "low": 0.7, "wl_rise": 1.0, "wl_fall": fall, "back": fall + 0.2, "high": fall + 0.7,
            "release": fall + 1.0, "read": fall + 1.1, "sample": fall + 1.85, "stop": fall + 2.0}


# bitline-mode sequence on the array, ns
BITLINE_TIMES = {"pch_off": 0.5, "tpch_on": 0.7, "tpch_off": 1.7, "wl_rise": 2.7, "wl_fall": 4.7,
                 "pch_on": 5.0, "pch_off2": 6.0, "read": 6.15, "sample": 6.85, "stop": 7.0}
EDGE = 0.05    # ns
WORDLINE = 15
LOADS = (0.0, 40.0)    # fF more on each bitline
SETTLED = 1.0    # mV from VT as TPCH falls

# checks of one flip point: a slow ramp of the single cell, and the grid on the extracted array
CHECK = {"corner": "tt", "offset": 60.0, "state": "q=0"}
RAMP = 700.0    # ns from VDD to the held floor
AGREE = 10.0    # mV
ARRAY_SPAN = 20.0    # mV each side of the single cell's flip
ARRAY_CHUNK = 3    # points a run
ARRAY_TIMEOUT = 3000    # s a run

PARTS = ("supply", "pulse", "held", "bitline")


def tap_mv(tap, vdd_mv, units):
    return vdd_mv * tap / units


def window(top, vdd_mv, units, stride=1):
    """Targets in mV of the window whose code 0 is tap top, highest first."""
    if not (CODES - 1) * stride <= top <= units:
        raise StudyError(f"a window cannot start at tap {top} of {units}")
    return tuple(tap_mv(top - code * stride, vdd_mv, units) for code in range(CODES))


def bitline_window(vdd_mv):
    return window(BITLINE["top"], vdd_mv, BITLINE["units"], BITLINE["stride"])


def bitline_taps():
    return f"taps {BITLINE['top']} to {BITLINE['top'] - (CODES - 1) * BITLINE['stride']} of {BITLINE['units']}"


def place(worst, vdd_mv, units):
    """Top tap of the cell-supply window: its lowest tap is the lowest one at least HELD_BELOW over the worst held
    limit. None when no worst limit is known or the window would run off the ladder."""
    if worst is None:
        return None
    lowest = next((tap for tap in range(units + 1) if tap_mv(tap, vdd_mv, units) - HELD_BELOW >= worst - 1e-9), None)
    if lowest is None or lowest + CODES - 1 > units:
        return None
    return lowest + CODES - 1


def grid(top, floor, step):
    count = int(round((top - floor) / step)) + 1
    return tuple(round(top - step * index, 6) for index in range(count))


# netlists

def extract(names=(*HOLD_PATH, ARRAY)):
    """Extracted netlists of the named cells, written by signoff from build/gds."""
    command = ["signoff", "extract", CONFIG, *names]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env=child_environment())
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    if result.returncode != 0:
        last = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        raise StudyError(f"signoff extract exited with {result.returncode}: {last[-1] if last else 'no message'}")
    paths = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in names}
    missing = [path for path in paths.values() if not path.is_file()]
    if missing:
        raise StudyError(f"signoff extract wrote no {missing[0].name}")
    return paths


PORTS = {CELL: ["BL", "BLB", "WL", "VDDC", "VSS"], PRECHARGE: ["BL", "BLB", "PCH_B", "VDD"],
         EQUALISER: ["BL", "BLB", "PCH_B", "VDD"]}


def hold_path(paths):
    """{cell: netlist} of the bitcell, precharge and equaliser; a missing netlist or subcircuit, or other ports, fail."""
    found = {}
    for name in HOLD_PATH:
        path = paths.get(name)
        if path is None or not Path(path).is_file():
            raise StudyError(f"no {name} netlist for the hold path")
        try:
            ports, _ = spice.subcircuit(Path(path).read_text(), name)
        except ValueError as error:
            raise StudyError(f"{Path(path).name}: {error}") from None
        if [port.upper() for port in ports] != PORTS[name]:
            raise StudyError(f"{name} has ports {' '.join(ports)}, not {' '.join(PORTS[name])}")
        found[name] = Path(path)
    return found


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str


def devices(text, cell):
    """(ports, MOS devices) of a subcircuit."""
    try:
        ports, body = spice.subcircuit(text, cell)
    except ValueError as error:
        raise StudyError(str(error)) from None
    found = []
    for line in body:
        words = line.split()
        if words[0][0] in "xX" and len(words) >= 6 and words[5].startswith("sg13_lv_"):
            found.append(Device(words[0].lower(), words[1], words[2], words[3], words[5]))
    return ports, found


def pulldown(found, q, qb, ground="VSS"):
    """Name of the NMOS that pulls q down: gate on qb, one end on q and the other on ground."""
    matches = [device.name for device in found if device.model == "sg13_lv_nmos" and device.gate == qb
               and {device.drain, device.source} == {q, ground}]
    if len(matches) != 1:
        raise StudyError(f"{len(matches)} pull-downs of {q}, not 1")
    return matches[0]


def column_cells(found, wordline, columns):
    """{bit column: cell prefix} of the cells on one word line, from their pass gates."""
    cells = {}
    for side, suffix in (("BL", "_q"), ("BLB", "_qb")):
        for device in found:
            if device.model != "sg13_lv_nmos" or device.gate != f"WL[{wordline}]":
                continue
            for line, node in ((device.drain, device.source), (device.source, device.drain)):
                match = re.fullmatch(rf"{side}\[(\d+)\]", line)
                if match and node.endswith(suffix):
                    column, prefix = int(match.group(1)), node[:-len(suffix)]
                    if cells.setdefault((column, side), prefix) != prefix:
                        raise StudyError(f"{side}[{column}] has two cells on WL[{wordline}]")
    result = {}
    for column in range(columns):
        prefixes = {cells.get((column, side)) for side in ("BL", "BLB")}
        if len(prefixes) != 1 or None in prefixes:
            raise StudyError(f"bit column {column} has no single cell on WL[{wordline}]")
        result[column] = prefixes.pop()
    return result


def array_cells(text):
    """Every cell prefix of the array, from its q nodes, with (row, column) of its name."""
    cells = sorted(set(re.findall(r"\b(xr(\d+)c(\d+))_q\b", text)))
    return [(prefix, int(row), int(column)) for prefix, row, column in cells]


def net(port):
    """A port's net name in the decks: WL[3] gives wl3, VSS the ground."""
    name = port.lower().replace("[", "").replace("]", "")
    return "0" if name == "vss" else name


def array_layout(text):
    """(ports, {bit column: (prefix, pull-down, offset, state)} of the cells under test on WL[15], background)."""
    ports, found = devices(text, ARRAY)
    cells = column_cells(found, WORDLINE, sum(1 for port in ports if port.startswith("BL[")))

    # checkerboard, with the cells under test set to their own states
    high = {prefix: (row + column) % 2 == 1 for prefix, row, column in array_cells(text)}
    layout = {}
    for column, (offset, state) in enumerate(cases()):
        prefix = cells[column]
        layout[column] = (prefix, pulldown(found, f"{prefix}_q", f"{prefix}_qb"), offset, state)
        high[prefix] = state == "q=1"
    return ports, layout, sorted(high.items())


# cells under test

def cases():
    """(offset mV, state) of every cell under test, in deck order."""
    return [(offset, state) for offset in OFFSETS for state in STATES]


def stored(state, vdd):
    """(v(q), v(qb)) of a stored state."""
    return (vdd, 0.0) if state == "q=1" else (0.0, vdd)


def delvto(path, offset):
    return f"alter @n.{path}.nsg13_lv_nmos[delvto] = {offset / 1e3:g}"


def lowered(times, vdd, value="{target}"):
    """PWL text of VDDC taken down to value for the test read and back to vdd."""
    return (f"pwl(0 {vdd:g} {times['ramp']:g}n {vdd:g} {times['low']:g}n {value} {times['back']:g}n {value} "
            f"{times['high']:g}n {vdd:g})")


def hold_lines(index, netlists, bl, blb, load=True):
    """Instance lines of the precharge and equaliser on one cell's bitlines, and the bitline's load."""
    lines = [f"xpch{index} {bl} {blb} pch_b vdd {PRECHARGE}", f"xeq{index} {bl} {blb} pch_b vdd {EQUALISER}"]
    if load:
        lines += [f"ca{index} {bl} 0 {BITLINE_C:g}", f"cb{index} {blb} 0 {BITLINE_C:g}"]
    return lines


def includes(netlists):
    return [f".include {netlists[name]}" for name in HOLD_PATH]


# single-cell decks

def cell_deck(title, header, netlists, device, vdd, points, mode="supply", cases_=None, pulse=PULSE):
    """The test read, then a normal read, of one extracted cell a case, at each point in mV.

    supply: VDDC lowered to the point, the bitlines held by the precharge and equaliser with PCH_B low through the
    test read. held: bitlines held at the point through 100 ohm, VDDC at VDD."""
    if mode not in ("supply", "held"):
        raise StudyError(f"no single-cell mode {mode}")
    netlists = hold_path(netlists)
    cases_ = cases_ or cases()
    numbers = supply_times(pulse)
    times = {name: f"{value:g}n" for name, value in numbers.items()}
    lines = [f"* {title}", f".include {header}", *includes(netlists), f".param target={vdd:g}",
             f"vvdd vdd 0 {vdd:g}", f"vvddc vddc 0 {lowered(numbers, vdd) if mode == 'supply' else f'{vdd:g}'}",
             f"vwl wl 0 pwl(0 0 {times['wl_rise']} 0 {numbers['wl_rise'] + EDGE:g}n {vdd:g} {times['wl_fall']} {vdd:g} "
             f"{numbers['wl_fall'] + EDGE:g}n 0 {times['read']} 0 {numbers['read'] + EDGE:g}n {vdd:g})"]
    if mode == "supply":
        lines.append(f"vpch pch_b 0 pwl(0 0 {times['release']} 0 {numbers['release'] + EDGE:g}n {vdd:g})")
    else:
        lines += [f"vref ref 0 {lowered(numbers, vdd)}",
                  f"vhold hold 0 pwl(0 {vdd:g} {times['release']} {vdd:g} {numbers['release'] + EDGE:g}n 0)",
                  f".model hold sw vt={vdd / 2:g} vh=0.1 ron=100 roff=1e12"]
    settings = []
    control = []
    for index, (offset, state) in enumerate(cases_):
        lines.append(f"x{index} bl{index} blb{index} wl vddc 0 {CELL}")
        if mode == "supply":
            lines += hold_lines(index, netlists, f"bl{index}", f"blb{index}")
        else:
            # the precharge stays off: PCH_B at VDD
            lines += [f"sa{index} bl{index} ref hold 0 hold", f"sb{index} blb{index} ref hold 0 hold",
                      f"ca{index} bl{index} 0 {BITLINE_C:g}", f"cb{index} blb{index} 0 {BITLINE_C:g}"]
        q, qb = stored(state, vdd)
        settings.append(f"v(x{index}.q)={q:g} v(x{index}.qb)={qb:g}")
        if offset:
            control.append(delvto(f"x{index}.{device}", offset))
    lines.append(".ic " + " ".join(settings))
    fall = numbers["wl_fall"] + EDGE / 2
    measures = []
    for index in range(len(cases_)):
        measures += [f"meas tran mq{index} find v(x{index}.q) at={fall:g}n",
                     f"meas tran mqb{index} find v(x{index}.qb) at={fall:g}n",
                     f"meas tran mbl{index} find v(bl{index}) at={times['sample']}",
                     f"meas tran mblb{index} find v(blb{index}) at={times['sample']}",
                     f'echo "point $value {index} $&mq{index} $&mqb{index} $&mbl{index} $&mblb{index}"']
    lines += [".control", f"foreach value {' '.join(f'{point / 1e3:g}' for point in points)}",
              # reset drops every alter, so the offsets follow it
              "  alterparam target = $value", "  reset", *(f"  {line}" for line in control),
              f"  tran 5p {times['stop']} 0 20p", *(f"  {line}" for line in measures),
              # a failed run must not leave the last point's vectors
              "  destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# array decks

def pulsed(times, vdd, high):
    """PWL text of a signal that is vdd between the named (rise, fall) pairs, 0 elsewhere, with EDGE ramps."""
    words = ["0", "0"]
    for rise, fall in high:
        words += [f"{times[rise]:g}n", "0", f"{times[rise] + EDGE:g}n", f"{vdd:g}",
                  f"{times[fall]:g}n", f"{vdd:g}", f"{times[fall] + EDGE:g}n", "0"]
    return f"pwl({' '.join(words)})"


def wordline_sources(nets, times, vdd):
    """WL[15] high through the test read and the normal read, every other word line low."""
    lines = []
    for name in sorted((name for name in nets if re.fullmatch(r"wl\d+", name)), key=lambda name: int(name[2:])):
        if name == f"wl{WORDLINE}":
            lines.append(f"v{name} {name} 0 {pulsed(times, vdd, [('wl_rise', 'wl_fall'), ('read', 'sample')])}")
        else:
            lines.append(f"v{name} {name} 0 0")
    return lines


def initial(background, vdd):
    settings = [f"v(xarray.{prefix}_q)={vdd if high else 0:g} v(xarray.{prefix}_qb)={0 if high else vdd:g}"
                for prefix, high in background]
    return [".ic " + " ".join(settings[start:start + 8]) for start in range(0, len(settings), 8)]


def array_measures(layout, fall, sample, extras=None):
    measures = []
    for column, (prefix, _, _, _) in sorted(layout.items()):
        words = [f"$&mq{column}", f"$&mqb{column}", f"$&mbl{column}", f"$&mblb{column}"]
        measures += [f"meas tran mq{column} find v(xarray.{prefix}_q) at={fall:g}n",
                     f"meas tran mqb{column} find v(xarray.{prefix}_qb) at={fall:g}n",
                     f"meas tran mbl{column} find v(bl{column}) at={sample:g}n",
                     f"meas tran mblb{column} find v(blb{column}) at={sample:g}n"]
        for name, time_ in (extras or {}).items():
            measures += [f"meas tran m{name}{column} find v(bl{column}) at={time_:g}n",
                         f"meas tran m{name}b{column} find v(blb{column}) at={time_:g}n"]
            words += [f"$&m{name}{column}", f"$&m{name}b{column}"]
        measures.append(f'echo "point $value {column} {" ".join(words)}"')
    return measures


def array_supply_deck(title, header, netlist, ports, layout, background, vdd, points):
    """Cell-supply mode on the extracted array: VDDC from a source at its pin, PCH_B low through the test read,
    the cells under test on WL[15] read back after it."""
    numbers = supply_times()
    nets = [net(port) for port in ports]
    missing = [name for name in ("pch_b", "vddc", "vdd", "vt", "tpch", "tpch_b", f"wl{WORDLINE}") if name not in nets]
    if missing:
        raise StudyError(f"{ARRAY} has no port {missing[0].upper()}")
    lines = [f"* {title}", f".include {header}", f".include {netlist}", ".options klu", f".param target={vdd:g}",
             f"vvdd vdd 0 {vdd:g}", f"vvddc vddc 0 {lowered(numbers, vdd)}",
             f"xarray {' '.join(nets)} {ARRAY}",
             f"vpch pch_b 0 pwl(0 0 {numbers['release']:g}n 0 {numbers['release'] + EDGE:g}n {vdd:g})",
             # test switches off; VT follows VDDC through the generator's 600 ohm, as in cell-supply mode
             "vtpch tpch 0 0", f"vtpch_b tpch_b 0 {vdd:g}", "rvt vt vddc 600"]
    lines += wordline_sources(nets, numbers, vdd)
    lines += initial(background, vdd)
    control = [delvto(f"xarray.{device}", offset) for _, device, offset, _ in layout.values() if offset]
    measures = array_measures(layout, numbers["wl_fall"] + EDGE / 2, numbers["sample"])
    lines += [".control", f"foreach value {' '.join(f'{point / 1e3:g}' for point in points)}",
              "  alterparam target = $value", "  reset", *(f"  {line}" for line in control),
              f"  tran 5p {numbers['stop']:g}n 0 20p", *(f"  {line}" for line in measures),
              "  destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bitline_deck(title, header, netlist, ports, layout, background, vdd, points, load):
    """layout: {bit column: (cell prefix, device, offset mV, state)}; background: (prefix, q high) of every cell."""
    times = BITLINE_TIMES
    nets = [net(port) for port in ports]
    pch = ["0", "0", f"{times['pch_off']:g}n", "0", f"{times['pch_off'] + EDGE:g}n", f"{vdd:g}",
           f"{times['pch_on']:g}n", f"{vdd:g}", f"{times['pch_on'] + EDGE:g}n", "0",
           f"{times['pch_off2']:g}n", "0", f"{times['pch_off2'] + EDGE:g}n", f"{vdd:g}"]
    lines = [f"* {title}", f".include {header}", f".include {netlist}", ".options klu",
             f"vvdd vdd 0 {vdd:g}", f"vvddc vddc 0 {vdd:g}", f"vvt vt 0 {points[0] / 1e3:g}",
             f"xarray {' '.join(nets)} {ARRAY}",
             f"vpch pch_b 0 pwl({' '.join(pch)})",
             f"vtsw tsw_on 0 {pulsed(times, vdd, [('tpch_on', 'tpch_off')])}",
             f".model tsw sw vt={vdd / 2:g} vh=0.1 ron=100 roff=1e12"]
    # the array's own test switches stay off; the testbench switch opens without residue
    if "tpch" in nets:
        lines.append("vtpch tpch 0 0")
    if "tpch_b" in nets:
        lines.append(f"vtpch_b tpch_b 0 {vdd:g}")
    lines += wordline_sources(nets, times, vdd)
    bitlines = sorted((name for name in nets if re.fullmatch(r"blb?\d+", name)), key=lambda name: (len(name), name))
    for name in bitlines:
        lines.append(f"s{name} {name} vt tsw_on 0 tsw")
        if load:
            lines.append(f"c{name} {name} 0 {load:g}f")
    lines += initial(background, vdd)

    control = [delvto(f"xarray.{device}", offset) for _, device, offset, _ in layout.values() if offset]
    measures = array_measures(layout, times["wl_fall"] + EDGE / 2, times["sample"],
                              {"set": times["tpch_off"], "at": times["wl_rise"]})
    lines += [".control", *control, f"foreach value {' '.join(f'{point / 1e3:g}' for point in points)}",
              "  alter vvt dc = $value", f"  tran 5p {times['stop']:g}n 0 50p", *(f"  {line}" for line in measures),
              "  destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# results

@dataclasses.dataclass(frozen=True)
class Point:
    q: float
    qb: float
    bl: float
    blb: float
    settled: float | None = None    # largest |bitline - VT| as TPCH falls, V
    drift: float | None = None    # largest |bitline - VT| as the word line rises, V


POINT = re.compile(rf"point\s+({spice.NUMBER})\s+(\d+)((?:\s+\S+)+)\s*$")


def parse_points(log, points, count, extras=False):
    """{(point mV, index): Point} from the echo lines; a garbled, missing or repeated line fails."""
    width = 8 if extras else 4
    found = {}
    for line in log.splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.fullmatch(line.strip())
        words = match.group(3).split() if match else []
        if not match or len(words) != width:
            raise StudyError(f"garbled result line {line.strip()!r}")
        try:
            values = [spice.number(word) for word in words]
        except ValueError:
            raise StudyError(f"garbled result line {line.strip()!r}") from None
        key = round(spice.number(match.group(1)) * 1e3, 6), int(match.group(2))
        if key in found:
            raise StudyError(f"two results for {key[0]:g} mV, cell {key[1]}")
        point = Point(*values[:4])
        if extras:
            target = key[0] / 1e3
            point = dataclasses.replace(point, settled=max(abs(values[4] - target), abs(values[5] - target)),
                                        drift=max(abs(values[6] - target), abs(values[7] - target)))
        found[key] = point
    for point in points:
        for index in range(count):
            if (round(point, 6), index) not in found:
                raise StudyError(f"no result for {point:g} mV, cell {index}")
    return found


def failed(point, state, supply):
    """A test read fails the cell when it collapsed as the word line fell, or a normal read is wrong."""
    if abs(point.q - point.qb) < COLLAPSE * supply:
        return True
    split = (point.bl - point.blb) * (1 if state == "q=1" else -1)
    return split < SPLIT


@dataclasses.dataclass
class Flip:
    point: float | None    # highest failing grid point in mV, None when it never fails
    top: bool = False    # it fails at the grid's first point
    passes_below: tuple = ()    # points under the flip point where it passes again

    @property
    def monotone(self):
        return not self.passes_below


def flip_point(outcomes):
    """Flip of one cell from {point mV: failed}, the grid run from least to most stress."""
    if not outcomes:
        raise StudyError("no points to find a flip in")
    order = sorted(outcomes, reverse=True)
    failing = [point for point in order if outcomes[point]]
    if not failing:
        return Flip(None)
    first = failing[0]
    return Flip(first, top=first == order[0],
                passes_below=tuple(point for point in order if point < first and not outcomes[point]))


def flip_code(flip, targets):
    """First code whose target the cell fails at, None when it fails at none; targets run highest first."""
    if flip is None:
        return None
    for code, target in enumerate(targets):
        if target <= flip + 1e-9:
            return code
    return None


def highest(values):
    """(value, key) of the highest value, None being under every number; the first in order among equals."""
    found = None
    for key, value in values.items():
        if found is None or (value is not None and (found[0] is None or value > found[0] + 1e-9)):
            found = value, key
    return found


def weaker(flips):
    """(flip mV, state) of the state that fails at the higher point; the first in order among equals."""
    return highest(flips)


def span(targets, nominal, weak):
    """Codes at which the weakest cell fails and the nominal one passes."""
    return sum(1 for target in targets
               if (weak is not None and target <= weak + 1e-9) and (nominal is None or target > nominal + 1e-9))


# held test

def held_deck(title, header, netlists, vdd, condition, state):
    """DC sweep of VDDC down from VDD with the word line high, of one cell in one state: the bitlines held by the
    precharge and equaliser (PCH_B low, condition path), or both at a source at VDD (vdd).

    Each cell gets a deck of its own, because in a shared sweep the first cell to lose its state drags the solution
    of the others with it, one grid step early."""
    if condition not in HELD_CONDITIONS or state not in STATES:
        raise StudyError(f"no held condition {condition} {state}")
    netlists = hold_path(netlists)
    points = int(round((vdd * 1e3 - HELD_FLOOR) / HELD_STEP)) + 1
    lines = [f"* {title}", f".include {header}", *includes(netlists),
             f"vvdd vdd 0 {vdd:g}", f"vvddc vddc 0 {vdd:g}", f"vwl wl 0 {vdd:g}"]
    if condition == "path":
        lines += [f"x0 bl blb wl vddc 0 {CELL}", "vpch pch_b 0 0", *hold_lines(0, netlists, "bl", "blb", load=False)]
    else:
        lines.append(f"x0 vdd vdd wl vddc 0 {CELL}")
    q, qb = stored(state, vdd)
    high, low = ("q", "qb") if state == "q=1" else ("qb", "q")
    lines += [f".nodeset v(x0.q)={q:g} v(x0.qb)={qb:g}", ".control",
              f"dc vvddc {vdd:g} {HELD_FLOOR / 1e3:g} -{HELD_STEP / 1e3:g}", f"wrdata held.txt v(x0.{high}) v(x0.{low})",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", points


def read_held(path, vdd, points):
    """Lowest held VDDC in mV of one sweep, None when held to the floor."""
    try:
        supply, vectors = spice.table(path, 2, points)
    except ValueError as error:
        raise StudyError(str(error)) from None
    expected = vdd - HELD_STEP / 1e3 * np.arange(points)
    if not np.allclose(supply, expected, rtol=0, atol=1e-6):
        raise StudyError(f"{Path(path).name} does not sweep VDDC from {vdd:g} V down in {HELD_STEP:g} mV steps")
    return held_limit(supply, vectors[0], vectors[1])


def worst_held(limits):
    """(limit, key) held to the highest VDDC; None (held to the floor) is under every figure; first among equals."""
    return highest(limits)


def path_limit(limits):
    """The worst held limit of one corner with the bitlines on the hold path."""
    return worst_held({key: value for key, value in limits.items() if key[0] == "path"})


def worst_corner(held):
    """(limit mV, corner) of the highest held limit over the corners, the floor standing for None; None when empty."""
    if not held:
        return None
    return highest({corner: HELD_FLOOR if limit is None else limit for corner, limit in held.items()})


# runs

@dataclasses.dataclass
class Job:
    key: tuple
    folder: Path
    deck: str
    parse: object
    timeout: int = spice.HANG


def run_job(job):
    try:
        log = spice.run(job.folder, "deck", job.deck, timeout=job.timeout)
        return job.key, job.parse(log, job.folder), None
    except (StudyError, spice.SpiceError, ValueError, OSError) as error:
        return job.key, None, f"{job.folder.name}: {error}"


def run_jobs(jobs, workers):
    """({key: parsed result}, sorted errors) of the jobs, run side by side."""
    results, errors = {}, []
    for key, value, error in cell_sizing.run_all({job.key: (run_job, job) for job in jobs}, workers).values():
        if error:
            errors.append(error)
        else:
            results[key] = value
    return results, sorted(errors)


def write_headers(out, corners):
    folder = out / "headers"
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, corner in corners.items():
        paths[name] = folder / f"{name}.spice"
        paths[name].write_text(cell_sizing.header(corner))
    return paths


def chunks(points, size):
    return [(start, points[start:start + size]) for start in range(0, len(points), size)]


def cell_job(key, folder, title, header, netlists, device, vdd, points, mode="supply", pulse=PULSE):
    deck = cell_deck(title, header, netlists, device, vdd, points, mode, pulse=pulse)
    return Job(key, folder, deck, lambda log, run: parse_points(log, points, len(cases())))


def supply_jobs(out, headers, corners, netlists, device):
    jobs = []
    for name, corner in corners.items():
        for start, points in chunks(grid(*SUPPLY_GRID), SUPPLY_CHUNK):
            jobs.append(cell_job(("supply", name, start), out / "supply" / f"{name}_{start // SUPPLY_CHUNK}",
                                 f"{CELL} flip points in cell-supply mode on the hold path, {name}, from {points[0]:g} mV",
                                 headers[name], netlists, device, corner["vdd"], points))
    return jobs


def pulse_jobs(out, headers, corners, netlists, device):
    return [cell_job(("pulse", name, pulse), out / "pulse" / f"{name}_{pulse:g}ns",
                     f"{CELL} flip points in cell-supply mode, {pulse:g} ns test read, {name}",
                     headers[name], netlists, device, corners[name]["vdd"], grid(*PULSE_GRID), pulse=pulse)
            for name in PULSE_CORNERS for pulse in PULSES]


def held_vt_jobs(out, headers, corners, netlists, device):
    return [cell_job(("held", name), out / "held_bitline" / name,
                     f"{CELL} flip points with the bitlines held at VT, {name}",
                     headers[name], netlists, device, corner["vdd"], grid(*HELD_GRID), mode="held")
            for name, corner in corners.items()]


def bitline_jobs(out, headers, corners, netlist, loads):
    ports, layout, background = array_layout(Path(netlist).read_text())
    jobs = []
    for name, corner in corners.items():
        for load in loads:
            for start, chunk in chunks(grid(*BITLINE_GRID), CHUNK):
                title = f"{ARRAY} flip points in bitline mode, {name}, {load:g} fF more, from {chunk[0]:g} mV"
                deck = bitline_deck(title, headers[name], netlist, ports, layout, background, corner["vdd"], chunk, load)
                jobs.append(Job(("bitline", name, load, start), out / "bitline" / f"{name}_{load:g}ff_{start // CHUNK}",
                                deck, lambda log, run, chunk=chunk: parse_points(log, chunk, len(layout), extras=True)))
    return jobs, layout


def limit_jobs(out, headers, corners, netlists):
    jobs = []
    for name, corner in corners.items():
        for condition in HELD_CONDITIONS:
            for state in STATES:
                deck, points = held_deck(f"{CELL} held at low VDDC, {condition} {state}, {name}", headers[name],
                                         netlists, corner["vdd"], condition, state)
                jobs.append(Job(("limit", name, condition, state), out / "held" / f"{name}_{condition}_q{state[-1]}",
                                deck, lambda log, run, vdd=corner["vdd"], points=points: read_held(run / "held.txt",
                                                                                                     vdd, points)))
    return jobs


def array_grid(flip):
    """Points of the array's check run about the single cell's flip, on the cell-supply grid."""
    top, floor, step = SUPPLY_GRID
    return tuple(point for point in grid(flip + ARRAY_SPAN, flip - ARRAY_SPAN, step) if floor <= point <= top)


def array_jobs(out, header, netlist, vdd, points):
    ports, layout, background = array_layout(Path(netlist).read_text())
    jobs = []
    for start, chunk in chunks(points, ARRAY_CHUNK):
        title = f"{ARRAY} flip points in cell-supply mode on its own hold path, {CHECK['corner']}, from {chunk[0]:g} mV"
        deck = array_supply_deck(title, header, netlist, ports, layout, background, vdd, chunk)
        jobs.append(Job(("array", start), out / "array" / f"{CHECK['corner']}_{start // ARRAY_CHUNK}", deck,
                        lambda log, run, chunk=chunk: parse_points(log, chunk, len(layout)), ARRAY_TIMEOUT))
    return jobs, layout


# check of one flip point against a slow ramp

def offset_copy(text, cell, device, offset, node="gate_offset"):
    """The netlist with the device's gate moved behind a source that lowers it by offset mV."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise StudyError(f"no .subckt {cell}")
    end = next((index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.IGNORECASE)),
               len(lines))
    found = [index for index in range(start, end)
             if lines[index].split()[:1] and lines[index].split()[0].lower() == device]
    if len(found) != 1:
        raise StudyError(f"{cell} holds {len(found)} lines of {device}, not 1")
    if found[0] + 1 < end and lines[found[0] + 1].lstrip().startswith("+"):
        raise StudyError(f"{device} runs on a continuation line")
    words = lines[found[0]].split()
    gate = words[2]
    words[2] = node
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, f"voffset {node} {gate} {-offset / 1e3:g}")
    return "\n".join(lines) + "\n"


def ramp_deck(title, header, netlists, vdd, state, ramp=RAMP):
    netlists = hold_path(netlists)
    q, qb = stored(state, vdd)
    stop = ramp + 1
    return "\n".join([
        f"* {title}", f".include {header}", *includes(netlists),
        f"vvdd vdd 0 {vdd:g}", f"vvddc vddc 0 pwl(0 {vdd:g} 1n {vdd:g} {stop:g}n {HELD_FLOOR / 1e3:g})",
        f"vwl wl 0 {vdd:g}", "vpch pch_b 0 0",
        f"x0 bl blb wl vddc 0 {CELL}", *hold_lines(0, netlists, "bl", "blb"),
        f".ic v(x0.q)={q:g} v(x0.qb)={qb:g}",
        ".control", f"tran 0.1n {stop:g}n 0 0.2n", "wrdata ramp.txt v(vddc) v(x0.q) v(x0.qb)", ".endc", ".end"]) + "\n"


def ramp_flip(path, state):
    """VDDC in mV at the last point before the stored high node falls within a tenth of VDDC of the low one."""
    try:
        _, (supply, q, qb) = spice.table(path, 3)
    except ValueError as error:
        raise StudyError(str(error)) from None
    high, low = (q, qb) if state == "q=1" else (qb, q)
    kept = high - low >= COLLAPSE * supply
    if not kept[0]:
        raise StudyError("the cell does not hold its state at the start of the ramp")
    if kept.all():
        return None
    return float(supply[np.argmin(kept) - 1]) * 1e3


def check_job(out, header, netlists, device, vdd):
    """The slow ramp of the check's cell, its offset drawn as a gate source rather than delvto."""
    folder = out / "check"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{CELL}_offset.spice"
    copy.write_text(offset_copy(Path(netlists[CELL]).read_text(), CELL, device, CHECK["offset"]))
    title = f"{CELL}, {CHECK['offset']:g} mV cell {CHECK['state']}, slow ramp of VDDC on the hold path, {CHECK['corner']}"
    return Job(("check",), folder / "ramp", ramp_deck(title, header, {**netlists, CELL: copy}, vdd, CHECK["state"]),
               lambda log, run: ramp_flip(run / "ramp.txt", CHECK["state"]))


def agrees(grid_flip, other):
    """Whether the other figure lies within AGREE of the grid's flip, both found."""
    return grid_flip is not None and other is not None and abs(other - grid_flip) <= AGREE + 1e-9


# assembly

def cell_flips(points, mode, vdd):
    """{(offset, state): Flip} of one corner's single-cell run."""
    flips = {}
    for index, (offset, state) in enumerate(cases()):
        outcomes = {mv: failed(point, state, mv / 1e3 if mode == "supply" else vdd)
                    for (mv, cell), point in points.items() if cell == index}
        flips[offset, state] = flip_point(outcomes)
    return flips


def column_flips(points, layout, supply, vdd):
    """{(offset, state): Flip} of the cells under test on the array."""
    flips = {}
    for column, (_, _, offset, state) in sorted(layout.items()):
        outcomes = {mv: failed(point, state, mv / 1e3 if supply else vdd)
                    for (mv, cell), point in points.items() if cell == column}
        flips[offset, state] = flip_point(outcomes)
    return flips


def bitline_flips(points, layout, vdd):
    """({(offset, state): Flip}, largest settling error mV, largest drift mV) of one corner and load."""
    settled = max(point.settled for point in points.values()) * 1e3
    drift = max(point.drift for point in points.values()) * 1e3
    return column_flips(points, layout, False, vdd), settled, drift


def weak_flips(flips):
    """{offset: flip mV of the state that fails higher} of one corner."""
    return {offset: weaker({state: flips[offset, state].point for state in STATES})[0] for offset in OFFSETS}


@dataclasses.dataclass
class Ladder:
    units: int
    top: int | None
    targets: tuple
    spans: dict    # corner: codes at which the 100 mV cell fails and the nominal one passes
    codes: dict    # corner: first failing code of each offset cell, None for none


def ladder(units, worst, weak, vdd_mv):
    """The cell-supply window placed on a ladder of units by the held rule, and what it sorts at each corner."""
    top = place(worst, vdd_mv, units)
    if top is None:
        return Ladder(units, None, (), {}, {})
    targets = window(top, vdd_mv, units)
    spans = {corner: span(targets, flips[OFFSETS[0]], flips[OFFSETS[-1]]) for corner, flips in weak.items()}
    codes = {corner: tuple(flip_code(flips[offset], targets) for offset in OFFSETS) for corner, flips in weak.items()}
    return Ladder(units, top, targets, spans, codes)


# report

def mv_text(flip, floor):
    if flip.point is None:
        return f"<{floor:g}"
    return f">={flip.point:g}" if flip.top else f"{flip.point:g}"


def table(header, rows):
    widths = [max(len(str(line[column])) for line in [header, *rows]) for column in range(len(header))]
    return "\n".join("  ".join(str(cell).rjust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header, *rows]) + "\n"


def flips_table(flips, floor):
    header = ["corner", *(f"{offset:g} {state}" for offset, state in cases())]
    rows = [[corner, *(mv_text(by_case[case], floor) for case in cases())] for corner, by_case in flips.items()]
    return table(header, rows)


def codes_cell(codes):
    return " ".join("-" if code is None else str(code) for code in codes)


def ladders_table(ladders, corners):
    header = ["corner"]
    for found in ladders:
        header += [f"span {found.units}", f"codes {found.units}"]
    rows = []
    for corner in corners:
        row = [corner]
        for found in ladders:
            row += [found.spans.get(corner, "-"),
                    codes_cell(found.codes[corner]) if corner in found.codes else "-"]
        rows.append(row)
    return table(header, rows)


def window_text(found, vdd_mv):
    if found.top is None:
        return f"{found.units}-unit ladder: no window"
    unit = vdd_mv / found.units
    return (f"{found.units}-unit ladder ({unit:g} mV a unit): taps {found.top} to {found.top - CODES + 1}, "
            + " ".join(f"{target:g}" for target in found.targets) + " mV")


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def flip_rows(mode, load, by_corner):
    return [[mode, load, corner, f"{offset:g}", state, "" if flip.point is None else f"{flip.point:g}",
             "yes" if flip.top else "", " ".join(f"{point:g}" for point in flip.passes_below)]
            for corner, flips in by_corner.items() for (offset, state), flip in flips.items()]


def load_list(text):
    try:
        loads = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of loads in fF") from None
    if any(load < 0 for load in loads) or len(set(loads)) != len(loads):
        raise argparse.ArgumentTypeError(f"{text!r} holds a negative or repeated load")
    return loads


def unit_list(text):
    try:
        units = tuple(int(item) for item in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of unit counts") from None
    if any(count < CODES for count in units) or len(set(units)) != len(units):
        raise argparse.ArgumentTypeError(f"{text!r} holds a ladder under {CODES} units or a repeated one")
    return units


def part_list(text):
    parts = tuple(item for item in text.split(",") if item)
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts or "supply" not in parts:
        raise argparse.ArgumentTypeError(f"{text!r}: parts are supply and any of {', '.join(PARTS[1:])}")
    return parts


def gathered(jobs, results, prefix):
    """Points of every run whose key starts with prefix; None when a run gave nothing or none was made."""
    keys = [job.key for job in jobs if job.key[:len(prefix)] == prefix]
    if not keys or any(key not in results for key in keys):
        return None
    points = {}
    for key in keys:
        points.update(results[key])
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.studies.windows")
    parser.add_argument("--out", type=Path, required=True, help="study folder, one run folder a deck")
    parser.add_argument("--workers", type=positive, default=1, help="ngspice runs side by side (default 1)")
    parser.add_argument("--units", type=unit_list, default=UNITS,
                        help=f"ladders, the first placed and the others beside it (default {','.join(map(str, UNITS))})")
    parser.add_argument("--parts", type=part_list, default=("supply",),
                        help=f"supply and any of {', '.join(PARTS[1:])} (default supply)")
    parser.add_argument("--loads", type=load_list, default=LOADS,
                        help=f"fF more on each bitline in bitline mode (default {','.join(f'{load:g}' for load in LOADS)})")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    start = time.monotonic()

    try:
        corners, _ = load_limits()
        unknown = [name for name in (CHECK["corner"], *PULSE_CORNERS) if name not in corners]
        if unknown:
            raise StudyError(f"the limits file has no corner {unknown[0]}")
        supplies = {corner["vdd"] for corner in corners.values()}
        if len(supplies) != 1:
            raise StudyError("the corners do not share one VDD, so the ladder's taps differ between them")
        vdd_mv = supplies.pop() * 1e3
        spice.kit()
        paths = extract()
        netlists = hold_path(paths)
        _, cell_devices = devices(netlists[CELL].read_text(), CELL)
        device = pulldown(cell_devices, "q", "qb")
        headers = write_headers(out, corners)
        jobs = supply_jobs(out, headers, corners, netlists, device) + limit_jobs(out, headers, corners, netlists)
        jobs.append(check_job(out, headers[CHECK["corner"]], netlists, device, corners[CHECK["corner"]]["vdd"]))
        if "pulse" in args.parts:
            jobs += pulse_jobs(out, headers, corners, netlists, device)
        if "held" in args.parts:
            jobs += held_vt_jobs(out, headers, corners, netlists, device)
        layout = {}
        if "bitline" in args.parts:
            more, layout = bitline_jobs(out, headers, corners, paths[ARRAY], args.loads)
            jobs += more
    except (StudyError, spice.SpiceError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    results, errors = run_jobs(jobs, args.workers)
    names = list(corners)
    gaps = []

    # held limits on the hold path
    held, held_rows = {}, []
    for name in names:
        keys = [(condition, state) for condition in HELD_CONDITIONS for state in STATES]
        if any(("limit", name, *key) not in results for key in keys):
            gaps.append(f"held limit at {name}")
            continue
        limits = {key: results["limit", name, *key] for key in keys}
        limit, key = path_limit(limits)
        held[name] = limit
        held_rows.append([name, *(mv_text(Flip(limits[condition, state]), HELD_FLOOR)
                                  for condition in HELD_CONDITIONS for state in STATES),
                          f"{mv_text(Flip(limit), HELD_FLOOR)} ({key[1]})"])

    # cell-supply flip points on the hold path
    supply = {}
    for name in names:
        points = gathered(jobs, results, ("supply", name))
        if points is None:
            gaps.append(f"cell supply at {name}")
        else:
            supply[name] = cell_flips(points, "supply", corners[name]["vdd"])

    # other parts
    pulses, held_vt, bitline, settling = {}, {}, {}, []
    for name in PULSE_CORNERS if "pulse" in args.parts else ():
        for pulse in PULSES:
            if ("pulse", name, pulse) in results:
                pulses[f"{name} {pulse:g} ns"] = cell_flips(results["pulse", name, pulse], "supply", corners[name]["vdd"])
            else:
                gaps.append(f"{pulse:g} ns test read at {name}")
    for name in names if "held" in args.parts else ():
        if ("held", name) in results:
            held_vt[name] = cell_flips(results["held", name], "held", corners[name]["vdd"])
        else:
            gaps.append(f"bitlines held at VT at {name}")
    for load in args.loads if "bitline" in args.parts else ():
        for name in names:
            points = gathered(jobs, results, ("bitline", name, load))
            if points is None:
                gaps.append(f"bitline {load:g} fF at {name}")
                continue
            bitline.setdefault(load, {})[name], settled, drift = bitline_flips(points, layout, corners[name]["vdd"])
            settling.append([name, f"{load:g}", f"{settled:.3f}", f"{drift:.3f}"])
            if settled > SETTLED:
                errors.append(f"bitline {name} {load:g} fF: a bitline is {settled:.2f} mV from VT as TPCH falls")
    errors += [f"{gap} has no figures" for gap in gaps]

    # windows on each ladder
    worst = worst_corner(held) if len(held) == len(names) else None
    weak = {name: weak_flips(by) for name, by in supply.items()}
    limit = None if gaps or worst is None else worst[0]
    ladders = [ladder(units, limit, weak, vdd_mv) for units in args.units]
    if gaps:
        errors.append("a run gave no figures, so no window is placed")
    elif ladders[0].top is None:
        errors.append(f"no window of the {args.units[0]}-unit ladder lies {HELD_BELOW:g} mV over the worst held limit")

    # checks: a slow ramp of the single cell, and the grid on the extracted array
    single = supply.get(CHECK["corner"], {}).get((CHECK["offset"], CHECK["state"]))
    ramp = results.get(("check",))
    if ("check",) not in results:
        errors.append("check: the slow ramp gave no flip point")
    elif single is None or single.top or not agrees(single.point, ramp):
        errors.append(f"check: the slow ramp and the grid flip more than {AGREE:g} mV apart, or one of them is missing")
    array_flip, array_points = None, ()
    if single is None or single.point is None or single.top:
        errors.append("check: no flip point of the single cell to run the array about")
    else:
        array_points = array_grid(single.point)
        try:
            more, columns = array_jobs(out, headers[CHECK["corner"]], paths[ARRAY],
                                             corners[CHECK["corner"]]["vdd"], array_points)
        except (StudyError, OSError) as error:
            more, columns = [], {}
            errors.append(f"check: {error}")
        array_results, array_errors = run_jobs(more, args.workers) if more else ({}, [])
        errors += array_errors
        jobs += more
        points = gathered(more, array_results, ("array",))
        if points is not None:
            array_flip = column_flips(points, columns, True, corners[CHECK["corner"]]["vdd"])
            found = array_flip[CHECK["offset"], CHECK["state"]]
            if found.top or not agrees(single.point, found.point):
                errors.append(f"check: the array and the single cell flip more than {AGREE:g} mV apart, "
                              "or the array's flip is outside its grid")
        elif more:
            errors.append("check: the array runs gave no flip point")

    # print
    print(f"bitlines of the single-cell decks: {BITLINE_C * 1e15:g} fF each, with the precharge and equaliser")
    print(f"held limit: lowest VDDC in mV that holds the nominal cell, word line high, bitlines held by the "
          f"precharge and equaliser (path) or by a source at VDD (vdd)")
    print(table(["corner", *(f"{condition} {state}" for condition in HELD_CONDITIONS for state in STATES),
                 "worst on the path"], held_rows))
    if worst is not None:
        print(f"worst held limit on the path: {worst[0]:g} mV at {worst[1]}")
    print(f"cell-supply flip points on the hold path: highest failing VDDC in mV, {PULSE:g} ns test read, "
          f"{SUPPLY_GRID[2]:g} mV grid")
    print(flips_table(supply, SUPPLY_GRID[1]))
    for found in ladders:
        print(f"cell-supply window, {window_text(found, vdd_mv)}")
        if found.top is not None and worst is not None:
            print(f"  lowest target {found.targets[-1]:g} mV, {found.targets[-1] - worst[0]:+.2f} mV over the worst "
                  f"held limit (rule {HELD_BELOW:g} mV)")
    print("span (codes at which the 100 mV cell fails and the nominal one passes) and first failing code of the "
          f"{', '.join(f'{offset:g}' for offset in OFFSETS)} mV cells ('-' for none)")
    print(ladders_table(ladders, names))
    targets = bitline_window(vdd_mv)
    print(f"bitline window, {bitline_taps()}, every {BITLINE['stride']}nd tap: "
          + " ".join(f"{target:g}" for target in targets) + " mV")
    print(f"check: {CHECK['offset']:g} mV cell {CHECK['state']} at {CHECK['corner']}, grid "
          f"{'-' if single is None else mv_text(single, SUPPLY_GRID[1])} mV, slow ramp "
          f"{'-' if ramp is None else f'{ramp:.1f}'} mV ({RAMP:g} ns from VDD to {HELD_FLOOR:g} mV, offset as a gate source)")
    if array_flip is not None:
        floor = array_points[-1]
        print(f"check on {ARRAY}, {CHECK['corner']}, {array_points[0]:g} to {floor:g} mV: "
              + ", ".join(f"{offset:g} {state} {mv_text(flip, floor)}" for (offset, state), flip in array_flip.items()))
    if pulses:
        print(f"cell-supply flip points against the test read's length, {PULSE_GRID[2]:g} mV grid")
        print(flips_table(pulses, PULSE_GRID[1]))
    if held_vt:
        print(f"flip points with the bitlines held at VT through a {PULSE:g} ns test read, VDDC at VDD, "
              f"{HELD_GRID[2]:g} mV grid")
        print(flips_table(held_vt, HELD_GRID[1]))
    for load, by in bitline.items():
        print(f"bitline flip points, {load:g} fF more: highest failing VT in mV, floating bitlines, "
              f"{BITLINE_TIMES['wl_fall'] - BITLINE_TIMES['wl_rise']:g} ns test read, {BITLINE_GRID[2]:g} mV grid")
        print(flips_table(by, BITLINE_GRID[1]))
    if settling:
        print("bitline settling as TPCH falls and drift at the word line's rise, largest over cells and points, mV")
        print(table(["corner", "load fF", "settle", "drift"], settling))
    for mode, by_corner in [("cell supply", supply), ("bitlines held", held_vt),
                            *((f"bitline {load:g} fF", by) for load, by in bitline.items())]:
        for name, by_case in by_corner.items():
            for (offset, state), flip in by_case.items():
                if not flip.monotone:
                    print(f"note: {mode} {name}, {offset:g} mV {state} passes again at "
                          f"{', '.join(f'{point:g}' for point in flip.passes_below)} mV")

    write_csv(out / "held.csv", ["corner", *(f"{c}_{s}" for c in HELD_CONDITIONS for s in STATES), "worst"], held_rows)
    rows = flip_rows("supply", "", supply) + flip_rows("held", "", held_vt) + flip_rows("pulse", "", pulses)
    rows += [row for load, by in bitline.items() for row in flip_rows("bitline", f"{load:g}", by)]
    write_csv(out / "flips.csv", ["mode", "load_ff", "corner", "offset_mv", "state", "flip_mv", "at_top",
                                  "passes_below"], rows)
    write_csv(out / "windows.csv", ["units", "top", "corner", "span", "codes"],
              [[found.units, found.top, corner, found.spans[corner], codes_cell(found.codes[corner])]
               for found in ladders for corner in found.spans])

    print(f"{len(jobs)} runs, {len(errors)} errors, {time.monotonic() - start:.0f} s, tables in {out}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
