"""GDS of an array: references to the leaf cells on the plan's grid, with ties, rails and pins in the top cell."""

import gdstk

from .. import rules
from ..layout import pin, rect, square
from .plan import DUMMY, MARGIN, STRAP, pin_box

TIE_REACH = 0.3        # Metal1 of a dummy row's word line tie, into the left margin


def tile(floorplan, cells):
    """The top cell of the plan; cells maps each leaf name to its Drawn view."""
    top = gdstk.Cell(floorplan.name)
    height = floorplan.row_height

    # leaf cells, rows mirrored about their centre line
    for place in floorplan.places:
        origin = (place.x, place.y + height) if place.mirrored else (place.x, place.y)
        top.add(gdstk.Reference(cells[place.cell].cell, origin, x_reflection=place.mirrored))

    tie_word_lines(top, floorplan, cells)
    tie_dummy_bitlines(top, floorplan, cells)
    supply_rails(top, floorplan, cells)

    # pins: metal out to the edge first
    for one in floorplan.pins:
        x0, y0, x1, y1 = one.box
        if one.layer == rules.METAL1:
            rect(top, rules.METAL1, x0, y0, x1 + rules.M1_B, y1)
        elif one.layer == rules.METAL2:
            rect(top, rules.METAL2, x0, y0, x1, y1 + rules.MN_B)
        pin(top, one.name, one.layer, one.box)

    rect(top, rules.PR_BOUNDARY, 0, 0, floorplan.width, floorplan.height)
    return top


def tie_word_lines(top, floorplan, cells):
    """A dummy row's word line track joined to its VSS rail in the left margin."""
    strap = cells[STRAP]
    for grid_row, kind in enumerate(floorplan.row_kinds):
        if kind != "dummy":
            continue
        line = floorplan.row_box(pin_box(strap, "WL"), grid_row)
        rail = floorplan.row_box([one.box for one in strap.pins if one.name == "VSS" and one.layer == rules.METAL1][0], grid_row)
        rect(top, rules.METAL1, MARGIN - TIE_REACH, min(line[1], rail[1]), MARGIN + rules.GRID, max(line[3], rail[3]))


def tie_dummy_bitlines(top, floorplan, cells):
    """A dummy column's bitlines taken to the lower VSS rail through Via1."""
    rail_y = floorplan.row_y(0)
    for grid_col, kind in enumerate(floorplan.column_kinds):
        if kind != "dummy":
            continue
        left = floorplan.column_x[grid_col]
        for port in ("BL", "BLB"):
            x0, _, x1, _ = pin_box(cells[DUMMY], port)
            middle = rules.snap(left + (x0 + x1) / 2)
            square(top, rules.VIA1, middle, rail_y, rules.V1_A)
            reach = rules.V1_A / 2 + rules.MN_C1
            rect(top, rules.METAL2, left + x0, rail_y - reach, left + x1, rail_y + reach)


def supply_rails(top, floorplan, cells):
    """Metal3 rails over the dummy rows, VSS below and VDDC above, with Via2 onto every strap's own line."""
    strap = cells[STRAP]
    lines = {one.name: one.box for one in strap.pins if one.layer == rules.METAL2}
    for one in floorplan.pins:
        if one.layer != rules.METAL3:
            continue
        x0, y0, x1, y1 = one.box
        rect(top, rules.METAL3, x0, y0, x1, y1)
        middle = (y0 + y1) / 2
        offset = (rules.V2_A + rules.V2_B) / 2
        for grid_col, kind in enumerate(floorplan.column_kinds):
            if kind != "strap":
                continue
            left, right = lines[one.name][0], lines[one.name][2]
            x = rules.snap(floorplan.column_x[grid_col] + (left + right) / 2)
            for y in (middle - offset, middle + offset):
                square(top, rules.VIA2, x, rules.snap(y), rules.V2_A)
