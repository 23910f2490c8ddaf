"""The pattern bench of brl_array16: a checkerboard and its inverse written through the bitlines and read back.

python -m botrell.characterize.pattern deck > benches/pattern.sp
python -m botrell.characterize.pattern judge RUN.LOG
"""

import argparse
import re
import sys
from dataclasses import dataclass

from .. import spice

WORDS = 16
BITS = 16
PATTERNS = ("chk", "inv")

# one cycle, in seconds from its start
CYCLE = 2.5e-9
EDGE = 50e-12
PRECHARGE_END = 1.0e-9
WORD_RISE = 1.2e-9
SENSE = 100e-12
READ_END = WORD_RISE + EDGE / 2 + SENSE
WRITE_END = 1.9e-9
DRIVE = (1.05e-9, 2.0e-9)
STEP_LIMIT = 50e-12

THRESHOLD = 0.050

# the read of word line 15, bit column 15 sampled after the word line's 50 % point, against the column bench
COMPARED = (15, 15)
COMPARE_PS = tuple(range(20, 62, 2))


class PatternError(ValueError):
    """A run whose splits cannot all be read, so it gives no figure."""


@dataclass(frozen=True)
class Cycle:
    kind: str
    pattern: str
    words: tuple

    def start(self, index):
        return index * CYCLE


def cycles():
    """The 36 cycles: each pattern written on the even and then the odd word lines at once, then read line by line."""
    sequence = []
    for pattern in PATTERNS:
        sequence.append(Cycle("write", pattern, tuple(range(0, WORDS, 2))))
        sequence.append(Cycle("write", pattern, tuple(range(1, WORDS, 2))))
        sequence.extend(Cycle("read", pattern, (word,)) for word in range(WORDS))
    return sequence


def expected(pattern, word, bit):
    """The stored value of one cell, 1 where BL is high; the checkerboard starts with 0 at word line 0, bit column 0."""
    return (word + bit + PATTERNS.index(pattern)) % 2


def split_name(pattern, word, bit):
    return f"{pattern}_w{word:02d}_b{bit:02d}"


def cycle_label(cycle):
    """w03 for the read of word line 3, even or odd for a write."""
    if cycle.kind == "read":
        return f"w{cycle.words[0]:02d}"
    return "even" if cycle.words[0] % 2 == 0 else "odd"


def step_name(cycle):
    return f"step_{cycle.pattern}_{cycle_label(cycle)}"


def compare_name(pattern, picoseconds):
    word, bit = COMPARED
    return f"{pattern}_w{word:02d}_b{bit:02d}_t{picoseconds:02d}"


# deck

def ns(value):
    return f"{round(value * 1e9, 4):g}"


def seconds(value):
    return f"{round(value * 1e9, 4):g}n"


def waveform(start, changes):
    """A pwl source's points: start level, then (time, level) steps, each taking EDGE."""
    points, level = [(0.0, start)], start
    for time, new in changes:
        if new == level:
            continue
        points += [(time, level), (time + EDGE, new)]
        level = new
    words = [f"{seconds(time)} {level}" for time, level in points]
    lines, line = [], "pwl("
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return lines


def source(name, node, start, changes):
    lines = waveform(start, changes)
    return [f"{name} {node} 0 {lines[0]}", *lines[1:]]


def word_changes(word):
    changes = []
    for index, cycle in enumerate(cycles()):
        if word in cycle.words:
            start = cycle.start(index)
            changes += [(start + WORD_RISE, "{vdd}"), (start + (WRITE_END if cycle.kind == "write" else READ_END), "0")]
    return changes


def precharge_changes():
    changes = []
    for index, cycle in enumerate(cycles()):
        start = cycle.start(index)
        if index:
            changes.append((start, "0"))
        changes.append((start + PRECHARGE_END, "{vdd}"))
    return changes


def drive_changes():
    changes = []
    for index, cycle in enumerate(cycles()):
        if cycle.kind == "write":
            start = cycle.start(index)
            changes += [(start + DRIVE[0], "{vdd}"), (start + DRIVE[1], "0")]
    return changes


def data_changes():
    """Data line dx drives BL of the even and BLB of the odd bit columns, so it carries the value of bit column 0."""
    changes = []
    for index, cycle in enumerate(cycles()):
        if cycle.kind == "write":
            value = expected(cycle.pattern, cycle.words[0], 0)
            changes.append((cycle.start(index), "{vdd}" if value else "0"))
    return changes


def measures():
    lines = []
    for index, cycle in enumerate(cycles()):
        start, word = cycle.start(index), cycle.words[0]
        lines.append(f"* {cycle.pattern}, {cycle.kind} {cycle_label(cycle)}")
        lines.append(f".meas tran {step_name(cycle)} max v(bl_peak) from={seconds(start + PRECHARGE_END)} "
                     f"to={seconds(start + WORD_RISE)}")
        if cycle.kind != "read":
            continue
        lines += [f".meas tran {split_name(cycle.pattern, word, bit)} find v(split{bit}) at={seconds(start + READ_END)}"
                  for bit in range(BITS)]
        if word == COMPARED[0]:
            middle = start + WORD_RISE + EDGE / 2
            lines += [f".meas tran {compare_name(cycle.pattern, ps)} find v(split{COMPARED[1]}) at={seconds(middle + ps * 1e-12)}"
                      for ps in COMPARE_PS]
    return lines


def continued(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def highest(terms):
    """max() of the terms as a balanced tree of two-argument calls."""
    while len(terms) > 1:
        terms = [f"max({terms[i]},{terms[i + 1]})" if i + 1 < len(terms) else terms[i] for i in range(0, len(terms), 2)]
    return terms[0]


def deck():
    bls = [f"bl{bit}" for bit in range(BITS)]
    blbs = [f"blb{bit}" for bit in range(BITS)]
    end = len(cycles()) * CYCLE
    lines = [
        "* pattern bench: checkerboard and inverse written and read back on every word line of brl_array16",
        "* generated by python -m botrell.characterize.pattern deck, which also judges the reads",
        "",
        f"* one cycle of {ns(CYCLE)} ns: PCH_B low from 0 to {ns(PRECHARGE_END)} ns; word line up at {ns(WORD_RISE)} ns, down at",
        f"* {ns(WRITE_END)} ns in a write and at {ns(READ_END)} ns in a read, {SENSE * 1e12:g} ps after its 50 % point, where the",
        f"* split is sampled; write drivers on from {ns(DRIVE[0])} to {ns(DRIVE[1])} ns; edges of {EDGE * 1e12:g} ps",
        "",
        "* on the \"rc\" extraction sparse 1.3 had not finished the first steps after 12 minutes, where klu took about 4",
        ".options klu",
        "",
        "* the cells are powered up after the operating point, which would find 324 unset latches at q = qb",
        "vvdd vdd 0 {vdd}",
        "vvddc vddc 0 pwl(0 0 0.1n {vdd})",
        "",
        "* array",
        *continued([f"wl{word}" for word in range(WORDS)] + bls + blbs + ["pch_b", "tpch", "tpch_b", "vt", "vddc", "vdd", "0",
                                                                            "brl_array16"], "xarray"),
        "",
        "* test switches off, TPCH low and TPCH_B high; VT at 0 V through the generator's 600 ohm",
        "vtpch tpch 0 0",
        "vtpchb tpch_b 0 {vdd}",
        "rvt vt vt_gen 600",
        "vvt vt_gen 0 0",
        "",
        "* write drivers: dx on BL of even and BLB of odd bit columns, dy the other way",
        ".model wdrv sw vt={vdd/2} vh=0.1 ron=100 roff=1e12",
    ]
    for bit in range(BITS):
        high, low = ("dx", "dy") if bit % 2 == 0 else ("dy", "dx")
        lines += [f"sbl{bit} bl{bit} {high} wen 0 wdrv", f"sblb{bit} blb{bit} {low} wen 0 wdrv"]
    lines += source("vwen", "wen", "0", drive_changes())
    lines += source("vdx", "dx", "0", data_changes())
    lines.append("bdy dy 0 v=v(vdd)-v(dx)")
    lines += ["", "* word lines"]
    for word in range(WORDS):
        lines += source(f"vwl{word}", f"wl{word}", "0", word_changes(word))
    lines += ["", "* precharge, on at the start of every cycle"]
    lines += source("vpch", "pch_b", "0", precharge_changes())
    lines += ["", "* split of each bit column at its pins, BL minus BLB"]
    lines += [f"bsplit{bit} split{bit} 0 v=v(bl{bit})-v(blb{bit})" for bit in range(BITS)]
    lines += ["", "* the highest bitline above VDD, over groups of eight"]
    groups = [(bls + blbs)[first:first + 8] for first in range(0, 2 * BITS, 8)]
    lines += [f"bpeak{index} peak{index} 0 v={highest([f'v({node})' for node in group])}" for index, group in enumerate(groups)]
    lines.append(f"bpeak bl_peak 0 v={highest([f'v(peak{index})' for index in range(len(groups))])}-v(vdd)")
    lines += ["", f".tran 5p {seconds(end)} 0 {STEP_LIMIT * 1e12:g}p", ""]
    lines += measures()
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


# judging a run

def readable(text):
    """A finite number, or None."""
    try:
        return spice.number(text)
    except ValueError:
        return None


def printed(log):
    """{name: [values]} of the lines 'name = number' in an ngspice log; a line 'name = text' whose text is no number
    maps to None, and so does ngspice's line '.meas tran name ... failed!'."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            found.setdefault(match[1].lower(), []).append(readable(match[2]))
        failed = re.match(r"\s*\.meas\w*\s+\w+\s+(\w+)\s.*\bfailed!?\s*$", line, re.IGNORECASE)
        if failed:
            found.setdefault(failed[1].lower(), []).append(None)
    return found


def one_value(found, name):
    values = found.get(name)
    if not values:
        raise PatternError(f"the measure {name} is missing from the log")
    if len(values) > 1:
        raise PatternError(f"the measure {name} is printed {len(values)} times")
    if values[0] is None:
        raise PatternError(f"the measure {name} holds no number")
    return values[0]


def reads(log):
    """{(pattern, word, bit): BL minus BLB in volts} of every read, from a run's log."""
    found = printed(log)
    return {(pattern, word, bit): one_value(found, split_name(pattern, word, bit))
            for pattern in PATTERNS for word in range(WORDS) for bit in range(BITS)}


def steps(log):
    """The highest bitline above VDD in each cycle's window; ngspice gives 0 at 0 s for a window past the run's end,
    so each maximum must lie inside its window."""
    found = printed(log)
    times = {}
    for line in log.splitlines():
        match = re.match(r"\s*(step_\w+)\s*=\s*\S+\s+at=\s*(\S+)\s*$", line)
        if match and readable(match[2]) is not None:
            times.setdefault(match[1].lower(), []).append(readable(match[2]))
    values = []
    for index, cycle in enumerate(cycles()):
        name = step_name(cycle)
        value = one_value(found, name)
        start = cycle.start(index)
        window = (start + PRECHARGE_END - 1e-15, start + WORD_RISE + 1e-15)
        at = times.get(name, [])
        if len(at) != 1 or not window[0] <= at[0] <= window[1]:
            raise PatternError(f"the measure {name} gives no time inside its window, {seconds(window[0])} to {seconds(window[1])}")
        values.append(value)
    return values


def compared(log, pattern):
    """[(picoseconds after the 50 % point, BL minus BLB)] of the compared read of one pattern."""
    found = printed(log)
    return [(ps, one_value(found, compare_name(pattern, ps))) for ps in COMPARE_PS]


def right(split, value):
    """A read is right when the split has the sense of the stored value and at least THRESHOLD volts."""
    return (split if value else -split) >= THRESHOLD


def decide(splits):
    """(bits read wrong, least split of a right read in the sense of its value or None) over every read."""
    missing = [key for key in ((pattern, word, bit) for pattern in PATTERNS for word in range(WORDS) for bit in range(BITS))
               if key not in splits]
    if missing or len(splits) != len(PATTERNS) * WORDS * BITS:
        raise PatternError(f"{len(PATTERNS) * WORDS * BITS} reads are needed, {len(splits)} given")
    errors, least = 0, None
    for (pattern, word, bit), split in splits.items():
        value = expected(pattern, word, bit)
        if not right(split, value):
            errors += 1
            continue
        sensed = split if value else -split
        if least is None or sensed < least:
            least = sensed
    return errors, least


def judge(log):
    """The figures of one run: errors, split_min_mv where any read is right, bl_step_mv."""
    errors, least = decide(reads(log))
    figures = {"errors": errors}
    if least is not None:
        figures["split_min_mv"] = least * 1e3
    figures["bl_step_mv"] = max(steps(log)) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.characterize.pattern", description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help="write the bench's deck to standard output")
    judged = commands.add_parser("judge", help="print errors, split_min_mv and bl_step_mv of one run's log")
    judged.add_argument("log", help="the log of the deck's run (signoff's run.log)")
    args = parser.parse_args(argv)

    if args.command == "deck":
        sys.stdout.write(deck())
        return 0
    try:
        with open(args.log, errors="replace") as stream:
            figures = judge(stream.read())
    except (OSError, PatternError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if name == "errors" else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
