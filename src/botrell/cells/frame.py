"""The row frame that the bitcell and every row cell beside it share: height, rails, word line, wells."""

import dataclasses
import math

from .. import rules
from ..layout import check_size, grid, pin, rect

RAIL_HALF = 0.105      # rails of 0.21 um, centred on the cell edge, so that Via1 lands in them
CONTACT_REGION = rules.CNT_A + 2 * rules.CNT_C
SITE_WIDTH = 0.05
SITE = "brl_site"


def step(value):
    """Round up to the grid."""
    return grid(math.ceil(round(value / rules.GRID, 6)) * rules.GRID)


def on_sites(value):
    """Round up to a whole number of sites."""
    return step(math.ceil(round(value / SITE_WIDTH, 6)) * SITE_WIDTH)


@dataclasses.dataclass(frozen=True)
class Frame:
    """Vertical positions, in um from the VSS edge, of everything a row cell lines up with."""

    height: float
    wl_y: float          # word line centre (Metal1)
    nmos_bottom: float
    nmos_top: float
    row_a: float         # lower cross-coupling contact row, centre
    row_b: float         # upper cross-coupling contact row, centre
    pmos_bottom: float
    pmos_top: float
    well_bottom: float   # NWell and pSD lower edge; both run past the VDDC edge


def frame(pd=(0.80, 0.80), pg=(0.40, 0.40), pu=(0.15, 0.15)):
    """The frame for a bitcell with these widths (q side, qb side)."""
    for name, pair in (("pd", pd), ("pg", pg), ("pu", pu)):
        for value in pair:
            check_size(name, value, rules.W_MIN)

    # word line below the n band
    wl_bottom = RAIL_HALF + rules.M1_B
    wl_y = wl_bottom + rules.CNT_A / 2
    nmos_bottom = wl_bottom + rules.CNT_A + rules.CNT_E
    nmos_top = nmos_bottom + max(*pd, *pg, CONTACT_REGION)

    # two poly contact rows; their pads face each other across the gap
    row_a = nmos_top + rules.CNT_E + rules.CNT_A / 2
    pitch = rules.CNT_A + 2 * rules.CNT_D + rules.GAT_B
    row_b = row_a + pitch

    # p band: contact regions hang below the channels, tops aligned
    pmos_bottom = max(row_b + rules.CNT_A / 2 + rules.CNT_E, nmos_top + rules.NW_D + rules.NW_C)
    pmos_top = pmos_bottom + max(*pu, CONTACT_REGION)

    # supply stub pad clears the gate end caps
    height = pmos_top + rules.GAT_C + rules.GAT_D + CONTACT_REGION / 2
    well_bottom = step(nmos_top + rules.NW_D + (pmos_bottom - nmos_top - rules.NW_D - rules.NW_C) / 2)
    values = (step(height), wl_y, nmos_bottom, nmos_top, row_a, row_b, pmos_bottom, pmos_top, well_bottom)
    return Frame(*(grid(value) for value in values))


def draw_rows(cell, width, rows):
    """The word line and both rails across the full width: their pins."""
    line = rect(cell, rules.METAL1, 0, rows.wl_y - rules.CNT_A / 2, width, rows.wl_y + rules.CNT_A / 2)
    rail_top = rect(cell, rules.METAL1, 0, rows.height - RAIL_HALF, width, rows.height + RAIL_HALF)
    rail_bottom = rect(cell, rules.METAL1, 0, -RAIL_HALF, width, RAIL_HALF)
    return [pin(cell, "WL", rules.METAL1, line, direction="INPUT"), pin(cell, "VDDC", rules.METAL1, rail_top, use="POWER"),
            pin(cell, "VSS", rules.METAL1, rail_bottom, use="GROUND")]
