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
ARRAY = "brl_array16"

# ladder and the plan's windows
LADDER = 32
CODES = 8
PLAN = {"supply": 26, "bitline": 14, "held": 14}    # top tap of each window; held bitlines use the bitline taps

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
STEP = 80.0    # mV, the bitline step after PCH_B rises, above the column bench's worst

# grids, mV
SUPPLY_GRID = (1200.0, 500.0, 2.5)
HELD_GRID = (1200.0, 0.0, 12.5)
BITLINE_GRID = (750.0, 0.0, 12.5)
CHUNK = 8    # bitline points a run

# cell-supply read, ns
PULSE = 20.0    # word line high in the test read
PULSES = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
PULSE_CORNERS = ("tt", "ss_cold", "ff_hot")
PULSE_GRID = (950.0, 600.0, 5.0)


def supply_times(pulse=PULSE):
    """Times in ns of the cell-supply sequence: VDDC down, test read, VDDC back, bitlines released, normal read."""
    fall = 1.0 + pulse
    return {"ramp": 0.2, "low": 0.7, "wl_rise": 1.0, "wl_fall": fall, "back": fall + 0.2, "high": fall + 0.7,
            "release": fall + 1.0, "read": fall + 1.1, "sample": fall + 1.85, "stop": fall + 2.0}


CELL_BITLINE = 18e-15    # F, the extracted BL[15] at tt, for the normal read

# bitline-mode sequence on the array, ns
BITLINE_TIMES = {"pch_off": 0.5, "tpch_on": 0.7, "tpch_off": 1.7, "wl_rise": 2.7, "wl_fall": 4.7,
                 "pch_on": 5.0, "pch_off2": 6.0, "read": 6.15, "sample": 6.85, "stop": 7.0}
EDGE = 0.05    # ns
WORDLINE = 15
LOADS = (0.0, 40.0)    # fF more on each bitline
SETTLED = 1.0    # mV from VT as TPCH falls

# check of one flip point against a slow ramp
CHECK = {"corner": "tt", "offset": 60.0, "state": "q=0"}
RAMP = 700.0    # ns from VDD to the held floor
AGREE = 10.0    # mV


def tap_mv(tap, vdd_mv):
    return vdd_mv * tap / LADDER


def window(top, vdd_mv):
    """Targets in mV of the window whose code 0 is tap top, highest first."""
    if not CODES - 1 <= top <= LADDER:
        raise StudyError(f"a window cannot start at tap {top} of {LADDER}")
    return tuple(tap_mv(top - code, vdd_mv) for code in range(CODES))


def grid(top, floor, step):
    count = int(round((top - floor) / step)) + 1
    return tuple(round(top - step * index, 6) for index in range(count))


# netlists

def extract(names=(CELL, ARRAY)):
    """Extracted netlists of the named cells (the bitcell and the array), written by signoff from build/gds."""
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


# cells under test

def cases():
    """(offset mV, state) of every cell under test, in deck order."""
    return [(offset, state) for offset in OFFSETS for state in STATES]


def stored(state, vdd):
    """(v(q), v(qb)) of a stored state."""
    return (vdd, 0.0) if state == "q=1" else (0.0, vdd)


def delvto(path, offset):
    return f"alter @n.{path}.nsg13_lv_nmos[delvto] = {offset / 1e3:g}"


# single-cell decks

def cell_deck(title, header, netlist, device, vdd, points, mode="supply", cases_=None, pulse=PULSE):
    """The test read, then a normal read, of one extracted cell a case, at each point in mV.

    supply: VDDC lowered to the point, bitlines held at VDD. held: bitlines held at the point, VDDC at VDD."""
    if mode not in ("supply", "held"):
        raise StudyError(f"no single-cell mode {mode}")
    cases_ = cases_ or cases()
    numbers = supply_times(pulse)
    times = {name: f"{value:g}n" for name, value in numbers.items()}
    lowered = (f"pwl(0 {vdd:g} {times['ramp']} {vdd:g} {times['low']} {{target}} {times['back']} {{target}} "
               f"{times['high']} {vdd:g})")
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".param target={vdd:g}",
             f"vvddc vddc 0 {lowered if mode == 'supply' else f'{vdd:g}'}",
             f"vref ref 0 {lowered if mode == 'held' else f'{vdd:g}'}",
             f"vwl wl 0 pwl(0 0 {times['wl_rise']} 0 {numbers['wl_rise'] + EDGE:g}n {vdd:g} {times['wl_fall']} {vdd:g} "
             f"{numbers['wl_fall'] + EDGE:g}n 0 {times['read']} 0 {numbers['read'] + EDGE:g}n {vdd:g})",
             f"vhold hold 0 pwl(0 {vdd:g} {times['release']} {vdd:g} {numbers['release'] + EDGE:g}n 0)",
             f".model hold sw vt={vdd / 2:g} vh=0.1 ron=100 roff=1e12"]
    settings = []
    control = []
    for index, (offset, state) in enumerate(cases_):
        lines += [f"x{index} bl{index} blb{index} wl vddc 0 {CELL}",
                  f"sa{index} bl{index} ref hold 0 hold", f"sb{index} blb{index} ref hold 0 hold",
                  f"ca{index} bl{index} 0 {CELL_BITLINE:g}", f"cb{index} blb{index} 0 {CELL_BITLINE:g}"]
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


# bitline-mode decks

def pulsed(times, vdd, high):
    """PWL text of a signal that is vdd between the named (rise, fall) pairs, 0 elsewhere, with EDGE ramps."""
    words = ["0", "0"]
    for rise, fall in high:
        words += [f"{times[rise]:g}n", "0", f"{times[rise] + EDGE:g}n", f"{vdd:g}",
                  f"{times[fall]:g}n", f"{vdd:g}", f"{times[fall] + EDGE:g}n", "0"]
    return f"pwl({' '.join(words)})"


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
    wordlines = sorted(name for name in nets if re.fullmatch(r"wl\d+", name))
    for name in wordlines:
        if name == f"wl{WORDLINE}":
            lines.append(f"v{name} {name} 0 {pulsed(times, vdd, [('wl_rise', 'wl_fall'), ('read', 'sample')])}")
        else:
            lines.append(f"v{name} {name} 0 0")
    bitlines = sorted((name for name in nets if re.fullmatch(r"blb?\d+", name)), key=lambda name: (len(name), name))
    for name in bitlines:
        lines.append(f"s{name} {name} vt tsw_on 0 tsw")
        if load:
            lines.append(f"c{name} {name} 0 {load:g}f")
    settings = [f"v(xarray.{prefix}_q)={vdd if high else 0:g} v(xarray.{prefix}_qb)={0 if high else vdd:g}"
                for prefix, high in background]
    lines += [".ic " + " ".join(settings[start:start + 8]) for start in range(0, len(settings), 8)]

    fall = times["wl_fall"] + EDGE / 2
    control = [delvto(f"xarray.{device}", offset) for _, device, offset, _ in layout.values() if offset]
    measures = []
    for column, (prefix, _, _, _) in sorted(layout.items()):
        measures += [f"meas tran mq{column} find v(xarray.{prefix}_q) at={fall:g}n",
                     f"meas tran mqb{column} find v(xarray.{prefix}_qb) at={fall:g}n",
                     f"meas tran mset{column} find v(bl{column}) at={times['tpch_off']:g}n",
                     f"meas tran msetb{column} find v(blb{column}) at={times['tpch_off']:g}n",
                     f"meas tran mat{column} find v(bl{column}) at={times['wl_rise']:g}n",
                     f"meas tran matb{column} find v(blb{column}) at={times['wl_rise']:g}n",
                     f"meas tran mbl{column} find v(bl{column}) at={times['sample']:g}n",
                     f"meas tran mblb{column} find v(blb{column}) at={times['sample']:g}n",
                     f'echo "point $value {column} $&mq{column} $&mqb{column} $&mbl{column} $&mblb{column} '
                     f'$&mset{column} $&msetb{column} $&mat{column} $&matb{column}"']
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

def held_deck(title, header, netlist, vdd, step):
    points = int(round((vdd * 1e3 - HELD_FLOOR) / HELD_STEP)) + 1
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f"vvddc vddc 0 {vdd:g}", f"vwl wl 0 {vdd:g}", f"vbl bl 0 {vdd:g}", f"vstep stepped 0 {vdd + step / 1e3:g}"]
    settings, vectors = [], []
    for index, (bitline, state) in enumerate((bitline, state) for bitline in ("bl", "stepped") for state in STATES):
        lines.append(f"x{index} {bitline} {bitline} wl vddc 0 {CELL}")
        q, qb = stored(state, vdd)
        settings.append(f"v(x{index}.q)={q:g} v(x{index}.qb)={qb:g}")
        high, low = ("q", "qb") if state == "q=1" else ("qb", "q")
        vectors += [f"v(x{index}.{high})", f"v(x{index}.{low})"]
    lines += [".nodeset " + " ".join(settings), ".control",
              f"dc vvddc {vdd:g} {HELD_FLOOR / 1e3:g} -{HELD_STEP / 1e3:g}", f"wrdata held.txt {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", points


def read_held(path, vdd, points):
    """{(condition, state): lowest held VDDC in mV, None when held to the floor}."""
    try:
        supply, vectors = spice.table(path, 2 * 2 * len(STATES), points)
    except ValueError as error:
        raise StudyError(str(error)) from None
    expected = vdd - HELD_STEP / 1e3 * np.arange(points)
    if not np.allclose(supply, expected, rtol=0, atol=1e-6):
        raise StudyError(f"{Path(path).name} does not sweep VDDC from {vdd:g} V down in {HELD_STEP:g} mV steps")
    limits = {}
    keys = [(condition, state) for condition in ("vdd", "step") for state in STATES]
    for index, key in enumerate(keys):
        try:
            limits[key] = held_limit(supply, vectors[2 * index], vectors[2 * index + 1])
        except StudyError as error:
            raise StudyError(f"{key[0]} {key[1]}: {error}") from None
    return limits


def worst_held(limits):
    """(limit, key) held to the highest VDDC; None (held to the floor) is under every figure; first among equals."""
    return highest(limits)


# choice of windows

def held_margin(top, held, vdd_mv):
    """Lowest target less HELD_BELOW less the worst held limit over corners; the floor stands for None."""
    lowest = window(top, vdd_mv)[-1]
    # no held limit at all allows no window
    worst = max((HELD_FLOOR if limit is None else limit for limit in held), default=float("inf"))
    return lowest - HELD_BELOW - worst


def bitline_margin(top, nominal, vdd_mv, step):
    """Margin in mV of the nominal cell passing one grid step under the lowest target at every corner.

    A cell whose highest failing point is F passes at F + step, so the rule is F + step <= lowest - step."""
    lowest = window(top, vdd_mv)[-1]
    worst = max((flip for flip in nominal if flip is not None), default=None)
    return None if worst is None else lowest - step - (worst + step)


def choose(candidates):
    """Top tap of the candidate with the longest span at tt, then the longest sum over corners, then the lowest.

    candidates: {top: (allowed, span at tt, sum of spans)}."""
    allowed = [(span_tt, total, -top) for top, (ok, span_tt, total) in candidates.items() if ok]
    if not allowed:
        return None
    return -max(allowed)[2]


# runs

@dataclasses.dataclass
class Job:
    key: tuple
    folder: Path
    deck: str
    parse: object


def run_job(job):
    try:
        log = spice.run(job.folder, "deck", job.deck)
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


def cell_job(key, folder, title, header, netlist, device, vdd, grid_, mode="supply", pulse=PULSE):
    points = grid(*grid_)
    deck = cell_deck(title, header, netlist, device, vdd, points, mode, pulse=pulse)
    return Job(key, folder, deck, lambda log, run: parse_points(log, points, len(cases())))


def cell_jobs(out, headers, corners, netlist, device):
    jobs = []
    for name, corner in corners.items():
        jobs.append(cell_job(("supply", name), out / "supply" / name, f"{CELL} flip points in cell-supply mode, {name}",
                             headers[name], netlist, device, corner["vdd"], SUPPLY_GRID))
        jobs.append(cell_job(("held", name), out / "held_bitline" / name,
                             f"{CELL} flip points with the bitlines held at VT, {name}",
                             headers[name], netlist, device, corner["vdd"], HELD_GRID, mode="held"))
    for name in PULSE_CORNERS:
        for pulse in PULSES:
            jobs.append(cell_job(("pulse", name, pulse), out / "pulse" / f"{name}_{pulse:g}ns",
                                 f"{CELL} flip points in cell-supply mode, {pulse:g} ns test read, {name}",
                                 headers[name], netlist, device, corners[name]["vdd"], PULSE_GRID, pulse=pulse))
    return jobs


def bitline_jobs(out, headers, corners, netlist, loads):
    text = Path(netlist).read_text()
    ports, found = devices(text, ARRAY)
    cells = column_cells(found, WORDLINE, sum(1 for port in ports if port.startswith("BL[")))

    # checkerboard, with the cells under test set to their own states
    high = {prefix: (row + column) % 2 == 1 for prefix, row, column in array_cells(text)}
    layout = {}
    for column, (offset, state) in enumerate(cases()):
        prefix = cells[column]
        layout[column] = (prefix, pulldown(found, f"{prefix}_q", f"{prefix}_qb"), offset, state)
        high[prefix] = state == "q=1"
    background = sorted(high.items())

    points = grid(*BITLINE_GRID)
    jobs = []
    for name, corner in corners.items():
        for load in loads:
            for start in range(0, len(points), CHUNK):
                chunk = points[start:start + CHUNK]
                title = f"{ARRAY} flip points in bitline mode, {name}, {load:g} fF more, from {chunk[0]:g} mV"
                deck = bitline_deck(title, headers[name], netlist, ports, layout, background, corner["vdd"], chunk, load)
                jobs.append(Job(("bitline", name, load, start), out / "bitline" / f"{name}_{load:g}ff_{start // CHUNK}",
                                deck, lambda log, run, chunk=chunk: parse_points(log, chunk, len(layout), extras=True)))
    return jobs, layout


def held_jobs(out, headers, corners, netlist):
    jobs = []
    for name, corner in corners.items():
        deck, points = held_deck(f"{CELL} held at low VDDC, {name}", headers[name], netlist, corner["vdd"], STEP)
        jobs.append(Job(("limit", name), out / "held" / name, deck,
                        lambda log, run, vdd=corner["vdd"], points=points: read_held(run / "held.txt", vdd, points)))
    return jobs


# check of one flip point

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


def ramp_deck(title, header, netlist, vdd, state, ramp=RAMP):
    q, qb = stored(state, vdd)
    stop = ramp + 1
    return "\n".join([
        f"* {title}", f".include {header}", f".include {netlist}",
        f"vvddc vddc 0 pwl(0 {vdd:g} 1n {vdd:g} {stop:g}n {HELD_FLOOR / 1e3:g})",
        f"vwl wl 0 {vdd:g}", f"vbl bl 0 {vdd:g}",
        f"x0 bl bl wl vddc 0 {CELL}",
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


def check_job(out, header, netlist, device, vdd):
    """The slow ramp of the check's cell, its offset drawn as a gate source rather than delvto."""
    folder = out / "check"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{CELL}_offset.spice"
    copy.write_text(offset_copy(Path(netlist).read_text(), CELL, device, CHECK["offset"]))
    title = f"{CELL}, {CHECK['offset']:g} mV cell {CHECK['state']}, slow ramp of VDDC, {CHECK['corner']}"
    return Job(("check",), folder / "ramp", ramp_deck(title, header, copy, vdd, CHECK["state"]),
               lambda log, run: ramp_flip(run / "ramp.txt", CHECK["state"]))


def agrees(grid_flip, ramp):
    """Whether the slow ramp's flip lies within AGREE of the grid's, both found."""
    return grid_flip is not None and ramp is not None and abs(ramp - grid_flip) <= AGREE + 1e-9


# assembly

def cell_flips(points, mode, vdd):
    """{(offset, state): Flip} of one corner's single-cell run."""
    flips = {}
    for index, (offset, state) in enumerate(cases()):
        outcomes = {mv: failed(point, state, mv / 1e3 if mode == "supply" else vdd)
                    for (mv, cell), point in points.items() if cell == index}
        flips[offset, state] = flip_point(outcomes)
    return flips


def bitline_flips(points, layout, vdd):
    """({(offset, state): Flip}, largest settling error mV, largest drift mV) of one corner and load."""
    flips = {}
    for column, (_, _, offset, state) in sorted(layout.items()):
        outcomes = {mv: failed(point, state, vdd) for (mv, cell), point in points.items() if cell == column}
        flips[offset, state] = flip_point(outcomes)
    settled = max(point.settled for point in points.values()) * 1e3
    drift = max(point.drift for point in points.values()) * 1e3
    return flips, settled, drift


def gaps_in(names, held, flips, bitline, loads):
    """Each mode and corner that gave no figures."""
    gaps = [f"held limit at {name}" for name in names if name not in held]
    gaps += [f"{mode} at {name}" for mode, by in flips.items() for name in names if name not in by]
    gaps += [f"bitline {load:g} fF at {name}" for load in loads for name in names if name not in bitline.get(load, {})]
    return gaps


def weak_flips(flips):
    """{offset: flip mV of the state that fails higher} of one corner."""
    return {offset: weaker({state: flips[offset, state].point for state in STATES})[0] for offset in OFFSETS}


@dataclasses.dataclass
class Candidate:
    top: int
    targets: tuple
    margin: float | None    # mV by the mode's rule; None when the nominal cell never fails
    spans: dict    # corner: codes between the nominal and the 100 mV cell
    codes: dict    # corner: flip code of each offset, None for never

    @property
    def allowed(self):
        return self.margin is None or self.margin >= -1e-9


def candidates(mode, weak, held, vdd_mv, tops, step):
    """Candidate windows of a mode; weak: {corner: {offset: flip}}; held: {corner: worst held limit}."""
    found = {}
    for top in tops:
        targets = window(top, vdd_mv)
        if mode == "supply":
            margin = held_margin(top, list(held.values()), vdd_mv)
        else:
            margin = bitline_margin(top, [flips[OFFSETS[0]] for flips in weak.values()], vdd_mv, step)
        spans = {corner: span(targets, flips[OFFSETS[0]], flips[OFFSETS[-1]]) for corner, flips in weak.items()}
        codes = {corner: tuple(flip_code(flips[offset], targets) for offset in OFFSETS) for corner, flips in weak.items()}
        found[top] = Candidate(top, targets, margin, spans, codes)
    return found


def pick(found, typical="tt"):
    """Top tap of the chosen candidate; None when no allowed window separates the cells at any corner."""
    top = choose({top: (candidate.allowed, candidate.spans.get(typical, 0), sum(candidate.spans.values()))
                  for top, candidate in found.items()})
    if top is None or not any(found[top].spans.values()):
        return None
    return top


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


def candidates_table(found, chosen, plan, corners):
    header = ["top", "taps", "targets mV", "margin", "allowed", *corners, "codes tt", "codes ss_cold", "note"]
    rows = []
    for top, candidate in found.items():
        note = " ".join(filter(None, ["plan" if top == plan else "", "chosen" if top == chosen else ""]))
        rows.append([top, f"{top}-{top - CODES + 1}", f"{candidate.targets[0]:g}-{candidate.targets[-1]:g}",
                     "none fails" if candidate.margin is None else f"{candidate.margin:+.1f}",
                     "yes" if candidate.allowed else "no", *(candidate.spans.get(corner, "-") for corner in corners),
                     *(codes_cell(candidate.codes[corner]) if corner in candidate.codes else ""
                       for corner in ("tt", "ss_cold")), note])
    return table(header, rows)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.studies.windows")
    parser.add_argument("--out", type=Path, required=True, help="study folder, one run folder a deck")
    parser.add_argument("--workers", type=positive, default=1, help="ngspice runs side by side (default 1)")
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
        _, cell_devices = devices(paths[CELL].read_text(), CELL)
        device = pulldown(cell_devices, "q", "qb")
        headers = write_headers(out, corners)
        jobs, layout = bitline_jobs(out, headers, corners, paths[ARRAY], args.loads)
        jobs += cell_jobs(out, headers, corners, paths[CELL], device)
        jobs += held_jobs(out, headers, corners, paths[CELL])
        jobs.append(check_job(out, headers[CHECK["corner"]], paths[CELL], device, corners[CHECK["corner"]]["vdd"]))
    except (StudyError, spice.SpiceError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    results, errors = run_jobs(jobs, args.workers)
    names = list(corners)

    # held limits
    held, held_rows = {}, []
    for name in names:
        limits = results.get(("limit", name))
        if limits is None:
            continue
        limit, key = worst_held(limits)
        held[name] = limit
        held_rows.append([name, *(mv_text(Flip(limits[condition, state]), HELD_FLOOR)
                                  for condition in ("vdd", "step") for state in STATES),
                          f"{mv_text(Flip(limit), HELD_FLOOR)} ({key[0]} {key[1]})"])

    # flip points
    flips = {"supply": {}, "held": {}}
    for mode in flips:
        for name in names:
            if (mode, name) in results:
                flips[mode][name] = cell_flips(results[mode, name], mode, corners[name]["vdd"])
    bitline, settling = {}, []
    for name in names:
        for load in args.loads:
            keys = [job.key for job in jobs if job.key[:3] == ("bitline", name, load)]
            if not all(key in results for key in keys):
                continue
            points = {}
            for key in keys:
                points.update(results[key])
            bitline.setdefault(load, {})[name], settled, drift = bitline_flips(points, layout, corners[name]["vdd"])
            settling.append([name, f"{load:g}", f"{settled:.3f}", f"{drift:.3f}"])
            if settled > SETTLED:
                errors.append(f"bitline {name} {load:g} fF: a bitline is {settled:.2f} mV from VT as TPCH falls")
    pulses = {}
    for name in PULSE_CORNERS:
        for pulse in PULSES:
            if ("pulse", name, pulse) in results:
                pulses[f"{name} {pulse:g} ns"] = cell_flips(results["pulse", name, pulse], "supply", corners[name]["vdd"])

    gaps = gaps_in(names, held, flips, bitline, args.loads)
    complete = not gaps
    errors += [f"{gap} has no figures, so no window is chosen" for gap in gaps]

    # windows
    tables, chosen = [], {}
    found = candidates("supply", {name: weak_flips(by) for name, by in flips["supply"].items()}, held, vdd_mv,
                       range(CODES - 1, LADDER + 1), SUPPLY_GRID[2])
    chosen["cell supply"] = pick(found) if complete else None
    tables.append(("cell-supply windows", found, chosen["cell supply"], PLAN["supply"]))
    tops = [top for top in range(CODES - 1, LADDER + 1) if tap_mv(top, vdd_mv) <= BITLINE_GRID[0] + 1e-9]
    for load in args.loads:
        found = candidates("bitline", {name: weak_flips(by) for name, by in bitline.get(load, {}).items()}, held,
                           vdd_mv, tops, BITLINE_GRID[2])
        chosen[f"bitline {load:g} fF"] = pick(found) if complete else None
        tables.append((f"bitline windows, {load:g} fF more", found, chosen[f"bitline {load:g} fF"], PLAN["bitline"]))
    found = candidates("held", {name: weak_flips(by) for name, by in flips["held"].items()}, held, vdd_mv,
                       range(CODES - 1, LADDER + 1), HELD_GRID[2])
    chosen["bitlines held"] = pick(found) if complete else None
    tables.append(("windows with the bitlines held at VT", found, chosen["bitlines held"], PLAN["held"]))

    # check
    ramp = results.get(("check",))
    grid_flip = flips["supply"].get(CHECK["corner"], {}).get((CHECK["offset"], CHECK["state"]))
    grid_flip = None if grid_flip is None else grid_flip.point
    if ("check",) not in results:
        errors.append("check: the slow ramp gave no flip point")
    elif not agrees(grid_flip, ramp):
        errors.append(f"check: the slow ramp and the grid flip more than {AGREE:g} mV apart, or one of them is missing")

    # print
    print(f"held limit: lowest VDDC in mV that holds the nominal cell, word line high, bitlines at VDD or "
          f"VDD + {STEP:g} mV")
    print(table(["corner", *(f"{condition} {state}" for condition in ("vdd", "step") for state in STATES), "worst"],
                held_rows))
    print(f"cell-supply flip points: highest failing VDDC in mV, {PULSE:g} ns test read, {SUPPLY_GRID[2]:g} mV grid")
    print(flips_table(flips["supply"], SUPPLY_GRID[1]))
    print(f"cell-supply flip points against the test read's length, {PULSE_GRID[2]:g} mV grid")
    print(flips_table(pulses, PULSE_GRID[1]))
    for load in args.loads:
        print(f"bitline flip points, {load:g} fF more: highest failing VT in mV, floating bitlines, "
              f"{BITLINE_TIMES['wl_fall'] - BITLINE_TIMES['wl_rise']:g} ns test read, {BITLINE_GRID[2]:g} mV grid")
        print(flips_table(bitline.get(load, {}), BITLINE_GRID[1]))
    print("bitline settling as TPCH falls and drift at the word line's rise, largest over cells and points, mV")
    print(table(["corner", "load fF", "settle", "drift"], settling))
    print(f"flip points with the bitlines held at VT through a {PULSE:g} ns test read, VDDC at VDD, "
          f"{HELD_GRID[2]:g} mV grid")
    print(flips_table(flips["held"], HELD_GRID[1]))
    for title, found, top, plan in tables:
        print(f"{title}: span (codes where the 100 mV cell fails and the nominal passes) at each corner, "
              "flip codes of the 0, 30, 60 and 100 mV cells")
        print(candidates_table(found, top, plan, names))
    for mode, by_corner in [*(("cell supply", flips["supply"]), ("bitlines held", flips["held"])),
                            *((f"bitline {load:g} fF", by) for load, by in bitline.items())]:
        for name, by_case in by_corner.items():
            for (offset, state), flip in by_case.items():
                if not flip.monotone:
                    print(f"note: {mode} {name}, {offset:g} mV {state} passes again at "
                          f"{', '.join(f'{point:g}' for point in flip.passes_below)} mV")
    print(f"check: {CHECK['offset']:g} mV cell {CHECK['state']} at {CHECK['corner']}, grid "
          f"{'-' if grid_flip is None else f'{grid_flip:g}'} mV, slow ramp {'-' if ramp is None else f'{ramp:.1f}'} mV"
          f" ({RAMP:g} ns from VDD to {HELD_FLOOR:g} mV, offset as a gate source)")
    for mode, top in chosen.items():
        print(f"chosen, {mode}: " + ("none" if top is None else f"taps {top} to {top - CODES + 1}, "
                                     + " ".join(f"{target:g}" for target in window(top, vdd_mv)) + " mV"))

    write_csv(out / "held.csv", ["corner", *(f"{c}_{s}" for c in ("vdd", "step") for s in STATES), "worst"], held_rows)
    rows = flip_rows("supply", "", flips["supply"]) + flip_rows("held", "", flips["held"])
    rows += [row for load, by in bitline.items() for row in flip_rows("bitline", f"{load:g}", by)]
    rows += flip_rows("pulse", "", pulses)
    write_csv(out / "flips.csv", ["mode", "load_ff", "corner", "offset_mv", "state", "flip_mv", "at_top",
                                  "passes_below"], rows)

    print(f"{len(jobs)} runs, {len(errors)} errors, {time.monotonic() - start:.0f} s, tables in {out}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
