"""brl_precharge: two PMOS from VDD to BL and BLB, gate PCH_B, on the pitch of one bit column."""

import gdstk

from .. import rules
from ..layout import Drawn, rect, square
from .frame import CONTACT_REGION
from .periphery import (GATE_STEP, IMPLANT_INSET, VIA_ROW, columns, contact_row, cuts, device_width, frame_lines, gate,
                        row_frame, supply_stack, via_span, via_stack, well_tie)

NAME = "brl_precharge"
LEAST = 0.5         # the n-well tie across the device's width meets the Activ area (Act.d)


def precharge(width=1.5, rows=None):
    """Both devices width um wide, the BL one in the lower half and the BLB one turned into the upper half, in the
    row frame of the bitcell beside the column (by default, the nominal one)."""
    width = device_width("width", width, LEAST)
    height, bitline = row_frame(rows)
    cell = gdstk.Cell(NAME)

    x0, x1, x_gate, size = columns(width)

    # drain, gate and source rows, bottom up
    drain = rules.snap(rules.NW_C + CONTACT_REGION / 2)
    middle = rules.snap(drain + GATE_STEP)
    source = rules.snap(middle + GATE_STEP)
    for turned in (False, True):
        def y_of(y):
            return rules.snap(height - y) if turned else y

        low, high = sorted((y_of(drain - CONTACT_REGION / 2), y_of(source + CONTACT_REGION / 2)))
        rect(cell, rules.ACTIV, x0, low, x1, high)
        low, high = sorted((y_of(0), y_of(source + CONTACT_REGION / 2 + rules.PSD_C)))
        rect(cell, rules.PSD, IMPLANT_INSET, low, size - IMPLANT_INSET, high)
        gate(cell, x0, x_gate, y_of(middle))

        # drain up to its bitline
        box, _ = contact_row(cell, x0, x1, y_of(drain), vias=False)
        low, high = sorted((y_of(bitline - rules.V1_A / 2 - rules.V1_C), y_of(drain + CONTACT_REGION / 2 - rules.CNT_C)))
        left, right = via_span(box[0], box[2], high - low)
        rect(cell, rules.METAL1, left, low, right, high)
        for x in cuts(left + rules.V1_C1, right - rules.V1_C1, rules.V1_A, rules.V1_B):
            square(cell, rules.VIA1, x, y_of(bitline), rules.V1_A)

        # source to VDD
        _, xs = contact_row(cell, x0, x1, y_of(source))
        supply_stack(cell, xs, y_of(source))

    # n-well tie between the devices
    well_tie(cell, x0, x1, rules.snap(height / 2))

    # both gates joined up the cell, and onto the PCH_B line
    half = VIA_ROW / 2
    rect(cell, rules.METAL1, x_gate - half, middle - CONTACT_REGION / 2 + rules.CNT_C - rules.M1_C1, x_gate + half,
         height - middle + CONTACT_REGION / 2 - rules.CNT_C + rules.M1_C1)
    via_stack(cell, x_gate, rules.snap(height / 2))

    pins = frame_lines(cell, size, height, bitline, x_gate)
    return Drawn(cell, size, height, pins, sizes={"width": width})
