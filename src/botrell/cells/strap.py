"""brl_strap: the row's tap column, substrate ties to VSS and an n-well tie to VDDC, with the lines passing through."""

import gdstk

from .. import rules
from ..layout import Drawn, pin, rect, square
from .bitcell import bitcell
from .frame import CONTACT_REGION, HALF_REGION, LINE, LINE_PITCH, SITE, USE, VIA_CAP, draw_lines, on_sites

NAME = "brl_strap"


def strap(rows=None):
    """Draw the strap in the row frame of the bitcell beside it (by default, the nominal one)."""
    rows = rows or bitcell().frame
    height = rows.height
    cell = gdstk.Cell(NAME)

    # a cell's edge contacts reach half a contact region in; pSD covers the p ones (pSD.c), the ties keep clear
    implant = HALF_REGION + rules.PSD_C
    inset = max(implant + rules.PSD_D, HALF_REGION + rules.ACT_B)
    width = on_sites(2 * inset + CONTACT_REGION)
    middle = rules.snap(width / 2)
    half = HALF_REGION

    # pSD over the neighbours' pull-up contacts
    for x0, x1 in ((0, implant), (width - implant, width)):
        rect(cell, rules.PSD, x0, rows.p_bottom - rules.PSD_C, x1, height - rows.p_bottom + rules.PSD_C)

    tie = HALF_REGION + rules.ACT_B
    for turned in (False, True):
        def y_of(y):
            return height - y if turned else y

        # substrate tie beside the n band, its pSD out to the edge shared with the mirrored row
        low, high = sorted((y_of(rows.n_bottom), y_of(rows.n_bottom + CONTACT_REGION)))
        rect(cell, rules.ACTIV, tie, low, width - tie, high)
        low, high = sorted((y_of(0), y_of(rows.n_bottom + CONTACT_REGION + rules.PSD_C1)))
        rect(cell, rules.PSD, implant, low, width - implant, high)
        square(cell, rules.CONT, middle, y_of(rows.bitline), rules.CNT_A)
        low, high = sorted((y_of(rows.bitline - rules.CNT_A / 2 - rules.M1_C1), y_of(rows.ground + VIA_CAP)))
        rect(cell, rules.METAL1, middle - rules.V1_A / 2 - rules.V1_C, low, middle + rules.V1_A / 2 + rules.V1_C, high)
        square(cell, rules.VIA1, middle, y_of(rows.ground), rules.V1_A)

    # n-well tie between the two supply lines
    rect(cell, rules.ACTIV, middle - half, rows.supply - half, middle + half, height - rows.supply + half)
    for y in (rows.supply, height / 2, height - rows.supply):
        square(cell, rules.CONT, middle, rules.snap(y), rules.CNT_A)
    rect(cell, rules.METAL1, middle - rules.V1_A / 2 - rules.V1_C, rows.supply - VIA_CAP,
         middle + rules.V1_A / 2 + rules.V1_C, height - rows.supply + VIA_CAP)
    for y in (rows.supply, height - rows.supply):
        square(cell, rules.VIA1, middle, y, rules.V1_A)
    rect(cell, rules.NWELL, 0, rows.well, width, height - rows.well)

    # lines through, and one Metal3 line a supply that joins both of its lines
    pins = draw_lines(cell, width, rows)
    for net, x in (("VSS", middle - LINE_PITCH / 2), ("VDDC", middle + LINE_PITCH / 2)):
        x = rules.snap(x)
        line = rect(cell, rules.METAL3, x - LINE / 2, 0, x + LINE / 2, height)
        pins.append(pin(cell, net, rules.METAL3, line, use=USE[net]))
        for one, y in rows.lines():
            if one == net:
                square(cell, rules.VIA2, x, y, rules.V2_A)

    rect(cell, rules.PR_BOUNDARY, 0, 0, width, height)
    return Drawn(cell, width, height, pins, SITE, rows)

