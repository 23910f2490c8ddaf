"""brl_bitcell: the 6T cell, thin form turned so that its bitlines run along the row."""

import gdstk

from .. import rules
from ..layout import Drawn, DrawError, check_size, pin, rect, square
from .frame import (CONTACT_REGION, HALF_CONT, HALF_GATE, HALF_REGION, LINE, PAD_HALF, SITE, SUPPLY_PAD, VIA_CAP,
                    WL_PAD, WL_STRIP, draw_lines, frame, on_sites, step)

NAME = "brl_bitcell"


def contact_to_gate(width):
    """Cont edge to gate edge; a device narrower than its contact region needs room for the step."""
    return rules.CNT_F if width >= CONTACT_REGION - 1e-9 else rules.CNT_C + rules.GAT_D


def pitch(*widths):
    """Cont centre to gate centre, for the widest need of the bands that share the gate."""
    return HALF_CONT + max(contact_to_gate(width) for width in widths) + HALF_GATE


def reach_past(gate, contact):
    """Where a device's own width ends towards a contact: at the contact, or Act.c past the gate."""
    extension = HALF_GATE + rules.ACT_C
    return min(contact, gate - extension) if contact < gate else max(contact, gate + extension)


class Half:
    """One storage node's devices and wiring, drawn for the q half; the qb half is the same turned by 180 degrees."""

    def __init__(self, cell, width, rows, turned):
        self.cell, self.width, self.rows, self.turned = cell, width, rows, turned

    def place(self, x, y):
        if self.turned:
            return self.width - x, self.rows.height - y
        return x, y

    def rect(self, layer, x0, y0, x1, y1):
        return rect(self.cell, layer, *self.place(x0, y0), *self.place(x1, y1))

    def square(self, layer, x, y, size):
        return square(self.cell, layer, *self.place(x, y), size)


def plan_x(pg, pd, pu):
    """Positions in one half, from the BL edge: (pass gate, n node contact, p node contact, inverter gate, width).

    A pull-up narrower than its contact region needs more room on both sides of its gate; its drain contact moves
    left of the n band's node contact instead of pushing the gate right.
    """
    x_pg = pitch(pg)
    x_node = 2 * x_pg
    x_inv = x_node + pitch(pd)
    return x_pg, x_node, x_inv - pitch(pu), x_inv, x_inv + max(pitch(pd), pitch(pu))


def bitcell(pd_q=0.60, pd_qb=0.60, pg_q=0.30, pg_qb=0.30, pu_q=0.15, pu_qb=0.15, length=0.13):
    """Draw the cell. Widths in um; q is the storage node on the BL side."""
    sizes = {"pd_q": pd_q, "pd_qb": pd_qb, "pg_q": pg_q, "pg_qb": pg_qb, "pu_q": pu_q, "pu_qb": pu_qb, "length": length}
    return draw(NAME, sizes, tied=False)


def draw(name, sizes, tied):
    """The six devices and their wiring; tied draws the edge dummy, word line on VSS and qb on VDDC."""
    for key, value in sizes.items():
        check_size(key, value, rules.L_MIN if key == "length" else rules.W_MIN)
    if abs(sizes["length"] - rules.L_MIN) > 1e-9:
        raise DrawError(f"length = {sizes['length']:g} um: the cell is drawn at the minimum length {rules.L_MIN} um only")
    rows = frame((sizes["pd_q"], sizes["pd_qb"]), (sizes["pg_q"], sizes["pg_qb"]), (sizes["pu_q"], sizes["pu_qb"]))
    cell = gdstk.Cell(name)
    height = rows.height

    plans = {side: plan_x(sizes[f"pg_{side}"], sizes[f"pd_{side}"], sizes[f"pu_{side}"]) for side in ("q", "qb")}
    width = on_sites(max(plan[4] for plan in plans.values()))
    halves = {"q": Half(cell, width, rows, False), "qb": Half(cell, width, rows, True)}

    for side, other in (("q", "qb"), ("qb", "q")):
        x_pg, x_node, x_drain, x_inv, _ = plans[side]
        cross_x = width - plans[other][3]
        draw_half(halves[side], sizes, side, (x_pg, x_node, x_drain, x_inv), cross_x)

    pins = draw_lines(cell, width, rows)

    # both lines of a supply joined in the cell: VDDC by a Metal2 jumper, VSS by a Metal3 line on the edge
    jumper = rect(cell, rules.METAL2, width / 2 - LINE / 2, rows.supply - LINE / 2, width / 2 + LINE / 2,
                  height - rows.supply + LINE / 2)
    pins.append(pin(cell, "VDDC", rules.METAL2, jumper, use="POWER"))
    edge = rect(cell, rules.METAL3, width - LINE / 2, 0, width + LINE / 2, height)
    for y in (rows.ground, height - rows.ground):
        square(cell, rules.VIA2, width, y, rules.V2_A)
    pins.append(pin(cell, "VSS", rules.METAL3, edge, use="GROUND"))

    # word line across, with a Via2 on each pad
    middle = width / 2
    strip = rect(cell, rules.METAL3, middle - WL_STRIP / 2, -VIA_CAP, middle + WL_STRIP / 2, height + VIA_CAP)
    offset = WL_STRIP / 2 - rules.V2_A / 2 - rules.MN_C
    for half in halves.values():
        half.square(rules.VIA2, middle - offset, 0, rules.V2_A)
    if tied:
        for y in (rows.ground, height - rows.ground):
            square(cell, rules.VIA2, middle, y, rules.V2_A)
        x_node = width - plans["qb"][2]
        square(cell, rules.VIA1, x_node, height - rows.supply, rules.V1_A)
        rect(cell, rules.METAL1, x_node - VIA_CAP, height - rows.supply - rules.V1_A / 2 - rules.V1_C,
             x_node + VIA_CAP, height - rows.supply + rules.V1_A / 2 + rules.V1_C)
        pins.append(pin(cell, "VSS", rules.METAL3, strip, use="GROUND"))
    else:
        pins.append(pin(cell, "WL", rules.METAL3, strip, direction="INPUT"))

    # wells across the row
    rect(cell, rules.NWELL, 0, rows.well, width, height - rows.well)
    rect(cell, rules.PSD, 0, rows.implant, width, height - rows.implant)

    rect(cell, rules.PR_BOUNDARY, 0, 0, width, height)
    return Drawn(cell, width, height, pins, SITE, rows, dict(sizes))


def draw_half(half, sizes, side, places, cross_x):
    """Pass gate, pull-down and pull-up of one node, its contacts, and the wire to the other inverter's gate."""
    rows, width = half.rows, half.width
    pg, pd, pu = (sizes[f"{kind}_{side}"] for kind in ("pg", "pd", "pu"))
    x_pg, x_node, x_drain, x_inv = places

    # n band, bottom aligned: BL contact, pass gate, node, pull-down, VSS contact
    bottom = rows.n_bottom
    for x in (0, x_node, width):
        half.rect(rules.ACTIV, x - HALF_REGION, bottom, x + HALF_REGION, bottom + CONTACT_REGION)
    half.rect(rules.ACTIV, reach_past(x_pg, 0), bottom, reach_past(x_pg, x_node), bottom + pg)
    half.rect(rules.ACTIV, reach_past(x_inv, x_node), bottom, reach_past(x_inv, width), bottom + pd)

    # p band, bottom aligned: node, pull-up, VDDC contact
    low = rows.p_bottom
    for x in (x_drain, width):
        half.rect(rules.ACTIV, x - HALF_REGION, low, x + HALF_REGION, low + CONTACT_REGION)
    half.rect(rules.ACTIV, reach_past(x_inv, x_drain), low, reach_past(x_inv, width), low + pu)

    # pass gate down to the word line contact on the edge
    half.rect(rules.GATPOLY, x_pg - HALF_GATE, 0, x_pg + HALF_GATE, bottom + pg + rules.GAT_C)
    half.square(rules.GATPOLY, x_pg, 0, 2 * PAD_HALF)
    half.square(rules.CONT, x_pg, 0, rules.CNT_A)

    # inverter gate, up to its cross contact in the other half
    top = rows.height - rows.cross
    half.rect(rules.GATPOLY, x_inv - HALF_GATE, bottom - rules.GAT_C, x_inv + HALF_GATE, top)
    half.square(rules.GATPOLY, x_inv, top, 2 * PAD_HALF)
    half.square(rules.CONT, x_inv, top, rules.CNT_A)

    # diffusion contacts
    for x in (0, x_node, width):
        half.square(rules.CONT, x, rows.bitline, rules.CNT_A)
    for x in (x_drain, width):
        half.square(rules.CONT, x, rows.supply, rules.CNT_A)

    # node wire: n band, p band, then across to the other inverter's gate
    cap = rules.M1_C1
    half.rect(rules.METAL1, x_node - HALF_CONT - cap, rows.bitline - HALF_CONT, x_node + HALF_CONT + cap, rows.bitline + HALF_CONT)
    half.rect(rules.METAL1, x_node - HALF_CONT, rows.bitline - HALF_CONT, x_node + HALF_CONT, rows.cross + HALF_CONT)
    if x_drain < x_node:
        half.rect(rules.METAL1, x_drain - HALF_CONT - cap, rows.supply - HALF_CONT, x_drain + HALF_CONT + cap, rows.supply + HALF_CONT)
    half.rect(rules.METAL1, min(cross_x - HALF_CONT - cap, x_node - HALF_CONT), rows.cross - HALF_CONT,
              max(cross_x + HALF_CONT + cap, x_node + HALF_CONT), rows.cross + HALF_CONT)

    # BL contact up to its line, pad grown upwards to M1.d
    pad_height = rules.M1_D / (2 * VIA_CAP)
    half.rect(rules.METAL1, -VIA_CAP, rows.bitline - rules.V1_A / 2 - rules.V1_C, VIA_CAP,
              rows.bitline - rules.V1_A / 2 - rules.V1_C + step(pad_height))
    half.square(rules.VIA1, 0, rows.bitline, rules.V1_A)

    # VSS contact up to the ground line, pull-up source to the supply line
    half.rect(rules.METAL1, width - rules.V1_A / 2 - rules.V1_C, rows.bitline - HALF_CONT - cap,
              width + rules.V1_A / 2 + rules.V1_C, rows.ground + VIA_CAP)
    half.square(rules.VIA1, width, rows.ground, rules.V1_A)
    half.square(rules.METAL1, width, rows.supply, SUPPLY_PAD)
    half.square(rules.VIA1, width, rows.supply, rules.V1_A)

    # word line contact: Metal1 pad, Via1, Metal2 pad out to the Via2 under the strip
    left = rules.M1_B / 2
    half.rect(rules.METAL1, left, -WL_PAD[1] / 2, left + WL_PAD[0], WL_PAD[1] / 2)
    via = left + WL_PAD[0] / 2
    half.square(rules.VIA1, via, 0, rules.V1_A)
    strip_via = width / 2 - (WL_STRIP / 2 - rules.V2_A / 2 - rules.MN_C)
    pad_left, pad_half = rules.MN_B / 2, rows.bitline - LINE / 2 - rules.MN_B
    pad_right = max(pad_left + rules.MN_D / (2 * pad_half), strip_via + rules.V2_A / 2 + rules.MN_C1)
    half.rect(rules.METAL2, pad_left, -pad_half, step(pad_right), pad_half)

