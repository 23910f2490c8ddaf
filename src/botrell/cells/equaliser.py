"""brl_equaliser: one PMOS between BL and BLB, gate PCH_B, on the pitch of one bit column."""

import gdstk

from .. import rules
from ..layout import Drawn, rect, square
from .frame import CONTACT_REGION, HALF_CONT
from .periphery import (GATE_STEP, IMPLANT_INSET, VIA_ROW, columns, contact_row, device_width, frame_lines, gate,
                        row_frame, tie_point, via_stack)

NAME = "brl_equaliser"
TIE_UP = rules.MN_B + rules.MN_A    # tie centre above the BL line: its Metal2 pad clears the line (Mn.b)


def equaliser(width=1.0, rows=None):
    """The device width um wide across the middle of the cell, BL contacts below its gate and BLB above, in the
    row frame of the bitcell beside the column (by default, the nominal one)."""
    width = device_width("width", width)
    height, bitline = row_frame(rows)
    cell = gdstk.Cell(NAME)

    x0, x1, x_gate, size = columns(width)
    middle = rules.snap(height / 2)
    lower, upper = rules.snap(middle - GATE_STEP), rules.snap(middle + GATE_STEP)

    rect(cell, rules.ACTIV, x0, lower - CONTACT_REGION / 2, x1, upper + CONTACT_REGION / 2)
    reach = CONTACT_REGION / 2 + rules.PSD_C
    rect(cell, rules.PSD, IMPLANT_INSET, lower - reach, size - IMPLANT_INSET, upper + reach)
    gate(cell, x0, x_gate, middle)

    # BL row down to its line and BLB row up to its line, on the left
    half = VIA_ROW / 2
    for row, line in ((lower, bitline), (upper, rules.snap(height - bitline))):
        box, _ = contact_row(cell, x0, x1, row, vias=False)
        x = rules.snap(box[0] + half)
        low, high = sorted((line - rules.V1_A / 2 - rules.V1_C1 if line < row else line + rules.V1_A / 2 + rules.V1_C1,
                            row + HALF_CONT if line < row else row - HALF_CONT))
        rect(cell, rules.METAL1, box[0], low, box[0] + VIA_ROW, high)
        square(cell, rules.VIA1, x, line, rules.V1_A)

    # n-well tie below the device, at the right of the BL riser
    tie_point(cell, rules.snap(x1 - 0.31), rules.snap(bitline + TIE_UP))

    # gate onto the PCH_B line
    pad = rules.snap(rules.M1_D / VIA_ROW / 2 + 0.005)
    rect(cell, rules.METAL1, x_gate - half, middle - pad, x_gate + half, middle + pad)
    via_stack(cell, x_gate, middle)

    pins = frame_lines(cell, size, height, bitline, x_gate)
    return Drawn(cell, size, height, pins, sizes={"width": width})
