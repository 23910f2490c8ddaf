"""Shared drawing of the periphery column's blocks: one bit column high, BL and BLB passing through on Metal2,
an n-well over the whole cell tied to VDD, and VDD and PCH_B lines up the column on Metal3."""

import math

from .. import rules
from ..layout import DrawError, centres, check_size, pin, rect, square
from .bitcell import bitcell
from .frame import CONTACT_REGION, HALF_CONT, HALF_GATE, LINE, step
from .ring import contact_centres

PAD_HALF = HALF_CONT + rules.CNT_D            # poly pad around a gate contact
GATE_STEP = HALF_CONT + rules.CNT_F + HALF_GATE
GATE_REACH = 0.35                               # Activ edge to gate contact centre
VIA_ROW = rules.V1_A + 2 * rules.V1_C         # Metal1 row that holds Via1
WIDE_SPACE = 0.24                               # Mn.e, beside a line wider than 0.3 um
EDGE = 0.24                                     # gate contact centre to the cell's right edge: half of Gat.b past the pad
PAD_LENGTH = 0.72                               # Metal2 pad at a via stack, Mn.d
IMPLANT_INSET = 0.16                            # pSD to the side edges, half of pSD.b
ACTIV_LEFT = IMPLANT_INSET + rules.PSD_I        # pSD.i past the gates


def row_frame(rows=None):
    """The bit column's height and its BL line, from the frame of the bitcell beside the column (by default, the
    nominal one)."""
    rows = rows or bitcell().frame
    return rows.height, rows.bitline


def via_span(left, right, height=VIA_ROW):
    """A Metal1 row from left to right, widened about its middle to hold one Via1 and the Metal1 area."""
    least = max(rules.V1_A + 2 * rules.V1_C1, rules.M1_D / height)
    if right - left >= least - 1e-9:
        return left, right
    middle, half = (left + right) / 2, step(least / 2)
    return rules.snap(middle - half), rules.snap(middle + half)


def cuts(start, stop, size, space):
    """The centres of layout.centres, of which there must be one at least."""
    found = centres(start, stop, size, space)
    if not found:
        raise DrawError(f"no {size:g} um cut fits between {start:g} and {stop:g} um")
    return found


def columns(width):
    """x of a device's Activ edges, of its gate contact and of the cell's right edge."""
    x0 = ACTIV_LEFT
    x1 = rules.snap(x0 + width)
    x_gate = rules.snap(x1 + GATE_REACH)
    return x0, x1, x_gate, rules.snap(x_gate + EDGE)


def device_width(name, value, least=CONTACT_REGION):
    width = check_size(name, value, least)
    if width > 3.0 + 1e-9:
        raise DrawError(f"{name} = {width:g} um: a periphery device is drawn at most 3 um wide")
    return width


def contact_row(cell, x0, x1, y, vias=True):
    """Contacts on Activ from x0 to x1 at height y under a Metal1 row; with vias, Via1 on the row. Returns the
    row's Metal1 box and the Via1 centres."""
    xs = contact_centres(x0 + rules.CNT_C, x1 - rules.CNT_C)
    if not xs:
        raise DrawError(f"Activ from {x0:g} to {x1:g} um holds no contact")
    for x in xs:
        square(cell, rules.CONT, x, y, rules.CNT_A)
    left, right = xs[0] - HALF_CONT - rules.M1_C1, xs[-1] + HALF_CONT + rules.M1_C1
    if vias:
        left, right = via_span(left, right)
    half = VIA_ROW / 2 if vias else HALF_CONT
    box = rect(cell, rules.METAL1, left, y - half, right, y + half)
    found = []
    if vias:
        found = cuts(left + rules.V1_C1, right - rules.V1_C1, rules.V1_A, rules.V1_B)
        for x in found:
            square(cell, rules.VIA1, x, y, rules.V1_A)
    return box, found


def supply_stack(cell, xs, y):
    """Metal2 along a row of Via1 with Via2 over each one, up to the VDD line. A short row's Metal2 grows to the
    left, away from the PCH_B pad."""
    half = rules.V1_A / 2 + rules.MN_C1
    left, right = min(xs) - half, max(xs) + half
    left = min(left, right - PAD_LENGTH)
    rect(cell, rules.METAL2, left, y - LINE / 2, right, y + LINE / 2)
    for x in xs:
        square(cell, rules.VIA2, x, y, rules.V2_A)


def via_stack(cell, x, y, upright=True):
    """Via1 and Via2 at one point with a Metal2 pad, upright or across."""
    square(cell, rules.VIA1, x, y, rules.V1_A)
    across, up = (LINE / 2, PAD_LENGTH / 2) if upright else (PAD_LENGTH / 2, LINE / 2)
    rect(cell, rules.METAL2, x - across, y - up, x + across, y + up)
    square(cell, rules.VIA2, x, y, rules.V2_A)


def gate(cell, x0, x_contact, y):
    """A gate across Activ from its far edge x0, out to its contact at x_contact on either side."""
    end = x0 - rules.GAT_C if x_contact > x0 else x0 + rules.GAT_C
    rect(cell, rules.GATPOLY, end, y - HALF_GATE, x_contact, y + HALF_GATE)
    square(cell, rules.GATPOLY, x_contact, y, 2 * PAD_HALF)
    square(cell, rules.CONT, x_contact, y, rules.CNT_A)


def frame_lines(cell, width, height, bitline, x_gate):
    """BL and BLB through on Metal2, the n-well, and the VDD and PCH_B lines up the cell on Metal3. Returns pins."""
    pins = []
    for name, y in (("BL", bitline), ("BLB", height - bitline)):
        line = rect(cell, rules.METAL2, 0, y - LINE / 2, width, y + LINE / 2)
        pins.append(pin(cell, name, rules.METAL2, line))
    rect(cell, rules.NWELL, 0, 0, width, height)

    supply = rect(cell, rules.METAL3, WIDE_SPACE / 2, 0, x_gate - LINE / 2 - WIDE_SPACE, height)
    pins.append(pin(cell, "VDD", rules.METAL3, supply, use="POWER"))
    control = rect(cell, rules.METAL3, x_gate - LINE / 2, 0, x_gate + LINE / 2, height)
    pins.append(pin(cell, "PCH_B", rules.METAL3, control, direction="INPUT"))
    rect(cell, rules.PR_BOUNDARY, 0, 0, width, height)
    return pins


def well_tie(cell, x0, x1, y):
    """An n+ tie to VDD across x0 to x1 at height y, up to the VDD line."""
    rect(cell, rules.ACTIV, x0, y - CONTACT_REGION / 2, x1, y + CONTACT_REGION / 2)
    _, xs = contact_row(cell, x0, x1, y)
    supply_stack(cell, xs, y)


def tie_point(cell, x, y):
    """A one-contact n+ tie to VDD at (x, y), with Via1 and Via2 stacked on it."""
    half = rules.ACT_D / CONTACT_REGION / 2
    rect(cell, rules.ACTIV, x - step(half), y - CONTACT_REGION / 2, x + step(half), y + CONTACT_REGION / 2)
    square(cell, rules.CONT, x, y, rules.CNT_A)
    square(cell, rules.METAL1, x, y, step(math.sqrt(rules.M1_D)))
    via_stack(cell, x, y, upright=False)
