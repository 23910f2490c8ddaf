"""Connectivity check of a tap cell, which holds ties and wires on Metal1 to Metal3 but no device.

python -m botrell.checks.tap GDS CELL SCHEMATIC [--substrate VSS] [--well VDDC]
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import rules, spice


METALS = (rules.METAL1, rules.METAL2, rules.METAL3)
VIAS = (("Via1", rules.VIA1, rules.METAL1, rules.METAL2), ("Via2", rules.VIA2, rules.METAL2, rules.METAL3))


class CheckError(Exception):
    """The check could not be run on its inputs."""


def subckt_ports(schematic, cell):
    """The ports of .subckt CELL, which must hold no device."""
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the schematic {schematic}: {error.strerror}") from None
    try:
        ports, body = spice.subcircuit(text, cell)
    except ValueError as error:
        raise CheckError(f"{schematic}: {error}") from None
    if body:
        raise CheckError(f"{schematic}: {cell} holds '{body[0].strip()[:60]}'; a tap cell holds no element")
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
    nwell, implant = region(layout, top, rules.NWELL), region(layout, top, rules.PSD)
    faults = []

    if not (gates := active & poly).is_empty():
        faults.append(f"a gate lies at {where(next(gates.each()).bbox(), dbu)}; a tap holds no transistor")

    # nets: metal pieces joined through the vias between them
    pieces = [(layer, piece) for layer in METALS for piece in region(layout, top, layer).each()]
    parent = list(range(len(pieces)))

    def root(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for name, via_layer, below, above in VIAS:
        for via in region(layout, top, via_layer).each():
            touched = [n for n, (layer, piece) in enumerate(pieces)
                       if layer in (below, above) and not (db.Region(piece) & db.Region(via)).is_empty()]
            if {pieces[n][0] for n in touched} != {below, above}:
                faults.append(f"the {name} at {where(via.bbox(), dbu)} does not join {rules.LEF_NAMES[below]} to {rules.LEF_NAMES[above]}")
            for n in touched[1:]:
                parent[root(n)] = root(touched[0])

    # labels on the metal of their layer
    found = {}
    for layer in METALS:
        index = layout.find_layer(*rules.PINS[layer][1])
        for shape in top.begin_shapes_rec(index) if index is not None else []:
            if not shape.shape().is_text():
                continue
            text = shape.shape().text.transformed(shape.trans())
            point = db.Point(text.x, text.y)
            hits = [n for n, (kind, piece) in enumerate(pieces) if kind == layer and piece.inside(point)]
            if not hits:
                faults.append(f"the label {text.string} at ({text.x * dbu:g}, {text.y * dbu:g}) is on no {rules.LEF_NAMES[layer]}")
                continue
            found.setdefault(text.string, set()).add(root(hits[0]))
    for port in ports:
        if port not in found:
            faults.append(f"the port {port} has no label on metal")
        elif len(found[port]) > 1:
            faults.append(f"the port {port} is open: its labels lie on {len(found[port])} unconnected nets")
    faults += [f"the label {name} names no port of the schematic" for name in found if name not in ports]
    owner = {}
    for name in ports:
        for net in found.get(name, ()):
            if net in owner:
                faults.append(f"the ports {owner[net]} and {name} are shorted")
            owner.setdefault(net, name)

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
        net = next((owner.get(root(n), "an unlabelled net") for n, (layer, piece) in enumerate(pieces)
                    if layer == rules.METAL1 and not (db.Region(piece) & probe).is_empty()), None)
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
