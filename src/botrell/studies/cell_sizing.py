import argparse
import csv
import dataclasses
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .. import child_environment, spice
from ..cells.bitcell import bitcell
from ..layout import DrawError
from .sizes import positive

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "botrell.limits.toml"
SCHEMATIC = ROOT / "cells" / "brl_bitcell.spice"
CELL = "brl_bitcell"
TYPICAL = "tt"

PD = "0.30,0.35,0.40,0.45,0.50,0.60"
PG = "0.15,0.20,0.25,0.30,0.35,0.40"
PU = 0.15
GRID = 0.005

BENCH = [sys.executable, "-m", "botrell.characterize", "cell"]
FIGURES = ("hold_snm_mv", "read_snm_mv", "write_trip_mv", "leakage_pa", "svnm_mv", "sinm_ua", "wwtv_mv")
LINE = re.compile(rf"\s*(\w+)\s*=\s*({spice.NUMBER})\s*")

DEVICES = {"pd": ("xpd_q", "xpd_qb"), "pg": ("xpg_q", "xpg_qb"), "pu": ("xpu_q", "xpu_qb")}
FAULTS = (("narrowed_pulldown", {"xpd_q": 0.15}, "read_snm"),
          ("widened_pullup", {"xpu_q": 1.0}, "write_trip"))

# a catch this close to the limit is decided by the bench's 1 mV step or by extraction
CATCH_MARGIN = 5.0

# bench failures on a faulted cell that signoff counts as caught: the cell cannot be written or read
STOPS = ("the sweep does not bracket the trip", "one lobe of the butterfly is closed")

# cell-supply window
LADDER_TOP = 1200.0    # mV
LADDER = 32    # ladder units
TAPS = tuple(range(28, 20, -1))
TARGETS = tuple(LADDER_TOP * tap / LADDER for tap in TAPS)    # mV, highest first
HELD_BELOW = 10.0    # mV under the lowest target
HELD_AT = TARGETS[-1] - HELD_BELOW

# held sweep
SWEEP_FLOOR = 500.0    # mV
SWEEP_STEP = 2.5    # mV
STATES = {"q=1": ("xone", "q", "qb"), "q=0": ("xzero", "qb", "q")}    # instance, high node, low node

# generator load
LOAD_CORNER = "ff_hot"
SOURCE = 600.0    # ohm
ASSERTED = 16    # cells on the asserted word line
UNSELECTED = 308    # held cells, word line low
LOAD_LIMIT = 4.5    # mV


class StudyError(RuntimeError):
    """A run, netlist or limits file that gives no usable figure."""


# limits file

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    limit: float
    sense: int    # +1 for a minimum, -1 for a maximum
    unit: str
    corners: tuple
    samples: int = 0
    binding: bool = True

    def margin(self, value):
        return (value - self.limit) * self.sense

    def met(self, value):
        return self.margin(value) >= 0


def load_limits(path=LIMITS):
    """(corners by name in file order, the cell bench's rows) of the limits file."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if TYPICAL not in corners:
        raise StudyError(f"{path} has no corner {TYPICAL}")

    rows = []
    for spec in limits.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench != "cell" or spec.get("cell") != CELL:
            continue
        if figure not in FIGURES:
            raise StudyError(f"{spec['name']}: the bench gives no {figure}")
        if ("min" in spec) == ("max" in spec):
            raise StudyError(f"{spec['name']} needs exactly one of min and max")
        samples = int(spec.get("samples", 0))
        if samples and spec.get("statistic") != "3sigma":
            raise StudyError(f"{spec['name']}: only the 3sigma statistic is known")
        names = tuple(spec.get("corners", [TYPICAL] if samples else corners))
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise StudyError(f"{spec['name']} names corner {unknown[0]}, which the file does not define")
        rows.append(Row(spec["name"], figure, float(spec.get("min", spec.get("max"))), 1 if "min" in spec else -1,
                        spec.get("unit", ""), names, samples, not spec.get("stretch", False)))
    if not rows:
        raise StudyError(f"{path} has no rows for the cell bench of {CELL}")
    return corners, rows


def header(corner, seed=None):
    """Model cards of one corner, or of one mismatch sample at it; the cell holds MOS devices only."""
    title = corner["name"] if seed is None else f"{corner['name']} sample {seed}"
    return f"* {title}\n" + spice.corner_header(corner["process"], corner["temp"], mismatch=seed is not None, seed=seed)


# netlist copy

def resized(text, widths):
    """The netlist with the w= of each named device replaced; every other character is kept."""
    lines = text.splitlines(keepends=True)
    for device, width in widths.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == device]
        if len(found) != 1:
            raise StudyError(f"the netlist holds {len(found)} lines of {device}, not 1")
        line, count = re.subn(r"(?<=\sw=)\S+", f"{width:g}u", lines[found[0]], flags=re.IGNORECASE)
        if count != 1:
            raise StudyError(f"{device} has {count} w= words on its line, not 1")
        lines[found[0]] = line
    return "".join(lines)


def pair_widths(pd, pg, pu):
    sizes = {"pd": pd, "pg": pg, "pu": pu}
    return {device: sizes[kind] for kind, devices in DEVICES.items() for device in devices}


# bench runs

def parse(text):
    """Figures of the bench's output; a line that is not name = number, or a figure missing or repeated, fails."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = LINE.fullmatch(line)
        if not found:
            raise StudyError(f"unparsed bench line {line.strip()!r}")
        name, value = found.groups()
        if name not in FIGURES:
            raise StudyError(f"the bench printed an unknown figure {name}")
        if name in values:
            raise StudyError(f"the bench printed {name} twice")
        values[name] = spice.number(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise StudyError(f"the bench printed no {missing[0]}")
    return values


@dataclasses.dataclass
class Run:
    name: str
    values: dict | None = None
    reason: str = ""


def bench(folder, header_path, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    command = [*BENCH, "--header", str(header_path), "--netlist", str(netlist), "--dir", str(folder),
               "--vdd", f"{vdd:g}", "--cell", CELL]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, env=child_environment())
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = [line for line in result.stderr.splitlines() if line.strip()]
        raise StudyError(f"the bench exited with {result.returncode}: {last[-1] if last else 'no message'}")
    return parse(result.stdout)


def run_one(name, folder, header_path, netlist, vdd):
    try:
        return Run(name, values=bench(folder, header_path, netlist, vdd))
    except (StudyError, ValueError, OSError) as error:
        return Run(name, reason=str(error))


def run_all(tasks, jobs):
    """tasks: {key: (job, run name, folder, header, netlist, vdd)}, each job returning a Run; returns {key: Run}."""
    runs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(*task): key for key, task in tasks.items()}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                runs[futures[future]] = future.result()
                print(f"\r{done}/{len(futures)} runs", end="", file=sys.stderr, flush=True)
        except KeyboardInterrupt:
            pool.shutdown(cancel_futures=True)
            raise
    print(file=sys.stderr)
    return runs


def sample_name(seed):
    return f"{TYPICAL}_sample_{seed}"


# cell-supply runs

def instance(name, netlist):
    """An instance line of the cell with its ports on the supply decks' nets."""
    nets = {"bl": "bl", "blb": "blb", "wl": "wl", "vddc": "vddc", "vss": "0"}
    try:
        ports, _ = spice.subcircuit(Path(netlist).read_text(), CELL)
    except ValueError as error:
        raise StudyError(f"{Path(netlist).name}: {error}") from None
    if sorted(port.lower() for port in ports) != sorted(nets):
        raise StudyError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(port.upper() for port in nets)}")
    return f"{name} {' '.join(nets[port.lower()] for port in ports)} {CELL}"


def supply_deck(title, header_path, netlist, vdd, states, control):
    lines = [f"* {title}", f".include {header_path}", f".include {netlist}"]
    lines += [instance(STATES[state][0], netlist) for state in states]
    lines += [f"vvddc vddc 0 {vdd:g}", f"vwl wl 0 {vdd:g}", f"vbl bl 0 {vdd:g}", f"vblb blb 0 {vdd:g}"]
    settings = []
    for state in states:
        cell, high, low = STATES[state]
        settings.append(f"v({cell}.{high})={vdd:g} v({cell}.{low})=0")
    lines += [".nodeset " + " ".join(settings), ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_points(vdd):
    return int(round((vdd * 1e3 - SWEEP_FLOOR) / SWEEP_STEP)) + 1


def held_limit(supply, high, low):
    """Lowest VDDC in mV down to which a falling sweep holds the cell at every point; None if it never loses it."""
    held = (high > supply / 2) & (low < supply / 2)
    if not held[0]:
        raise StudyError(f"the cell is not held at the first point, {supply[0] * 1e3:.1f} mV")
    if held.all():
        return None
    return round(float(supply[np.argmin(held) - 1]) * 1e3, 6)


def read_held(path, vdd):
    """{state: held limit} of the sweep table, which holds v(high) and v(low) of each state in STATES order."""
    count = sweep_points(vdd)
    try:
        supply, vectors = spice.table(path, 2 * len(STATES), count)
    except ValueError as error:
        raise StudyError(str(error)) from None
    expected = vdd - SWEEP_STEP / 1e3 * np.arange(count)
    if not np.allclose(supply, expected, rtol=0, atol=1e-6):
        raise StudyError(f"{Path(path).name} does not sweep VDDC from {vdd:g} V down in {SWEEP_STEP:g} mV steps")
    limits = {}
    for index, state in enumerate(STATES):
        try:
            limits[state] = held_limit(supply, vectors[2 * index], vectors[2 * index + 1])
        except StudyError as error:
            raise StudyError(f"{state}: {error}") from None
    return limits


def held_run(name, folder, header_path, netlist, vdd):
    """Run with values {state: lowest held VDDC in mV, or None below the sweep}."""
    table_path = folder / "held.txt"
    vectors = " ".join(f"v({cell}.{high}) v({cell}.{low})" for cell, high, low in STATES.values())
    control = [f"dc vvddc {vdd:g} {SWEEP_FLOOR / 1e3:g} -{SWEEP_STEP / 1e3:g}", f"wrdata held.txt {vectors}"]
    try:
        folder.mkdir(parents=True, exist_ok=True)
        table_path.unlink(missing_ok=True)
        deck = supply_deck(f"{CELL} held at low VDDC, {name}", header_path, netlist, vdd, list(STATES), control)
        spice.run(folder, "held", deck)
        return Run(name, values=read_held(table_path, vdd))
    except (StudyError, spice.SpiceError, OSError) as error:
        return Run(name, reason=str(error))


def load_mv(asserted, unselected):
    """The generator's error in mV from the current that one cell of each kind draws from VDDC, in A."""
    # the tap moves with the net current in either direction
    return abs(ASSERTED * asserted + UNSELECTED * unselected) * SOURCE * 1e3


def load_run(name, folder, header_path, netlist, vdd):
    """Run with values {target mV: load mV}, from one operating point a target with the word line high and one low."""
    modes = (("asserted", vdd), ("unselected", 0))
    control = []
    for index, target in enumerate(TARGETS):
        for mode, wordline in modes:
            figure = f"{mode}_{index}"
            control += [f"alter vvddc dc={target / 1e3:g}", f"alter vwl dc={wordline:g}", "op",
                        f"let {figure}_i = -i(vvddc)", f"print {figure}_i"]
    try:
        deck = supply_deck(f"{CELL} load on VDDC, {name}", header_path, netlist, vdd, ["q=1"], control)
        log = spice.run(folder, "load", deck)
        currents = spice.printed(log, [f"{mode}_{index}_i" for index in range(len(TARGETS)) for mode, _ in modes])
    except (StudyError, spice.SpiceError, ValueError, OSError) as error:
        return Run(name, reason=str(error))
    return Run(name, values={target: load_mv(currents[f"asserted_{index}_i"], currents[f"unselected_{index}_i"])
                             for index, target in enumerate(TARGETS)})


# judging

def worst(row, runs):
    """(value, corner) of the row's worst corner among runs that gave figures; the first in order among equals."""
    found = None
    for corner in row.corners:
        run = runs.get(corner)
        if run is None or run.values is None:
            continue
        value = run.values[row.figure]
        if found is None or row.margin(value) < row.margin(found[0]):
            found = value, corner
    return found


def statistic(values):
    """(mean, sample standard deviation, mean minus 3 sigma)."""
    values = np.asarray(values, float)
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean - 3 * sigma


@dataclasses.dataclass
class Fault:
    name: str
    target: Row
    worst: tuple | None = None    # (value, corner) among runs that gave the figure
    stops: list = dataclasses.field(default_factory=list)    # (corner, reason) where the bench cannot write or read
    errors: list = dataclasses.field(default_factory=list)

    @property
    def caught(self):
        if self.errors:
            return False
        return bool(self.stops) or (self.worst is not None and not self.target.met(self.worst[0]))

    @property
    def margin(self):
        """How far past its limit the faulted cell lies; positive when the row fails."""
        return None if self.worst is None else (self.target.limit - self.worst[0]) * self.target.sense

    @property
    def clear(self):
        """Caught by at least CATCH_MARGIN, so that neither the bench's step nor extraction decides it."""
        if not self.caught:
            return False
        return self.worst is None or self.margin >= CATCH_MARGIN - 1e-9


def stopped(reason):
    return reason.startswith("the bench exited with ") and any(phrase in reason for phrase in STOPS)


def judge_fault(name, target, runs):
    """The planted fault on one pair from its runs by corner."""
    fault = Fault(name, target)
    figures = {}
    for corner in target.corners:
        run = runs.get(corner)
        if run is None:
            fault.errors.append(f"no run at {corner}")
        elif run.values is None:
            if stopped(run.reason):
                fault.stops.append((corner, run.reason))
            else:
                fault.errors.append(f"{corner}: {run.reason}")
        elif not math.isfinite(run.values.get(target.figure, math.nan)):
            fault.errors.append(f"{corner}: no {target.figure}")
        else:
            figures[corner] = run
    fault.worst = worst(target, figures)
    return fault


def below(limit, other):
    """Whether held limit lies under other, None being under every figure of the sweep."""
    if other is None:
        return False
    return limit is None or limit < other - 1e-9


def worse_state(limits):
    """(limit, state) of the state held to the highest VDDC; the first in order among equals."""
    found = None
    for state, limit in limits.items():
        if found is None or below(found[0], limit):
            found = limit, state
    return found


def judge_held(corners, runs):
    """({corner: (limit, state)}, errors) from the held runs by corner."""
    held, errors = {}, []
    for corner in corners:
        run = runs.get(corner)
        if run is None:
            errors.append(f"held: no run at {corner}")
        elif run.values is None:
            errors.append(f"held at {corner}: {run.reason}")
        else:
            held[corner] = worse_state(run.values)
    return held, errors


def judge_load(run):
    """({target: load}, errors) from the load run."""
    if run is None:
        return {}, [f"load: no run at {LOAD_CORNER}"]
    if run.values is None:
        return {}, [f"load at {LOAD_CORNER}: {run.reason}"]
    missing = [target for target in TARGETS if target not in run.values]
    if missing:
        return {}, [f"load at {LOAD_CORNER}: no figure at {missing[0]:g} mV"]
    return dict(run.values), []


@dataclasses.dataclass
class Verdict:
    pd: float
    pg: float
    pu: float
    width: float | None = None
    height: float | None = None
    area: float | None = None
    worst: dict = dataclasses.field(default_factory=dict)    # row name: (value, corner)
    spread: dict = dataclasses.field(default_factory=dict)   # row name: (mean, sigma, mean - 3 sigma)
    misses: list = dataclasses.field(default_factory=list)   # binding rows not met
    errors: list = dataclasses.field(default_factory=list)   # runs that gave no figures, or no layout
    faults: dict = dataclasses.field(default_factory=dict)   # fault name: Fault, for met pairs
    held: dict = dataclasses.field(default_factory=dict)     # corner: (lowest held VDDC in mV or None, state)
    load: dict = dataclasses.field(default_factory=dict)     # target mV: load mV at LOAD_CORNER
    held_errors: list = dataclasses.field(default_factory=list)
    load_errors: list = dataclasses.field(default_factory=list)

    @property
    def met(self):
        return not self.misses and not self.errors

    @property
    def clear(self):
        return (all(name in self.faults for name, _, _ in FAULTS)
                and all(fault.clear for fault in self.faults.values()))

    @property
    def worst_held(self):
        """(limit, corner, state) of the corner held to the highest VDDC; the first in order among equals."""
        found = None
        for corner, (limit, state) in self.held.items():
            if found is None or below(found[0], limit):
                found = limit, corner, state
        return found

    @property
    def held_margin(self):
        """HELD_AT less the worst held limit; for a cell never lost, the margin to the end of the sweep."""
        worst = self.worst_held
        return None if worst is None else HELD_AT - (SWEEP_FLOOR if worst[0] is None else worst[0])

    @property
    def held_ok(self):
        return bool(self.held) and not self.held_errors and self.held_margin >= -1e-9

    @property
    def worst_load(self):
        """(load, target) of the target with the largest load; the first in order among equals."""
        found = None
        for target, load in self.load.items():
            if found is None or load > found[0]:
                found = load, target
        return found

    @property
    def load_margin(self):
        worst = self.worst_load
        return None if worst is None else LOAD_LIMIT - worst[0]

    @property
    def load_ok(self):
        return bool(self.load) and not self.load_errors and self.load_margin >= -1e-9

    @property
    def fit(self):
        """Meets every binding row, is drawn, catches every fault clearly, is held and loads VDDC within budget."""
        return self.met and self.area is not None and self.clear and self.held_ok and self.load_ok

    def value(self, row):
        if row.samples:
            return self.spread[row.name][2] if row.name in self.spread else None
        return self.worst[row.name][0] if row.name in self.worst else None


def judge(pd, pg, pu, rows, runs, samples):
    """Verdict of one pair from its runs, by run name (corner names and TYPICAL_sample_SEED)."""
    verdict = Verdict(pd, pg, pu)
    verdict.errors = [f"{run.name}: {run.reason}" for run in runs.values() if run.values is None]
    for row in rows:
        if row.samples:
            names = [sample_name(seed) for seed in range(1, samples + 1)]
            missing = [name for name in names if name not in runs]
            if missing:
                verdict.errors.append(f"{row.name}: no run {missing[0]}")
            values = [runs[name].values[row.figure] for name in names
                      if name in runs and runs[name].values is not None]
            if len(values) == len(names) and len(values) >= 2:
                verdict.spread[row.name] = statistic(values)
                if verdict.spread[row.name][1] == 0:
                    verdict.errors.append(f"{row.name}: the {len(values)} samples do not vary")
        else:
            missing = [corner for corner in row.corners if corner not in runs]
            if missing:
                verdict.errors.append(f"{row.name}: no run at {missing[0]}")
            found = worst(row, runs)
            if found is not None:
                verdict.worst[row.name] = found
        value = verdict.value(row)
        if row.binding and value is not None and not row.met(value):
            verdict.misses.append(row.name)
    return verdict


def drawn(pd, pg, pu):
    """(width, height, area) of the cell drawn with the same sizes on both halves."""
    cell = bitcell(pd_q=pd, pd_qb=pd, pg_q=pg, pg_qb=pg, pu_q=pu, pu_qb=pu)
    return cell.width, cell.height, cell.area


def draw(verdict):
    try:
        verdict.width, verdict.height, verdict.area = drawn(verdict.pd, verdict.pg, verdict.pu)
    except DrawError as error:
        verdict.errors.append(f"layout: {error}")


def pick(verdicts):
    """The fit pair of least drawn area, then least PD + PG, then least PD; None if no pair is fit."""
    fit = [verdict for verdict in verdicts if verdict.fit]
    return min(fit, key=lambda verdict: (round(verdict.area, 6), round(verdict.pd + verdict.pg, 6), verdict.pd),
               default=None)


def unfit(verdicts):
    """Why no pair is fit."""
    met = [verdict for verdict in verdicts if verdict.met]
    if not met:
        return "no pair meets every binding row"
    return (f"none of the {len(met)} pairs that meet every binding row passes all three checks "
            f"({sum(verdict.clear for verdict in met)} catch both planted faults by {CATCH_MARGIN:g} mV, "
            f"{sum(verdict.held_ok for verdict in met)} are held at {HELD_AT:g} mV at every corner, "
            f"{sum(verdict.load_ok for verdict in met)} keep the VDDC load within {LOAD_LIMIT:g} mV)")


# output

def um(width):
    return f"{width:.3f}" if round(width * 1000) % 10 else f"{width:.2f}"


def label(pd, pg):
    return f"pd{um(pd)}_pg{um(pg)}"


def suffix(row):
    return f"_{row.unit.lower()}" if row.unit else ""


def columns(rows, corners):
    names = ["pd_um", "pg_um", "pu_um", "width_um", "height_um", "area_um2"]
    for row in rows:
        if row.samples:
            names += [f"{row.name}_mean{suffix(row)}", f"{row.name}_sigma{suffix(row)}", f"{row.name}{suffix(row)}"]
        else:
            names += [f"{row.name}{suffix(row)}", f"{row.name}_corner"]
        if row.binding:
            names.append(f"{row.name}_margin{suffix(row)}")
    names.append("met")
    for fault, _, target in FAULTS:
        unit = suffix(next(row for row in rows if row.name == target))
        names += [f"{fault}_{target}{unit}", f"{fault}_corner", f"{fault}_margin{unit}", f"{fault}_stops",
                  f"{fault}_caught"]
    names += ["held_mv", "held_corner", "held_state", "held_margin_mv", *(f"held_{corner}_mv" for corner in corners)]
    names += ["load_mv", "load_target_mv", "load_margin_mv"]
    return names + ["fit", "reason"]


def area(value):
    return f"{round(value, 6):g}"


def held_text(limit, digits=1):
    return f"<{SWEEP_FLOOR:g}" if limit is None else f"{limit:.{digits}f}"


def held_margin_text(verdict, form="+.1f"):
    """The margin, marked as a bound when no corner loses the cell in the sweep."""
    bound = ">" if verdict.worst_held[0] is None else ""
    return f"{bound}{verdict.held_margin:{form}}"


def caught(fault):
    if fault is None:
        return "-"
    if fault.errors:
        return "error"
    return "yes" if fault.clear else "narrowly" if fault.caught else "no"


def reasons(verdict):
    found = [f"{name} not met" for name in verdict.misses] + verdict.errors
    for fault in verdict.faults.values():
        found += [f"{fault.name} {error}" for error in fault.errors]
        if not fault.errors and not fault.caught:
            found.append(f"{fault.name} not caught")
        elif not fault.errors and not fault.clear:
            found.append(f"{fault.name} caught by less than {CATCH_MARGIN:g} mV")
    found += verdict.held_errors + verdict.load_errors
    if verdict.held and not verdict.held_errors and not verdict.held_ok:
        limit, corner, state = verdict.worst_held
        found.append(f"held only down to {limit:g} mV at {corner} ({state}), not {HELD_AT:g}")
    if verdict.load and not verdict.load_errors and not verdict.load_ok:
        load, target = verdict.worst_load
        found.append(f"VDDC load {load:.2f} mV at {target:g} mV, over {LOAD_LIMIT:g}")
    return found


def csv_row(verdict, rows, corners):
    cells = [um(verdict.pd), um(verdict.pg), um(verdict.pu)]
    if verdict.area is None:
        cells += ["", "", ""]
    else:
        cells += [um(verdict.width), um(verdict.height), area(verdict.area)]
    for row in rows:
        if row.samples:
            cells += [f"{number:.2f}" for number in verdict.spread[row.name]] if row.name in verdict.spread else ["", "", ""]
        else:
            value, corner = verdict.worst.get(row.name, (None, ""))
            cells += ["" if value is None else f"{value:.2f}", corner]
        if row.binding:
            value = verdict.value(row)
            cells.append("" if value is None else f"{row.margin(value):.2f}")
    cells.append("yes" if verdict.met else "no")
    for name, _, _ in FAULTS:
        fault = verdict.faults.get(name)
        if fault is None or fault.worst is None:
            cells += ["", "", ""]
        else:
            cells += [f"{fault.worst[0]:.2f}", fault.worst[1], f"{fault.margin:.2f}"]
        cells += ["" if fault is None else " ".join(corner for corner, _ in fault.stops), caught(fault)]
    if verdict.worst_held is None:
        cells += ["", "", "", ""]
    else:
        limit, corner, state = verdict.worst_held
        cells += [held_text(limit, 2), corner, state, held_margin_text(verdict, ".2f")]
    cells += [held_text(verdict.held[corner][0], 2) if corner in verdict.held else "" for corner in corners]
    if verdict.worst_load is None:
        cells += ["", "", ""]
    else:
        load, target = verdict.worst_load
        cells += [f"{load:.3f}", f"{target:g}", f"{verdict.load_margin:.3f}"]
    return cells + ["yes" if verdict.fit else "no", "; ".join(reasons(verdict))]


def write_csv(path, verdicts, rows, corners):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns(rows, corners))
        writer.writerows(csv_row(verdict, rows, corners) for verdict in verdicts)


def text_table(verdicts, rows):
    by_name = {row.name: row for row in rows}
    header = ["PD", "PG", "cell um", "area um2"]
    for row in rows:
        header.append(" ".join(filter(None, [row.name, "m-3s" if row.samples else "", row.unit])))
    header.append("met")
    for fault, _, target in FAULTS:
        header += [" ".join(filter(None, [fault, by_name[target].unit])), "caught"]
    header += ["held mV", "margin", "load mV", "margin", "fit"]
    lines = []
    for verdict in verdicts:
        cells = [um(verdict.pd), um(verdict.pg)]
        if verdict.area is None:
            cells += ["-", "-"]
        else:
            cells += [f"{um(verdict.width)} x {um(verdict.height)}", area(verdict.area)]
        for row in rows:
            value = verdict.value(row)
            if value is None:
                cells.append("-")
            elif row.samples or len(row.corners) == 1:
                cells.append(f"{value:.1f}")
            else:
                cells.append(f"{value:.1f} {verdict.worst[row.name][1]}")
        cells.append("yes" if verdict.met else "no")
        for name, _, _ in FAULTS:
            fault = verdict.faults.get(name)
            cells.append("-" if fault is None or fault.worst is None else f"{fault.worst[0]:.1f} {fault.worst[1]}")
            cells.append(caught(fault))
        if verdict.held_errors:
            cells += ["error", "-"]
        elif verdict.worst_held is None:
            cells += ["-", "-"]
        else:
            limit, corner, _ = verdict.worst_held
            cells += [f"{held_text(limit)} {corner}", held_margin_text(verdict)]
        if verdict.load_errors:
            cells += ["error", "-"]
        elif verdict.worst_load is None:
            cells += ["-", "-"]
        else:
            load, target = verdict.worst_load
            cells += [f"{load:.2f} at {target:g}", f"{verdict.load_margin:+.2f}"]
        cells.append("yes" if verdict.fit else "no")
        lines.append(cells)
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header, *lines]) + "\n"


def notes(verdicts):
    """Failed runs of each pair, and the corners where a faulted cell stops the bench."""
    lines = []
    for verdict in verdicts:
        name = label(verdict.pd, verdict.pg)
        lines += [f"{name} {error}" for error in verdict.errors]
        for fault in verdict.faults.values():
            lines += [f"{name} {fault.name} {error}" for error in fault.errors]
            corners = {}
            for corner, reason in fault.stops:
                corners.setdefault(reason, []).append(corner)
            lines += [f"{name} {fault.name} stops at {', '.join(names)}: {reason}" for reason, names in corners.items()]
        lines += [f"{name} {error}" for error in verdict.held_errors + verdict.load_errors]
    return lines


def summary(chosen, rows):
    margins = ", ".join(f"{row.name} {row.margin(chosen.value(row)):+.1f} {row.unit}" for row in rows if row.binding)
    lines = [f"picked: PD {um(chosen.pd)} um, PG {um(chosen.pg)} um, PU {um(chosen.pu)} um, "
             f"cell {um(chosen.width)} x {um(chosen.height)} um, {area(chosen.area)} um2",
             f"  margins {margins}"]
    for fault in chosen.faults.values():
        row = fault.target
        if fault.worst is None:
            figure = f"no {row.name} figure"
        else:
            value, corner = fault.worst
            figure = (f"worst {row.name} {value:.1f} {row.unit} at {corner}, "
                      f"{fault.margin:+.1f} {row.unit} past {row.limit:g}")
        stops = f", bench stops at {', '.join(corner for corner, _ in fault.stops)}" if fault.stops else ""
        lines.append(f"  {fault.name}: {figure}{stops}")

    limit, corner, state = chosen.worst_held
    held = ", ".join(f"{name} {held_text(value)}" for name, (value, _) in chosen.held.items())
    lines.append(f"  held down to (mV, worse of q=1 and q=0): {held}")
    lines.append(f"    worst {held_text(limit)} mV at {corner} ({state}), "
                 f"{held_margin_text(chosen)} mV under {HELD_AT:g}")
    load, target = chosen.worst_load
    loads = ", ".join(f"{value:.2f} at {name:g}" for name, value in chosen.load.items())
    lines.append(f"  VDDC load at {LOAD_CORNER} (mV at target mV): {loads}")
    lines.append(f"    worst {load:.2f} mV at {target:g} mV, {chosen.load_margin:+.2f} mV within {LOAD_LIMIT:g}")
    return "\n".join(lines) + "\n"


# study

def write_headers(out, corners, samples):
    """Header paths and supplies by run name: every corner, then the samples at TYPICAL."""
    folder = out / "headers"
    folder.mkdir(parents=True, exist_ok=True)
    cards = {}
    for name, corner in corners.items():
        cards[name] = folder / f"{name}.spice", corner["vdd"]
        cards[name][0].write_text(header(corner))
    for seed in range(1, samples + 1):
        name = sample_name(seed)
        cards[name] = folder / f"{name}.spice", corners[TYPICAL]["vdd"]
        cards[name][0].write_text(header(corners[TYPICAL], seed))
    return cards


def grouped(runs):
    """{(group, run name): Run} as {group: {run name: Run}}."""
    groups = {}
    for (group, name), run in runs.items():
        groups.setdefault(group, {})[name] = run
    return groups


def sweep(args, cards, rows):
    schematic = args.netlist.read_text()
    pairs = [(pd, pg) for pd in args.pd for pg in args.pg if pg <= pd]
    tasks = {}
    for pd, pg in pairs:
        folder = args.out / label(pd, pg)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / f"{CELL}.spice"
        netlist.write_text(resized(schematic, pair_widths(pd, pg, args.pu)))
        for name, (path, vdd) in cards.items():
            tasks[(pd, pg), name] = (run_one, name, folder / name, path, netlist, vdd)

    groups = grouped(run_all(tasks, args.jobs))
    verdicts = [judge(pd, pg, args.pu, rows, groups[pd, pg], args.samples) for pd, pg in pairs]
    for verdict in verdicts:
        draw(verdict)
    return verdicts


def fault_sweep(args, cards, corners, rows, verdicts):
    """Each planted fault on each met pair, at every corner; fills in verdict.faults."""
    schematic = args.netlist.read_text()
    by_name = {row.name: row for row in rows}
    met = [verdict for verdict in verdicts if verdict.met]
    tasks = {}
    for verdict in met:
        base = pair_widths(verdict.pd, verdict.pg, verdict.pu)
        for fault, change, _ in FAULTS:
            folder = args.out / "faults" / label(verdict.pd, verdict.pg) / fault
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / f"{CELL}.spice"
            netlist.write_text(resized(schematic, {**base, **change}))
            for name in corners:
                path, vdd = cards[name]
                tasks[(verdict.pd, verdict.pg, fault), name] = (run_one, name, folder / name, path, netlist, vdd)

    groups = grouped(run_all(tasks, args.jobs)) if tasks else {}
    for verdict in met:
        for fault, _, target in FAULTS:
            runs = groups.get((verdict.pd, verdict.pg, fault), {})
            verdict.faults[fault] = judge_fault(fault, by_name[target], runs)


def supply_sweep(args, cards, corners, verdicts):
    """Held limits at every corner and the VDDC load at LOAD_CORNER of each met pair; fills in the verdicts."""
    met = [verdict for verdict in verdicts if verdict.met]
    tasks = {}
    for verdict in met:
        name = label(verdict.pd, verdict.pg)
        netlist = args.out / name / f"{CELL}.spice"
        for corner in corners:
            path, vdd = cards[corner]
            tasks[(verdict.pd, verdict.pg, "held"), corner] = (held_run, corner, args.out / "held" / name / corner,
                                                              path, netlist, vdd)
        path, vdd = cards[LOAD_CORNER]
        tasks[(verdict.pd, verdict.pg, "load"), LOAD_CORNER] = (load_run, LOAD_CORNER, args.out / "load" / name,
                                                               path, netlist, vdd)

    groups = grouped(run_all(tasks, args.jobs)) if tasks else {}
    for verdict in met:
        verdict.held, verdict.held_errors = judge_held(corners, groups.get((verdict.pd, verdict.pg, "held"), {}))
        loads = groups.get((verdict.pd, verdict.pg, "load"), {})
        verdict.load, verdict.load_errors = judge_load(loads.get(LOAD_CORNER))


def width(text):
    try:
        value = spice.number(text.strip())
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a width in um") from None
    steps = value / GRID
    if value <= 0 or abs(steps - round(steps)) > 1e-6:
        raise argparse.ArgumentTypeError(f"{text} um is not a positive width on the {GRID} um grid")
    return round(round(steps) * GRID, 6)


def width_list(text):
    widths = [width(item) for item in text.split(",")]
    if len(set(widths)) != len(widths):
        raise argparse.ArgumentTypeError(f"{text!r} names a width twice")
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.studies.cell_sizing")
    parser.add_argument("--out", type=Path, required=True, help="study folder, one run folder a pair and corner")
    parser.add_argument("--jobs", type=positive, default=1, help="bench runs side by side (default 1)")
    parser.add_argument("--pd", type=width_list, default=PD, help=f"pull-down widths in um (default {PD})")
    parser.add_argument("--pg", type=width_list, default=PG, help=f"pass-gate widths in um (default {PG})")
    parser.add_argument("--pu", type=width, default=PU, help=f"pull-up width in um (default {PU})")
    parser.add_argument("--samples", type=positive, help="mismatch samples at tt (default: the limits file's)")
    parser.add_argument("--netlist", type=Path, default=SCHEMATIC, help="bitcell schematic (default cells/brl_bitcell.spice)")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file (default signoff/botrell.limits.toml)")
    args = parser.parse_args(argv)
    args.out = args.out.resolve()
    start = time.monotonic()

    try:
        corners, rows = load_limits(args.limits)
        by_name = {row.name: row for row in rows}
        for fault, _, target in FAULTS:
            if target not in by_name or by_name[target].samples:
                raise StudyError(f"{fault} must fail {target}, which is no corner row of the limits file")
        if LOAD_CORNER not in corners:
            raise StudyError(f"the limits file has no corner {LOAD_CORNER}, where the VDDC load is taken")
        samples = max(row.samples for row in rows)
        args.samples = args.samples or samples
        if samples and args.samples < 2:
            raise StudyError("a standard deviation needs at least 2 samples")
        spice.kit()

        cards = write_headers(args.out, corners, args.samples)
        verdicts = sweep(args, cards, rows)
        fault_sweep(args, cards, corners, rows, verdicts)
        supply_sweep(args, cards, corners, verdicts)
        write_csv(args.out / "sizes.csv", verdicts, rows, corners)
    except (StudyError, spice.SpiceError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    print(text_table(verdicts, rows), end="")
    print("".join(f"{line}\n" for line in notes(verdicts)), end="")
    chosen = pick(verdicts)
    print(f"{len(verdicts)} pairs, {sum(verdict.met for verdict in verdicts)} met, "
          f"{sum(verdict.met and verdict.clear for verdict in verdicts)} catch both faults, "
          f"{sum(verdict.held_ok for verdict in verdicts)} held at {HELD_AT:g} mV, "
          f"{sum(verdict.load_ok for verdict in verdicts)} load within {LOAD_LIMIT:g} mV, "
          f"{sum(verdict.fit for verdict in verdicts)} fit, "
          f"{time.monotonic() - start:.0f} s, table in {args.out / 'sizes.csv'}")
    if chosen is None:
        print(f"no pick: {unfit(verdicts)}")
        return 1
    print(summary(chosen, rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
