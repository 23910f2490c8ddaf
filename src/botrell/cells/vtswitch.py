"""brl_vtswitch: the bitline-mode test switches of one bit column, NMOS in the p-well between the end strap's
n-well and the precharge's."""

import gdstk

from .. import rules
from ..layout import DrawError, Drawn, check_size, pin, rect, square
from .frame import CONTACT_REGION, HALF_CONT, HALF_GATE, LINE
from .periphery import PAD_LENGTH, VIA_ROW, gate, row_frame, via_stack
from .ring import contact_centres

NAME = "brl_vtswitch"
WIDTH = rules.NW_B1                    # the well gap it fills
LINE_PITCH = 0.42                      # Metal3 lines: Mn.a + Mn.b, rounded up
FIRST_LINE = 0.22                      # VSS line centre
LINES = ("VSS", "TPCH_B", "VT", "TPCH")     # left to right
# the narrow part under a gate runs Gat.d past it, so the gate's poly clears the wide Activ beside it
GATE_TO_ROW = HALF_GATE + rules.GAT_D + rules.CNT_C + HALF_CONT
TIE_INSET = rules.PSD_B + rules.PSD_C1   # tie Activ to the left edge: the strap's pSD reaches that edge


def line_x(name):
    return rules.snap(FIRST_LINE + LINES.index(name) * LINE_PITCH)


def vtswitch(main=0.25, dummy=0.15, rows=None):
    """The main switch main um wide and its dummy dummy um wide on each bitline, BL's in the lower half and BLB's
    turned into the upper half, in the row frame of the bitcell beside the column (by default, the nominal
    one)."""
    widths = {"main": check_size("main", main, rules.W_MIN), "dummy": check_size("dummy", dummy, rules.W_MIN)}
    for name, value in widths.items():
        if value > CONTACT_REGION + 1e-9:
            raise DrawError(f"{name} = {value:g} um: a test switch is drawn at most {CONTACT_REGION:g} um wide, "
                            "one contact across")
    height, bitline = row_frame(rows)
    cell = gdstk.Cell(NAME)

    # strip under the VT line, bottom up: BL, dummy gate, BL, main gate, VT
    centre = line_x("VT")
    half = CONTACT_REGION / 2
    pitch = 2 * GATE_TO_ROW
    first, inner, outer = bitline, rules.snap(bitline + pitch), rules.snap(bitline + 2 * pitch)
    gates = {"dummy": rules.snap(bitline + GATE_TO_ROW), "main": rules.snap(inner + GATE_TO_ROW)}
    for turned in (False, True):
        def y_of(y):
            return rules.snap(height - y) if turned else y

        for y in (first, inner, outer):
            square(cell, rules.ACTIV, centre, y_of(y), CONTACT_REGION)
            square(cell, rules.CONT, centre, y_of(y), rules.CNT_A)
        for name, y in gates.items():
            narrow = widths[name] / 2
            rect(cell, rules.ACTIV, centre - narrow, y_of(y - GATE_TO_ROW + half), centre + narrow,
                 y_of(y + GATE_TO_ROW - half))

        # dummy gate out to the TPCH_B line on the left, main gate to the TPCH line on the right
        for name, line in (("dummy", "TPCH_B"), ("main", "TPCH")):
            x = line_x(line)
            far = centre + widths[name] / 2 if x < centre else centre - widths[name] / 2
            gate(cell, rules.snap(far), x, y_of(gates[name]))

        # both BL rows onto the bitline
        low, high = sorted((y_of(first - rules.V1_A / 2 - rules.V1_C1), y_of(inner + HALF_CONT + rules.M1_C1)))
        rect(cell, rules.METAL1, centre - VIA_ROW / 2, low, centre + VIA_ROW / 2, high)
        square(cell, rules.VIA1, centre, y_of(bitline), rules.V1_A)

        # vt row and the main gate straight up; the dummy gate's stack clears the bitline (Mn.b)
        pad = rules.snap(rules.M1_D / VIA_ROW / 2 + 0.005)
        for x, y in ((centre, outer), (line_x("TPCH"), gates["main"])):
            rect(cell, rules.METAL1, x - VIA_ROW / 2, y_of(y - pad), x + VIA_ROW / 2, y_of(y + pad))
            via_stack(cell, x, y_of(y))
        x, stack = line_x("TPCH_B"), rules.snap(bitline + LINE / 2 + rules.MN_B + PAD_LENGTH / 2)
        low, high = sorted((y_of(gates["dummy"] - HALF_CONT - rules.M1_C1), y_of(stack + rules.V1_A / 2 + rules.V1_C1)))
        rect(cell, rules.METAL1, x - VIA_ROW / 2, low, x + VIA_ROW / 2, high)
        via_stack(cell, x, y_of(stack))

    # substrate tie across the middle, out to the VSS line on the left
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
    rect(cell, rules.METAL1, x - reach, middle - VIA_ROW / 2, xs[-1] + HALF_CONT + rules.M1_C1, middle + VIA_ROW / 2)
    square(cell, rules.VIA1, x, middle, rules.V1_A)
    rect(cell, rules.METAL2, x - reach, middle - LINE / 2, x - reach + PAD_LENGTH, middle + LINE / 2)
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
