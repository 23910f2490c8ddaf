"""The cell bench: butterflies, N-curves, write trips and standby leakage of one bitcell netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from . import curves

STEP = 0.001
PORTS = ("bl", "blb", "wl", "vddc", "vss")
NODES = ("q", "qb")
AGREE = 1e-3


class BenchError(RuntimeError):
    """The bench cannot give a figure."""


@dataclass(frozen=True)
class Side:
    """One data polarity: node is high, its bitline is the one that writes it low."""

    node: str
    other: str
    bitline: str


SIDES = (Side("q", "qb", "bl"), Side("qb", "q", "blb"))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def probe_copy(text, cell):
    """The cell's subcircuit, renamed NAME_probe, with q and qb added to its ports."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise BenchError(f"the subcircuit {cell} has no .ends")

    ports = [word.lower() for word in lines[start].split()[2:] if "=" not in word]
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise BenchError(f"the subcircuit {cell} has no port {missing[0].upper()}")
    nets = set()
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].lower() in "xmcr":
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    for node in NODES:
        if node in ports:
            raise BenchError(f"{node} is already a port of {cell}")
        if node not in nets:
            raise BenchError(f"the storage node {node} cannot be found in the netlist of {cell}")

    head = f".subckt {cell}_probe {' '.join(ports + list(NODES))}"
    return ports, "\n".join([f"* {cell} with its storage nodes as ports", head] + lines[start + 1:end + 1]) + "\n"


def deck(title, paths, ports, cell, vdd, forced=None, state=None, control=()):
    nets = {"vss": "0"}
    instance = " ".join(nets.get(port, port) for port in ports)
    lines = [f"* {title}"] + [f".include {path}" for path in paths]
    lines += [f"x1 {instance} q qb {cell}_probe",
              f"vvddc vddc 0 {vdd}", f"vbl bl 0 {vdd}", f"vblb blb 0 {vdd}", "vwl wl 0 0"]
    if forced:
        lines.append(f"vforce {forced} 0 0")
    if state:
        lines.append(f".nodeset v({state.node})={vdd} v({state.other})=0")
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def forced_control(side, vdd):
    sweep = f"dc vforce 0 {vdd} {STEP}"
    return [sweep, f"wrdata hold_{side.node}.txt v({side.other}) i(vforce)",
            f"alter vwl dc={vdd}",
            sweep, f"wrdata read_{side.node}.txt v({side.other}) i(vforce)"]


def state_control(side, vdd):
    high, low = side.node, side.other
    return ["op",
            f"let standby_high = v({high})", f"let standby_low = v({low})",
            "let standby_current = -(i(vvddc) + i(vbl) + i(vblb))",
            "print standby_high standby_low standby_current",
            f"alter vwl dc={vdd}",
            "op",
            f"let read_high = v({high})", f"let read_low = v({low})",
            "print read_high read_low",
            f"dc v{side.bitline} {vdd} 0 -{STEP}",
            f"wrdata bwtv_{high}.txt v({high}) v({low})",
            f"alter v{side.bitline} dc=0",
            "alter vwl dc=0",
            f"dc vwl 0 {vdd} {STEP}",
            f"wrdata wwtv_{high}.txt v({high}) v({low})"]


def points(vdd):
    return int(round(vdd / STEP)) + 1


def measure(folder, header, netlist, vdd, cell="brl_bitcell"):
    """Run the four decks in folder and return the figures in mV, uA and pA."""
    folder = Path(folder)
    for name, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise BenchError(f"the {name} {path} does not exist")
    ports, copy = probe_copy(Path(netlist).read_text(), cell)
    folder.mkdir(parents=True, exist_ok=True)
    # a table left by an earlier run must not stand in for one that ngspice failed to write
    for side in SIDES:
        for kind in ("hold", "read", "bwtv", "wwtv"):
            (folder / f"{kind}_{side.node}.txt").unlink(missing_ok=True)
    probe = folder / f"{cell}_probe.spice"
    probe.write_text(copy)
    paths = [Path(header).resolve(), Path(netlist).resolve(), probe.resolve()]
    count = points(vdd)

    curves_of = {}
    states = {}
    for side in SIDES:
        text = deck(f"{cell}: {side.node} forced, {side.other} free", paths, ports, cell, vdd, forced=side.node,
                    control=forced_control(side, vdd))
        spice.run(folder, f"forced_{side.node}", text)
        for mode in ("hold", "read"):
            curves_of[mode, side.node] = spice.table(folder / f"{mode}_{side.node}.txt", 2, count)

        text = deck(f"{cell}: {side.node} stored high", paths, ports, cell, vdd, state=side,
                    control=state_control(side, vdd))
        log = spice.run(folder, f"state_{side.node}", text)
        values = spice.printed(log, ("standby_high", "standby_low", "standby_current", "read_high", "read_low"))
        bwtv = spice.table(folder / f"bwtv_{side.node}.txt", 2, count)
        wwtv = spice.table(folder / f"wwtv_{side.node}.txt", 2, count)
        states[side.node] = values, bwtv, wwtv
    return figures(curves_of, states, vdd)


def figures(curves_of, states, vdd):
    snm = {}
    for mode in ("hold", "read"):
        q_forced, (qb_of_q, _) = curves_of[mode, "q"]
        qb_forced, (q_of_qb, _) = curves_of[mode, "qb"]
        snm[mode] = curves.snm(q_forced, qb_of_q, qb_forced, q_of_qb)

    noise = []
    for side in SIDES:
        sweep, (_, current) = curves_of["read", side.node]
        noise.append(curves.n_curve(sweep, -current))

    bitline, wordline, leakage = [], [], []
    for side in SIDES:
        values, (bl_sweep, (high, low)), (wl_sweep, (wl_high, wl_low)) = states[side.node]
        if values["standby_high"] - values["standby_low"] < vdd / 2:
            raise BenchError(f"the cell does not hold {side.node} high in standby")
        agree(curves_of, side, values)
        bitline.append(curves.first_flip(bl_sweep, high, low, f"write trip from {side.bitline.upper()}"))
        wordline.append(vdd - curves.first_flip(wl_sweep, wl_high, wl_low, f"word-line trip from {side.bitline.upper()}"))
        leakage.append(values["standby_current"])
    if min(leakage) <= 0:
        raise BenchError("the standby current is not drawn from the supplies")

    return {"hold_snm_mv": snm["hold"] * 1e3, "read_snm_mv": snm["read"] * 1e3,
            "write_trip_mv": min(bitline) * 1e3, "leakage_pa": max(leakage) * 1e12,
            "svnm_mv": min(one[0] for one in noise) * 1e3, "sinm_ua": min(one[1] for one in noise) * 1e6,
            "wwtv_mv": min(wordline) * 1e3}


def agree(curves_of, side, values):
    """The state deck's read point lies on the forced deck's curve, so both decks simulated one sample."""
    sweep, (other, _) = curves_of["read", side.node]
    expected = float(np.interp(values["read_high"], sweep, other))
    if abs(expected - values["read_low"]) > AGREE:
        raise BenchError(f"the decks disagree on {side.other} in a read ({values['read_low'] * 1e3:.2f} mV against "
                         f"{expected * 1e3:.2f} mV on the curve): they did not simulate one cell")


FORMATS = {"hold_snm_mv": ".1f", "read_snm_mv": ".1f", "write_trip_mv": ".1f", "leakage_pa": ".2f",
           "svnm_mv": ".1f", "sinm_ua": ".2f", "wwtv_mv": ".1f"}


def report(values):
    return "".join(f"{name} = {values[name]:{form}}\n" for name, form in FORMATS.items())
