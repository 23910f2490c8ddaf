import argparse
import collections
import contextlib
import dataclasses
import os
import re
import shlex
import shutil
import signal
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from ..checks.kit_lvs import MOS, KitError, circuits, compare, kit_script, last_words, run_tool
from ..compiler.compile import CELLS
from ..compiler.plan import LEAST, MOST, array_name
from ..lef import NUMBER, macro_size

SIZES = "2x2,3x5,4x12,12x4,8x8,9x9,16x16,17x31,32x32"
LIMITS = {"compile": 300, "drc": 1800, "lvs": 1800}
MARKERS = 3

# density is a chip rule met by fill, so a bare array fails it whatever its layout
DRC_SWITCHES = ["--mp=1", "--density_thr=1", "--no_density"]
DRC_FINISHED = ("Running IHP-SG13G2 main checks", "Completed running Sg13g2_maximal checks")
DECKS = ("DRC runs the kit main and extra rules (LU.a and LU.b among them) without density or antenna, "
         "LVS runs the kit deck in deep mode with strict ports")


running = set()
running_lock = threading.Lock()
stopping = threading.Event()


class StudyError(KitError):
    """A step that did not run, or whose output cannot be read."""


def size(text):
    found = re.fullmatch(r"(\d+)x(\d+)", text.strip())
    if not found:
        raise argparse.ArgumentTypeError(f"{text!r} is not ROWSxCOLUMNS")
    rows, cols = int(found[1]), int(found[2])
    if not (LEAST <= rows <= MOST and LEAST <= cols <= MOST):
        raise argparse.ArgumentTypeError(f"{text}: rows and columns must be {LEAST} to {MOST}")
    return rows, cols


def size_list(text):
    sizes = [size(item) for item in text.split(",")]
    if len(set(sizes)) != len(sizes):
        raise argparse.ArgumentTypeError(f"{text!r} names a size twice")
    return sizes


def positive(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return int(text)


# spice reading

def census(text, top):
    """(cells placed in top, devices under top) of a hierarchical netlist."""
    found = circuits(text)
    if top.lower() not in found:
        raise StudyError(f"the netlist has no subcircuit {top}")
    counted = {}

    def devices(name):
        if name not in counted:
            total = 0
            for letter, target in found[name]:
                if letter == "m" or (target not in found and MOS.fullmatch(target)):
                    total += 1
                elif target in found:
                    total += devices(target)
                else:
                    raise StudyError(f"{name} calls {target}, which is neither a subcircuit nor a kit MOS model")
            counted[name] = total
        return counted[name]

    return len(found[top.lower()]), devices(top.lower())


def lef_area(text, name):
    size = macro_size(text, name)
    if size is None:
        raise StudyError(f"the LEF gives {name} no SIZE")
    return size[0] * size[1]


# report reading

def category_path(text):
    """An item's category as a name; a quoted part may hold dots, dots outside quotes nest."""
    parts = re.findall(r"'((?:[^'\\]|\\.)*)'|([^.']+)", text.strip())
    if not parts or "".join(quoted + plain for quoted, plain in parts) == "":
        raise StudyError(f"empty category {text!r}")
    return ".".join(quoted or plain for quoted, plain in parts)


def declared(element, prefix=""):
    names = set()
    for category in element.findall("category"):
        name = category.findtext("name", "").strip()
        if not name:
            raise StudyError("a category has no name")
        full = prefix + name
        names.add(full)
        inner = category.find("categories")
        if inner is not None:
            names |= declared(inner, full + ".")
    return names


def centre(values):
    """Centre in um of the first marker shape, or None for a marker without coordinates."""
    for value in values:
        points = re.findall(rf"({NUMBER}),({NUMBER})", value.text or "")
        if points:
            xs = [float(x) for x, _ in points]
            ys = [float(y) for _, y in points]
            return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    return None


def drc_items(path):
    """(rule, cell, centre) of every marker in a KLayout report database, in file order."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise StudyError(f"no DRC report at {path}") from None
    except ElementTree.ParseError as error:
        raise StudyError(f"garbled DRC report {path}: {error}") from None
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise StudyError(f"{path} is not a KLayout report database with categories and items")

    names = declared(categories)
    found = []
    for item in items.findall("item"):
        rule = category_path(item.findtext("category", ""))
        if rule not in names:
            raise StudyError(f"{path}: a marker of {rule!r}, a category the report does not declare")
        values = item.find("values")
        found.append((rule, item.findtext("cell", "").strip(), centre([] if values is None else values)))
    return found


def counts(items):
    return dict(collections.Counter(rule for rule, _, _ in items))


def worst(tally):
    """The rule with the most markers, the first by name among equals."""
    return min(tally.items(), key=lambda pair: (-pair[1], pair[0]))


# steps

@dataclasses.dataclass
class Outcome:
    size: str
    folder: Path
    cells: int | None = None
    devices: int | None = None
    area: float | None = None
    converted: int | None = None
    seconds: dict = dataclasses.field(default_factory=dict)
    drc: list | None = None    # markers, empty when clean
    lvs: bool | None = None
    lvs_summary: str = ""
    errors: dict = dataclasses.field(default_factory=dict)

    @property
    def missed(self):
        return bool(self.errors) or self.drc != [] or self.lvs is not True


@contextlib.contextmanager
def watched(process):
    """Keep the process on the list that an interrupt ends."""
    with running_lock:
        running.add(process.pid)
    try:
        yield
    finally:
        with running_lock:
            running.discard(process.pid)


def tool(outcome, step, command, limit):
    """Run one tool in the size's folder with its own log; returns the exit code, a time-out fails."""
    if stopping.is_set():
        (outcome.folder / f"{step}.cmd").write_text(shlex.join(command) + "\n")
        raise StudyError(f"{step} not started, the study was interrupted")
    start = time.monotonic()
    try:
        return run_tool(command, outcome.folder, step, limit, watch=watched)
    except KitError as error:
        raise StudyError(str(error)) from None
    finally:
        outcome.seconds[step] = time.monotonic() - start


def compile_step(outcome, rows, cols, cells):
    name = array_name(rows, cols)
    command = [sys.executable, "-m", "botrell", "compile", "--rows", str(rows), "--cols", str(cols),
               "--out", str(outcome.folder), "--cells", str(cells)]
    code = tool(outcome, "compile", command, LIMITS["compile"])
    if code != 0:
        raise StudyError(f"the compiler exited with {code}: {last_words(outcome.folder / 'compile.log')}")
    views = {kind: outcome.folder / kind / f"{name}.{kind}" for kind in ("gds", "spice", "lef")}
    missing = [str(path) for path in views.values() if not path.is_file()]
    if missing:
        raise StudyError(f"the compiler wrote no {missing[0]}")
    outcome.cells, outcome.devices = census(views["spice"].read_text(), name)
    outcome.area = lef_area(views["lef"].read_text(), name)
    return views


def drc_step(outcome, views):
    name = views["gds"].stem
    run = outcome.folder / "drc"
    command = kit_script("drc") + [f"--path={views['gds']}", f"--topcell={name}", f"--run_dir={run}", *DRC_SWITCHES]
    code = tool(outcome, "drc", command, LIMITS["drc"])
    try:
        items = drc_items(run / f"{name}_{name}_full.lyrdb")
    except StudyError as error:
        raise StudyError(f"{error}, run_drc.py exited with {code}: {last_words(outcome.folder / 'drc.log')}") from None
    log = (outcome.folder / "drc.log").read_text(errors="replace")
    for phrase in DRC_FINISHED:
        if phrase not in log:
            raise StudyError(f"drc.log lacks {phrase!r}, so a deck did not run")
    if "Error parsing" in log:
        raise StudyError("run_drc.py skipped a report it could not parse when merging")
    if code != (1 if items else 0):
        raise StudyError(f"run_drc.py exited with {code} and its report holds {len(items)} markers: "
                         f"{last_words(outcome.folder / 'drc.log')}")
    outcome.drc = items


def lvs_step(outcome, views):
    def run(command, folder, step):
        return tool(outcome, step, command, LIMITS["lvs"])

    name = views["gds"].stem
    outcome.lvs, detail, outcome.converted = compare(views["gds"], views["spice"], name, outcome.folder, run)
    if not outcome.lvs:
        outcome.lvs_summary = detail


def run_size(rows, cols, out, cells):
    outcome = Outcome(f"{rows}x{cols}", out / f"{rows}x{cols}")
    shutil.rmtree(outcome.folder, ignore_errors=True)
    outcome.folder.mkdir(parents=True)
    try:
        views = compile_step(outcome, rows, cols, cells)
    except (KitError, OSError) as error:
        outcome.errors["compile"] = str(error)
        return outcome
    for step, action in (("drc", drc_step), ("lvs", lvs_step)):
        try:
            action(outcome, views)
        except (KitError, OSError) as error:
            outcome.errors[step] = str(error)
    return outcome


# table

def seconds(outcome, step):
    if step == "compile" and step in outcome.errors:
        return "miss"
    value = outcome.seconds.get(step)
    return "-" if value is None else f"{value:.1f}"


def drc_cell(outcome):
    if "drc" in outcome.errors:
        return "miss"
    if outcome.drc is None:
        return "not run"
    if not outcome.drc:
        return "clean"
    tally = counts(outcome.drc)
    rule, count = worst(tally)
    return f"{len(outcome.drc)} in {len(tally)} rules, worst {rule} {count}"


def lvs_cell(outcome):
    if "lvs" in outcome.errors:
        return "miss"
    if outcome.lvs is None:
        return "not run"
    return "match" if outcome.lvs else "mismatch"


def marker(rule, cell, where):
    place = "" if where is None else f" at ({where[0]:.3f}, {where[1]:.3f}) um"
    return f"{rule}{place} in {cell or 'the top cell'}"


def misses(outcome):
    lines = [f"{outcome.size} {step}: {error}" for step, error in outcome.errors.items()]
    if outcome.drc:
        tally = ", ".join(f"{rule} {count}" for rule, count in sorted(counts(outcome.drc).items()))
        first = "; ".join(marker(*item) for item in outcome.drc[:MARKERS])
        lines.append(f"{outcome.size} drc: {tally}. First {first}")
    if outcome.lvs is False:
        lines.append(f"{outcome.size} lvs: mismatch, {outcome.lvs_summary}")
    return lines


def table(outcomes, out, wall=None):
    header = ["size", "cells in grid", "devices", "area um2", "compile s", "DRC result", "DRC s", "LVS result", "LVS s"]
    rows = [[outcome.size, "-" if outcome.cells is None else str(outcome.cells),
             "-" if outcome.devices is None else str(outcome.devices),
             "-" if outcome.area is None else f"{outcome.area:.1f}",
             seconds(outcome, "compile"), drc_cell(outcome), seconds(outcome, "drc"),
             lvs_cell(outcome), seconds(outcome, "lvs")] for outcome in outcomes]
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(cells):
        return ("   " + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths))).rstrip()

    text = ["Array size sweep", "================", "", f".. table:: {DECKS}", "", rule, line(header), rule,
            *(line(row) for row in rows), rule, ""]
    converted = sorted({outcome.converted for outcome in outcomes if outcome.converted is not None})
    text.append(f"Every size runs in {out}/ROWSxCOLUMNS, each step with its command line in STEP.cmd and its "
                f"output in STEP.log. The LVS reads NAME_lvs.spice, a copy of the compiled netlist in which the "
                f"{' or '.join(map(str, converted)) or 'no'} X calls of kit MOS models are written as M elements.")
    if wall is not None:
        text.append(f"The study took {wall:.0f} s.")
    found = [line for outcome in outcomes for line in misses(outcome)]
    if found:
        text += ["", "Misses", "------", "", *(f"- {line}" for line in found)]
    return "\n".join(text) + "\n"


def stop_running():
    stopping.set()
    with running_lock:
        for pid in running:
            try:
                os.killpg(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.studies.sizes")
    parser.add_argument("--out", type=Path, required=True, help="study folder, one run folder a size")
    parser.add_argument("--sizes", type=size_list, default=size_list(SIZES), help=f"ROWSxCOLUMNS list (default {SIZES})")
    parser.add_argument("--jobs", type=positive, default=1, help="sizes run side by side (default 1)")
    parser.add_argument("--cells", type=Path, default=CELLS, help="leaf schematics (default: the project's cells/)")
    args = parser.parse_args(argv)
    out, cells = args.out.resolve(), args.cells.resolve()
    try:
        for kind in ("drc", "lvs"):
            kit_script(kind)
    except KitError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    # largest first, so the long runs overlap the short ones
    order = sorted(args.sizes, key=lambda pair: -pair[0] * pair[1])
    start = time.monotonic()
    outcomes = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(run_size, rows, cols, out, cells): (rows, cols) for rows, cols in order}
        try:
            for done, job in enumerate(as_completed(jobs), 1):
                rows, cols = jobs[job]
                try:
                    outcomes[rows, cols] = job.result()
                except Exception as error:
                    outcomes[rows, cols] = Outcome(f"{rows}x{cols}", out / f"{rows}x{cols}",
                                                   errors={"study": f"{type(error).__name__}: {error}"})
                print(f"\r{done}/{len(jobs)} sizes", end="", file=sys.stderr, flush=True)
        except KeyboardInterrupt:
            # the tools run in groups of their own, so the terminal's interrupt never reaches them
            stop_running()
            pool.shutdown(cancel_futures=True)
            raise
    print(file=sys.stderr)

    report = table([outcomes[pair] for pair in args.sizes], out, time.monotonic() - start)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sizes.rst").write_text(report)
    print(report, end="")
    return 1 if any(outcome.missed for outcome in outcomes.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
