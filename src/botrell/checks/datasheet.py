"""The datasheets' result tables against the sign-off run, and their size and port tables against the compiled arrays.

python -m botrell.checks.datasheet [--run build/signoff/botrell] [--views build]
"""

import argparse
import json
import re
import sys
from pathlib import Path

from ..characterize.plots import CORNERS, FIGURES, printed_figures, sample_folders, spread
from ..lef import NUMBER, macro_pins, macro_size
from .kit_lvs import MOS, KitError, call, subcircuits

BITCELL_DOC = Path("doc/bitcell.rst")
ARRAY_DOC = Path("doc/array.rst")
CELL_RUNS = "spec/cell"
ARRAYS = ("brl_array8", "brl_array16")
SPREAD = ("mean", "sigma", "mean - 3 sigma", "least", "greatest")

# absolute for voltages, relative for currents
TOLERANCE = {"hold_snm_mv": ("mV", 0.5), "read_snm_mv": ("mV", 0.5), "write_trip_mv": ("mV", 0.5),
             "wwtv_mv": ("mV", 0.5), "svnm_mv": ("mV", 0.5), "sinm_ua": ("%", 1.0), "leakage_pa": ("%", 1.0)}
WIRING_PERCENT = 1.0

PORT_HEADER = ["Port", "Direction", "Use", "Layer"]
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground")

SIZE_ROWS = ("grid (rows x columns)", "bitcells", "edge cells", "strap cells", "periphery cells", "devices", "outline (um)",
             "area (um2)", "bitcell share", "wiring capacitance", "wiring resistors")


class SheetError(ValueError):
    """A table or a run that cannot be read."""


# tables

def section(text, title, path):
    """The lines under one heading, up to the next heading of any level."""
    lines = text.splitlines()

    def heading(number):
        if number + 1 >= len(lines) or not lines[number].strip():
            return False
        under = lines[number + 1]
        return len(set(under)) == 1 and under[0] in "=-~^\"'" and len(under) >= len(lines[number].rstrip())

    starts = [number for number in range(len(lines)) if heading(number) and lines[number].strip() == title]
    if len(starts) != 1:
        raise SheetError(f"{path} has {len(starts)} headings '{title}', not one")
    start = starts[0] + 2
    end = next((number for number in range(start, len(lines)) if heading(number)), len(lines))
    return lines[start:end]


def tables(lines, path):
    """Every simple table in lines, as lists of rows of cell texts."""
    found, number = [], 0
    while number < len(lines):
        rule = lines[number]
        if not re.fullmatch(r"\s*=+( +=+)+\s*", rule):
            number += 1
            continue
        spans = [match.span() for match in re.finditer(r"=+", rule)]
        rules_seen, rows = 1, []
        number += 1
        while number < len(lines) and rules_seen < 3:
            line = lines[number]
            if line.strip() and line.rstrip() == rule.rstrip():
                rules_seen += 1
            elif not line.strip():
                raise SheetError(f"{path}: a blank line inside a table at line '{rule.strip()[:20]}'")
            else:
                row = cells(line, spans, path)
                if row[0]:
                    rows.append(row)
                elif rules_seen == 2 and len(rows) > 1:
                    # a blank first column continues the row above
                    rows[-1] = [" ".join(filter(None, pair)) for pair in zip(rows[-1], row)]
                else:
                    raise SheetError(f"{path}: a row without its first cell: '{line.strip()}'")
            number += 1
        if rules_seen != 3 or len(rows) < 2:
            raise SheetError(f"{path}: a table without its three rules or without rows")
        found.append(rows)
        number += 1
    return found


def cells(line, spans, path):
    row = []
    for index, (start, end) in enumerate(spans):
        stop = spans[index + 1][0] if index + 1 < len(spans) else len(line)
        if start > 0 and line[start - 1:start].strip():
            raise SheetError(f"{path}: text across a column edge in '{line.strip()}'")
        row.append(line[start:stop].strip())
    return row


def value(text, path, where):
    if not re.fullmatch(NUMBER, text):
        raise SheetError(f"{path}: {where} is '{text}', not a number")
    return float(text)


def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


# checks of one figure

def close(name, documented, run):
    """None when documented is within the figure's tolerance of run, else the difference in words."""
    unit, allowed = TOLERANCE[name]
    if unit == "%":
        if run == 0:
            return None if documented == 0 else "the run gives 0"
        off = abs(documented - run) / abs(run) * 100
        return None if off <= allowed else f"{off:.2f} % off"
    off = abs(documented - run)
    return None if off <= allowed + 1e-9 else f"{off:.2f} {unit} off"


def same_printed(text, run):
    """None when the documented text is the run's figure printed to the same decimals."""
    shown = f"{run:.{decimals(text)}f}"
    return None if shown == text else f"the compiled array gives {shown}"


# bitcell datasheet

def bitcell_faults(doc, runs):
    text = Path(doc).read_text()
    found = tables(section(text, "Results", doc), doc)
    if len(found) < 2:
        raise SheetError(f"{doc}: the Results section holds {len(found)} tables, not the corner and sample tables")
    corner_table, spread_table = found[:2]
    titles = {title: name for name, title in FIGURES}
    faults = []

    header = corner_table[0]
    columns = {corner: header.index(corner) for corner in CORNERS if corner in header}
    if list(columns) != list(CORNERS):
        raise SheetError(f"{doc}: the corner table's header {header} lacks a corner")
    runs = Path(runs)
    measured = {}
    for corner in CORNERS:
        try:
            measured[corner] = printed_figures(runs / corner)
        except ValueError as error:
            raise SheetError(f"the run gives no figures at {corner}: {error}") from None
    faults += rows_against(corner_table, titles, doc, "corner table",
                          {corner: (column, measured[corner]) for corner, column in columns.items()})

    if spread_table[0][1:len(SPREAD) + 1] != list(SPREAD):
        raise SheetError(f"{doc}: the sample table's header is {spread_table[0]}")
    try:
        drawn = [printed_figures(folder) for folder in sample_folders(runs)]
        statistics = {name: dict(zip(SPREAD, spread([one[name] for one in drawn]))) for name in titles.values()}
    except ValueError as error:
        raise SheetError(f"the run's samples: {error}") from None
    faults += rows_against(spread_table, titles, doc, "sample table",
                          {label: (index + 1, {name: statistics[name][label] for name in statistics})
                           for index, label in enumerate(SPREAD)})
    return faults


def rows_against(table, titles, doc, which, columns):
    """Faults of each row of a results table; columns maps a label to (column, figures of the run)."""
    faults, seen = [], set()
    for row in table[1:]:
        if row[0] not in titles:
            raise SheetError(f"{doc}: the {which} has a row '{row[0]}' that no bench prints")
        name = titles[row[0]]
        seen.add(name)
        for label, (column, figures) in columns.items():
            if column >= len(row) or not row[column]:
                raise SheetError(f"{doc}: the {which} has no {label} figure for {row[0]}")
            documented = value(row[column], doc, f"{row[0]} at {label}")
            if name not in figures:
                raise SheetError(f"the run gives no {name} at {label}")
            off = close(name, documented, figures[name])
            if off:
                faults.append(f"{which}: {row[0]} at {label} is {row[column]}, the run gives {figures[name]:g} ({off})")
    missing = [title for title, name in titles.items() if name not in seen]
    if missing:
        raise SheetError(f"{doc}: the {which} lacks the rows {', '.join(missing)}")
    return faults


# array datasheet

def compiled(views, name):
    """Figures of one compiled array from its SPICE and LEF under views."""
    views = Path(views)
    spice_path, lef_path, leaf_lef = views / "spice" / f"{name}.spice", views / "lef" / f"{name}.lef", views / "lef" / "brl_bitcell.lef"
    try:
        text, lef, leaf = spice_path.read_text(), lef_path.read_text(), leaf_lef.read_text()
    except FileNotFoundError as error:
        raise SheetError(f"no compiled view {error.filename}") from None

    found = subcircuits(text)
    ports = {circuit: pair[0] for circuit, pair in found.items()}
    body = {circuit: pair[1] for circuit, pair in found.items()}
    if name not in body:
        raise SheetError(f"{spice_path} has no subcircuit {name}")

    counts = {"bitcells": 0, "edge cells": 0, "strap cells": 0, "periphery cells": 0}
    grid, devices = set(), 0
    for statement in body[name]:
        place = re.fullmatch(r"xr(\d+)([cp])(\d+)", statement[0])
        leaf_name = statement[-1]
        if not place or leaf_name not in body:
            raise SheetError(f"{spice_path}: {statement[0]} is not a placed leaf cell")
        devices += sum(1 for line in body[leaf_name] if MOS.fullmatch(call(line)[1]))
        if place[2] == "p":
            counts["periphery cells"] += 1
            continue
        grid.add((int(place[1]), int(place[3])))
        nets = dict(zip(ports[leaf_name], statement[1:-1]))
        if leaf_name == "brl_strap":
            counts["strap cells"] += 1
        elif leaf_name == "brl_bitcell" and nets.get("BL", "").startswith("BL["):
            counts["bitcells"] += 1
        else:
            counts["edge cells"] += 1

    width, height = lef_size(lef, name, lef_path)
    pitch = lef_size(leaf, "brl_bitcell", leaf_lef)
    rows = len({row for row, _ in grid})
    columns = len({column for _, column in grid})
    words_in = sum(1 for port in ports[name] if port.startswith("WL["))
    bits = sum(1 for port in ports[name] if port.startswith("BL["))
    return {"grid": (rows, columns), **counts, "devices": devices, "outline": (width, height), "area": width * height,
            "share": words_in * bits * pitch[0] * pitch[1] / (width * height) * 100}


def lef_size(text, name, path):
    size = macro_size(text, name)
    if size is None:
        raise SheetError(f"{path} gives {name} no SIZE")
    return size


def extracted(run, name):
    """(wiring capacitance in fF, resistor count) of one array in the sign-off run."""
    run = Path(run)
    try:
        report = json.loads((run / "report.json").read_text())
        netlist = (run / "netlists" / f"{name}.spice").read_text()
    except FileNotFoundError as error:
        raise SheetError(f"the run has no {error.filename}") from None
    except json.JSONDecodeError as error:
        raise SheetError(f"the run's report.json cannot be read: {error}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    capacitance = figures.get(f"{name}.wiring_fF") if isinstance(figures, dict) else None
    if not isinstance(capacitance, (int, float)):
        raise SheetError(f"the run gives no {name}.wiring_fF")
    resistors = sum(1 for line in netlist.splitlines() if line[:1] in ("R", "r"))
    return capacitance, resistors


def array_faults(doc, views, run):
    text = Path(doc).read_text()
    found = tables(section(text, "Sizes", doc), doc)
    if not found:
        raise SheetError(f"{doc}: the Sizes section holds no table")
    table = found[0]
    names = table[0][1:]
    if not names or any(not re.fullmatch(r"brl_array\w+", one) for one in names):
        raise SheetError(f"{doc}: the sizes table's header {table[0]} names no arrays")
    labels = [row[0] for row in table[1:]]
    if sorted(labels) != sorted(SIZE_ROWS):
        raise SheetError(f"{doc}: the sizes table's rows are {labels}, not {list(SIZE_ROWS)}")

    faults = []
    for column, name in enumerate(names, 1):
        figures = compiled(views, name)
        capacitance, resistors = extracted(run, name)
        for row in table[1:]:
            label, shown = row[0], row[column] if column < len(row) else ""
            if not shown:
                raise SheetError(f"{doc}: no {label} for {name}")
            off = size_fault(label, shown, figures, capacitance, resistors, doc, name)
            if off:
                faults.append(f"sizes table: {label} of {name} is {shown}, {off}")
    return faults


def size_fault(label, shown, figures, capacitance, resistors, doc, name):
    where = f"{label} of {name}"
    if label in ("grid (rows x columns)", "outline (um)"):
        parts = re.fullmatch(rf"({NUMBER}) x ({NUMBER})", shown)
        if not parts:
            raise SheetError(f"{doc}: {where} is '{shown}', not A x B")
        pair = figures["grid" if label.startswith("grid") else "outline"]
        offs = [same_printed(part, one) for part, one in zip(parts.groups(), pair)]
        return None if not any(offs) else f"the compiled array gives {pair[0]:g} x {pair[1]:g}"
    if label in ("bitcells", "edge cells", "strap cells", "periphery cells", "devices"):
        documented = value(shown, doc, where)
        run = figures[label]
        return None if documented == run else f"the compiled array gives {run}"
    if label == "area (um2)":
        value(shown, doc, where)
        return same_printed(shown, figures["area"])
    if label == "bitcell share":
        number = shown.removesuffix("%").strip()
        value(number, doc, where)
        return same_printed(number, figures["share"])
    if label == "wiring capacitance":
        number = shown.removesuffix("fF").strip()
        documented = value(number, doc, where)
        off = abs(documented - capacitance) / capacitance * 100
        return None if off <= WIRING_PERCENT else f"the run gives {capacitance:.1f} fF ({off:.2f} % off)"
    documented = value(shown, doc, where)
    return None if documented == resistors else f"the run extracted {resistors}"


def port_rows(doc):
    """{name: (bus, DIRECTION, USE, layer)} of the Ports table; bus is True for NAME[N-1:0]."""
    text = Path(doc).read_text()
    found = tables(section(text, "Ports", doc), doc)
    if not found:
        raise SheetError(f"{doc}: the Ports section holds no table")
    table = found[0]
    if table[0][:len(PORT_HEADER)] != PORT_HEADER:
        raise SheetError(f"{doc}: the ports table's header is {table[0]}, not {PORT_HEADER} first")
    rows = {}
    for row in table[1:]:
        if len(row) < len(PORT_HEADER) or not all(row[:len(PORT_HEADER)]):
            raise SheetError(f"{doc}: the ports table's row '{row[0]}' lacks a direction, use or layer")
        port, direction, use, layer = row[:len(PORT_HEADER)]
        bus = re.fullmatch(r"(\w+)\[[A-Z]-1:0\]", port)
        if not bus and not re.fullmatch(r"\w+", port):
            raise SheetError(f"{doc}: '{port}' in the ports table is no port name")
        if direction not in DIRECTIONS or use not in USES:
            raise SheetError(f"{doc}: port {port} is '{direction}' and '{use}', not one of {DIRECTIONS} and one of {USES}")
        name = bus[1] if bus else port
        if name in rows:
            raise SheetError(f"{doc}: the ports table names {name} twice")
        rows[name] = (bool(bus), direction.upper(), use.upper(), layer)
    return rows


def port_faults(doc, views, names):
    """Every LEF pin of each array against the Ports table and the compiled netlist's ports, and every port of the
    table against the LEF."""
    rows = port_rows(doc)
    faults = []
    for name in names:
        path = Path(views) / "lef" / f"{name}.lef"
        spice_path = Path(views) / "spice" / f"{name}.spice"
        try:
            pins = macro_pins(path.read_text(), name)
            circuits = subcircuits(spice_path.read_text())
        except FileNotFoundError as error:
            raise SheetError(f"no compiled view {error.filename}") from None
        except ValueError as error:
            raise SheetError(f"{path}: {error}") from None
        if name not in circuits:
            raise SheetError(f"{spice_path} has no subcircuit {name}")
        ports = circuits[name][0]
        faults += [f"ports table: port {port} of {name}'s netlist has no LEF pin" for port in ports if port not in pins]
        faults += [f"ports table: pin {pin} of {name} is no port of its netlist" for pin in pins if pin not in ports]
        indices = {port: [] for port, row in rows.items() if row[0]}
        for pin, (direction, use, layers) in pins.items():
            bus = re.fullmatch(r"(\w+)\[(\d+)\]", pin)
            port = bus[1] if bus else pin
            row = rows.get(port)
            if row is None or row[0] != bool(bus):
                faults.append(f"ports table: pin {pin} of {name} is not in the table")
                continue
            if bus:
                indices[port].append(int(bus[2]))
            shown = (row[1], row[2], {row[3]})
            if (direction, use, layers) != shown:
                faults.append(f"ports table: pin {pin} of {name} is {direction} {use} on {', '.join(sorted(layers))}, "
                              f"the table gives {row[1]} {row[2]} on {row[3]}")
        for port, (bus, *_) in rows.items():
            if bus:
                present = sorted(indices[port])
                if not present or present != list(range(len(present))):
                    faults.append(f"ports table: {port} of the table is no whole bus of pins of {name}")
            elif port not in pins:
                faults.append(f"ports table: {port} of the table is no pin of {name}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.checks.datasheet",
                                     description="the datasheets' result tables against the sign-off run and the compiled arrays")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/botrell"), help="the sign-off run's folder")
    parser.add_argument("--views", type=Path, default=Path("build"), help="the compiled views (make views)")
    parser.add_argument("--bitcell", type=Path, default=BITCELL_DOC)
    parser.add_argument("--array", type=Path, default=ARRAY_DOC)
    args = parser.parse_args(argv)
    faults = []
    try:
        faults += [f"{args.bitcell}: {one}" for one in bitcell_faults(args.bitcell, args.run / CELL_RUNS)]
        faults += [f"{args.array}: {one}" for one in array_faults(args.array, args.views, args.run)]
        faults += [f"{args.array}: {one}" for one in port_faults(args.array, args.views, ARRAYS)]
    except (SheetError, KitError, OSError) as error:
        print(f"datasheet check: cannot run: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"datasheet check: {fault}")
    print(f"datasheet check: {'FAIL' if faults else 'PASS'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
