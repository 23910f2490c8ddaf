"""python -m botrell.characterize.waves RUN PNG --start NS --stop NS --label TEXT: one read of the column bench,
from the deck that signoff ran in RUN, simulated again with its waveforms written out."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from .. import spice
from .plots import pyplot

LIMIT = 3600
SIGNALS = {"wcut": "WL[15]", "bl15": "BL[15]", "blb15": "BLB[15]", "pch_b": "PCH_B"}


def wave_deck(deck, cells):
    """The deck with its cells included from the path cells and a control block that writes SIGNALS."""
    deck, found = re.subn(r"^\.include cells\.spice$", f".include {cells}", deck, flags=re.M)
    if found != 1:
        raise ValueError("the deck does not include cells.spice once")
    if not re.search(r"^\.end\s*$", deck, flags=re.M):
        raise ValueError("the deck has no .end line")
    vectors = " ".join(f"v({node})" for node in SIGNALS)
    control = f".control\nrun\nwrdata waves.txt {vectors}\n.endc\n"
    return re.sub(r"^\.end\s*$", control + ".end", deck, count=1, flags=re.M)


def rerun(run, folder):
    """The run's deck again in folder, writing SIGNALS with wrdata; returns (time in ns, {node: volts})."""
    run = Path(run)
    try:
        deck = (run / "run.sp").read_text()
    except FileNotFoundError:
        raise ValueError(f"no run.sp in {run}") from None
    if not (run / "cells.spice").is_file():
        raise ValueError(f"no cells.spice in {run}")
    try:
        deck = wave_deck(deck, (run / "cells.spice").resolve())
    except ValueError as error:
        raise ValueError(f"{run / 'run.sp'}: {error}") from None
    spice.run(folder, "waves", deck, timeout=LIMIT)
    time, columns = spice.table(Path(folder) / "waves.txt", len(SIGNALS))
    return time * 1e9, dict(zip(SIGNALS, columns))


def plot(time, volts, window, label, path):
    plt = pyplot()
    start, stop = window
    inside = (time >= start) & (time <= stop)
    figure, axis = plt.subplots(figsize=(7, 3.6), constrained_layout=True)
    for (node, name), colour in zip(SIGNALS.items(), ("black", "tab:blue", "tab:red", "tab:gray")):
        axis.plot(time[inside], volts[node][inside], color=colour, lw=1.2, label=name)
    axis.set(xlabel="time (ns)", ylabel="V", xlim=window, title="column bench, read of a 0 on word line 15, bit column 15")
    axis.legend(fontsize=8, loc="center right")
    figure.suptitle(label, fontsize=8)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.characterize.waves", description=__doc__.split("\n")[0])
    parser.add_argument("run", help="run folder of the column bench at one corner (holds run.sp and cells.spice)")
    parser.add_argument("png")
    parser.add_argument("--start", type=float, default=2.4, help="window start in ns")
    parser.add_argument("--stop", type=float, default=3.0, help="window end in ns")
    parser.add_argument("--label", default="", help="the run named under the plot")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="waves.") as folder:
            time, volts = rerun(args.run, folder)
        plot(time, volts, (args.start, args.stop), args.label, args.png)
    except (ValueError, spice.SpiceError) as error:
        print(f"waves: {error}", file=sys.stderr)
        return 1
    print(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
