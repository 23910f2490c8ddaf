"""Drawing helpers shared by the cell generators: rectangles on the grid, contacts, pins and GDS output."""

import dataclasses
import math
import os
import tempfile
from pathlib import Path

import gdstk

from . import rules


class DrawError(ValueError):
    """A request that cannot be drawn under the rules."""


@dataclasses.dataclass
class Pin:
    name: str
    layer: tuple
    box: tuple  # (x0, y0, x1, y1) in um
    use: str = "SIGNAL"  # SIGNAL, POWER or GROUND
    direction: str = "INOUT"


@dataclasses.dataclass
class Drawn:
    """A generated cell with what the LEF writer needs to know of it."""

    cell: gdstk.Cell
    width: float
    height: float
    pins: list
    site: str = ""
    frame: object = None
    sizes: dict = None

    @property
    def area(self):
        return self.width * self.height


def grid(value):
    snapped = rules.snap(value)
    if abs(snapped - value) > 1e-6:
        raise DrawError(f"{value:.6g} um is off the {rules.GRID} um grid")
    return snapped


def centres(start, stop, size, space):
    """Centres of the most squares of size whose edges fit in [start, stop] at the least pitch, centred there;
    none when not one fits."""
    pitch = size + space
    count = math.floor(round((stop - start + space) / pitch, 6))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = grid(math.floor(round((start + (stop - start - span) / 2) / rules.GRID, 6)) * rules.GRID) + size / 2
    return [rules.snap(first + n * pitch) for n in range(count)]


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    if x1 - x0 < rules.GRID or y1 - y0 < rules.GRID:
        raise DrawError(f"empty rectangle on layer {layer[0]}/{layer[1]} at ({x0:g}, {y0:g})")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def square(cell, layer, x, y, size):
    half = size / 2
    return rect(cell, layer, x - half, y - half, x + half, y + half)


def pin(cell, name, layer, box, use="SIGNAL", direction="INOUT"):
    """Pin shape and label on a metal that is drawn already."""
    pin_layer, text_layer = rules.PINS[layer]
    rect(cell, pin_layer, *box)
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    cell.add(gdstk.Label(name, (x, y), layer=text_layer[0], texttype=text_layer[1]))
    return Pin(name, layer, box, use, direction)


def check_size(name, value, least):
    """A device size: a number, on the grid, and no less than the kit allows."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DrawError(f"{name} must be a number of micrometres, not {value!r}")
    if value != value or value in (float("inf"), float("-inf")):
        raise DrawError(f"{name} must be a finite number, not {value!r}")
    if value < least - 1e-9:
        raise DrawError(f"{name} = {value:g} um is under the least {least:g} um that the rules allow")
    if not rules.on_grid(value):
        raise DrawError(f"{name} = {value:g} um is off the {rules.GRID} um grid")
    return rules.snap(value)


def replace_whole(path, write):
    """Call write(temporary path) and move the result to path; nothing is left at path when it fails."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(handle)
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return path


def write_gds(cells, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    return replace_whole(path, library.write_gds)


def write_text(text, path):
    return replace_whole(path, lambda temporary: Path(temporary).write_text(text))
