"""The array's floorplan: the grid of leaf cells, the nets of each grid row and column, and the pins.

The tiler, the netlister and the LEF writer all read one Plan. The bitcell's bitlines run along its row, so a
grid row holds one bit column and a grid column one word line. Positions are in um from the lower-left corner of
the array's outline; grid row 0 is the lower dummy bit column and grid column 0 the left strap column.
"""

import dataclasses

from .. import rules
from ..cells import ring
from ..layout import DrawError, Pin

CORE, DUMMY, STRAP = "brl_bitcell", "brl_dummy", "brl_strap"
VTSWITCH, PRECHARGE, EQUALISER = "brl_vtswitch", "brl_precharge", "brl_equaliser"
ROW_CELLS = (CORE, DUMMY, STRAP)
PERIPHERY = (VTSWITCH, PRECHARGE, EQUALISER)       # left to right at the right end of the bitlines
SUPPLIED = (PRECHARGE, EQUALISER)                  # under the VDD strap
PERIPHERY_NETS = {VTSWITCH: ("VT", "TPCH", "TPCH_B", "VSS"), PRECHARGE: ("PCH_B", "VDD"), EQUALISER: ("PCH_B", "VDD")}
SWITCH_PINS = ("TPCH", "TPCH_B", "VT")
LEAF_CELLS = ROW_CELLS + PERIPHERY
LEAST, MOST = 2, 32
STRAP_PITCH = 8        # word lines between strap columns
RING_WIDTH = ring.WIDTH
RING_GAP = 0.36        # grid to ring: M1.e from the edge cells' Metal1, 0.135 um past the grid
RING_EDGE = 0.185      # ring to outline: half of pSD.b past the ring's pSD
MARGIN = rules.snap(RING_EDGE + RING_WIDTH + RING_GAP)   # outline past the grid
RAIL_WIDTH = 1.0       # Metal4 supply rails over the dummy grid rows
WELL_GAP = rules.NW_B1  # the end strap's n-well (VDDC) to the periphery's (VDD), filled by the switches
RAIL_SPACE = 0.24      # VSS rail end to the VDD strap, Mn.e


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
    found += [Port("PCH_B", "INPUT", "SIGNAL", "precharge and equalise, active low"),
              Port("TPCH", "INPUT", "SIGNAL", "test precharge to VT, active high"),
              Port("TPCH_B", "INPUT", "SIGNAL", "complement of TPCH, made outside the array"),
              Port("VT", "INOUT", "SIGNAL", "test voltage, from the generator once it is placed")]
    found += [Port("VDDC", "INOUT", "POWER", "cell supply"), Port("VDD", "INOUT", "POWER", "supply of the periphery"),
              Port("VSS", "INOUT", "GROUND", "ground and substrate")]
    return found


def array_name(rows, cols):
    return f"brl_array{rows}" if rows == cols else f"brl_array{rows}x{cols}"


def check_count(what, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DrawError(f"{what} must be a whole number, not {value!r}")
    if not LEAST <= value <= MOST:
        raise DrawError(f"{what} = {value}: the compiler builds {LEAST} to {MOST} {what}")
    return value


def word_kinds(rows):
    """Kinds of the grid columns left to right: 'strap', 'dummy', or the word line's index."""
    kinds = ["strap", "dummy"]
    for row in range(rows):
        kinds.append(row)
        if (row + 1) % STRAP_PITCH == 0 and row + 1 < rows:
            kinds.append("strap")
    return kinds + ["dummy", "strap"]


def bit_kinds(cols):
    """Kinds of the grid rows bottom to top: 'dummy' or the bit column's index."""
    return ["dummy", *range(cols), "dummy"]


@dataclasses.dataclass(frozen=True)
class Place:
    """One leaf cell of the grid or of the periphery column. A flipped cell is mirrored about its own horizontal
    centre line, a turned one about its vertical centre line. A periphery cell's grid_col counts on past the
    grid's last column."""

    name: str
    cell: str
    grid_row: int
    grid_col: int
    x: float
    y: float
    flipped: bool
    turned: bool
    nets: dict


@dataclasses.dataclass
class Plan:
    name: str
    rows: int
    cols: int
    width: float
    height: float
    row_height: float
    bit_kinds: list      # grid rows
    word_kinds: list     # grid columns
    column_x: list       # left edge of each grid column
    column_width: list
    periphery_x: dict    # left edge of each periphery cell
    periphery_width: dict
    places: list
    ports: list
    pins: list           # Pin in array coordinates, one or more a port

    @property
    def ring(self):
        """Outer Activ edge of the guard ring, which follows the outline. A block placed right of the grid
        widens the outline, and the ring with it."""
        return (RING_EDGE, RING_EDGE, rules.snap(self.width - RING_EDGE), rules.snap(self.height - RING_EDGE))

    def row_y(self, grid_row):
        return MARGIN + grid_row * self.row_height

    def row_box(self, box, grid_row):
        """A leaf cell's box moved into grid row grid_row, flipped where the row is flipped."""
        return box_in_row(box, self.row_y(grid_row), self.row_height, flipped(grid_row))

    def column_box(self, box, grid_col):
        """A leaf cell's box moved into grid column grid_col, turned where the column is turned."""
        x0, y0, x1, y1 = box
        left, width = self.column_x[grid_col], self.column_width[grid_col]
        if turned(self.word_kinds, grid_col):
            return (rules.snap(left + width - x1), y0, rules.snap(left + width - x0), y1)
        return (rules.snap(left + x0), y0, rules.snap(left + x1), y1)

    def count(self, cell):
        return sum(1 for place in self.places if place.cell == cell)

    @property
    def grid_right(self):
        return rules.snap(self.column_x[-1] + self.column_width[-1])

    @property
    def periphery_right(self):
        last = PERIPHERY[-1]
        return rules.snap(self.periphery_x[last] + self.periphery_width[last])

    @property
    def core_rows(self):
        return [grid_row for grid_row, kind in enumerate(self.bit_kinds) if isinstance(kind, int)]


def flipped(grid_row):
    return grid_row % 2 == 1


def turned(kinds, grid_col):
    """Cells between two straps alternate, so that each shares its edge contacts with the next."""
    if kinds[grid_col] == "strap":
        return False
    run = 0
    for kind in reversed(kinds[:grid_col]):
        if kind == "strap":
            break
        run += 1
    return run % 2 == 1


def bit_nets(kind):
    """(BL, BLB) of a grid row. A dummy bit column holds BL at VDDC and BLB at VSS, so that a word line that
    selects its cell writes q high against no current."""
    if kind == "dummy":
        return ("VDDC", "VSS")
    return (f"BL[{kind}]", f"BLB[{kind}]")


def leaf(word_kind):
    if word_kind == "strap":
        return STRAP
    return DUMMY if word_kind == "dummy" else CORE


def box_in_row(box, row_y, row_height, flip):
    """A cell's box moved into its row, flipped in a flipped row."""
    x0, y0, x1, y1 = box
    if flip:
        return (x0, rules.snap(row_y + row_height - y1), x1, rules.snap(row_y + row_height - y0))
    return (x0, rules.snap(row_y + y0), x1, rules.snap(row_y + y1))


def pin_boxes(drawn, name, layer):
    found = [one.box for one in drawn.pins if one.name == name and one.layer == layer]
    if not found:
        raise DrawError(f"{drawn.cell.name} has no {name} pin on its metal, the plan needs one")
    return found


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
    for name in PERIPHERY:
        if abs(cells[name].height - height) > 1e-9:
            raise DrawError(f"{name} is {cells[name].height:g} um high and a bit column {height:g} um")
    if cells[VTSWITCH].width < WELL_GAP - 1e-9:
        raise DrawError(f"{VTSWITCH} is {cells[VTSWITCH].width:g} um wide and must fill the {WELL_GAP:g} um well gap "
                        "(NW.b1)")

    kinds_r, kinds_c = bit_kinds(cols), word_kinds(rows)
    column_x, column_width, x = [], [], MARGIN
    for kind in kinds_c:
        column_x.append(rules.snap(x))
        column_width.append(cells[leaf(kind)].width)
        x += cells[leaf(kind)].width
    periphery_x = {}
    for name in PERIPHERY:
        periphery_x[name] = rules.snap(x)
        x += cells[name].width
    width = rules.snap(x + MARGIN)
    total = rules.snap(2 * MARGIN + len(kinds_r) * height)

    places = []
    for grid_row, bit_kind in enumerate(kinds_r):
        bl, blb = bit_nets(bit_kind)
        for grid_col, word_kind in enumerate(kinds_c):
            cell = leaf(word_kind)
            nets = {"BL": bl, "BLB": blb, "VDDC": "VDDC", "VSS": "VSS"}
            if cell == CORE:
                nets["WL"] = f"WL[{word_kind}]"
            places.append(Place(f"xr{grid_row}c{grid_col}", cell, grid_row, grid_col, column_x[grid_col],
                                rules.snap(MARGIN + grid_row * height), flipped(grid_row), turned(kinds_c, grid_col), nets))

        # periphery on the core bit columns only: a dummy bit column's BL is on VDDC and its BLB on VSS
        if isinstance(bit_kind, int):
            for k, name in enumerate(PERIPHERY):
                nets = {"BL": bl, "BLB": blb, **{net: net for net in PERIPHERY_NETS[name]}}
                places.append(Place(f"xr{grid_row}p{k}", name, grid_row, len(kinds_c) + k, periphery_x[name],
                                    rules.snap(MARGIN + grid_row * height), flipped(grid_row), False, nets))

    result = Plan(array_name(rows, cols), rows, cols, width, total, height, kinds_r, kinds_c, column_x, column_width,
                  periphery_x, {name: cells[name].width for name in PERIPHERY}, places, ports(rows, cols), [])
    result.pins = array_pins(result, cells)
    return result


def array_pins(floorplan, cells):
    """Word lines on Metal3 at the lower edge, bitlines on Metal2 at the left edge, supplies on the Metal4 rails."""
    pins = []
    strip = pin_boxes(cells[CORE], "WL", rules.METAL3)[0]
    for grid_col, kind in enumerate(floorplan.word_kinds):
        if isinstance(kind, int):
            x0, _, x1, _ = floorplan.column_box(strip, grid_col)
            pins.append(Pin(f"WL[{kind}]", rules.METAL3, (x0, 0.0, x1, MARGIN), direction="INPUT"))

    for grid_row, kind in enumerate(floorplan.bit_kinds):
        if not isinstance(kind, int):
            continue
        for port, net in zip(("BL", "BLB"), bit_nets(kind)):
            _, y0, _, y1 = floorplan.row_box(pin_boxes(cells[CORE], port, rules.METAL2)[0], grid_row)
            pins.append(Pin(net, rules.METAL2, (0.0, y0, MARGIN, y1)))

    # VSS stops short of the VDD strap, which comes up the periphery column on the same metal
    rail_end = rules.snap(floorplan.periphery_x[PRECHARGE] - RAIL_SPACE)
    for net, grid_row, use, end in (("VSS", 0, "GROUND", rail_end),
                                    ("VDDC", len(floorplan.bit_kinds) - 1, "POWER", floorplan.width)):
        middle = floorplan.row_y(grid_row) + floorplan.row_height / 2
        box = (0.0, rules.snap(middle - RAIL_WIDTH / 2), end, rules.snap(middle + RAIL_WIDTH / 2))
        pins.append(Pin(net, rules.METAL4, box, use=use))

    top = floorplan.row_y(floorplan.core_rows[-1] + 1)
    pins.append(Pin("VDD", rules.METAL4, (floorplan.periphery_x[PRECHARGE], 0.0, floorplan.periphery_right, top),
                    use="POWER"))

    # control lines at the lower edge, on the lines of the precharge and the switches
    for name, port in ((PRECHARGE, "PCH_B"), *((VTSWITCH, one) for one in SWITCH_PINS)):
        found = pin_boxes(cells[name], port, rules.METAL3)[0]
        x0, x1 = (rules.snap(floorplan.periphery_x[name] + value) for value in (found[0], found[2]))
        direction = next(one.direction for one in floorplan.ports if one.name == port)
        pins.append(Pin(port, rules.METAL3, (x0, 0.0, x1, MARGIN), direction=direction))
    return pins
