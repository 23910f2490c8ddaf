"""GDS of an array: references to the leaf cells on the plan's grid, with ties, rails and pins in the top cell."""

import math

import gdstk

from .. import rules
from ..cells.frame import LINE
from ..cells.ring import ring
from ..layout import pin, rect, square
from ..cells.periphery import cuts
from .plan import CORE, PRECHARGE, RING_WIDTH, STRAP, SUPPLIED, SWITCH_PINS, VTSWITCH, pin_boxes

TIE_PAD = 0.36                 # Metal2 pad half length, M2 area and end caps
VDD_VIAS = (-1.2, 0.0, 1.2)    # rows of Via3 onto a periphery cell's VDD line, from the bit column's middle


def tile(floorplan, cells):
    """The top cell of the plan; cells maps each leaf name to its Drawn view."""
    top = gdstk.Cell(floorplan.name)
    height = floorplan.row_height

    # leaf cells, flipped about their row's centre line and turned about their column's
    references = {}
    for place in floorplan.places:
        width = cells[place.cell].width
        if place.flipped and place.turned:
            reference = gdstk.Reference(cells[place.cell].cell, (place.x + width, place.y + height), rotation=math.pi)
        elif place.turned:
            reference = gdstk.Reference(cells[place.cell].cell, (place.x + width, place.y), rotation=math.pi, x_reflection=True)
        elif place.flipped:
            reference = gdstk.Reference(cells[place.cell].cell, (place.x, place.y + height), x_reflection=True)
        else:
            reference = gdstk.Reference(cells[place.cell].cell, (place.x, place.y))
        top.add(reference)
        references[place.grid_row, place.grid_col] = reference

    strap_edges(top, floorplan, references)
    tie_dummy_bitlines(top, floorplan, cells)
    supply_rails(top, floorplan, cells)
    periphery(top, floorplan, cells)
    guard_ring(top, floorplan, cells)

    # pins: metal out to the edge first
    for one in floorplan.pins:
        x0, y0, x1, y1 = one.box
        if one.layer == rules.METAL3:
            rect(top, rules.METAL3, x0, y0, x1, y1 + rules.MN_B)
        elif one.layer == rules.METAL2:
            rect(top, rules.METAL2, x0, y0, x1 + rules.MN_B, y1)
        pin(top, one.name, one.layer, one.box)

    rect(top, rules.PR_BOUNDARY, 0, 0, floorplan.width, floorplan.height)
    return top


def line_x(cells, name, net):
    """Centre x of the Metal3 line of net in the leaf cell name."""
    x0, _, x1, _ = pin_boxes(cells[name], net, rules.METAL3)[0]
    return (x0 + x1) / 2


def strap_edges(top, floorplan, references):
    """Activ of each row cell that reaches into a strap beside it, drawn again in the top cell.

    KLayout's hierarchical extraction keeps a device in its leaf only when the leaf's diffusion island meets no
    other cell's Activ in any placement. Between two row cells every edge island is shared, but beside a strap
    it is not, so whether a dummy's pull-up stays in brl_dummy would follow the parity of the word-line run. With
    the edge drawn again here every device is extracted at the array's level at every size, and the flattened
    layout is unchanged.
    """
    kinds = floorplan.word_kinds
    for (grid_row, grid_col), reference in references.items():
        if grid_col >= len(kinds) or kinds[grid_col] == "strap":
            continue
        bottom = floorplan.row_y(grid_row)
        for side in (grid_col - 1, grid_col + 1):
            if kinds[side] != "strap":
                continue
            left = floorplan.column_x[side]
            outline = gdstk.rectangle((left, bottom), (left + floorplan.column_width[side], bottom + floorplan.row_height))
            shapes = reference.get_polygons(layer=rules.ACTIV[0], datatype=rules.ACTIV[1])
            for piece in gdstk.boolean(shapes, outline, "and", layer=rules.ACTIV[0], datatype=rules.ACTIV[1]):
                top.add(piece)


def tie_dummy_bitlines(top, floorplan, cells):
    """In a dummy bit column, BL to the strap's VDDC line and BLB to its VSS line, with Via2 at every strap."""
    for grid_row, kind in enumerate(floorplan.bit_kinds):
        if kind != "dummy":
            continue
        for port, net in (("BL", "VDDC"), ("BLB", "VSS")):
            _, y0, _, y1 = floorplan.row_box(pin_boxes(cells[CORE], port, rules.METAL2)[0], grid_row)
            for grid_col, word in enumerate(floorplan.word_kinds):
                if word == "strap":
                    x = rules.snap(floorplan.column_x[grid_col] + line_x(cells, STRAP, net))
                    square(top, rules.VIA2, x, rules.snap((y0 + y1) / 2), rules.V2_A)


def supply_rails(top, floorplan, cells):
    """Metal4 rails over the dummy bit columns, VSS below and VDDC above, with Via3 onto every strap's own line."""
    for one in floorplan.pins:
        if one.layer != rules.METAL4 or one.name not in ("VSS", "VDDC"):
            continue
        x0, y0, x1, y1 = one.box
        rect(top, rules.METAL4, x0, y0, x1, y1)
        middle = (y0 + y1) / 2
        offset = (rules.V3_A + rules.V3_B) / 2
        for grid_col, kind in enumerate(floorplan.word_kinds):
            if kind != "strap":
                continue
            x = rules.snap(floorplan.column_x[grid_col] + line_x(cells, STRAP, one.name))
            for y in (middle - offset, middle + offset):
                square(top, rules.VIA3, x, rules.snap(y), rules.V3_A)


def periphery(top, floorplan, cells):
    """The VDD strap with Via3 onto the precharge and equaliser, the PCH_B lines joined and brought down to their
    pin, and the switches' lines brought down to theirs, VSS onto the VSS rail."""
    strap = next(one for one in floorplan.pins if one.name == "VDD")
    rect(top, rules.METAL4, *strap.box)
    for name in SUPPLIED:
        x0, _, x1, _ = pin_boxes(cells[name], "VDD", rules.METAL3)[0]
        left = floorplan.periphery_x[name]
        xs = cuts(left + x0 + rules.MN_C1, left + x1 - rules.MN_C1, rules.V3_A, rules.V3_B)
        for grid_row in floorplan.core_rows:
            middle = floorplan.row_y(grid_row) + floorplan.row_height / 2
            for x in xs:
                for offset in VDD_VIAS:
                    square(top, rules.VIA3, x, rules.snap(middle + offset), rules.V3_A)

    # pch_b lines down through the lower dummy bit column, joined on Metal2
    below, join = floorplan.row_y(floorplan.core_rows[0]), rules.snap(floorplan.row_y(0) + floorplan.row_height / 2)
    centre = []
    for name in SUPPLIED:
        x0, _, x1, _ = pin_boxes(cells[name], "PCH_B", rules.METAL3)[0]
        left = floorplan.periphery_x[name]
        centre.append(rules.snap(left + (x0 + x1) / 2))
        end = 0.0 if name == PRECHARGE else join - rules.V2_A / 2 - rules.MN_C1
        rect(top, rules.METAL3, left + x0, end, left + x1, below)
        square(top, rules.VIA2, centre[-1], join, rules.V2_A)
    rect(top, rules.METAL2, min(centre) - rules.V2_A / 2 - rules.MN_C1, join - LINE / 2,
         max(centre) + rules.V2_A / 2 + rules.MN_C1, join + LINE / 2)

    # switch lines down to the lower edge, and VSS onto the rail with two Via3
    left = floorplan.periphery_x[VTSWITCH]
    for port in SWITCH_PINS:
        x0, _, x1, _ = pin_boxes(cells[VTSWITCH], port, rules.METAL3)[0]
        rect(top, rules.METAL3, left + x0, 0.0, left + x1, below)
    x = rules.snap(left + line_x(cells, VTSWITCH, "VSS"))
    offset = (rules.V3_A + rules.V3_B) / 2
    for y in (join - offset, join + offset):
        square(top, rules.VIA3, x, rules.snap(y), rules.V3_A)


def guard_ring(top, floorplan, cells):
    """The VSS ring around the grid, tied below and above the grid to each strap column's VSS Metal3 line, and
    below it to the switches' VSS line."""
    _, y0, _, y1 = floorplan.ring
    ring(top, floorplan.ring, RING_WIDTH, "VSS")
    below, above = floorplan.row_y(0), floorplan.row_y(len(floorplan.bit_kinds))
    low, high = rules.snap(y0 + RING_WIDTH / 2), rules.snap(y1 - RING_WIDTH / 2)
    for grid_col, kind in enumerate(floorplan.word_kinds):
        if kind != "strap":
            continue
        x = rules.snap(floorplan.column_x[grid_col] + line_x(cells, STRAP, "VSS"))
        ring_tie(top, x, low, below)
        ring_tie(top, x, high, above)

    # the switches' VSS line runs beside VT down to the ring, so no gate line does
    x = rules.snap(floorplan.periphery_x[VTSWITCH] + line_x(cells, VTSWITCH, "VSS"))
    ring_tie(top, x, low, floorplan.row_y(floorplan.core_rows[0]))


def ring_tie(top, x, middle, edge):
    """A Metal3 line at x from edge to the ring's centre line at middle, with two Via2 over two Via1 there."""
    reach = middle - TIE_PAD if edge > middle else middle + TIE_PAD
    rect(top, rules.METAL3, x - LINE / 2, edge, x + LINE / 2, reach)
    rect(top, rules.METAL2, x - LINE / 2, middle - TIE_PAD, x + LINE / 2, middle + TIE_PAD)
    offset = (rules.V2_A + rules.V2_B) / 2
    for y in (middle - offset, middle + offset):
        square(top, rules.VIA2, x, rules.snap(y), rules.V2_A)
        square(top, rules.VIA1, x, rules.snap(y), rules.V1_A)
