"""Guard ring: a closed pSD Activ ring with contacts and Metal1, drawn into the top cell of the block it encloses.

The ring is no cell of its own. A cell that holds only a substrate tie would be one more level of hierarchy
without a schematic, and each block's ring has its own size anyway.
"""

import re

import gdstk

from .. import rules
from ..layout import DrawError, centres, grid, rect, square
from .frame import CONTACT_REGION

WIDTH = 1.0


def contact_centres(start, stop):
    """Centres of the most contacts whose edges fit in [start, stop] at the least pitch, centred there."""
    return centres(start, stop, rules.CNT_A, rules.CNT_B)


def sides(box, width):
    """The four sides of the ring whose outer edge is box: left and right at full height, then bottom and top."""
    x0, y0, x1, y1 = box
    return {"left": (x0, y0, x0 + width, y1), "right": (x1 - width, y0, x1, y1),
            "bottom": (x0 + width, y0, x1 - width, y0 + width), "top": (x0 + width, y1 - width, x1 - width, y1)}


def ring(cell, box, width=WIDTH, net="VSS"):
    """Draw the ring whose outer Activ edge is box (x0, y0, x1, y1, in um) into cell, with a label of net on
    its Metal1. Returns the four sides as boxes."""
    x0, y0, x1, y1 = (grid(value) for value in box)
    width = grid(width)
    if width < CONTACT_REGION - 1e-9:
        raise DrawError(f"a ring {width:g} um wide holds no contact")
    if min(x1 - x0, y1 - y0) < 2 * width + rules.ACT_A - 1e-9:
        raise DrawError(f"a ring of {x1 - x0:g} x {y1 - y0:g} um with {width:g} um sides has no room inside")
    if not re.fullmatch(r"[A-Za-z_][\w\[\]]*", net):
        raise DrawError(f"{net!r} is no net name")
    parts = sides((x0, y0, x1, y1), width)

    # diffusion, implant and metal
    for side in parts.values():
        rect(cell, rules.ACTIV, *side)
        rect(cell, rules.METAL1, *side)
    grow = rules.PSD_C1
    for side in sides((x0 - grow, y0 - grow, x1 + grow, y1 + grow), width + 2 * grow).values():
        rect(cell, rules.PSD, *side)

    # contacts: the upright sides own the corners
    inset = rules.CNT_C
    columns = {}
    for name in ("left", "right"):
        left, bottom, right, top = parts[name]
        columns[name] = contact_centres(left + inset, right - inset)
        for x in columns[name]:
            for y in contact_centres(bottom + inset, top - inset):
                square(cell, rules.CONT, x, y, rules.CNT_A)
    half = rules.CNT_A / 2
    start, stop = columns["left"][-1] + half + rules.CNT_B, columns["right"][0] - half - rules.CNT_B
    for name in ("bottom", "top"):
        _, bottom, _, top = parts[name]
        for y in contact_centres(bottom + inset, top - inset):
            for x in contact_centres(start, stop):
                square(cell, rules.CONT, x, y, rules.CNT_A)

    # net label on the lower side
    text = rules.METAL1_TEXT
    cell.add(gdstk.Label(net, (rules.snap((x0 + x1) / 2), rules.snap(y0 + width / 2)), layer=text[0], texttype=text[1]))
    return parts
