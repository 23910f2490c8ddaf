"""One array's GDS, SPICE and LEF, written together or not at all."""

import os
import shutil
import tempfile
from pathlib import Path

import gdstk

from .. import lef
from ..layout import DrawError
from ..views import drawn_cells
from .netlist import netlist
from .plan import plan
from .tiler import tile

GENERATOR = "python -m botrell compile"
CELLS = Path(__file__).resolve().parents[3] / "cells"


def leaf_cells():
    return {drawn.cell.name: drawn for drawn in drawn_cells()}


def build(rows, cols, schematics=CELLS):
    """The plan and the three views' contents: (plan, gdstk library, SPICE text, LEF text)."""
    cells = leaf_cells()
    floorplan = plan(rows, cols, cells)
    command = f"{GENERATOR} --rows {rows} --cols {cols}"
    spice = netlist(floorplan, schematics, command)
    abstract = lef.block_lef(floorplan.name, floorplan.width, floorplan.height, floorplan.ports, floorplan.pins, command)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(tile(floorplan, cells), *(drawn.cell for drawn in cells.values()))
    return floorplan, library, spice, abstract


def targets(out, name):
    out = Path(out)
    return {"gds": out / "gds" / f"{name}.gds", "spice": out / "spice" / f"{name}.spice", "lef": out / "lef" / f"{name}.lef"}


def writable(folder):
    """Refuse a folder that is a file, or that exists and cannot be written, before anything is made."""
    for step in [folder, *folder.parents]:
        if step.exists():
            if not step.is_dir():
                raise DrawError(f"{step} is not a folder")
            if not os.access(step, os.W_OK | os.X_OK):
                raise DrawError(f"{step} cannot be written")
            return


def compile_array(rows, cols, out, schematics=CELLS):
    """Build the views of one array into out/gds, out/spice and out/lef; returns the plan and the paths."""
    floorplan, library, spice, abstract = build(rows, cols, schematics)
    paths = targets(out, floorplan.name)
    for path in paths.values():
        writable(path.parent)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=out, prefix=".compile."))
    moved = []
    try:
        library.write_gds(str(staging / "gds"))
        (staging / "spice").write_text(spice)
        (staging / "lef").write_text(abstract)
        for kind, path in paths.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            os.chmod(staging / kind, 0o644)
        for kind, path in paths.items():
            os.replace(staging / kind, path)
            moved.append(path)
    except OSError as error:
        for path in moved:
            path.unlink(missing_ok=True)
        raise DrawError(f"cannot write {floorplan.name} under {out}: {error.strerror or error}") from None
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return floorplan, list(paths.values())
