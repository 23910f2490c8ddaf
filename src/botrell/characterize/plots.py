"""python -m botrell.characterize.plots RUNS --out doc: plots and tables of the cell bench's runs at every corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .. import spice
from . import curves

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = ("black", "tab:blue", "tab:cyan", "tab:red", "tab:orange")


def corner_folders(runs):
    runs = Path(runs)
    folders = [runs / corner for corner in CORNERS]
    missing = [folder for folder in folders if not folder.is_dir()]
    if missing:
        raise ValueError(f"no run folder {missing[0]}")
    return folders


def butterfly(folder, mode):
    q_forced, (qb_of_q, _) = spice.table(folder / f"{mode}_q.txt", 2)
    qb_forced, (q_of_qb, _) = spice.table(folder / f"{mode}_qb.txt", 2)
    return q_forced, qb_of_q, qb_forced, q_of_qb


def pyplot():
    """matplotlib's pyplot without a display; imported late, because only make pictures needs it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_butterflies(folders, label, path):
    from matplotlib.patches import Rectangle

    plt = pyplot()

    figure, axes = plt.subplots(1, 2, figsize=(9, 4.6), constrained_layout=True)
    for axis, mode in zip(axes, ("hold", "read")):
        worst = None
        for folder, colour in zip(folders, COLOURS):
            q_forced, qb_of_q, qb_forced, q_of_qb = butterfly(folder, mode)
            both = curves.squares(q_forced, qb_of_q, qb_forced, q_of_qb)
            side = min(one[2] for one in both)
            axis.plot(q_forced, qb_of_q, color=colour, lw=1, label=f"{folder.name}  {side * 1e3:.1f} mV")
            axis.plot(q_of_qb, qb_forced, color=colour, lw=1)
            if worst is None or side < worst[0]:
                worst = side, colour, min(both, key=lambda one: one[2])
        _, colour, (x, y, side) = worst
        axis.add_patch(Rectangle((x, y), side, side, fill=False, ls="--", color=colour))
        axis.set(title=f"{mode} butterfly, smaller lobe", xlabel="q (V)", ylabel="qb (V)", aspect="equal",
                 xlim=(0, 1.2), ylim=(0, 1.2))
        axis.legend(fontsize=7, loc="upper right")
    figure.suptitle(label, fontsize=8)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_write_trips(folders, label, path):
    plt = pyplot()

    figure, axis = plt.subplots(figsize=(6, 4.2), constrained_layout=True)
    for folder, colour in zip(folders, COLOURS):
        for node, style in (("q", "-"), ("qb", ":")):
            bitline, (high, low) = spice.table(folder / f"bwtv_{node}.txt", 2)
            trip = curves.first_flip(bitline, high, low, f"write trip of {node}")
            name = f"{folder.name}, {'BL' if node == 'q' else 'BLB'} {trip * 1e3:.0f} mV"
            axis.plot(bitline, high, color=colour, ls=style, lw=1, label=name)
    axis.set(title="stored '1' against its falling bitline, WL and the other bitline at VDD",
             xlabel="bitline (V)", ylabel="node that held '1' (V)", xlim=(0, 1.2), ylim=(0, 1.25))
    axis.title.set_fontsize(9)
    axis.legend(fontsize=6, ncol=2, loc="lower right")
    figure.suptitle(label, fontsize=8)
    figure.savefig(path, dpi=110)
    plt.close(figure)


FIGURES = (("hold_snm_mv", "hold SNM (mV)"), ("read_snm_mv", "read SNM (mV)"), ("write_trip_mv", "write trip (mV)"),
           ("wwtv_mv", "WWTV (mV)"), ("svnm_mv", "SVNM (mV)"), ("sinm_ua", "SINM (uA)"), ("leakage_pa", "leakage (pA)"))


def printed_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"no command.log in {folder}")
    return spice.printed(log.read_text(), [name for name, _ in FIGURES])


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([rule, lines[0], rule, *lines[1:], rule]) + "\n"


def sample_folders(runs):
    """The seeded mismatch runs at tt, in sample order."""
    samples = sorted(Path(runs).glob("tt_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not samples:
        raise ValueError(f"no mismatch samples in {runs}")
    return samples


def spread(values):
    """(mean, sample deviation, mean - 3 sigma, least, greatest) of one figure over the samples."""
    data = np.array(values, dtype=float)
    if len(data) < 2:
        raise ValueError(f"{len(data)} samples give no deviation")
    mean, sigma = data.mean(), data.std(ddof=1)
    return mean, sigma, mean - 3 * sigma, data.min(), data.max()


def summary(runs, folders):
    """The datasheet's tables: every figure at every corner, and the seeded samples at tt."""
    corners = [["Figure", *CORNERS]]
    values = {folder.name: printed_figures(folder) for folder in folders}
    for name, title in FIGURES:
        corners.append([title, *(f"{values[corner][name]:g}" for corner in CORNERS)])

    samples = sample_folders(runs)
    drawn = [printed_figures(folder) for folder in samples]
    table = [["Figure", "mean", "sigma", "mean - 3 sigma", "least", "greatest"]]
    for name, title in FIGURES:
        mean, sigma, low, least, greatest = spread([one[name] for one in drawn])
        table.append([title, f"{mean:.1f}", f"{sigma:.2f}", f"{low:.1f}", f"{least:g}", f"{greatest:g}"])
    return rst_table(corners) + f"\n{len(samples)} samples\n\n" + rst_table(table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.characterize.plots")
    parser.add_argument("runs", help="folder with one cell-bench run a corner (build/signoff/botrell/spec/cell)")
    parser.add_argument("--out", default="doc", help="folder for butterfly.png and write_trip.png")
    parser.add_argument("--label", required=True, help="the run, printed on each plot")
    args = parser.parse_args(argv)
    try:
        folders = corner_folders(args.runs)
        out = Path(args.out)
        plot_butterflies(folders, args.label, out / "butterfly.png")
        plot_write_trips(folders, args.label, out / "write_trip.png")
        sys.stdout.write(summary(args.runs, folders))
    except (ValueError, OSError, ImportError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
