"""brl_strap: the row's tap column, a substrate tie to VSS and an n-well tie to VDDC."""

import gdstk

from .. import rules
from ..layout import Drawn, pin, rect, square
from .frame import CONTACT_REGION, SITE, draw_rows, frame, on_sites, step

NAME = "brl_strap"


def strap(rows=None):
    """Draw the strap in the row frame of the bitcell beside it (by default, the nominal one)."""
    rows = rows or frame()
    height = rows.height
    cell = gdstk.Cell(NAME)

    # the n-well tie stays NW.e inside the well where the strap ends a row
    width = on_sites(CONTACT_REGION + 2 * rules.NW_E)
    middle = rules.snap(width / 2)
    half = CONTACT_REGION / 2

    # ties: centred on the rails, tall enough for Act.d
    tall = max(half, step(rules.ACT_D / CONTACT_REGION / 2))

    # substrate tie under VSS
    rect(cell, rules.ACTIV, middle - half, -tall, middle + half, tall)
    square(cell, rules.CONT, middle, 0, rules.CNT_A)
    implant = max(tall + rules.CNT_G, rules.PSD_K / width / 2)
    rect(cell, rules.PSD, 0, -step(implant), width, step(implant))

    # n-well tie under VDDC
    rect(cell, rules.ACTIV, middle - half, height - tall, middle + half, height + tall)
    square(cell, rules.CONT, middle, height, rules.CNT_A)
    rect(cell, rules.NWELL, 0, rows.well_bottom, width, height + max(half + rules.NW_C, tall + rules.NW_E))

    # word line through, rails, and rail straps on Metal2 with a via at each rail
    pins = []
    pitch = rules.MN_A + rules.MN_B
    reach = rules.V1_A / 2 + rules.MN_C1
    for name, x, y in (("VSS", middle - pitch / 2, 0.0), ("VDDC", middle + pitch / 2, height)):
        square(cell, rules.VIA1, x, y, rules.V1_A)
        line = rect(cell, rules.METAL2, x - rules.MN_A / 2, -reach, x + rules.MN_A / 2, height + reach)
        pins.append(pin(cell, name, rules.METAL2, line, use="GROUND" if name == "VSS" else "POWER"))
    pins += draw_rows(cell, width, rows)

    rect(cell, rules.PR_BOUNDARY, 0, 0, width, height)
    return Drawn(cell, width, height, pins, SITE, rows)


if __name__ == "__main__":
    import sys

    from .cli import run
    sys.exit(run(strap, "botrell.cells.strap"))
