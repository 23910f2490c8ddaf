"""Connectivity check of a tap cell, which holds ties and wires but no device.

python -m botrell.checks.tap GDS CELL SCHEMATIC [--substrate VSS] [--well VDDC]
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import rules


class CheckError(Exception):
    """The check could not be run on its inputs."""


def subckt_ports(schematic, cell):
    """The ports of .subckt CELL, which must hold no device."""
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the schematic {schematic}: {error.strerror}") from None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise CheckError(f"{schematic} has no .subckt {cell}")
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[n], re.I)), None)
    if end is None:
        raise CheckError(f"{schematic}: .subckt {cell} has no .ends")
    body = [line for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]
    if body:
        raise CheckError(f"{schematic}: {cell} holds '{body[0].strip()[:60]}'; a tap cell holds no element")
    ports = lines[start].split()[2:]
    if not ports or any("=" in port for port in ports):
        raise CheckError(f"{schematic}: .subckt {cell} has no plain port list")
    return ports


def read_cell(gds, cell):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds} as a layout: {str(error).splitlines()[0][:120]}") from None
    if not layout.has_cell(cell):
        raise CheckError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    if top.bbox().empty():
        raise CheckError(f"{cell} in {gds} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def where(box, dbu):
    return f"({box.center().x * dbu:g}, {box.center().y * dbu:g})"


def check(gds, cell, schematic, substrate="VSS", well="VDDC"):
    """Faults found, as sentences; an empty list is a pass."""
    layout, top = read_cell(gds, cell)
    ports = subckt_ports(schematic, cell)
    dbu = layout.dbu
    for name in (substrate, well):
        if name not in ports:
            raise CheckError(f"{name} is no port of {cell} in {schematic}")
    active, poly, cont = (region(layout, top, layer) for layer in (rules.ACTIV, rules.GATPOLY, rules.CONT))
    metal, nwell, implant = (region(layout, top, layer) for layer in (rules.METAL1, rules.NWELL, rules.PSD))
    faults = []

    if not (gates := active & poly).is_empty():
        faults.append(f"a gate lies at {where(next(gates.each()).bbox(), dbu)}; a tap holds no transistor")

    # labels on Metal1 pieces
    pieces = list(metal.each())
    found = {}
    index = layout.find_layer(*rules.METAL1_TEXT)
    texts = top.begin_shapes_rec(index) if index is not None else []
    for shape in texts:
        if not shape.shape().is_text():
            continue
        text = shape.shape().text.transformed(shape.trans())
        point = db.Point(text.x, text.y)
        hits = [n for n, piece in enumerate(pieces) if piece.inside(point)]
        if not hits:
            faults.append(f"the label {text.string} at ({text.x * dbu:g}, {text.y * dbu:g}) is on no Metal1")
            continue
        found.setdefault(text.string, set()).add(hits[0])
    for port in ports:
        if port not in found:
            faults.append(f"the port {port} has no label on Metal1")
        elif len(found[port]) > 1:
            faults.append(f"the port {port} is open: its labels lie on {len(found[port])} unconnected pieces of Metal1")
    faults += [f"the label {name} names no port of the schematic" for name in found if name not in ports]
    owner = {}
    for name in ports:
        for piece in found.get(name, ()):
            if piece in owner:
                faults.append(f"the ports {owner[piece]} and {name} are shorted on Metal1")
            owner.setdefault(piece, name)

    # every contact on diffusion is a tie of the right kind on the right net
    counts = {substrate: 0, well: 0}
    for contact in (cont & active).each():
        box = contact.bbox()
        probe = db.Region(box)
        p_plus, in_well = not (probe & implant).is_empty(), not (probe & nwell).is_empty()
        kind = substrate if p_plus and not in_well else well if in_well and not p_plus else None
        if kind is None:
            faults.append(f"the contact at {where(box, dbu)} lands on {'P+ in the n-well' if p_plus else 'N+ in the substrate'}, which is a junction, not a tie")
            continue
        net = next((owner.get(n, "an unlabelled net") for n, piece in enumerate(pieces) if not (db.Region(piece) & probe).is_empty()), None)
        if net is None:
            faults.append(f"the {kind} tie contact at {where(box, dbu)} has no Metal1 over it")
        elif net != kind:
            faults.append(f"the {'substrate' if kind == substrate else 'n-well'} tie at {where(box, dbu)} is on {net}, not {kind}")
        else:
            counts[kind] += 1
    faults += [f"no {'substrate' if kind == substrate else 'n-well'} tie reaches {kind}" for kind, count in counts.items() if not count]
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.checks.tap", description="connectivity of a tap cell that holds no device")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("--substrate", default="VSS", help="port of the substrate ties (default VSS)")
    parser.add_argument("--well", default="VDDC", help="port of the n-well ties (default VDDC)")
    args = parser.parse_args(argv)
    try:
        faults = check(args.gds, args.cell, args.schematic, args.substrate, args.well)
    except CheckError as error:
        print(f"tap check: cannot run: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"tap check: {args.cell}: {fault}")
    print(f"tap check: {args.cell}: {'FAIL' if faults else 'PASS'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
