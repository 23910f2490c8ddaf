"""Row-model probe: n-well stripe clear of both side edges, as in a thin cell with its bitlines across the row.

Run in a scratch copy of the project, where it overwrites cells/, lef/ and build/gds, then
signoff run tests/cases/row_model/toy.toml --only drc,lvs,lef
"""

import sys
from pathlib import Path
import gdstk
from botrell import rules, lef
from botrell.layout import Drawn, pin, rect, square, write_gds, write_text

H = 2.0
def rails(cell, width):
    pins = [pin(cell, "VSS", rules.METAL1, rect(cell, rules.METAL1, 0, -0.105, width, 0.105), use="GROUND"),
            pin(cell, "VDDC", rules.METAL1, rect(cell, rules.METAL1, 0, H - 0.105, width, H + 0.105), use="POWER")]
    rect(cell, rules.PR_BOUNDARY, 0, 0, width, H)
    return pins

def toy():
    # n-well stripe across the row's height, clear of both side edges, as a thin cell turned across the row
    width = 3.0
    cell = gdstk.Cell("brl_bitcell")
    pins = rails(cell, width)
    rect(cell, rules.NWELL, 1.0, -0.3, 2.0, H + 0.3)
    rect(cell, rules.ACTIV, 1.35, 0.6, 1.65, 1.4); rect(cell, rules.PSD, 1.05, 0.3, 1.95, 1.7)
    rect(cell, rules.GATPOLY, 1.2, 0.935, 1.8, 1.065)
    square(cell, rules.CONT, 1.5, 0.75, 0.16); square(cell, rules.CONT, 1.5, 1.25, 0.16)
    rect(cell, rules.METAL1, 1.42, 1.17, 1.58, H)
    y = rect(cell, rules.METAL1, 1.42, 0.40, 1.58, 0.83)
    rect(cell, rules.ACTIV, 0.2, 0.6, 0.5, 1.4)
    rect(cell, rules.GATPOLY, 0.05, 0.935, 0.65, 1.065)
    square(cell, rules.CONT, 0.35, 0.75, 0.16); square(cell, rules.CONT, 0.35, 1.25, 0.16)
    rect(cell, rules.METAL1, 0.27, 0.0, 0.43, 0.83)
    a = rect(cell, rules.METAL1, 0.27, 1.17, 0.43, 1.58)
    pins.append(pin(cell, "A", rules.METAL1, a)); pins.append(pin(cell, "Y", rules.METAL1, y))
    return Drawn(cell, width, H, pins, "brl_site")

def tap():
    width = 1.0
    cell = gdstk.Cell("brl_strap")
    pins = rails(cell, width)
    rect(cell, rules.ACTIV, 0.35, -0.205, 0.65, 0.205); square(cell, rules.CONT, 0.5, 0.0, 0.16)
    rect(cell, rules.PSD, 0, -0.4, width, 0.4)
    rect(cell, rules.NWELL, 0, 1.1, width, H + 0.5)
    rect(cell, rules.ACTIV, 0.35, H - 0.205, 0.65, H + 0.205); square(cell, rules.CONT, 0.5, H, 0.16)
    return Drawn(cell, width, H, pins, "brl_site")

for drawn in (toy(), tap()):
    write_gds([drawn.cell], Path("build/gds") / f"{drawn.cell.name}.gds")
    write_text(lef.cell_lef(drawn, "toy"), Path("lef") / f"{drawn.cell.name}.lef")
write_text(lef.site_lef("brl_site", 0.5, H, "toy"), Path("lef/brl_site.lef"))
Path("cells/brl_bitcell.spice").write_text(
    ".subckt brl_bitcell A Y VDDC VSS\nxn Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u\nxp Y A VDDC VDDC sg13_lv_pmos w=0.8u l=0.13u\n.ends brl_bitcell\n")
Path("cells/brl_strap.spice").write_text(".subckt brl_strap VDDC VSS\n.ends brl_strap\n")
