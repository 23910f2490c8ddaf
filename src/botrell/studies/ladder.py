import argparse
import dataclasses
import math
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import spice
from .sizes import positive

# ladder of the test-voltage generator
VDDT = 1.2    # V
UNITS = 64
CELL_TAPS = tuple(range(49, 41, -1))
BITLINE_TAPS = tuple(range(28, 13, -2))
TAPS = CELL_TAPS + BITLINE_TAPS
LIMIT = 3.0    # mV, 3 sigma at the worst used tap

# candidate units, length x width in um; at 1.0 um, 16.5 um matches the 0.5 x 10 unit in an op, where 16.3 um
# is 1.2 % higher
CANDIDATES = "0.5x10,1.0x16.5"
GRID = 0.005

# kit
LIBRARY = "cornerRES.lib"
MODELS = "resistors_mod_mismatch.lib"
NOMINAL = "res_typ"
MISMATCH = "res_typ_mismatch"
KIT_PARAMETERS = ("smm_rsh", "smm_w", "smm_l", "rzspec", "lhead")

# runs
BATCH = 50    # samples a deck

# seeds stay under 9 digits, because wrdata writes 9 significant digits and each row's seed is read back
SEEDS = 10**8

# units of one sample closer than this, relative, are taken as one draw; the 9 digits of wrdata leave a few 1e-8
FLAT = 1e-5

# the measured sigma at the worst tap must lie within this factor of the hand estimate, either way
AGREE = 1.25


class StudyError(RuntimeError):
    """A run, result file or kit library that gives no usable figure."""


# units

@dataclasses.dataclass(frozen=True)
class Unit:
    length: float    # um
    width: float     # um

    @property
    def name(self):
        return f"l{self.length:g}_w{self.width:g}"

    @property
    def text(self):
        return f"{self.length:g} x {self.width:g}"

    def area(self, heads):
        return self.width * (self.length + heads)


def on_grid(text):
    value = spice.number(text.strip())
    steps = value / GRID
    if value <= 0 or abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{text} um is not a positive size on the {GRID} um grid")
    return round(round(steps) * GRID, 6)


def unit_list(text):
    units = []
    for item in text.split(","):
        length, _, width = item.partition("x")
        try:
            units.append(Unit(on_grid(length), on_grid(width)))
        except ValueError as error:
            raise argparse.ArgumentTypeError(f"{item!r} is not LENGTHxWIDTH in um: {error}") from None
    if len(set(units)) != len(units):
        raise argparse.ArgumentTypeError(f"{text!r} names a unit twice")
    return units


def sample_seeds(seed, samples):
    """samples distinct seeds for ngspice's setseed, drawn from seed; every candidate runs the same ones."""
    rng = np.random.default_rng(seed)
    found = {}
    while len(found) < samples:
        found[int(rng.integers(1, SEEDS))] = None
    return list(found)


# kit mismatch

def kit_parameters(text):
    """The rppd subcircuit's mismatch and end parameters in the kit's units (%um, um^1.5, ohm m, m)."""
    try:
        _, body = spice.subcircuit(text, "rppd")
    except ValueError as error:
        raise StudyError(f"{MODELS}: {error}") from None
    joined = " ".join(body)
    values = {}
    for name in KIT_PARAMETERS:
        found = re.findall(rf"\b{name}\s*=\s*({spice.NUMBER})(?![\w.])", joined, flags=re.IGNORECASE)
        if len(found) != 1:
            raise StudyError(f"{MODELS}: rppd sets {name} {len(found)} times, not once")
        values[name] = spice.number(found[0])
    return values


def body_terms(unit, kit):
    """Relative sigmas of the body's resistance from sheet resistance, length and width, as r3_cmc scales them
    on the drawn size (sw_mmgeo 0)."""
    length, width = unit.length, unit.width
    return {"rsh": kit["smm_rsh"] / 100 / math.sqrt(length * width),
            "l": kit["smm_l"] / math.sqrt(width) / length,
            "w": kit["smm_w"] / math.sqrt(length) / width}


def body_share(unit, kit, resistance):
    """Part of the unit's resistance in the body; the two ends, rzspec over the width each, carry no mismatch."""
    return 1 - 2 * kit["rzspec"] / (unit.width * 1e-6) / resistance


def kit_sigma(unit, kit, resistance):
    return body_share(unit, kit, resistance) * math.hypot(*body_terms(unit, kit).values())


def hand_mv(tap, sigma, vdd=VDDT, units=UNITS):
    """Sigma in mV of tap's voltage for independent units of relative sigma."""
    return vdd * 1e3 * sigma * math.sqrt(tap * (units - tap) / units) / units


# decks

def node(tap):
    return "0" if tap == 0 else "vddt" if tap == UNITS else f"t{tap}"


def ladder(unit, library, section):
    # the enable switch is taken as ideal and the dummy units carry no current, so neither is in the deck
    lines = [f".lib {library} {section}", f"vvddt vddt 0 {VDDT:g}"]
    lines += [f"xr{index} {node(index)} {node(index - 1)} 0 rppd w={unit.width:g}u l={unit.length:g}u"
              for index in range(UNITS, 0, -1)]
    return lines


def nominal_deck(unit, library):
    taps = " ".join(f"tap{tap}" for tap in TAPS)
    control = ["op", "let ladder_i = -i(vvddt)", f"let unit_r = v(vddt) / ladder_i / {UNITS}",
               *(f"let tap{tap} = v({node(tap)})" for tap in TAPS), f"print ladder_i unit_r {taps}"]
    return "\n".join([f"* rppd ladder of {UNITS} units, {unit.text} um, nominal", *ladder(unit, library, NOMINAL),
                      ".control", *control, ".endc", ".end"]) + "\n"


def sample_deck(unit, seeds, library, result):
    """One op a seed, each written as a row of result: the seed, every inner node from the bottom, i(vvddt).
    The first seed runs again at the end, so the reader can check that a seed repeats its draw."""
    vectors = " ".join(f"v({node(tap)})" for tap in range(1, UNITS))
    control = ["set wr_singlescale", "set appendwrite", f"foreach seed {' '.join(map(str, [*seeds, seeds[0]]))}",
               "setseed $seed",
               # mc_source reads the deck again from its file, so every gauss() of the kit is drawn anew at the seed
               "mc_source", "op", "let sample = $seed", f"wrdata {result} sample {vectors} i(vvddt)",
               "destroy all", "end"]
    return "\n".join([f"* rppd ladder of {UNITS} units, {unit.text} um, mismatch, {len(seeds)} seeds",
                      *ladder(unit, library, MISMATCH), ".control", *control, ".endc", ".end"]) + "\n"


# results

def read_nominal(log):
    """(unit resistance in ohm, ladder current in A) of the nominal op; every used tap must sit on its target."""
    values = spice.printed(log, ["ladder_i", "unit_r", *(f"tap{tap}" for tap in TAPS)])
    off = [tap for tap in TAPS if abs(values[f"tap{tap}"] - VDDT * tap / UNITS) > 1e-6]
    if off:
        raise StudyError(f"tap {off[0]} of the nominal ladder is {values[f'tap{off[0]}']:g} V, "
                         f"not {VDDT * off[0] / UNITS:g}")
    if values["unit_r"] <= 0:
        raise StudyError(f"the nominal unit is {values['unit_r']:g} ohm")
    return values["unit_r"], values["ladder_i"]


def read_samples(path, seeds):
    """(node voltages from 0 to VDDT, one row a seed, and ladder currents) of a sample deck's result."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path.name} was not written")
    if not path.read_text().strip():
        raise StudyError(f"{path.name} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StudyError(f"{path.name} cannot be read: {error}") from None
    columns = UNITS + 2    # scale, seed, inner nodes, current
    if data.shape != (len(seeds) + 1, columns) or not np.isfinite(data).all():
        raise StudyError(f"{path.name} does not hold {len(seeds) + 1} finite rows of {columns} values")
    if not np.array_equal(data[:, 1], np.array([*seeds, seeds[0]], float)):
        raise StudyError(f"{path.name} does not hold the seeds in the order run")
    if not np.array_equal(data[0], data[-1]):
        raise StudyError(f"{path.name}: seed {seeds[0]} did not repeat its draw")

    data = data[:-1]
    currents = -data[:, -1]
    if (currents <= 0).any():
        raise StudyError(f"{path.name} holds a ladder current that is not positive")
    voltages = np.hstack([np.zeros((len(data), 1)), data[:, 2:-1], np.full((len(data), 1), VDDT)])
    if len(data) > 1 and len(np.unique(data[:, 2:], axis=0)) != len(data):
        raise StudyError(f"{path.name}: two seeds gave the same draw")
    resistances = np.diff(voltages, axis=1)
    flat = [int(seed) for seed, row in zip(data[:, 1], resistances) if np.ptp(row) < FLAT * row.mean()]
    if flat:
        raise StudyError(f"{path.name}: every unit of seed {flat[0]} has the same resistance, so the units "
                         "share one draw")
    return voltages, currents


def tap_sigmas(voltages):
    """{tap: sigma of its voltage in mV} over the samples, in TAPS order."""
    return {tap: float(np.std(voltages[:, tap], ddof=1)) * 1e3 for tap in TAPS}


def unit_spread(voltages, currents):
    """Relative sigma of the units about the mean of their own sample, over every unit and sample."""
    resistances = np.diff(voltages, axis=1) / currents[:, None]
    return float(np.std(resistances / resistances.mean(axis=1, keepdims=True), ddof=1))


def worst(sigmas):
    """(tap, sigma) of the largest sigma; the first in order among equals."""
    found = None
    for tap, sigma in sigmas.items():
        if found is None or sigma > found[1]:
            found = tap, sigma
    return found


@dataclasses.dataclass
class Candidate:
    unit: Unit
    area: float    # um2, body and heads
    resistance: float | None = None    # ohm, nominal unit
    current: float | None = None       # A, nominal ladder
    sigmas: dict = dataclasses.field(default_factory=dict)    # tap: mV
    spread: float | None = None        # relative, measured
    kit: float | None = None           # relative, from the kit's parameters
    samples: int = 0
    errors: list = dataclasses.field(default_factory=list)

    @property
    def worst(self):
        return worst(self.sigmas)

    @property
    def three_sigma(self):
        return None if not self.sigmas else 3 * self.worst[1]

    @property
    def hand(self):
        """Hand estimate in mV at the worst tap from the kit's relative sigma."""
        return None if self.kit is None or not self.sigmas else hand_mv(self.worst[0], self.kit)

    @property
    def agrees(self):
        if self.hand is None:
            return False
        return 1 / AGREE <= self.worst[1] / self.hand <= AGREE

    @property
    def fit(self):
        return not self.errors and self.three_sigma is not None and self.three_sigma <= LIMIT + 1e-9


def pick(candidates):
    """The fit candidate of least area; the first in order among equals. None if none is fit."""
    return min((candidate for candidate in candidates if candidate.fit), key=lambda candidate: round(candidate.area, 6),
               default=None)


# runs

@dataclasses.dataclass
class Job:
    key: tuple    # ("nominal", unit) or ("samples", unit, batch)
    name: str
    deck: str
    seeds: list = dataclasses.field(default_factory=list)


def study_jobs(units, seeds, library):
    found = []
    for unit in units:
        for start in range(0, len(seeds), BATCH):
            name = f"samples_{unit.name}_{start // BATCH}"
            batch = seeds[start:start + BATCH]
            found.append(Job(("samples", unit, start // BATCH), name,
                             sample_deck(unit, batch, library, f"{name}.txt"), batch))
    found += [Job(("nominal", unit), f"nominal_{unit.name}", nominal_deck(unit, library)) for unit in units]
    return found


def run_job(folder, job):
    """The parsed result of one deck run in folder."""
    result = folder / f"{job.name}.txt"
    result.unlink(missing_ok=True)
    log = spice.run(folder, job.name, job.deck)
    if job.key[0] == "nominal":
        return read_nominal(log)
    return read_samples(result, job.seeds)


def run_workers(folders, jobs, run=run_job):
    """({key: result}, errors): the jobs dealt to the folders in turn, each folder's jobs one after another."""
    results, errors = {}, []
    lock = threading.Lock()
    done = [0]

    def work(folder, share):
        for job in share:
            try:
                value = run(folder, job)
                with lock:
                    results[job.key] = value
            except (StudyError, spice.SpiceError, ValueError, OSError) as error:
                with lock:
                    errors.append(f"{folder.name}/{job.name}: {error}")
            with lock:
                done[0] += 1
                print(f"\r{done[0]}/{len(jobs)} decks", end="", file=sys.stderr, flush=True)

    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        futures = [pool.submit(work, folder, jobs[index::len(folders)]) for index, folder in enumerate(folders)]
        for future in futures:
            future.result()
    print(file=sys.stderr)
    return results, sorted(errors)


def judge(unit, kit, results, batches, samples):
    candidate = Candidate(unit, unit.area(kit["lhead"] * 1e6))
    if ("nominal", unit) not in results:
        candidate.errors.append("no nominal op")
    else:
        candidate.resistance, candidate.current = results["nominal", unit]
        candidate.kit = kit_sigma(unit, kit, candidate.resistance)
    found = [results["samples", unit, batch] for batch in range(batches) if ("samples", unit, batch) in results]
    if len(found) != batches:
        candidate.errors.append(f"{batches - len(found)} of {batches} sample decks gave no result")
        return candidate
    voltages = np.vstack([voltage for voltage, _ in found])
    currents = np.concatenate([current for _, current in found])
    candidate.samples = len(voltages)
    if candidate.samples != samples:
        candidate.errors.append(f"{candidate.samples} samples, not {samples}")
    candidate.sigmas = tap_sigmas(voltages)
    candidate.spread = unit_spread(voltages, currents)
    if candidate.hand is not None and not candidate.agrees:
        candidate.errors.append(f"the sigma at tap {candidate.worst[0]} is {candidate.worst[1] / candidate.hand:.2f} "
                                f"times the hand estimate, outside a factor {AGREE:g}")
    return candidate


# output

def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    return "\n".join("  ".join(str(cell).rjust(width) if column else str(cell).ljust(width)
                               for column, (cell, width) in enumerate(zip(row, widths))).rstrip()
                     for row in [header, *rows])


def figure(value, form):
    return "-" if value is None else f"{value:{form}}"


def report(candidates, kit):
    rows = [["area um2", *(f"{candidate.area:.2f}" for candidate in candidates)],
            ["unit R ohm (op)", *(figure(candidate.resistance, ".3f") for candidate in candidates)],
            ["ladder current mA", *(figure(None if candidate.current is None else candidate.current * 1e3, ".3f")
                                    for candidate in candidates)],
            ["samples", *(str(candidate.samples) for candidate in candidates)]]
    for tap in TAPS:
        mode = "cell" if tap in CELL_TAPS else "bitline"
        rows.append([f"sigma mV tap {tap} ({mode}, {VDDT * 1e3 * tap / UNITS:g} mV)",
                     *(figure(candidate.sigmas.get(tap), ".4f") for candidate in candidates)])
    rows.append(["worst 3 sigma mV", *("-" if candidate.three_sigma is None
                                       else f"{candidate.three_sigma:.3f} at {candidate.worst[0]}"
                                       for candidate in candidates)])
    rows.append(["hand sigma mV at that tap", *(figure(candidate.hand, ".4f") for candidate in candidates)])
    rows.append(["measured / hand", *("-" if candidate.hand is None else f"{candidate.worst[1] / candidate.hand:.3f}"
                                      for candidate in candidates)])
    rows.append(["unit sigma % (kit)", *(figure(None if candidate.kit is None else candidate.kit * 100, ".3f")
                                         for candidate in candidates)])
    rows.append(["unit sigma % (measured)", *(figure(None if candidate.spread is None else candidate.spread * 100,
                                                     ".3f") for candidate in candidates)])
    rows.append([f"fits {LIMIT:g} mV", *("yes" if candidate.fit else "no" for candidate in candidates)])
    lines = [table(["rppd unit l x w um", *(candidate.unit.text for candidate in candidates)], rows), ""]

    lines.append(f"kit ({MODELS}, rppd): smm_rsh {kit['smm_rsh']:g} %um, smm_l {kit['smm_l']:g} um^1.5, "
                 f"smm_w {kit['smm_w']:g} um^1.5, rzspec {kit['rzspec'] * 1e6:g} ohm um an end, "
                 f"heads {kit['lhead'] * 1e6:g} um")
    lines.append("unit sigma (kit) = body share x hypot(smm_rsh / 100 / sqrt(l w), smm_l / sqrt(w) / l, "
                 "smm_w / sqrt(l) / w), l and w in um")
    for candidate in candidates:
        if candidate.kit is None:
            continue
        terms = body_terms(candidate.unit, kit)
        lines.append(f"  {candidate.unit.text}: {body_share(candidate.unit, kit, candidate.resistance):.3f} x "
                     f"hypot({', '.join(f'{name} {value * 100:.3f}' for name, value in terms.items())}) % "
                     f"= {candidate.kit * 100:.3f} %")
    lines.append(f"hand sigma(k) = VDDT x s x sqrt(k ({UNITS} - k) / {UNITS}) / {UNITS}, VDDT {VDDT:g} V, "
                 f"s the unit sigma (kit)")
    return "\n".join(lines) + "\n"


def write_csv(path, candidates):
    lines = ["length_um,width_um,area_um2,unit_ohm,ladder_ma,samples,tap,target_mv,sigma_mv,hand_mv"]
    for candidate in candidates:
        unit = candidate.unit
        for tap, sigma in candidate.sigmas.items():
            hand = "" if candidate.kit is None else f"{hand_mv(tap, candidate.kit):.5f}"
            lines.append(f"{unit.length:g},{unit.width:g},{candidate.area:.4f},{figure(candidate.resistance, '.4f')},"
                         f"{figure(None if candidate.current is None else candidate.current * 1e3, '.5f')},"
                         f"{candidate.samples},{tap},{VDDT * 1e3 * tap / UNITS:g},{sigma:.5f},{hand}")
    Path(path).write_text("\n".join(lines) + "\n")


# study

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.studies.ladder")
    parser.add_argument("--samples", type=positive, required=True, help="mismatch samples a candidate, at least 2")
    parser.add_argument("--seed", type=int, required=True, help="seed from which every sample's seed is drawn")
    parser.add_argument("--workers", type=positive, default=1, help="ngspice runs side by side, one folder each")
    parser.add_argument("--out", type=Path, required=True, help="study folder")
    parser.add_argument("--units", type=unit_list, default=unit_list(CANDIDATES),
                        help=f"candidate units as LENGTHxWIDTH in um (default {CANDIDATES})")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    start, clock = time.monotonic(), time.process_time()

    try:
        if args.samples < 2:
            raise StudyError("a standard deviation needs at least 2 samples")
        if args.seed < 0:
            raise StudyError("the seed must not be negative")
        models = spice.kit() / "models"
        kit = kit_parameters((models / MODELS).read_text())
        drawn = sample_seeds(args.seed, args.samples)
        out.mkdir(parents=True, exist_ok=True)
        (out / "seeds.txt").write_text("".join(f"{seed}\n" for seed in drawn))
        folders = [out / f"worker_{index}" for index in range(args.workers)]
        found = study_jobs(args.units, drawn, models / LIBRARY)
    except (StudyError, spice.SpiceError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    results, errors = run_workers(folders, found)
    batches = math.ceil(args.samples / BATCH)
    candidates = [judge(unit, kit, results, batches, args.samples) for unit in args.units]
    errors += [f"{candidate.unit.text}: {error}" for candidate in candidates for error in candidate.errors]
    write_csv(out / "ladder.csv", candidates)

    print(f"rppd ladder of {UNITS} units from VDDT {VDDT:g} V to an ideal switch, {args.samples} samples a "
          f"candidate, seeds drawn from {args.seed} (listed in {out / 'seeds.txt'}), the same for every candidate")
    print(report(candidates, kit), end="")
    chosen = pick(candidates)
    if chosen is None:
        errors.append(f"no candidate keeps its worst tap within {LIMIT:g} mV at 3 sigma")
    else:
        print(f"picked: {chosen.unit.text} um, {chosen.area:.2f} um2 with heads, worst 3 sigma "
              f"{chosen.three_sigma:.3f} mV at tap {chosen.worst[0]}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(found)} decks, {len(errors)} errors, wall {time.monotonic() - start:.1f} s, cpu "
          f"{time.process_time() - clock + children.ru_utime + children.ru_stime:.1f} s, table in {out / 'ladder.csv'}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
