"""Guard-ring check of a block: one closed pSD Activ ring, wide enough, contacted, on its net, around all else.

python -m botrell.checks.guard_ring GDS CELL [--net VSS] [--width 1.0]
"""

import argparse
import sys

import klayout.db as db

from .. import rules
from .tap import CheckError, read_cell, region

WIDTH = 1.0
SHOWN = 3
CONDUCTORS = (("Cont", rules.CONT), ("Metal1", rules.METAL1), ("Via1", rules.VIA1), ("Metal2", rules.METAL2),
              ("Via2", rules.VIA2), ("Metal3", rules.METAL3), ("Via3", rules.VIA3), ("Metal4", rules.METAL4))
LABELS = {rules.METAL1: rules.METAL1_TEXT, rules.METAL2: rules.METAL2_TEXT, rules.METAL3: rules.METAL3_TEXT,
          rules.METAL4: rules.METAL4_TEXT}


def point(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def span(box, dbu):
    return f"({point(box.left, dbu)}, {point(box.bottom, dbu)})-({point(box.right, dbu)}, {point(box.top, dbu)})"


def spans(pieces, dbu):
    """The first few boxes of a region, left to right, and how many more there are."""
    boxes = sorted((piece.bbox() for piece in pieces.each()), key=lambda box: (box.left, box.bottom))
    shown = ", ".join(span(box, dbu) for box in boxes[:SHOWN])
    return shown + (f" and {len(boxes) - SHOWN} more" if len(boxes) > SHOWN else "")


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def least(pairs):
    found = sorted(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    return (found[0].distance(), found[0]) if found else None


def narrowest(shape):
    """(width, edge pair) of the narrowest part of a polygon; None for no facing edges."""
    ring = db.Region(shape)
    box = ring.bbox()
    return least(ring.width_check(max(box.width(), box.height()) + 1, False, db.Metrics.Projection))


def band_width(shape):
    """(width, edge pair) of the narrowest part of a ring from its hole to the outside, so that a tab on
    either edge does not count as a narrow part."""
    outer = shape.bbox().enlarged(1, 1)
    inside = hull(shape) - db.Region(shape)
    outside = db.Region(outer.enlarged(outer.width(), outer.height())) - hull(shape)
    reach = max(outer.width(), outer.height())
    return least(inside.separation_check(outside, reach, False, db.Metrics.Projection))


def open_ring(taps, activ, dbu):
    """Why no closed ring was found, with the gap where the largest pSD Activ nearly encloses the rest."""
    if taps.is_empty():
        return "there is no pSD Activ at all"
    largest = max(taps.each(), key=lambda polygon: (polygon.bbox().area(), polygon.bbox().left, polygon.bbox().bottom))
    rest = activ - db.Region(largest)
    outer = largest.bbox()
    if rest.is_empty() or not outer.contains(rest.bbox().p1) or not outer.contains(rest.bbox().p2):
        return f"no pSD Activ encloses the Activ, which spans {span(activ.bbox(), dbu)}"
    width = narrowest(largest)
    band = db.Region(outer) - db.Region(outer.enlarged(-width[0], -width[0])) if width else db.Region(outer)
    gap = (band - taps).merged()
    where = spans(gap, dbu) if not gap.is_empty() else span(outer, dbu)
    return f"the ring around {span(outer, dbu)} is open at {where}"


def ring_net(layout, top, ring, contacts):
    """The top cell's labels on the net that the ring's contacts reach, through Metal4."""
    dbu = layout.dbu
    extractor = db.LayoutToNetlist(top.name, dbu)
    layers = {"ring": ring}
    for name, layer in CONDUCTORS:
        layers[name] = region(layout, top, layer)
    for name, shapes in layers.items():
        extractor.register(shapes, name)
    chain = ["ring", *(name for name, _ in CONDUCTORS)]
    for name in chain:
        extractor.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    probe = next(contacts.each()).bbox().center()
    net = extractor.probe_net(layers["Cont"], probe)
    if net is None:
        raise CheckError(f"the net extractor found no net at the ring contact {span(next(contacts.each()).bbox(), dbu)}")
    names = {}
    for metal, text_layer in LABELS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            found = extractor.probe_net(layers[rules.LEF_NAMES[metal]], db.Point(text.x, text.y))
            if found is not None and found.cluster_id == net.cluster_id:
                names.setdefault(text.string, (text.x, text.y))
    return names


def check(gds, cell, net="VSS", width=WIDTH):
    """(faults, summary): faults as sentences, empty for a pass, and one line that describes the ring."""
    layout, top = read_cell(gds, cell)
    dbu = layout.dbu
    activ = region(layout, top, rules.ACTIV)
    if activ.is_empty():
        raise CheckError(f"{cell} in {gds} holds no Activ")
    taps = (activ & region(layout, top, rules.PSD)).merged()

    # the ring: the pSD Activ with a hole that encloses the most
    closed = [polygon for polygon in taps.each() if polygon.holes() > 0]
    if not closed:
        return [f"no closed pSD Activ ring: {open_ring(taps, activ, dbu)}"], ""
    shape = max(closed, key=lambda polygon: (hull(polygon).area(), polygon.bbox().left, polygon.bbox().bottom))
    ring = db.Region(shape)
    faults = []

    outside = (activ - ring) - (hull(shape) - ring)
    if not outside.is_empty():
        faults.append(f"Activ lies outside the ring at {spans(outside.merged(), dbu)}")
    in_well = ring & region(layout, top, rules.NWELL)
    if not in_well.is_empty():
        faults.append(f"the ring lies in n-well at {spans(in_well.merged(), dbu)}, where pSD Activ ties no substrate")

    measured = band_width(shape)
    if measured is None:
        raise CheckError(f"the width check found no facing edges on the ring {span(shape.bbox(), dbu)}")
    least, pair = measured
    if least * dbu < width - 1e-9:
        faults.append(f"the ring is {point(least, dbu)} um wide at {span(pair.bbox(), dbu)}, under {width:g} um")

    # contacts and their metal
    contacts = region(layout, top, rules.CONT).inside(ring)
    if contacts.is_empty():
        faults.append("the ring has no contact")
        return faults, ""
    bare = contacts.not_inside(region(layout, top, rules.METAL1))
    if not bare.is_empty():
        faults.append(f"ring contacts have no Metal1 over them at {spans(bare, dbu)}")

    # the net, named by the cell's own labels
    names = ring_net(layout, top, ring, contacts)
    others = sorted(name for name in names if name != net)
    if not names:
        faults.append(f"the ring's Metal1 reaches no label of {cell}; it must carry {net}")
    elif net not in names:
        x, y = names[others[0]]
        faults.append(f"the ring is on {' and '.join(others)}, not {net} (label at ({point(x, dbu)}, {point(y, dbu)}))")
    elif others:
        x, y = names[others[0]]
        faults.append(f"the ring's net carries {net} and {', '.join(others)}, a short (label {others[0]} at "
                      f"({point(x, dbu)}, {point(y, dbu)}))")

    enclosed = len(list((activ - ring).merged().each()))
    summary = (f"ring {span(shape.bbox(), dbu)}, narrowest {point(least, dbu)} um at {span(pair.bbox(), dbu)}, "
               f"{contacts.count()} contacts, on {net}, around {enclosed} Activ shapes")
    return faults, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botrell.checks.guard_ring", description="guard ring of a block")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--net", default="VSS", help="net of the ring (default VSS)")
    parser.add_argument("--width", type=float, default=WIDTH, help=f"least ring width in um (default {WIDTH:g})")
    args = parser.parse_args(argv)
    try:
        faults, summary = check(args.gds, args.cell, args.net, args.width)
    except CheckError as error:
        print(f"guard ring: cannot run: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"guard ring: {args.cell}: {fault}")
    print(f"guard ring: {args.cell}: FAIL" if faults else f"guard ring: {args.cell}: PASS, {summary}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
