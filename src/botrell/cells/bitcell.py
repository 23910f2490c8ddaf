"""brl_bitcell: the 6T cell, tall form, n-well band under the VDDC rail."""

import gdstk

from .. import rules
from ..layout import Drawn, DrawError, check_size, pin, rect, square
from .frame import CONTACT_REGION, SITE, draw_rows, frame, on_sites, step

NAME = "brl_bitcell"
HALF_GATE = rules.GAT_A / 2
HALF_CONT = rules.CNT_A / 2
HALF_REGION = CONTACT_REGION / 2
VIA_PAD = (rules.V1_A + 2 * rules.V1_C1, rules.V1_A + 2 * rules.V1_C)


def contact_to_gate(width):
    """Cont edge to gate edge; a device narrower than its contact region needs room for the step."""
    return rules.CNT_F if width >= CONTACT_REGION - 1e-9 else rules.CNT_C + rules.GAT_D


def pitch(width_n, width_p=None):
    """Cont centre to gate centre along one band, or the larger of two bands that share the gate."""
    widths = [width_n] + ([width_p] if width_p is not None else [])
    return HALF_CONT + max(contact_to_gate(width) for width in widths) + HALF_GATE


def reach_past(gate, contact):
    """Where a device's own width ends towards a shared contact: at the contact, or Act.c past the gate."""
    extension = HALF_GATE + rules.ACT_C
    return min(contact, gate - extension) if contact < gate else max(contact, gate + extension)


def shared_source(left_gate, right_gate, left_width, right_width):
    """Where each device's width ends in the source that two gates share: the wider one runs to Gat.d of the other."""
    middle = rules.snap((left_gate + right_gate) / 2)
    near_left, near_right = left_gate + HALF_GATE + rules.GAT_D, right_gate - HALF_GATE - rules.GAT_D
    if left_width > right_width:
        return near_right, middle
    if right_width > left_width:
        return middle, near_left
    return middle, middle


def bitcell(pd_q=0.80, pd_qb=0.80, pg_q=0.40, pg_qb=0.40, pu_q=0.15, pu_qb=0.15, length=0.13):
    """Draw the cell. Widths in um; q is the storage node on the BL side."""
    sizes = {"pd_q": pd_q, "pd_qb": pd_qb, "pg_q": pg_q, "pg_qb": pg_qb, "pu_q": pu_q, "pu_qb": pu_qb, "length": length}
    return draw(NAME, sizes, tied=False)


def draw(name, sizes, tied):
    """The six devices and their wiring; tied draws the edge dummy's ties in place of the word line contacts."""
    for key, value in sizes.items():
        check_size(key, value, rules.L_MIN if key == "length" else rules.W_MIN)
    if abs(sizes["length"] - rules.L_MIN) > 1e-9:
        raise DrawError(f"length = {sizes['length']:g} um: the cell is drawn at the minimum length {rules.L_MIN} um only")
    pd_q, pd_qb, pg_q, pg_qb, pu_q, pu_qb = (sizes[key] for key in ("pd_q", "pd_qb", "pg_q", "pg_qb", "pu_q", "pu_qb"))
    rows = frame((pd_q, pd_qb), (pg_q, pg_qb), (pu_q, pu_qb))
    cell = gdstk.Cell(name)

    # x plan, left to right, from the BL contact
    x_bl = rules.ACT_B / 2 + HALF_REGION
    x_pg_q = x_bl + pitch(pg_q)
    x_q = x_pg_q + pitch(pg_q)
    a_q, a_qb = pitch(pd_q, pu_q), pitch(pd_qb, pu_qb)
    x_p1 = x_q + a_q

    # gate pads reach out from the spines; the gates stand apart by a space beyond the facing pad
    reach = HALF_CONT + rules.M1_B + HALF_CONT
    pad_q = max(reach - a_q + rules.CNT_D + HALF_CONT, HALF_GATE)
    pad_qb = max(reach - a_qb + rules.CNT_D + HALF_CONT, HALF_GATE)
    stub = rules.ACT_A + 2 * rules.GAT_D + rules.GAT_A
    unequal = rules.GAT_A + rules.GAT_D + rules.ACT_C
    apart = step(max(stub, unequal, pad_q + rules.GAT_B + HALF_GATE, pad_qb + rules.GAT_B + HALF_GATE))
    x_p2 = x_p1 + apart
    x_qb = x_p2 + a_qb
    x_pg_qb = x_qb + pitch(pg_qb)
    x_blb = x_pg_qb + pitch(pg_qb)
    raw = x_blb + HALF_REGION + rules.ACT_B / 2
    width = on_sites(raw)
    shift = rules.snap((width - raw) / 2)
    x_bl, x_pg_q, x_q, x_p1, x_p2, x_qb, x_pg_qb, x_blb = (x + shift for x in (x_bl, x_pg_q, x_q, x_p1, x_p2, x_qb, x_pg_qb, x_blb))
    middle = rules.snap((x_p1 + x_p2) / 2)
    height = rows.height

    # n band, bottom aligned; a device keeps its own width for Act.c past its gate
    bottom = rows.nmos_bottom
    for x in (x_bl, x_q, x_qb, x_blb):
        rect(cell, rules.ACTIV, x - HALF_REGION, bottom, x + HALF_REGION, bottom + CONTACT_REGION)
    split_q, split_qb = shared_source(x_p1, x_p2, pd_q, pd_qb)
    for left, right, width_n in ((x_bl - HALF_REGION, reach_past(x_pg_q, x_q), pg_q), (reach_past(x_p1, x_q), split_q, pd_q),
                                 (split_qb, reach_past(x_p2, x_qb), pd_qb), (reach_past(x_pg_qb, x_qb), x_blb + HALF_REGION, pg_qb)):
        rect(cell, rules.ACTIV, left, bottom, right, bottom + width_n)

    # p band, top aligned
    top = rows.pmos_top
    for x in (x_q, x_qb):
        rect(cell, rules.ACTIV, x - HALF_REGION, top - CONTACT_REGION, x + HALF_REGION, top)
    split_q, split_qb = shared_source(x_p1, x_p2, pu_q, pu_qb)
    for left, right, width_p in ((reach_past(x_p1, x_q), split_q, pu_q), (split_qb, reach_past(x_p2, x_qb), pu_qb)):
        rect(cell, rules.ACTIV, left, top - width_p, right, top)

    # supply stubs to the rail contacts on the cell edges
    stub_half = min(HALF_REGION, (apart - rules.GAT_A) / 2 - rules.GAT_D)
    rect(cell, rules.ACTIV, middle - stub_half, 0, middle + stub_half, bottom)
    rect(cell, rules.ACTIV, middle - HALF_REGION, -HALF_REGION, middle + HALF_REGION, HALF_REGION)
    rect(cell, rules.ACTIV, middle - stub_half, top, middle + stub_half, height)
    rect(cell, rules.ACTIV, middle - HALF_REGION, height - HALF_REGION, middle + HALF_REGION, height + HALF_REGION)
    square(cell, rules.CONT, middle, 0, rules.CNT_A)
    square(cell, rules.CONT, middle, height, rules.CNT_A)

    # inverter gates, n end cap to p end cap
    for x in (x_p1, x_p2):
        rect(cell, rules.GATPOLY, x - HALF_GATE, bottom - rules.GAT_C, x + HALF_GATE, top + rules.GAT_C)

    # cross-coupling: P2 (q) on row a, P1 (qb) on row b
    x_c1 = x_q + reach
    x_c2 = x_qb - reach
    pad = rules.CNT_A / 2 + rules.CNT_D
    square(cell, rules.GATPOLY, x_c1, rows.row_b, 2 * pad)
    square(cell, rules.GATPOLY, x_c2, rows.row_a, 2 * pad)
    square(cell, rules.CONT, x_c1, rows.row_b, rules.CNT_A)
    square(cell, rules.CONT, x_c2, rows.row_a, rules.CNT_A)

    # pass gates, down to the word line contacts
    y_wl = rows.wl_y
    for x, width_n, edge in ((x_pg_q, pg_q, 0), (x_pg_qb, pg_qb, width)):
        if tied:
            pass_gate_tie(cell, x, edge, bottom + width_n + rules.GAT_C, pad)
            continue
        rect(cell, rules.GATPOLY, x - HALF_GATE, y_wl, x + HALF_GATE, bottom + width_n + rules.GAT_C)
        square(cell, rules.GATPOLY, x, y_wl, 2 * pad)
        square(cell, rules.CONT, x, y_wl, rules.CNT_A)

    # diffusion contacts
    y_n = bottom + rules.CNT_C + HALF_CONT
    y_p = top - rules.CNT_C - HALF_CONT
    for x in (x_bl, x_q, x_qb, x_blb):
        square(cell, rules.CONT, x, y_n, rules.CNT_A)
    for x in (x_q, x_qb):
        square(cell, rules.CONT, x, y_p, rules.CNT_A)

    # storage node spines with their cross wires
    cap = rules.M1_C1
    for x in (x_q, x_qb):
        rect(cell, rules.METAL1, x - HALF_CONT - cap, y_n - HALF_CONT, x + HALF_CONT + cap, y_n + HALF_CONT)
        rect(cell, rules.METAL1, x - HALF_CONT, y_n - HALF_CONT, x + HALF_CONT, y_p + HALF_CONT + cap)
    rect(cell, rules.METAL1, x_q - HALF_CONT, rows.row_a - HALF_CONT, x_c2 + HALF_CONT, rows.row_a + HALF_CONT)
    rect(cell, rules.METAL1, x_c1 - HALF_CONT, rows.row_b - HALF_CONT, x_qb + HALF_CONT, rows.row_b + HALF_CONT)
    if tied:
        rect(cell, rules.METAL1, x_qb - HALF_CONT, y_p, x_qb + HALF_CONT, height)
    for x, y in ((x_c2, rows.row_a), (x_c1, rows.row_b)):
        rect(cell, rules.METAL1, x - HALF_CONT, y - HALF_CONT - cap, x + HALF_CONT, y + HALF_CONT + cap)

    # bitline contacts up to Metal2, pads grown upwards to M1.d
    pad_height = max(VIA_PAD[1], step(rules.M1_D / VIA_PAD[0]))
    pins = []
    for name, x in (("BL", x_bl), ("BLB", x_blb)):
        rect(cell, rules.METAL1, x - VIA_PAD[0] / 2, y_n - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y_n - VIA_PAD[1] / 2 + pad_height)
        square(cell, rules.VIA1, x, y_n, rules.V1_A)
        line = rect(cell, rules.METAL2, x - rules.MN_A / 2, 0, x + rules.MN_A / 2, height)
        pins.append(pin(cell, name, rules.METAL2, line))

    pins += draw_rows(cell, width, rows)

    # wells, unbroken edge to edge
    well_top = height + HALF_REGION + rules.NW_C
    rect(cell, rules.NWELL, 0, rows.well_bottom, width, well_top)
    rect(cell, rules.PSD, 0, rows.well_bottom, width, height + HALF_REGION + rules.PSD_C)

    rect(cell, rules.PR_BOUNDARY, 0, 0, width, height)
    return Drawn(cell, width, height, pins, SITE, rows, dict(sizes))


def pass_gate_tie(cell, x, edge, gate_top, pad):
    """A pass gate's poly run to a contact in the VSS rail on the cell edge.

    The contact sits on the edge so that the cells on both sides, and the mirrored row across the rail, share it,
    and the poly arm stays a poly space off the rail's axis so that the mirrored arm clears it.
    """
    arm = rules.GAT_B / 2
    rect(cell, rules.GATPOLY, x - HALF_GATE, arm, x + HALF_GATE, gate_top)
    rect(cell, rules.GATPOLY, min(edge, x - HALF_GATE), arm, max(edge, x + HALF_GATE), arm + rules.GAT_A)
    square(cell, rules.GATPOLY, edge, 0, 2 * pad)
    square(cell, rules.CONT, edge, 0, rules.CNT_A)


if __name__ == "__main__":
    import sys

    from .cli import run
    sys.exit(run(bitcell, "botrell.cells.bitcell"))
