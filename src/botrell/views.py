"""Every cell's views, built from source into one folder."""

from pathlib import Path

from . import lef
from .cells.bitcell import bitcell
from .cells.dummy import dummy
from .cells.equaliser import equaliser
from .cells.frame import SITE, SITE_WIDTH
from .cells.precharge import precharge
from .cells.strap import strap
from .cells.tvgen import netlist as tvgen_netlist
from .cells.tvgen import tvgen
from .cells.vtswitch import vtswitch
from .layout import DrawError, write_gds, write_text

GENERATOR = "python -m botrell views"


def drawn_cells():
    """The row cells first, then the periphery blocks."""
    core = bitcell()
    return [core, dummy(**core.sizes), strap(core.frame), vtswitch(rows=core.frame), precharge(rows=core.frame),
            equaliser(rows=core.frame), tvgen()]


def write_cell(drawn, out):
    """One cell's GDS and LEF under out/gds and out/lef."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise DrawError(f"{out} is not a folder")
    text = lef.cell_lef(drawn, GENERATOR)
    return [write_gds([drawn.cell], out / "gds" / f"{drawn.cell.name}.gds"), write_text(text, out / "lef" / f"{drawn.cell.name}.lef")]


def write_views(out):
    """Write every cell's GDS and LEF, and the site's LEF, under out. Returns the paths."""
    cells = drawn_cells()
    written = [path for one in cells for path in write_cell(one, out)]
    site = lef.site_lef(SITE, SITE_WIDTH, cells[0].height, GENERATOR)
    schematic = write_text(tvgen_netlist(), Path(out) / "spice" / "brl_tvgen.spice")
    return written + [write_text(site, Path(out) / "lef" / f"{SITE}.lef"), schematic]
