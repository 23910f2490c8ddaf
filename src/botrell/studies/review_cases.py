import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import spice

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 125),
           "ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}

VDD = 1.2
LIMIT = 0.010
CODES = {0: 0.525, 7: 0.2625}
BITLINE_CAP = 30e-15
PRECHARGE = 5e-9
EDGE = 100e-12
SETTLE_BAND = 1e-3
READ_DELAY = 1e-9

LOWEST_TARGET = 0.7125
BELOW_TARGET = 0.7025
SEARCH = [round(1.2 - 0.005 * step, 4) for step in range(161)]

SWITCH = "n.xsw.nsg13_lv_nmos"
SWITCH_MEASURES = ("settle", "before", "after")


def header(title, corner):
    process, temp = CORNERS[corner]
    return f"* {title}\n" + spice.corner_header(process, temp)


def switch_deck(corner, target):
    rise = 100e-12
    fall = rise + EDGE + PRECHARGE
    read = fall + EDGE + READ_DELAY
    return (header("test switch turn-off", corner)
            + f"vt vt 0 {target}\n"
            f"vg tpch 0 pwl(0 0 {rise} 0 {rise + EDGE} {VDD} {fall} {VDD} {fall + EDGE} 0)\n"
            "xsw bl tpch vt 0 sg13_lv_nmos w=2u l=0.13u\n"
            f"cbl bl 0 {BITLINE_CAP}\n"
            f".ic v(bl)={VDD}\n"
            ".control\n"
            f"tran 1p {read + 200e-12} 0 10p\n"
            f"meas tran settle trig v(tpch) val={VDD / 2} rise=1 targ v(bl) val={target + SETTLE_BAND} fall=1\n"
            f"meas tran before find v(bl) at={fall}\n"
            f"meas tran after find v(bl) at={read}\n"
            ".endc\n.end\n")


def overlap_deck(target):
    values = " ".join(f"@{SWITCH}[{name}]" for name in ("cgdol", "cgg", "cjd", "vth"))
    return (header("test switch capacitances", "tt")
            + f"vt vt 0 {target}\nvbl bl 0 {target}\nvg tpch 0 0\n"
            "xsw bl tpch vt 0 sg13_lv_nmos w=2u l=0.13u\n"
            ".control\n"
            f"save {values}\n"
            f"dc vg 0 {VDD} 0.01\n"
            f"wrdata caps.txt {values}\n"
            ".endc\n.end\n")


def cell_deck(corner, supplies):
    points = " ".join(f"{supply:.4f}" for supply in supplies)
    return (header("cell held at low supply", corner)
            + f".param supply={VDD}\n"
            "vddc vddc 0 {supply}\n"
            f"vwl wl 0 {VDD}\nvbl bl 0 {VDD}\nvblb blb 0 {VDD}\n"
            "xpdq q qb 0 0 sg13_lv_nmos w=0.8u l=0.13u\n"
            "xpuq q qb vddc vddc sg13_lv_pmos w=0.15u l=0.13u\n"
            "xpgq bl wl q 0 sg13_lv_nmos w=0.4u l=0.13u\n"
            "xpdqb qb q 0 0 sg13_lv_nmos w=0.8u l=0.13u\n"
            "xpuqb qb q vddc vddc sg13_lv_pmos w=0.15u l=0.13u\n"
            "xpgqb blb wl qb 0 sg13_lv_nmos w=0.4u l=0.13u\n"
            ".nodeset v(q)={supply} v(qb)=0\n"
            ".control\n"
            f"dc vddc {SEARCH[0]} {SEARCH[-1]} -0.005\n"
            "wrdata branch.txt v(q) v(qb)\n"
            f"foreach value {points}\n"
            "  alterparam supply = $value\n"
            "  reset\n"
            # without this a failed op would echo the previous point
            "  destroy all\n"
            "  op\n"
            "  echo \"held_point $value $&v(q) $&v(qb)\"\n"
            "end\n"
            ".endc\n.end\n")


def run(folder, deck):
    return spice.run(folder, "deck", deck)


def parse_points(log, supplies):
    points = {}
    for line in log.splitlines():
        if line.startswith("held_point"):
            words = line.split()
            if len(words) != 4:
                raise ValueError(f"garbled point: {line!r}")
            supply, q, qb = (spice.number(word) for word in words[1:])
            points[round(supply, 4)] = (q, qb)
    missing = [supply for supply in supplies if round(supply, 4) not in points]
    if missing:
        raise ValueError(f"no operating point at {missing[0]} V")
    return points


def held(q, qb, supply):
    return abs(q - qb) > supply / 2


def within_limit(error, limit=LIMIT):
    return abs(error) <= limit


def lowest_held(points):
    lowest = None
    for supply in sorted(points, reverse=True):
        if not held(*points[supply], supply):
            return lowest, supply
        lowest = supply
    return lowest, None


def flipped(points):
    return sum(q < qb for q, qb in points.values())


def held_again(points, first_fail):
    if first_fail is None:
        return None
    below = [supply for supply in points if supply < first_fail and held(*points[supply], supply)]
    return max(below, default=None)


def overlap_estimate(folder, target):
    gate, (cgdol, cgg, cjd, vth) = spice.table(folder / "caps.txt", 4)
    turn_off = target + vth[0]
    inside = gate <= turn_off
    charge = np.trapezoid(cgdol[inside], gate[inside])
    capacitance = BITLINE_CAP + charge / turn_off + cjd[0]
    channel = np.trapezoid(cgg[~inside], gate[~inside])
    return {"cgdo_off": cgdol[0], "cgdo_mean": charge / turn_off, "vth": vth[0], "swing": turn_off,
            "total": capacitance, "overlap": -charge / capacitance,
            "full_swing": -np.trapezoid(cgdol, gate) / capacitance, "channel": -channel / 2 / capacitance}


def switch_job(folder, corner, target):
    return spice.printed(run(folder, switch_deck(corner, target)), SWITCH_MEASURES)


def overlap_job(folder, target):
    run(folder, overlap_deck(target))
    return overlap_estimate(folder, target)


def cell_job(folder, corner, supplies):
    points = parse_points(run(folder, cell_deck(corner, supplies)), supplies)
    supply, (q, qb) = spice.table(folder / "branch.txt", 2, len(SEARCH))
    branch = {round(value, 4): (high, low) for value, high, low in zip(supply, q, qb)}
    return points, branch


def mv(value):
    return f"{value * 1e3:8.1f}"


def optional_mv(value):
    return "    none" if value is None else f"{value * 1e3:8.1f}"


def floor(lowest, first_fail):
    return f"{'<=' + format(SEARCH[-1] * 1e3, '.0f'):>8}" if first_fail is None else optional_mv(lowest)


def print_switch(out, results, estimates):
    print(f"case 1  bitline mode, test switch turn-off  (runs in {out})")
    print(f"precharge {PRECHARGE * 1e9:.0f} ns, edges {EDGE * 1e12:.0f} ps, bitline {BITLINE_CAP * 1e15:.0f} fF, "
          f"read {READ_DELAY * 1e9:.0f} ns after TPCH low, settle to {SETTLE_BAND * 1e3:.0f} mV from TPCH mid-rise")
    print(f"{'corner':8} {'code':>4} {'target':>8} {'settle':>8} {'before':>8} {'after':>8} {'error':>8}  result   run")
    print(f"{'':8} {'':>4} {'mV':>8} {'ns':>8} {'mV':>8} {'mV':>8} {'mV':>8}")
    for (corner, code), (folder, figures) in results.items():
        target = CODES[code]
        if isinstance(figures, Exception):
            print(f"{corner:8} {code:4d} {mv(target)}  run failed: {figures}  {folder.name}")
            continue
        error = figures["after"] - target
        verdict = "pass" if within_limit(error) else "FAIL"
        print(f"{corner:8} {code:4d} {mv(target)} {figures['settle'] * 1e9:8.2f} {mv(figures['before'] - target)} "
              f"{mv(figures['after'])} {mv(error)}  {verdict:8} {folder.name}")
    print()
    print("hand estimate at tt: overlap charge over the gate swing after turn-off, over the bitline node capacitance")
    print(f"{'code':>4} {'cgd(0V)':>8} {'cgd avg':>8} {'vth':>8} {'swing':>8} {'c node':>8} "
          f"{'overlap':>8} {'channel':>8} {'full':>8} {'sim':>8}  run")
    print(f"{'':>4} {'fF':>8} {'fF':>8} {'mV':>8} {'mV':>8} {'fF':>8} {'mV':>8} {'mV':>8} {'mV':>8} {'mV':>8}")
    for code, (folder, estimate) in estimates.items():
        if isinstance(estimate, Exception):
            print(f"{code:4d}  run failed: {estimate}  {folder.name}")
            continue
        simulated = results[("tt", code)][1]
        sim = "  failed" if isinstance(simulated, Exception) else mv(simulated["after"] - CODES[code])
        print(f"{code:4d} {estimate['cgdo_off'] * 1e15:8.2f} {estimate['cgdo_mean'] * 1e15:8.2f} {mv(estimate['vth'])} "
              f"{mv(estimate['swing'])} {estimate['total'] * 1e15:8.2f} {mv(estimate['overlap'])} "
              f"{mv(estimate['channel'])} {mv(estimate['full_swing'])} {sim}  {folder.name}")
    print("channel is half the inversion charge above turn-off, full is the overlap over the whole 1.2 V swing")
    print()


def print_cell(out, results):
    print(f"case 2  cell-supply mode, lowest code  (runs in {out})")
    print("WL, BL and BLB at 1.2 V, q set to '1' by .nodeset, held when |q - qb| > VDDC/2")
    print(f"{'corner':8} {'VDDC':>8} {'q':>8} {'qb':>8} {'q - qb':>8} {'VDDC/2':>8}  held  run")
    print(f"{'':8} {'mV':>8} {'mV':>8} {'mV':>8} {'mV':>8} {'mV':>8}")
    for corner, (folder, outcome) in results.items():
        if isinstance(outcome, Exception):
            print(f"{corner:8}  run failed: {outcome}  {folder.name}")
            continue
        points = outcome[0]
        for supply in (LOWEST_TARGET, BELOW_TARGET):
            q, qb = points[supply]
            print(f"{corner:8} {mv(supply)} {mv(q)} {mv(qb)} {mv(q - qb)} {mv(supply / 2)}  "
                  f"{'yes' if held(q, qb, supply) else 'no':4}  {folder.name}")
    print()
    print(f"lowest VDDC still held, 5 mV steps from {SEARCH[0] * 1e3:.0f} down to {SEARCH[-1] * 1e3:.0f} mV")
    print(f"{'corner':8} {'lowest':>8} {'fails at':>8} {'again at':>8} {'flipped':>8} {'dc sweep':>8}  run")
    print(f"{'':8} {'mV':>8} {'mV':>8} {'mV':>8} {'points':>8} {'mV':>8}")
    for corner, (folder, outcome) in results.items():
        if isinstance(outcome, Exception):
            print(f"{corner:8}  run failed: {outcome}  {folder.name}")
            continue
        points, branch = outcome
        search = {supply: points[supply] for supply in SEARCH}
        lowest, first_fail = lowest_held(search)
        again = held_again(search, first_fail)
        print(f"{corner:8} {floor(lowest, first_fail)} {optional_mv(first_fail)} {optional_mv(again)} "
              f"{flipped(search):8d} {floor(*lowest_held(branch))}  {folder.name}")
    print("lowest, fails at and again at come from one operating point a step, each set to the held state")
    print("flipped counts steps that converged with q below qb, dc sweep follows the held branch down from 1.2 V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.studies.review_cases")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = args.out.resolve()
    supplies = [LOWEST_TARGET, BELOW_TARGET] + SEARCH

    # longest runs first
    jobs = {}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for corner in CORNERS:
            folder = out / f"cell_{corner}"
            jobs["cell", corner] = folder, pool.submit(cell_job, folder, corner, supplies)
        for corner in CORNERS:
            for code, target in CODES.items():
                folder = out / f"switch_{corner}_code{code}"
                jobs["switch", (corner, code)] = folder, pool.submit(switch_job, folder, corner, target)
        for code, target in CODES.items():
            folder = out / f"overlap_tt_code{code}"
            jobs["overlap", code] = folder, pool.submit(overlap_job, folder, target)

    results = {"cell": {}, "switch": {}, "overlap": {}}
    failures = []
    for (kind, key), (folder, future) in jobs.items():
        try:
            outcome = future.result()
        except (spice.SpiceError, ValueError, OSError, subprocess.SubprocessError) as error:
            outcome = error
            failures.append(f"{folder.name}: {error}")
        results[kind][key] = folder, outcome

    print_switch(out, results["switch"], results["overlap"])
    print_cell(out, results["cell"])
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
