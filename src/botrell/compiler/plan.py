"""The array's floorplan: the grid of leaf cells, the nets of each row and column, and the pins.

The tiler, the netlister and the LEF writer all read one Plan. Positions are in um from the lower-left corner
of the array's outline; grid row 0 is the lower dummy row and grid column 0 the left strap column.
"""

import dataclasses

from .. import rules
from ..layout import DrawError, Pin

CORE, DUMMY, STRAP = "brl_bitcell", "brl_dummy", "brl_strap"
LEAF_CELLS = (CORE, DUMMY, STRAP)
LEAST, MOST = 2, 32
STRAP_PITCH = 8        # core columns between strap columns
MARGIN = 0.5           # outline past the grid: rails, poly ties, implants and n-well
RAIL_WIDTH = 1.0       # Metal3 supply rails over the dummy rows


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    direction: str     # LEF DIRECTION
    use: str           # LEF USE
    function: str


def ports(rows, cols):
    """The array's ports in netlist order; later blocks add theirs here."""
    found = [Port(f"WL[{row}]", "INPUT", "SIGNAL", "word line") for row in range(rows)]
    found += [Port(f"BL[{col}]", "INOUT", "SIGNAL", "bitline") for col in range(cols)]
    found += [Port(f"BLB[{col}]", "INOUT", "SIGNAL", "complement bitline") for col in range(cols)]
    found += [Port("VDDC", "INOUT", "POWER", "cell supply"), Port("VSS", "INOUT", "GROUND", "ground and substrate")]
    return found


def array_name(rows, cols):
    return f"brl_array{rows}" if rows == cols else f"brl_array{rows}x{cols}"


def check_count(what, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DrawError(f"{what} must be a whole number, not {value!r}")
    if not LEAST <= value <= MOST:
        raise DrawError(f"{what} = {value}: the compiler builds {LEAST} to {MOST} {what}")
    return value


def column_kinds(cols):
    """Kinds of the grid columns left to right: 'strap', 'dummy', or the core column's index."""
    kinds = ["strap", "dummy"]
    for col in range(cols):
        kinds.append(col)
        if (col + 1) % STRAP_PITCH == 0 and col + 1 < cols:
            kinds.append("strap")
    return kinds + ["dummy", "strap"]


def row_kinds(rows):
    """Kinds of the grid rows bottom to top: 'dummy' or the core row's index."""
    return ["dummy", *range(rows), "dummy"]


@dataclasses.dataclass(frozen=True)
class Place:
    """One leaf cell of the grid. A mirrored row is flipped about its own horizontal centre line."""

    name: str
    cell: str
    grid_row: int
    grid_col: int
    x: float
    y: float
    mirrored: bool
    nets: dict


@dataclasses.dataclass
class Plan:
    name: str
    rows: int
    cols: int
    width: float
    height: float
    row_height: float
    row_kinds: list
    column_kinds: list
    column_x: list       # left edge of each grid column
    places: list
    ports: list
    pins: list           # Pin in array coordinates, one or more a port

    def row_y(self, grid_row):
        return MARGIN + grid_row * self.row_height

    def row_box(self, box, grid_row):
        """A leaf cell's box moved into grid row grid_row, flipped where the row is mirrored."""
        return box_in_row(box, self.row_y(grid_row), self.row_height, mirrored(grid_row))

    def count(self, cell):
        return sum(1 for place in self.places if place.cell == cell)


def mirrored(grid_row):
    return grid_row % 2 == 1


def row_net(kind):
    return "VSS" if kind == "dummy" else f"WL[{kind}]"


def column_nets(kind):
    """(BL, BLB) of a grid column; a dummy column's bitlines are tied to VSS at the lower edge."""
    if kind == "dummy":
        return ("VSS", "VSS")
    return (f"BL[{kind}]", f"BLB[{kind}]")


def leaf(row_kind, col_kind):
    if col_kind == "strap":
        return STRAP
    return CORE if row_kind != "dummy" and col_kind != "dummy" else DUMMY


def box_in_row(box, row_y, row_height, mirrored):
    """A cell's box moved into its row, flipped in a mirrored row."""
    x0, y0, x1, y1 = box
    if mirrored:
        return (x0, rules.snap(row_y + row_height - y1), x1, rules.snap(row_y + row_height - y0))
    return (x0, rules.snap(row_y + y0), x1, rules.snap(row_y + y1))


def pin_box(drawn, name):
    found = [one.box for one in drawn.pins if one.name == name]
    if len(found) != 1:
        raise DrawError(f"{drawn.cell.name} has {len(found)} {name} pins on its own metal, the plan needs one")
    return found[0]


def plan(rows, cols, cells):
    """The floorplan of a rows x cols core; cells maps each leaf name to its Drawn view."""
    check_count("rows", rows)
    check_count("columns", cols)
    missing = [name for name in LEAF_CELLS if name not in cells]
    if missing:
        raise DrawError(f"the plan needs the leaf cells {', '.join(missing)}")
    height = cells[CORE].height
    for name in LEAF_CELLS:
        if abs(cells[name].height - height) > 1e-9:
            raise DrawError(f"{name} is {cells[name].height:g} um high and {CORE} {height:g} um; row cells share one height")
    if abs(cells[DUMMY].width - cells[CORE].width) > 1e-9:
        raise DrawError(f"{DUMMY} must have the outline of {CORE}")

    kinds_r, kinds_c = row_kinds(rows), column_kinds(cols)
    column_x, x = [], MARGIN
    for kind in kinds_c:
        column_x.append(rules.snap(x))
        x += cells[STRAP if kind == "strap" else CORE].width
    width = rules.snap(x + MARGIN)
    total = rules.snap(2 * MARGIN + len(kinds_r) * height)

    places = []
    for grid_row, row_kind in enumerate(kinds_r):
        for grid_col, col_kind in enumerate(kinds_c):
            cell = leaf(row_kind, col_kind)
            nets = {"VDDC": "VDDC", "VSS": "VSS", "WL": row_net(row_kind)}
            if cell != STRAP:
                nets["BL"], nets["BLB"] = column_nets(col_kind)
            places.append(Place(f"xr{grid_row}c{grid_col}", cell, grid_row, grid_col, column_x[grid_col],
                                rules.snap(MARGIN + grid_row * height), mirrored(grid_row), nets))

    result = Plan(array_name(rows, cols), rows, cols, width, total, height, kinds_r, kinds_c, column_x, places,
                  ports(rows, cols), [])
    result.pins = array_pins(result, cells)
    return result


def array_pins(floorplan, cells):
    """Word lines on Metal1 at the left edge, bitlines on Metal2 at the lower edge, supplies on the Metal3 rails."""
    pins = []
    wl = pin_box(cells[STRAP], "WL")
    for grid_row, kind in enumerate(floorplan.row_kinds):
        if kind == "dummy":
            continue
        box = floorplan.row_box(wl, grid_row)
        pins.append(Pin(f"WL[{kind}]", rules.METAL1, (0.0, box[1], MARGIN, box[3]), direction="INPUT"))

    for grid_col, kind in enumerate(floorplan.column_kinds):
        if not isinstance(kind, int):
            continue
        for port, net in zip(("BL", "BLB"), column_nets(kind)):
            x0, _, x1, _ = pin_box(cells[CORE], port)
            left = floorplan.column_x[grid_col]
            pins.append(Pin(net, rules.METAL2, (rules.snap(left + x0), 0.0, rules.snap(left + x1), MARGIN)))

    for net, grid_row, use in (("VSS", 0, "GROUND"), ("VDDC", len(floorplan.row_kinds) - 1, "POWER")):
        middle = floorplan.row_y(grid_row) + floorplan.row_height / 2
        box = (0.0, rules.snap(middle - RAIL_WIDTH / 2), floorplan.width, rules.snap(middle + RAIL_WIDTH / 2))
        pins.append(Pin(net, rules.METAL3, box, use=use))
    return pins
