"""The kit's KLayout LVS deck (run_lvs.py, deep mode) on one compiled array.

python -m botrell.checks.kit_lvs GDS SPICE --out DIR [--top CELL]
"""

import argparse
import collections
import contextlib
import os
import re
import shlex
import signal
import subprocess
import sys
import time
from pathlib import Path

from .. import child_environment
from ..compiler.plan import PERIPHERY

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
# flat mode names the top nets after the leaf cells' labels as well (BL,BL[0]), so its strict port check
# fails, and at 32x32 its compare had not ended after 15 minutes
SWITCHES = ["--run_mode=deep"]
# blocks whose diffusion lies wholly inside them keep their devices in their own circuits at every size
BLOCKS = PERIPHERY
LIMIT = 1800
MESSAGES = 3


class KitError(RuntimeError):
    """A kit deck that did not run, or whose output cannot be read."""


def kit_script(kind):
    for name in ("PDK_ROOT", "PYTHON_EXE"):
        if not os.environ.get(name):
            raise KitError(f"{name} is not set")
    script = Path(os.environ["PDK_ROOT"], f"ihp-sg13g2/libs.tech/klayout/tech/{kind}/run_{kind}.py")
    if not script.is_file():
        raise KitError(f"{script} is missing")
    return [os.environ["PYTHON_EXE"], str(script)]


# spice reading

def logical_lines(text):
    """Physical lines grouped into statements, a '+' line joining the one before."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def words(group):
    return " ".join(line.lstrip("+") for line in group).split()


def call(statement):
    """(nets, target) of an X or M line: the positional words before and the last one."""
    positional = [word for word in statement[1:] if "=" not in word]
    if not positional:
        raise KitError(f"{statement[0]} names no nets")
    return positional[:-1], positional[-1].lower()


def subcircuits(text):
    """Each subcircuit's ports and X and M statements, by name as written."""
    found, current = {}, None
    for group in logical_lines(text):
        statement = words(group)
        if not statement or statement[0].startswith("*"):
            continue
        head = statement[0].lower()
        if head == ".subckt":
            if len(statement) < 2 or statement[1].lower() in {name.lower() for name in found}:
                raise KitError(f"bad or repeated subcircuit: {' '.join(statement[:2])}")
            current = statement[1]
            found[current] = (statement[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xm":
            found[current][1].append(statement)
    return found


def circuits(text):
    """Each subcircuit's element calls as (letter, target), by lower-case name."""
    return {name.lower(): [(statement[0][0].lower(), call(statement)[1]) for statement in body]
            for name, (_, body) in subcircuits(text).items()}


def kit_netlist(text):
    """The netlist with every X call of a kit MOS model turned into an M element; returns (text, count)."""
    # the kit reader makes devices of M, C, R, Q, L and D lines only. An X call of a model becomes an empty
    # circuit, which the deck's purge drops together with every circuit above it.
    defined = circuits(text)
    lines, converted = [], 0
    for group in logical_lines(text):
        statement = words(group)
        if statement and statement[0][0] in "xX":
            nets, target = call(statement)
            if target not in defined:
                if not MOS.fullmatch(target):
                    raise KitError(f"{statement[0]} calls {target}, which is neither a subcircuit nor a kit MOS model")
                if len(nets) != 4:
                    raise KitError(f"{statement[0]} gives {target} {len(nets)} nets, not 4")
                group = ["M" + group[0], *group[1:]]
                converted += 1
        lines += group
    note = "* kit MOS calls written as M elements, the only form the kit LVS reader takes as devices"
    return "\n".join(lines[:1] + [note] + lines[1:]) + "\n", converted


# report reading

def read_output(path, what):
    """Text of one file the deck wrote; a missing or unreadable file fails."""
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise KitError(f"no {what} at {path}") from None
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def lvs_verdict(path):
    """True when the deck's log says the netlists match, False when it says they don't."""
    text = read_output(path, "LVS log")
    match = "Congratulations! Netlists match." in text
    mismatch = "ERROR : Netlists don't match" in text
    if match == mismatch:
        raise KitError(f"{path} gives {'both verdicts' if match else 'no verdict'}")
    return match


def lvs_summary(path):
    """A line on what the LVS database flags: unmatched objects and the first error messages."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return f"no LVS database at {path}"
    cross = text[text.find("\nZ("):] if "\nZ(" in text else text
    kinds = {"X": "circuits", "N": "nets", "D": "devices", "P": "pins"}
    unmatched = collections.Counter(re.findall(r"^\s*([XNDP])\(\S+ \S+ 0\)?\s*$", cross, re.M))
    parts = [f"{kinds[kind]} {unmatched[kind]}" for kind in kinds if unmatched[kind]]
    messages = [message.replace("\\'", "'") for message in re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", cross)]
    summary = []
    if parts:
        summary.append("unmatched " + ", ".join(parts))
    if messages:
        summary.append(f"{len(messages)} errors, first " + " / ".join(messages[:MESSAGES]))
    return "; ".join(summary) or "the LVS database flags nothing"


def extracted_devices(path, top):
    """Devices of the extracted netlist: (count in the top circuit, {other circuit: count})."""
    text = read_output(path, "extracted netlist")
    inside, below, current = 0, collections.Counter(), None
    for group in logical_lines(text):
        statement = words(group)
        if not statement or statement[0].startswith("*"):
            continue
        head = statement[0].lower()
        if head == ".subckt" and len(statement) > 1:
            current = statement[1]
        elif head == ".ends":
            current = None
        elif head[0] == "m":
            if current is None:
                raise KitError(f"{path}: {statement[0]} stands outside every subcircuit")
            if current == top:
                inside += 1
            else:
                below[current] += 1
    if inside + sum(below.values()) == 0:
        raise KitError(f"{path} holds no device")
    return inside, dict(below)


# run

def run_tool(command, folder, step, limit=LIMIT, watch=None):
    """Run a kit runner in folder with its log in STEP.log; returns the exit code, a time-out fails. watch, when
    given, is a context manager factory that is handed the running process."""
    folder = Path(folder)
    (folder / f"{step}.cmd").write_text(shlex.join(command) + "\n")
    with open(folder / f"{step}.log", "w") as log:
        # own process group, so a time-out also ends the klayout that the runner starts
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                   env=child_environment(), start_new_session=True)
        with watch(process) if watch else contextlib.nullcontext():
            try:
                return process.wait(timeout=limit)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise KitError(f"{step} did not finish in {limit} s") from None


def last_words(path):
    try:
        lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return "no log"
    return lines[-1] if lines else "an empty log"


def compare(gds, spice, top, folder, run=run_tool, blocks=BLOCKS):
    """The kit's deep LVS of one layout against its compiled netlist, in folder.

    Returns (match, what the database flags or the device census, converted calls). run(command, folder, step)
    runs the kit runner and returns its exit code. Devices may be extracted below the top only in blocks.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        netlist, converted = kit_netlist(Path(spice).read_text())
    except FileNotFoundError:
        raise KitError(f"no netlist at {spice}") from None
    if not Path(gds).is_file():
        raise KitError(f"no layout at {gds}")
    copy = folder / f"{top}_lvs.spice"
    copy.write_text(netlist)
    results = folder / "lvs"
    command = kit_script("lvs") + [f"--layout={Path(gds).resolve()}", f"--netlist={copy.resolve()}", f"--topcell={top}",
                                   f"--run_dir={results.resolve()}", *SWITCHES]
    code = run(command, folder, "lvs")
    if code != 0:
        raise KitError(f"run_lvs.py exited with {code}: {last_words(folder / 'lvs.log')}")
    if not lvs_verdict(results / f"{top}.log"):
        return False, lvs_summary(results / f"{top}.lvsdb"), converted
    inside, below = extracted_devices(results / f"{top}_extracted.cir", top)
    stray = {circuit: count for circuit, count in below.items() if circuit not in blocks}
    if stray:
        where = ", ".join(sorted(stray))
        return (False, f"{sum(stray.values())} devices extracted below {top} in {where}, so the compare of the row "
                       "cells is not device-flat", converted)
    if below:
        return True, (f"{inside + sum(below.values())} devices after the deck combines parallel ones, {inside} "
                      f"extracted in {top} and {sum(below.values())} in its blocks"), converted
    return True, f"{inside} devices after the deck combines parallel ones, all extracted in {top}", converted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.checks.kit_lvs",
                                     description="the kit's KLayout LVS deck, deep mode, on one compiled array")
    parser.add_argument("gds")
    parser.add_argument("spice")
    parser.add_argument("--top", help="top cell (default: the GDS file's name)")
    parser.add_argument("--out", type=Path, required=True, help="run folder; each top cell gets one of its own")
    args = parser.parse_args(argv)
    top = args.top or Path(args.gds).stem
    start = time.monotonic()
    try:
        match, detail, _ = compare(args.gds, args.spice, top, args.out / top)
    except (KitError, OSError) as error:
        print(f"kit lvs: {top}: cannot run: {error}", file=sys.stderr)
        return 2
    print(f"kit lvs: {top}: {'PASS' if match else 'FAIL'}, {detail} ({time.monotonic() - start:.1f} s)")
    return 0 if match else 1


if __name__ == "__main__":
    sys.exit(main())
