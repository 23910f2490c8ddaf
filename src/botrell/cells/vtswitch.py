"""brl_vtswitch: the bitline-mode test switches of one bit column, NMOS in the p-well between the end strap's
n-well and the precharge's."""

import gdstk

from .. import rules
from ..layout import DrawError, Drawn, check_size, pin, rect, square
from .frame import CONTACT_REGION, HALF_CONT, HALF_GATE, LINE, LINE_PITCH
from .periphery import PAD_HALF, PAD_LENGTH, VIA_ROW, gate, row_frame, via_stack
from .ring import contact_centres

NAME = "brl_vtswitch"
WIDTH = rules.NW_B1                    # the well gap it fills

# VT has VSS on its left and the precharge's VDD line on its right, so neither gate line runs beside it. The
# first line's Via2 pads keep Mn.b from the ends of the strap's Metal2 lines at the left edge.
LINES = ("TPCH_B", "TPCH", "VSS", "VT")     # left to right
FIRST_LINE = rules.snap(rules.MN_B + LINE / 2)

# the narrow part under a gate runs Gat.d past it, so the gate's poly clears the wide Activ beside it
GATE_TO_ROW = HALF_GATE + rules.GAT_D + rules.CNT_C + HALF_CONT
TIE_INSET = rules.PSD_B + rules.PSD_C1   # tie Activ to the left edge: the strap's pSD reaches that edge


def line_x(name):
    return rules.snap(FIRST_LINE + LINES.index(name) * LINE_PITCH)


# strip between the main gate's poly pad (Gat.d) and NW.d to the precharge's n-well
STRIP_LEFT = rules.snap(line_x("TPCH") + PAD_HALF + rules.GAT_D)
STRIP_RIGHT = rules.snap(WIDTH - rules.NW_D)
STRIP = rules.snap((STRIP_LEFT + STRIP_RIGHT) / 2)
WIDEST = rules.snap(2 * min(STRIP - STRIP_LEFT, STRIP_RIGHT - STRIP))


def vtswitch(main=0.35, dummy=0.15, rows=None):
    """The main switch main um wide and its dummy dummy um wide on each bitline, BL's in the lower half and BLB's
    turned into the upper half, in the row frame of the bitcell beside the column (by default, the nominal
    one)."""
    widths = {"main": check_size("main", main, rules.W_MIN), "dummy": check_size("dummy", dummy, rules.W_MIN)}
    for name, value in widths.items():
        if value > WIDEST + 1e-9:
            raise DrawError(f"{name} = {value:g} um: a test switch is drawn at most {WIDEST:g} um wide, between the "
                            "TPCH gate contact and the precharge's n-well")
    height, bitline = row_frame(rows)
    cell = gdstk.Cell(NAME)

    # strip, bottom up: BL, dummy gate, BL, main gate, VT; a contact row is as wide as its widest device
    centre = STRIP
    half = CONTACT_REGION / 2
    pitch = 2 * GATE_TO_ROW
    first, inner, outer = bitline, rules.snap(bitline + pitch), rules.snap(bitline + 2 * pitch)
    gates = {"dummy": rules.snap(bitline + GATE_TO_ROW), "main": rules.snap(inner + GATE_TO_ROW)}
    lift = rules.snap((height - rules.MN_B - PAD_LENGTH) / 2)     # the two halves' VT pads keep Mn.b
    spans = {first: max(CONTACT_REGION, widths["dummy"]), inner: max(CONTACT_REGION, *widths.values()),
             outer: max(CONTACT_REGION, widths["main"])}
    for turned in (False, True):
        def y_of(y):
            return rules.snap(height - y) if turned else y

        for y, span in spans.items():
            low, high = sorted((y_of(y - half), y_of(y + half)))
            rect(cell, rules.ACTIV, rules.snap(centre - span / 2), low, rules.snap(centre + span / 2), high)
            square(cell, rules.CONT, centre, y_of(y), rules.CNT_A)
        for name, y in gates.items():
            narrow = widths[name] / 2
            rect(cell, rules.ACTIV, centre - narrow, y_of(y - GATE_TO_ROW + half), centre + narrow,
                 y_of(y + GATE_TO_ROW - half))

        # both gates out to their lines on the left
        for name, line in (("dummy", "TPCH_B"), ("main", "TPCH")):
            gate(cell, rules.snap(centre + widths[name] / 2), line_x(line), y_of(gates[name]))

        # both BL rows onto the bitline
        low, high = sorted((y_of(first - rules.V1_A / 2 - rules.V1_C1), y_of(inner + HALF_CONT + rules.M1_C1)))
        rect(cell, rules.METAL1, centre - VIA_ROW / 2, low, centre + VIA_ROW / 2, high)
        square(cell, rules.VIA1, centre, y_of(bitline), rules.V1_A)

        # vt up from its contact and across to its line, its stack clear of the main gate's poly
        x = line_x("VT")
        low, high = sorted((y_of(outer - HALF_CONT - rules.M1_C1), y_of(lift + VIA_ROW / 2)))
        rect(cell, rules.METAL1, centre - VIA_ROW / 2, low, centre + VIA_ROW / 2, high)
        low, high = sorted((y_of(lift - VIA_ROW / 2), y_of(lift + VIA_ROW / 2)))
        rect(cell, rules.METAL1, centre - VIA_ROW / 2, low, x + rules.V1_A / 2 + rules.V1_C1, high)
        via_stack(cell, x, y_of(lift))

        # main gate straight up
        pad = rules.snap(rules.M1_D / VIA_ROW / 2 + 0.005)
        x, y = line_x("TPCH"), gates["main"]
        rect(cell, rules.METAL1, x - VIA_ROW / 2, y_of(y - pad), x + VIA_ROW / 2, y_of(y + pad))
        via_stack(cell, x, y_of(y))

        # the dummy gate's stack clears the bitline (Mn.b)
        x, stack = line_x("TPCH_B"), rules.snap(bitline + LINE / 2 + rules.MN_B + PAD_LENGTH / 2)
        low, high = sorted((y_of(gates["dummy"] - HALF_CONT - rules.M1_C1), y_of(stack + rules.V1_A / 2 + rules.V1_C1)))
        rect(cell, rules.METAL1, x - VIA_ROW / 2, low, x + VIA_ROW / 2, high)
        via_stack(cell, x, y_of(stack))

    # substrate tie across the middle, up to the VSS line
    middle = rules.snap(height / 2)
    x0, x1 = TIE_INSET, rules.snap(WIDTH - rules.NW_F)
    rect(cell, rules.ACTIV, x0, middle - half, x1, middle + half)
    grow = rules.PSD_C1
    rect(cell, rules.PSD, x0 - grow, middle - half - grow, x1 + grow, middle + half + grow)
    xs = contact_centres(x0 + rules.CNT_C, x1 - rules.CNT_C)
    for x in xs:
        square(cell, rules.CONT, x, middle, rules.CNT_A)
    x = line_x("VSS")
    reach = rules.V1_A / 2 + rules.V1_C1
    rect(cell, rules.METAL1, min(x - reach, xs[0] - HALF_CONT - rules.M1_C1), middle - VIA_ROW / 2,
         max(x + reach, xs[-1] + HALF_CONT + rules.M1_C1), middle + VIA_ROW / 2)
    square(cell, rules.VIA1, x, middle, rules.V1_A)

    rect(cell, rules.METAL2, x - LINE / 2, middle - PAD_LENGTH / 2, x + LINE / 2, middle + PAD_LENGTH / 2)
    square(cell, rules.VIA2, x, middle, rules.V2_A)

    # lines
    pins = []
    for name, y in (("BL", bitline), ("BLB", rules.snap(height - bitline))):
        line = rect(cell, rules.METAL2, 0, y - LINE / 2, WIDTH, y + LINE / 2)
        pins.append(pin(cell, name, rules.METAL2, line))
    for name, use, direction in (("VT", "SIGNAL", "INOUT"), ("TPCH", "SIGNAL", "INPUT"), ("TPCH_B", "SIGNAL", "INPUT"),
                                 ("VSS", "GROUND", "INOUT")):
        x = line_x(name)
        line = rect(cell, rules.METAL3, x - LINE / 2, 0, x + LINE / 2, height)
        pins.append(pin(cell, name, rules.METAL3, line, use=use, direction=direction))
    rect(cell, rules.PR_BOUNDARY, 0, 0, WIDTH, height)
    return Drawn(cell, WIDTH, height, pins, sizes=widths)
