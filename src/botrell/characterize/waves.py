"""python -m botrell.characterize.waves RUN PNG [--bench column|pattern] --label TEXT: one read of the column bench,
or one write and one read of the pattern bench, from the deck that signoff ran in RUN, simulated again with its
waveforms written out."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from .. import spice
from . import pattern
from .plots import pyplot

LIMIT = 3600
SIGNALS = {"wcut": "WL[15]", "bl15": "BL[15]", "blb15": "BLB[15]", "pch_b": "PCH_B"}
COLOURS = ("black", "tab:blue", "tab:red", "tab:gray", "tab:green")

# pattern bench: cell (word line 1, bit column 1) holds 0 in the checkerboard, and its inverse writes a 1
PATTERN_SIGNALS = {"wl1": "WL[1]", "bl1": "BL[1]", "blb1": "BLB[1]", "pch_b": "PCH_B", "wen": "write enable"}


def pattern_windows():
    """[(title, (start, stop) in ns)] of the inverse's write of the odd word lines and its read of word line 1."""
    found = []
    for index, cycle in enumerate(pattern.cycles()):
        if cycle.pattern == "inv" and 1 in cycle.words:
            start = cycle.start(index) * 1e9
            found.append((f"{cycle.kind} of the inverse, cell (1, 1) to 1" if cycle.kind == "write" else
                          "read of word line 1, inverse", (start, start + pattern.CYCLE * 1e9)))
    if [title.split()[0] for title, _ in found] != ["write", "read"]:
        raise ValueError("the pattern has not one write and one read of word line 1 in its inverse")
    return found


def wave_deck(deck, cells, signals=SIGNALS):
    """The deck with its cells included from the path cells and a control block that writes SIGNALS."""
    deck, found = re.subn(r"^\.include cells\.spice$", f".include {cells}", deck, flags=re.M)
    if found != 1:
        raise ValueError("the deck does not include cells.spice once")
    if not re.search(r"^\.end\s*$", deck, flags=re.M):
        raise ValueError("the deck has no .end line")
    vectors = " ".join(f"v({node})" for node in signals)
    control = f".control\nrun\nwrdata waves.txt {vectors}\n.endc\n"
    return re.sub(r"^\.end\s*$", control + ".end", deck, count=1, flags=re.M)


def rerun(run, folder, signals=SIGNALS):
    """The run's deck again in folder, writing signals with wrdata; returns (time in ns, {node: volts})."""
    run = Path(run)
    try:
        deck = (run / "run.sp").read_text()
    except FileNotFoundError:
        raise ValueError(f"no run.sp in {run}") from None
    if not (run / "cells.spice").is_file():
        raise ValueError(f"no cells.spice in {run}")
    try:
        deck = wave_deck(deck, (run / "cells.spice").resolve(), signals)
    except ValueError as error:
        raise ValueError(f"{run / 'run.sp'}: {error}") from None
    spice.run(folder, "waves", deck, timeout=LIMIT)
    time, columns = spice.table(Path(folder) / "waves.txt", len(signals))
    return time * 1e9, dict(zip(signals, columns))


def plot(time, volts, window, label, path):
    plt = pyplot()
    start, stop = window
    inside = (time >= start) & (time <= stop)
    figure, axis = plt.subplots(figsize=(7, 3.6), constrained_layout=True)
    for (node, name), colour in zip(SIGNALS.items(), COLOURS):
        axis.plot(time[inside], volts[node][inside], color=colour, lw=1.2, label=name)
    axis.set(xlabel="time (ns)", ylabel="V", xlim=window, title="column bench, read of a 0 on word line 15, bit column 15")
    axis.legend(fontsize=8, loc="center right")
    figure.suptitle(label, fontsize=8)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_pattern(time, volts, label, path):
    plt = pyplot()
    windows = pattern_windows()
    figure, axes = plt.subplots(1, len(windows), figsize=(9, 3.6), constrained_layout=True, sharey=True)
    for axis, (title, window) in zip(axes, windows):
        inside = (time >= window[0]) & (time <= window[1])
        for (node, name), colour in zip(PATTERN_SIGNALS.items(), COLOURS):
            axis.plot(time[inside], volts[node][inside], color=colour, lw=1.2, label=name)
        axis.set(xlabel="time (ns)", xlim=window, title=f"pattern bench, {title}")
    axes[0].set_ylabel("V")
    axes[-1].legend(fontsize=8, loc="center right")
    figure.suptitle(label, fontsize=8)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.characterize.waves", description=__doc__.split("\n")[0])
    parser.add_argument("run", help="run folder of the bench at one corner (holds run.sp and cells.spice)")
    parser.add_argument("png")
    parser.add_argument("--bench", choices=("column", "pattern"), default="column")
    parser.add_argument("--start", type=float, default=2.4, help="window start in ns")
    parser.add_argument("--stop", type=float, default=3.0, help="window end in ns")
    parser.add_argument("--label", default="", help="the run named under the plot")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="waves.") as folder:
            if args.bench == "pattern":
                time, volts = rerun(args.run, folder, PATTERN_SIGNALS)
                plot_pattern(time, volts, args.label, args.png)
            else:
                time, volts = rerun(args.run, folder)
                plot(time, volts, (args.start, args.stop), args.label, args.png)
    except (ValueError, spice.SpiceError) as error:
        print(f"waves: {error}", file=sys.stderr)
        return 1
    print(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
