"""Row-model probe: n-well band from edge to edge, as in a thin cell with its bitlines along the row.

Run in a scratch copy of the project, where it overwrites cells/, lef/ and build/gds, then
signoff run tests/cases/row_model/toy.toml --only drc,lvs,lef
"""

import sys
from pathlib import Path
import gdstk
from botrell import rules, lef
from botrell.layout import Drawn, pin, rect, square, write_gds, write_text

H = 4.0
def rails(cell, width):
    pins = []
    pins.append(pin(cell, "VSS", rules.METAL1, rect(cell, rules.METAL1, 0, -0.105, width, 0.105), use="GROUND"))
    pins.append(pin(cell, "VSS", rules.METAL1, rect(cell, rules.METAL1, 0, H - 0.105, width, H + 0.105), use="GROUND"))
    pins.append(pin(cell, "VDDC", rules.METAL2, rect(cell, rules.METAL2, 0, 2.1, width, 2.3), use="POWER"))
    rect(cell, rules.NWELL, 0, 1.6, width, 2.8)
    rect(cell, rules.PR_BOUNDARY, 0, 0, width, H)
    return pins

def toy():
    width = 1.2
    cell = gdstk.Cell("brl_bitcell")
    pins = rails(cell, width)
    rect(cell, rules.ACTIV, 0.2, 0.5, 1.0, 0.9)
    rect(cell, rules.GATPOLY, 0.535, 0.32, 0.665, 2.58)
    square(cell, rules.CONT, 0.35, 0.7, 0.16); square(cell, rules.CONT, 0.85, 0.7, 0.16)
    rect(cell, rules.METAL1, 0.27, 0.0, 0.43, 0.785)
    rect(cell, rules.ACTIV, 0.2, 2.0, 1.0, 2.4)
    rect(cell, rules.PSD, 0.0, 1.8, width, 2.6)
    square(cell, rules.CONT, 0.35, 2.2, 0.16); square(cell, rules.CONT, 0.85, 2.2, 0.16)
    rect(cell, rules.METAL1, 0.245, 2.095, 0.455, 2.305); square(cell, rules.VIA1, 0.35, 2.2, 0.19)
    y = rect(cell, rules.METAL1, 0.77, 0.615, 0.93, 2.285)
    rect(cell, rules.GATPOLY, 0.30, 1.10, 0.60, 1.40); square(cell, rules.CONT, 0.45, 1.25, 0.16)
    a = rect(cell, rules.METAL1, 0.365, 1.12, 0.535, 1.38)
    pins.append(pin(cell, "A", rules.METAL1, a)); pins.append(pin(cell, "Y", rules.METAL1, y))
    return Drawn(cell, width, H, pins, "brl_site")

def tap():
    width = 0.8
    cell = gdstk.Cell("brl_strap")
    pins = rails(cell, width)
    for yc in (0.0, H):
        rect(cell, rules.ACTIV, 0.25, yc - 0.205, 0.55, yc + 0.205); square(cell, rules.CONT, 0.4, yc, 0.16)
        rect(cell, rules.PSD, 0, yc - 0.4, width, yc + 0.4)
    rect(cell, rules.ACTIV, 0.25, 1.99, 0.55, 2.41); square(cell, rules.CONT, 0.4, 2.2, 0.16)
    rect(cell, rules.METAL1, 0.295, 2.095, 0.505, 2.305); square(cell, rules.VIA1, 0.4, 2.2, 0.19)
    return Drawn(cell, width, H, pins, "brl_site")

for drawn in (toy(), tap()):
    write_gds([drawn.cell], Path("build/gds") / f"{drawn.cell.name}.gds")
    write_text(lef.cell_lef(drawn, "toy"), Path("lef") / f"{drawn.cell.name}.lef")
write_text(lef.site_lef("brl_site", 0.2, H, "toy"), Path("lef/brl_site.lef"))
Path("cells/brl_bitcell.spice").write_text(
    ".subckt brl_bitcell A Y VDDC VSS\nxn Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u\nxp Y A VDDC VDDC sg13_lv_pmos w=0.4u l=0.13u\n.ends brl_bitcell\n")
Path("cells/brl_strap.spice").write_text(".subckt brl_strap VDDC VSS\n.ends brl_strap\n")
