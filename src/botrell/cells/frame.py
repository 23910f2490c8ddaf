"""The row frame that the bitcell and every row cell beside it share.

The cell is a thin 6T cell turned so that its bitlines run along the row: x follows BL and BLB, y follows the
word line. The q half lies below the middle and the qb half is the same drawing turned by 180 degrees.
"""

import dataclasses
import math

from .. import rules
from ..layout import check_size, grid, pin, rect

CONTACT_REGION = rules.CNT_A + 2 * rules.CNT_C
LINE = rules.MN_A                          # Metal2 and Metal3 lines
LINE_PITCH = rules.MN_A + rules.MN_B
SITE_WIDTH = 0.01
SITE = "brl_site"

HALF_GATE = rules.GAT_A / 2
HALF_CONT = rules.CNT_A / 2
HALF_REGION = CONTACT_REGION / 2
PAD_HALF = HALF_CONT + rules.CNT_D          # poly pad around a gate contact
WL_PAD = (0.34, 0.27)                      # Metal1 at a word line contact, M1.d
SUPPLY_PAD = 0.30                          # Metal1 at a pull-up source, M1.d
WL_STRIP = 0.38                            # Metal3 word line, under the wide-line width of M3.e
VIA_CAP = rules.V1_A / 2 + rules.V1_C1      # Via1 half plus Metal1 end cap
USE = {"VSS": "GROUND", "VDDC": "POWER"}


def step(value):
    """Round up to the grid."""
    return grid(math.ceil(round(value / rules.GRID, 6)) * rules.GRID)


def on_sites(value):
    """Round up to a whole number of sites."""
    return step(math.ceil(round(value / SITE_WIDTH, 6)) * SITE_WIDTH)


@dataclasses.dataclass(frozen=True)
class Frame:
    """Heights, in um from the lower edge, of the q half; the qb half is at height minus each."""

    height: float
    n_bottom: float      # n band: pass gate and pull-down
    n_top: float
    bitline: float       # contact row of the n band, BL line
    ground: float        # VSS line
    p_bottom: float      # p band: pull-up
    p_top: float
    supply: float        # contact row of the p band, VDDC line
    cross: float         # contact on the gate that q drives; the qb one is at height minus this
    well: float          # NWell lower edge; the upper is at height minus this
    implant: float       # pSD lower edge, likewise

    def lines(self):
        """The Metal2 lines along the row, bottom to top: (net, centre)."""
        h = self.height
        return [("BL", self.bitline), ("VSS", self.ground), ("VDDC", self.supply),
                ("VDDC", grid(h - self.supply)), ("VSS", grid(h - self.ground)), ("BLB", grid(h - self.bitline))]


def frame(pd=(0.60, 0.60), pg=(0.30, 0.30), pu=(0.15, 0.15)):
    """The frame for a bitcell with these widths (q side, qb side)."""
    for name, pair in (("pd", pd), ("pg", pg), ("pu", pu)):
        for value in pair:
            check_size(name, value, rules.W_MIN)

    # n band: end caps of the mirrored row's pull-downs, and the word line contact, below it
    n_bottom = max(rules.GAT_B / 2 + rules.GAT_C, HALF_CONT + rules.CNT_E)
    bitline = n_bottom + HALF_REGION
    n_top = n_bottom + max(*pd, *pg, CONTACT_REGION)
    ground = bitline + LINE_PITCH

    # p band past the well edge; its supply pad clears the ground stub (M1.b)
    p_bottom = max(n_top + rules.NW_D + rules.NW_C,
                   ground + rules.V1_A / 2 + rules.V1_C1 + rules.M1_B + SUPPLY_PAD / 2 - HALF_REGION)
    supply = p_bottom + HALF_REGION
    p_top = p_bottom + max(*pu, CONTACT_REGION)

    # cross contacts: the pad clears the p band (Gat.d), the two wires clear each other (M1.b)
    cross = p_top + rules.GAT_D + PAD_HALF
    height = 2 * cross + rules.CNT_A + rules.M1_B
    well = n_top + rules.NW_D
    implant = p_bottom - rules.PSD_I
    values = (step(height), n_bottom, n_top, bitline, ground, p_bottom, p_top, supply, cross, well, implant)
    return Frame(*(grid(value) for value in values))


def draw_lines(cell, width, rows):
    """The six Metal2 lines along the row, across the full width: their pins."""
    pins = []
    for net, y in rows.lines():
        line = rect(cell, rules.METAL2, 0, y - LINE / 2, width, y + LINE / 2)
        pins.append(pin(cell, net, rules.METAL2, line, use=USE.get(net, "SIGNAL")))
    return pins
