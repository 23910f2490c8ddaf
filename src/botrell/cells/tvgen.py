"""brl_tvgen: the test-voltage generator. A ladder of 64 rppd units from VDDT to an NMOS enable switch at VSST,
one transmission gate per code and mode onto VT with a NAND4 decoder beside it, and the PMOS switches that take
VDDC from VDD to VT in cell-supply mode.

Floorplan, bottom up: the enable switch under the ladder; the ladder in two columns (taps 0 to 32 up the left
one, 32 to 64 down the right one, so VDDT and VSST both leave at the lower edge); the bitline-mode slices left of
the ladder and the cell-supply ones mirrored to its right; over the ladder a row of shared logic, then the VDDC
switch and header; and a channel of Metal4 rows that joins the decoder lines, the supplies and the pins on the
upper edge.
"""

import dataclasses

import gdstk

from .. import rules
from ..layout import DrawError, Drawn, centres, pin, rect
from . import ring

NAME = "brl_tvgen"
PORTS = ("CODE[0]", "CODE[1]", "CODE[2]", "TEST", "MODE", "VT", "VDDC", "VDDT", "VSST", "VDD", "VSS")
UNITS = 64
CELL_TAPS = tuple(49 - code for code in range(8))
BITLINE_TAPS = tuple(28 - 2 * code for code in range(8))

# rppd layers beside poly, pSD and contacts
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
RES_MARK = (52, 0)

HEAD = 0.43             # poly past the body at each end
HEAD_CONT = 0.28        # body edge to its contact row: SalBlock exactly 0.2 from the contacts (Rppd.c)
RES_PITCH = 1.6
RES_EXT = 0.18          # pSD and EXTBlock past the poly (Rppd.b, Rppd.d)
SAL_EXT = 0.2
FILL = (0.63, 1.47)     # Metal1 of one tap, from the lower unit's body edge

LOGIC_PITCH = 1.0       # shared-poly gates: room for a pad beside every contact strip
LOGIC_END = 0.55
LOGIC_REACH = 0.45      # gate centre to the next strip in a logic gate
BIG_PITCH = 0.53
BIG_END = 0.35
STRIP = 0.26
PAD = 0.38              # Metal2 to Metal4 square pad, Mn.d
WIDE_PAD = 0.8
PAIR_PAD = 0.72         # Metal2 or Metal4 under a pair of vias
JOG = 0.32              # Metal2 jog height, Mn.d over the shortest jog
ROW = 0.30              # Metal4 row
TRACK_PITCH = 0.5
HALF_GATE = rules.GAT_A / 2

# slice frame, in um from its VSS rail towards its VDD rail
SLICE = 7.42
N_LOW = 0.50
NBAR = 3.37
PBAR = 3.92
P_LOW = 4.29
P_HIGH = 6.79
PAD_LOW = 2.25
PAD_HIGH = 2.95
WELL_LOW = 3.98
RAIL = 0.40
TIE = 0.30
TAP_BAR, VT_BAR = (1.05, 6.25), (2.45, 4.85)   # Metal2 bars over the gate's NMOS and PMOS
SELB_Y = 4.79

# x of the left side, the right side is its mirror about the ladder's middle
RING_OUT = 0.185
RING_IN = RING_OUT + ring.WIDTH
TRUNK = (1.6, 2.2)
LOGIC_X0 = 2.80
TG_GAP = 0.55
VT_TRACK_GAP = 0.7
VT_WIDTH = 0.6
TEN_GAP = 0.5
LADDER_GAP = 0.8        # ten line to the first column's poly
COLUMN_GAP = 0.6

# y
ENABLE_Y = 3.6
SLICE_Y = 26.0
CHANNEL_Y = 93.8


@dataclasses.dataclass(frozen=True)
class Sizes:
    unit_w: float = 10.0
    unit_l: float = 0.5
    enable_fingers: int = 40
    enable_w: float = 18.0
    gate_fingers: int = 20
    gate_w: float = 2.5
    switch_fingers: int = 30
    switch_w: float = 5.0
    header_fingers: int = 4
    header_w: float = 5.0
    logic_n: float = 1.0
    logic_p: float = 1.0


def snap(value):
    return rules.snap(value)


class Pen:
    """Draws into one cell, mirrored about x = axis when axis is set, and in y from base upwards (or downwards
    when flipped), so one slice drawing serves every slice of both sides."""

    def __init__(self, cell, axis=None, base=0.0, flip=False):
        self.cell, self.axis, self.base, self.flip = cell, axis, base, flip

    def x(self, value):
        return value if self.axis is None else snap(2 * self.axis - value)

    def y(self, value):
        return snap(self.base - value) if self.flip else snap(self.base + value)

    def box(self, layer, x0, y0, x1, y1):
        return rect(self.cell, layer, self.x(x0), self.y(y0), self.x(x1), self.y(y1))

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_column(pen, x, y0, y1):
    """Contacts up Activ from y0 to y1 at x, with a Metal1 strip over them; returns the strip's y span."""
    ys = ring.contact_centres(y0 + rules.CNT_C, y1 - rules.CNT_C)
    if not ys:
        raise DrawError(f"no contact fits between {y0:g} and {y1:g} um")
    for y in ys:
        pen.square(rules.CONT, x, y, rules.CNT_A)
    low, high = strip_span(y0, y1 - y0)
    pen.box(rules.METAL1, x - STRIP / 2, low, x + STRIP / 2, high)
    return low, high


def contact_row(pen, x0, x1, y):
    """Contacts along x from x0 to x1 at y, Cont.c inside both ends; no metal."""
    xs = ring.contact_centres(x0 + rules.CNT_C, x1 - rules.CNT_C)
    if not xs:
        raise DrawError(f"no contact fits between {x0:g} and {x1:g} um")
    for x in xs:
        pen.square(rules.CONT, x, y, rules.CNT_A)


def vias(pen, layer, x0, x1, y0, y1):
    """An array of vias of layer over the box, at least pitch apart, Mn.c1 inside its edges; wider apart in an
    array of more than 3 by 3 (V1.b1 to V3.b1)."""
    size, cap = rules.V1_A, rules.MN_C1
    for space in (rules.V1_B, 0.29):
        xs = centres(x0 + cap, x1 - cap, size, space)
        ys = centres(y0 + cap, y1 - cap, size, space)
        if not xs or not ys:
            raise DrawError(f"no via fits in ({x0:g}, {y0:g})-({x1:g}, {y1:g})")
        if len(xs) <= 3 or len(ys) <= 3:
            break
    for x in xs:
        for y in ys:
            pen.square(layer, x, y, size)


METALS = {1: rules.METAL1, 2: rules.METAL2, 3: rules.METAL3, 4: rules.METAL4}
VIAS = {1: rules.VIA1, 2: rules.VIA2, 3: rules.VIA3}


def stack(pen, x, y, low, high, pads=True):
    """Vias from metal low up to metal high at one point, with a pad on every metal between (and on the ends when
    pads is set)."""
    for level in range(low, high):
        pen.square(VIAS[level], x, y, rules.V1_A)
    for level in range(low, high + 1):
        if not pads and level in (low, high):
            continue
        if level == 1:
            pen.box(rules.METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        else:
            pen.square(METALS[level], x, y, PAD)


def line(pen, layer, x, y0, y1, width=rules.MN_A, cap=rules.V1_A / 2 + rules.MN_C1):
    """An upright line on a metal above Metal1, with end caps for vias (or pairs of them) at both ends."""
    low, high = sorted((y0, y1))
    return pen.box(layer, x - width / 2, low - cap, x + width / 2, high + cap)


def row(pen, layer, y, x0, x1, height=ROW):
    low, high = sorted((x0, x1))
    cap = rules.V1_A / 2 + rules.MN_C1
    return pen.box(layer, low - cap, y - height / 2, high + cap, y + height / 2)


def wide_stack(pen, x, y, low, high):
    """A stack of 2 x 2 vias with 0.8 um pads, for the ladder current's and the generator output's path."""
    for level in range(low, high):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                pen.square(VIAS[level], x + dx, y + dy, rules.V1_A)
    for level in range(low, high + 1):
        pen.square(METALS[level], x, y, WIDE_PAD)


def pair(pen, layer, x, y):
    """Two vias one over the other at x, centred on y."""
    for dy in (-0.205, 0.205):
        pen.square(layer, x, y + dy, rules.V1_A)


@dataclasses.dataclass
class Fingers:
    gates: list
    strips: list
    x0: float
    x1: float


def fingers(pen, x0, y0, width, count, pitch, end, kind, poly_low, poly_high):
    """count gates across one Activ strip width um high, with a contacted strip between and beyond them; the poly
    of each gate runs from poly_low to poly_high."""
    gates = [snap(x0 + end + HALF_GATE + n * pitch) for n in range(count)]
    reach = LOGIC_REACH if end == LOGIC_END else end + HALF_GATE - rules.CNT_C - rules.CNT_A / 2
    strips = [snap(gates[0] - reach)] + [snap(g + pitch / 2) for g in gates[:-1]] + [snap(gates[-1] + reach)]
    x1 = snap(gates[-1] + HALF_GATE + end)
    y1 = snap(y0 + width)
    pen.box(rules.ACTIV, x0, y0, x1, y1)
    for g in gates:
        pen.box(rules.GATPOLY, g - HALF_GATE, poly_low, g + HALF_GATE, poly_high)
    for x in strips:
        contact_column(pen, x, y0, y1)
    if kind == "p":
        pen.box(rules.PSD, x0 - rules.PSD_C, y0 - rules.PSD_I, x1 + rules.PSD_C, y1 + rules.PSD_I)
    return Fingers(gates, strips, x0, x1)


def strip_span(y0, width):
    """y span of the Metal1 strip that contact_column draws over Activ from y0, width high."""
    ys = ring.contact_centres(y0 + rules.CNT_C, y0 + width - rules.CNT_C)
    return snap(ys[0] - rules.CNT_A / 2 - rules.M1_C1), snap(ys[-1] + rules.CNT_A / 2 + rules.M1_C1)


def gate_pad(pen, x, y):
    """A poly pad with one contact on a gate at (x, y), and Metal1 over it that holds a Via1."""
    pen.square(rules.GATPOLY, x, y, rules.CNT_A + 2 * rules.CNT_D)
    pen.square(rules.CONT, x, y, rules.CNT_A)
    pen.box(rules.METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def jog(pen, x_from, x_to, y):
    """Via1 at x_from and Via2 at x_to on one Metal2 jog at y."""
    pen.box(rules.METAL2, min(x_from, x_to) - 0.1, y - JOG / 2, max(x_from, x_to) + 0.1, y + JOG / 2)
    pen.square(rules.VIA1, x_from, y, rules.V1_A)
    pen.square(rules.VIA2, x_to, y, rules.V2_A)


# --- netlist -------------------------------------------------------------------------------------------------

class Netlist:
    def __init__(self):
        self.lines = []
        self.count = {}

    def mos(self, name, kind, d, g, s, w, fingers=1):
        body = "VSS" if kind == "n" else "VDD"
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        for n in range(fingers):
            self.lines.append(f"x{name}_{n} {d} {g} {s} {body} {model} w={w:g}u l=0.13u")

    def res(self, name, a, b, sizes):
        self.lines.append(f"x{name} {a} {b} VSS rppd w={sizes.unit_w:g}u l={sizes.unit_l:g}u")

    def text(self):
        return "\n".join([f"* {NAME}: test-voltage generator, written by python -m botrell views",
                          f".subckt {NAME} {' '.join(PORTS)}", *self.lines, f".ends {NAME}"]) + "\n"


def tap_net(k):
    return {0: "tap0", UNITS: "VDDT"}.get(k, f"tap{k}")


MISC = (  # name, kind, inputs, output, n width, p width, fingers
    ("test_b", "inv", ("TEST",), "test_b", 1.0, 2.0, 1),
    ("mode_b", "inv", ("MODE",), "mode_b", 1.0, 2.0, 1),
    ("en_cs", "nor", ("test_b", "MODE"), "en_cs", 1.0, 2.0, 1),
    ("en_bl", "nor", ("test_b", "mode_b"), "en_bl", 1.0, 2.0, 1),
    ("en_cs_b", "inv", ("en_cs",), "en_cs_b", 1.5, 2.5, 1),
    ("ten", "inv", ("test_b",), "ten", 1.5, 2.5, 2),
    ("cb0", "inv", ("CODE[0]",), "cb0", 1.0, 2.0, 1),
    ("cb1", "inv", ("CODE[1]",), "cb1", 1.0, 2.0, 1),
    ("cb2", "inv", ("CODE[2]",), "cb2", 1.0, 2.0, 1),
)


def code_inputs(code):
    """The NAND4's inputs after its mode enable, CODE[0] first: the bit or its complement."""
    return [f"CODE[{bit}]" if (code >> bit) & 1 else f"cb{bit}" for bit in range(3)]


def netlist(sizes=Sizes()):
    """The schematic, one instance per finger, from the same sizes as the layout."""
    net = Netlist()
    for k in range(1, UNITS + 1):
        net.res(f"r{k}", tap_net(k), tap_net(k - 1), sizes)
    for name, node in (("dummy_low_left", "tap0"), ("dummy_high_left", "tap32"), ("dummy_low_right", "VDDT"),
                       ("dummy_high_right", "tap32")):
        net.res(name, node, node, sizes)
    net.mos("enable", "n", "tap0", "ten", "VSST", sizes.enable_w, sizes.enable_fingers)
    for mode, taps, enable in (("cs", CELL_TAPS, "en_cs"), ("bl", BITLINE_TAPS, "en_bl")):
        for code, tap in enumerate(taps):
            inputs = [enable] + code_inputs(code)
            selb, sel = f"selb_{mode}{code}", f"sel_{mode}{code}"
            chain = [selb] + [f"nand_{mode}{code}_{n}" for n in range(1, 4)] + ["VSS"]
            for n, signal in enumerate(inputs):
                net.mos(f"nand_{mode}{code}_n{n}", "n", chain[n], signal, chain[n + 1], sizes.logic_n)
                net.mos(f"nand_{mode}{code}_p{n}", "p", selb, signal, "VDD", sizes.logic_p)
            net.mos(f"inv_{mode}{code}_n", "n", sel, selb, "VSS", sizes.logic_n)
            net.mos(f"inv_{mode}{code}_p", "p", sel, selb, "VDD", sizes.logic_p)
            net.mos(f"tg_{mode}{code}_n", "n", tap_net(tap), sel, "VT", sizes.gate_w, sizes.gate_fingers)
            net.mos(f"tg_{mode}{code}_p", "p", tap_net(tap), selb, "VT", sizes.gate_w, sizes.gate_fingers)
    for name, kind, inputs, output, wn, wp, count in MISC:
        if kind == "inv":
            net.mos(f"{name}_n", "n", output, inputs[0], "VSS", wn, count)
            net.mos(f"{name}_p", "p", output, inputs[0], "VDD", wp, count)
        else:
            net.mos(f"{name}_n0", "n", output, inputs[0], "VSS", wn)
            net.mos(f"{name}_n1", "n", output, inputs[1], "VSS", wn)
            net.mos(f"{name}_p0", "p", f"{name}_mid", inputs[0], "VDD", wp)
            net.mos(f"{name}_p1", "p", output, inputs[1], f"{name}_mid", wp)
    net.mos("switch", "p", "VDDC", "en_cs_b", "VT", sizes.switch_w, sizes.switch_fingers)
    net.mos("header", "p", "VDDC", "en_cs", "VDD", sizes.header_w, sizes.header_fingers)
    return net.text()


# --- layout --------------------------------------------------------------------------------------------------

@dataclasses.dataclass
class Plan:
    """x of the left side's lines and the outline; the right side is the mirror about axis."""

    sizes: Sizes
    logic_gates: list
    x_selb: float
    gate_x0: float
    vt_track: float
    tap_tracks: list
    ten_line: float
    column: tuple          # left edges of the two ladder columns' poly
    axis: float
    width: float
    enable_x0: float
    inputs: dict           # decoder line name (en, CODE[n], cbn) -> x of its track


def plan(sizes=Sizes()):
    gates = [snap(LOGIC_X0 + LOGIC_END + HALF_GATE + n * LOGIC_PITCH) for n in range(5)]
    x_selb = snap(gates[4] + LOGIC_REACH + 0.5)
    gate_x0 = snap(x_selb + TG_GAP)
    gate_x1 = snap(gate_x0 + 2 * BIG_END + sizes.gate_fingers * rules.GAT_A
                   + (sizes.gate_fingers - 1) * (BIG_PITCH - rules.GAT_A))
    vt_track = snap(gate_x1 + VT_TRACK_GAP)
    taps = [snap(vt_track + VT_WIDTH / 2 + 0.35 + TRACK_PITCH * n) for n in range(8)]
    ten = snap(taps[-1] + TEN_GAP)
    first = snap(ten + LADDER_GAP)
    second = snap(first + sizes.unit_w + COLUMN_GAP)
    axis = snap((first + second + sizes.unit_w) / 2)
    enable_length = 2 * BIG_END + sizes.enable_fingers * rules.GAT_A + (sizes.enable_fingers - 1) * (BIG_PITCH - rules.GAT_A)
    inputs = {"en": snap(gates[0] + 0.25)}
    for bit in range(3):
        inputs[f"cb{bit}"] = snap(gates[bit + 1] - 0.25)
        inputs[f"CODE[{bit}]"] = snap(gates[bit + 1] + 0.25)
    return Plan(sizes, gates, x_selb, gate_x0, vt_track, taps, ten, (first, second), axis, snap(2 * axis),
                snap(axis - enable_length / 2), inputs)


def rails(pen, x0, x1, vdd_x0, well_x1):
    """The slice's VSS rail and tie at 0 and its VDD rail and tie at SLICE, with the n-well under its PMOS."""
    pen.box(rules.METAL1, x0, -RAIL / 2, x1, RAIL / 2)
    pen.box(rules.ACTIV, TRUNK[0], -TIE / 2, x1 - 0.1, TIE / 2)
    pen.box(rules.PSD, TRUNK[0] - rules.PSD_C1, -TIE / 2 - rules.PSD_C1, x1 - 0.1 + rules.PSD_C1,
            TIE / 2 + rules.PSD_C1)
    contact_row(pen, TRUNK[0], x1 - 0.1, 0)
    pen.box(rules.METAL1, vdd_x0, SLICE - RAIL / 2, x1, SLICE + RAIL / 2)
    tie_x0 = snap(LOGIC_X0 - 0.1)
    pen.box(rules.ACTIV, tie_x0, SLICE - TIE / 2, x1 - 0.1, SLICE + TIE / 2)
    contact_row(pen, tie_x0, x1 - 0.1, SLICE)
    pen.box(rules.NWELL, tie_x0 - rules.NW_E, WELL_LOW, well_x1, SLICE + TIE / 2 + rules.NW_E)


def decoder(pen, p, code, sizes):
    """NAND4 of the mode enable and three code lines, and the inverter after it, on one Activ pair; returns the
    x of the sel strip."""
    g = p.logic_gates
    n = fingers(pen, LOGIC_X0, N_LOW, sizes.logic_n, 5, LOGIC_PITCH, LOGIC_END, "n", N_LOW - rules.GAT_C,
                P_LOW + sizes.logic_p + rules.GAT_C)
    fingers(pen, LOGIC_X0, P_LOW, sizes.logic_p, 5, LOGIC_PITCH, LOGIC_END, "p", N_LOW - rules.GAT_C,
            P_LOW + sizes.logic_p + rules.GAT_C)
    strips = n.strips
    n_low, n_top = strip_span(N_LOW, sizes.logic_n)
    p_low, p_high = strip_span(P_LOW, sizes.logic_p)

    # supplies: NMOS source r4 to VSS, PMOS r0, r2, r4 to VDD
    pen.box(rules.METAL1, strips[4] - STRIP / 2, 0, strips[4] + STRIP / 2, n_low + 0.1)
    for index in (0, 2, 4):
        pen.box(rules.METAL1, strips[index] - STRIP / 2, p_high - 0.1, strips[index] + STRIP / 2, SLICE)

    # selb: NMOS r0 and PMOS r1, r3 on Metal2, down to the inverter's gate
    y_n = snap(N_LOW + sizes.logic_n / 2)
    pen.square(rules.VIA1, strips[0], y_n, rules.V1_A)
    pen.box(rules.METAL2, strips[0] - 0.1, y_n - 0.145, strips[0] + 0.1, SELB_Y + JOG / 2)
    pen.box(rules.METAL2, strips[0] - 0.1, SELB_Y - JOG / 2, p.x_selb + 0.1, SELB_Y + JOG / 2)
    for index in (1, 3):
        pen.square(rules.VIA1, strips[index], SELB_Y, rules.V1_A)
    pen.box(rules.METAL2, g[4] - 0.1, PAD_LOW - 0.145, g[4] + 0.1, SELB_Y)
    gate_pad(pen, g[4], PAD_LOW)
    pen.square(rules.VIA1, g[4], PAD_LOW, rules.V1_A)

    # sel: the inverter's two outputs joined through the band
    pen.box(rules.METAL1, strips[5] - STRIP / 2, n_top - 0.1, strips[5] + STRIP / 2, p_low + 0.1)

    # inputs: the enable and the code lines of this code, each pad on its own track
    lines = ["en"] + code_inputs(code)
    for index, name in enumerate(lines):
        y = PAD_LOW if index % 2 == 0 else PAD_HIGH
        gate_pad(pen, g[index], y)
        jog(pen, g[index], p.inputs[name], y)
    return strips[5]


def transmission_gate(pen, p, sel_x, slice_index, sizes):
    """The code's transmission gate, its gate bars joined to sel and selb, and its Metal2 bars out to the VT
    track and the tap's track."""
    count, width = sizes.gate_fingers, sizes.gate_w
    n = fingers(pen, p.gate_x0, N_LOW, width, count, BIG_PITCH, BIG_END, "n", N_LOW - rules.GAT_C, NBAR + 0.15)
    fingers(pen, p.gate_x0, P_LOW, width, count, BIG_PITCH, BIG_END, "p", PBAR - 0.15, P_HIGH + rules.GAT_C)
    left, right = n.gates[0] - HALF_GATE, n.gates[-1] + HALF_GATE
    for y in (NBAR, PBAR):
        pen.box(rules.GATPOLY, left, y - 0.15, right, y + 0.15)
        contact_row(pen, left, right, y)
    pen.box(rules.METAL1, sel_x - STRIP / 2, NBAR - 0.13, right, NBAR + 0.13)
    pen.box(rules.METAL1, p.x_selb - 0.15, PBAR - 0.13, right, PBAR + 0.13)
    pen.square(rules.VIA1, p.x_selb, PBAR, rules.V1_A)
    pen.box(rules.METAL2, p.x_selb - 0.1, PBAR - 0.145, p.x_selb + 0.1, SELB_Y)

    tap_track = p.tap_tracks[slice_index]
    for y in TAP_BAR:
        pen.box(rules.METAL2, n.strips[0] - 0.145, y - 0.14, tap_track + 0.145, y + 0.14)
        for x in n.strips[0::2]:
            pen.square(rules.VIA1, x, y, rules.V1_A)
        pen.box(rules.METAL2, tap_track - 0.145, y - PAIR_PAD / 2, tap_track + 0.145, y + PAIR_PAD / 2)
        pair(pen, rules.VIA2, tap_track, y)
    for y in VT_BAR:
        pen.box(rules.METAL2, n.strips[1] - 0.145, y - 0.14, p.vt_track + 0.145, y + 0.14)
        for x in n.strips[1::2]:
            pen.square(rules.VIA1, x, y, rules.V1_A)
        pen.box(rules.METAL2, p.vt_track - 0.145, y - PAIR_PAD / 2, p.vt_track + 0.145, y + PAIR_PAD / 2)
        pair(pen, rules.VIA2, p.vt_track, y)
    return snap(p.gate_x0 + (count + 1) * BIG_PITCH + 2 * BIG_END)


def slice_y(index):
    """(base, flipped) of slice index: even slices count up from their VSS rail, odd ones down."""
    if index % 2 == 0:
        return snap(SLICE_Y + index * SLICE), False
    return snap(SLICE_Y + (index + 1) * SLICE), True


def side(cell, p, mirrored, codes, sizes):
    """One column of eight slices, the code of each slice given bottom up."""
    axis = p.axis if mirrored else None
    gate_x1 = snap(p.gate_x0 + 2 * BIG_END + sizes.gate_fingers * rules.GAT_A
                   + (sizes.gate_fingers - 1) * (BIG_PITCH - rules.GAT_A))
    for index, code in enumerate(codes):
        base, flip = slice_y(index)
        pen = Pen(cell, axis, base, flip)
        rails(pen, RING_IN - 0.05, snap(gate_x1 + 0.1), TRUNK[0], snap(gate_x1 + rules.NW_C))
        pen.square(rules.VIA1, snap(sum(TRUNK) / 2), SLICE, rules.V1_A)
        sel = decoder(pen, p, code, sizes)
        transmission_gate(pen, p, sel, index, sizes)


def ladder_y(sizes):
    """Body bottom of the lowest (dummy) unit."""
    return snap(ENABLE_Y + sizes.enable_w + 1.5)


def tap_y(sizes, fill):
    """Centre of the Metal1 that joins unit fill to unit fill + 1 of a column."""
    return snap(ladder_y(sizes) + RES_PITCH * fill + sum(FILL) / 2)


def ladder(cell, p, sizes):
    """Two columns of 34 units, a dummy at each end; returns nothing, the taps are found by tap_y."""
    rows = UNITS // 2 + 2
    y0 = ladder_y(sizes)
    w, length = sizes.unit_w, sizes.unit_l
    pen = Pen(cell)
    x_left, x_right = p.column[0], p.column[1] + w
    top = snap(y0 + (rows - 1) * RES_PITCH + length + HEAD + RES_EXT)
    for layer in (rules.PSD, EXTBLOCK):
        pen.box(layer, x_left - SAL_EXT, snap(y0 - HEAD - RES_EXT), x_right + SAL_EXT, top)
    for index in range(rows):
        y = snap(y0 + index * RES_PITCH)
        pen.box(SALBLOCK, x_left - SAL_EXT, y, x_right + SAL_EXT, y + length)
    for column, x0 in enumerate(p.column):
        x1 = snap(x0 + w)
        for index in range(rows):
            y = snap(y0 + index * RES_PITCH)
            pen.box(rules.GATPOLY, x0, y - HEAD, x1, y + length + HEAD)
            pen.box(POLYRES, x0, y, x1, y + length)
            pen.box(RES_MARK, x0, y, x1, y + length)
            for yc in (y - HEAD_CONT, y + length + HEAD_CONT):
                contact_row(pen, x0, x1, yc)
                pen.box(rules.METAL1, x0 + 0.02, yc - 0.15, x1 - 0.02, yc + 0.15)
            if index < rows - 1:
                pen.box(rules.METAL1, x0 + 0.02, y + length + FILL[0] - length, x1 - 0.02, y + FILL[1])

        # the dummies' two heads joined on the outer side
        outer = x0 - 0.5 if column == 0 else x1 + 0.2
        for index in (0, rows - 1):
            y = snap(y0 + index * RES_PITCH)
            low, high = snap(y - HEAD_CONT - 0.15), snap(y + length + HEAD_CONT + 0.15)
            pen.box(rules.METAL1, outer, low, outer + 0.3, high)
            for yc in (y - HEAD_CONT, y + length + HEAD_CONT):
                pen.box(rules.METAL1, min(outer, x0), yc - 0.15, max(outer + 0.3, x1), yc + 0.15)

    # the two columns joined at tap 32
    y = snap(y0 + (rows - 2) * RES_PITCH)
    pen.box(rules.METAL1, p.column[0] + w - 0.02, y + FILL[0], p.column[1] + 0.02, y + FILL[1])


def enable(cell, p, sizes):
    """The enable switch under the ladder: sources down to the VSST bus (Metal1 to Metal3 across the whole
    switch), drains up to tap 0 on Metal2 and Metal3, and VDDT from tap 64 straight down on Metal4."""
    pen = Pen(cell)
    y0, w = ENABLE_Y, sizes.enable_w
    bar = snap(y0 + w + 0.37)
    f = fingers(pen, p.enable_x0, y0, w, sizes.enable_fingers, BIG_PITCH, BIG_END, "n", y0 - rules.GAT_C, bar + 0.15)
    left, right = f.gates[0] - HALF_GATE, f.gates[-1] + HALF_GATE
    pen.box(rules.GATPOLY, left, bar - 0.15, right, bar + 0.15)
    contact_row(pen, left, right, bar)
    pen.box(rules.METAL1, p.ten_line - 0.15, bar - 0.13, right, bar + 0.13)
    stack(pen, p.ten_line, bar, 1, 3)

    # VSST bus
    bus = (snap(RING_IN + 0.4), snap(y0 - 0.4))
    bottom = strip_span(y0, w)[0]
    for x in f.strips[0::2]:
        pen.box(rules.METAL1, x - STRIP / 2, bus[1] - 0.1, x + STRIP / 2, bottom + 0.1)
    for layer in (rules.METAL1, rules.METAL2):
        pen.box(layer, f.x0, bus[0], f.x1, bus[1])
    pen.box(rules.METAL3, f.x0, 0, f.x1, bus[1])
    vias(pen, rules.VIA1, f.x0, f.x1, bus[0], bus[1])
    vias(pen, rules.VIA2, f.x0, f.x1, bus[0], bus[1])
    vsst = (f.x0, f.x1)

    # drains to tap 0
    plate = (snap(y0 + w / 2), snap(y0 + w))
    for x in f.strips[1::2]:
        vias(pen, rules.VIA1, x - 0.15, x + 0.15, plate[0], snap(plate[1] - 0.05))
    pen.box(rules.METAL2, f.x0, plate[0], f.x1, plate[1])
    inner = snap(p.ten_line + 0.6)
    pen.box(rules.METAL3, inner, plate[0], f.x1, plate[1])
    vias(pen, rules.VIA2, inner, f.x1, plate[0], plate[1])
    # the foot of each column: the dummy, whose heads are both on the end tap, covered by Metal1 and vias
    y_tap = tap_y(sizes, 0)
    low = snap(ladder_y(sizes) - HEAD)
    for column in p.column:
        pen.box(rules.METAL1, column + 0.02, low, column + sizes.unit_w - 0.02, y_tap + 0.42)
    x0, x1 = snap(p.column[0] + 0.3), snap(p.column[0] + sizes.unit_w - 0.3)
    for layer in (rules.METAL2, rules.METAL3):
        pen.box(layer, x0, plate[1] - 0.1, x1, y_tap + 0.4)
    vias(pen, rules.VIA1, x0, x1, low, y_tap + 0.4)
    vias(pen, rules.VIA2, x0, x1, low, y_tap + 0.4)

    # VDDT from tap 64 at the foot of the second column
    x0, x1 = snap(p.column[1] + 0.6), snap(p.column[1] + sizes.unit_w - 0.6)
    for layer in (rules.METAL2, rules.METAL3):
        pen.box(layer, x0, low, x1, y_tap + 0.4)
    for layer in (rules.VIA1, rules.VIA2, rules.VIA3):
        vias(pen, layer, x0, x1, low, y_tap + 0.4)
    pen.box(rules.METAL4, x0, 0, x1, y_tap + 0.4)
    return vsst, (x0, x1)


MISC_BASE = snap(SLICE_Y + 8 * SLICE)       # the shared row's VSS rail, the top of the last slice
MISC_INSET = 0.6       # the shared row's first gate from the ladder's first column
MISC_GAP = 0.5
SWITCH_Y = 87.0
ROWS = ("VT", "VDD", "en_cs", "en_cs_b", "en_bl", "test_b", "mode_b", "ten", "TEST", "MODE", "CODE[0]", "CODE[1]",
        "CODE[2]", "cb0", "cb1", "cb2")
PIN_X = {"TEST": 9.0, "MODE": 10.0, "CODE[0]": 11.0, "CODE[1]": 12.0, "CODE[2]": 13.0, "VT": 14.0, "VDD": 15.0}


def row_y(name):
    return CHANNEL_Y if name == "VT" else snap(CHANNEL_Y + 0.9 + 0.6 * (ROWS.index(name) - 1))


def misc_gate(pen, x0, kind, wn, wp, count, inputs, output):
    """An inverter (count fingers on one input) or a NOR2 in the shared row; returns its right edge and its
    connections as (net, x, local y)."""
    gates = 2 if kind == "nor" else count
    poly = (N_LOW - rules.GAT_C, P_LOW + wp + rules.GAT_C)
    n = fingers(pen, x0, N_LOW, wn, gates, LOGIC_PITCH, LOGIC_END, "n", *poly)
    fingers(pen, x0, P_LOW, wp, gates, LOGIC_PITCH, LOGIC_END, "p", *poly)
    s = n.strips
    n_low, n_top = strip_span(N_LOW, wn)
    p_low, p_high = strip_span(P_LOW, wp)
    if kind == "nor":
        grounded, supplied, outputs = [1], [0], [2]
        y = snap(N_LOW + wn / 2)
        pen.box(rules.METAL2, s[0] - 0.1, y - 0.145, s[2] + 0.1, y + 0.145)
        for x in (s[0], s[2]):
            pen.square(rules.VIA1, x, y, rules.V1_A)
    else:
        grounded = supplied = list(range(0, gates + 1, 2))
        outputs = list(range(1, gates + 1, 2))
    for index in grounded:
        pen.box(rules.METAL1, s[index] - STRIP / 2, 0, s[index] + STRIP / 2, n_low + 0.1)
    for index in supplied:
        pen.box(rules.METAL1, s[index] - STRIP / 2, p_high - 0.1, s[index] + STRIP / 2, SLICE)
    for index in outputs:
        pen.box(rules.METAL1, s[index] - STRIP / 2, n_top - 0.1, s[index] + STRIP / 2, p_low + 0.1)
    if kind == "inv" and gates > 1:
        pen.box(rules.GATPOLY, n.gates[0], PAD_HIGH - 0.15, n.gates[-1], PAD_HIGH + 0.15)

    found = []
    pads = n.gates if kind == "nor" else n.gates[:1]
    for x, net in zip(pads, inputs):
        gate_pad(pen, x, PAD_HIGH)
        stack(pen, x, PAD_HIGH, 1, 3, pads=False)
        pen.square(rules.METAL3, x, PAD_HIGH, rules.MN_A)
        found.append((net, x, PAD_HIGH))
    x = s[outputs[-1]]
    stack(pen, x, PAD_LOW, 1, 3, pads=False)
    found.append((output, x, PAD_LOW))
    return n.x1, found


def misc_row(cell, p):
    """The shared logic over the ladder, in a slice frame turned over under the last slices' VSS rail."""
    pen = Pen(cell, None, MISC_BASE, True)
    x0, x1 = snap(p.vt_track - VT_TRACK_GAP), snap(p.width - p.vt_track + VT_TRACK_GAP)
    pen.box(rules.METAL1, x0, -RAIL / 2, x1, RAIL / 2)
    pen.box(rules.METAL1, x0, SLICE - RAIL / 2, x1, SLICE + RAIL / 2)
    start = snap(p.column[0] + MISC_INSET)
    tie = (snap(start - 0.3), snap(p.column[1] + 9.5))
    pen.box(rules.ACTIV, tie[0], -TIE / 2, tie[1], TIE / 2)
    pen.box(rules.PSD, tie[0] - rules.PSD_C1, -TIE / 2 - rules.PSD_C1, tie[1] + rules.PSD_C1, TIE / 2 + rules.PSD_C1)
    contact_row(pen, tie[0], tie[1], 0)
    pen.box(rules.ACTIV, tie[0], SLICE - TIE / 2, tie[1], SLICE + TIE / 2)
    contact_row(pen, tie[0], tie[1], SLICE)
    pen.box(rules.NWELL, tie[0] - rules.NW_E, WELL_LOW, tie[1] + rules.NW_E, SLICE + TIE / 2 + rules.NW_E)

    found = []
    x = start
    for name, kind, inputs, output, wn, wp, count in MISC:
        x, pins = misc_gate(pen, x, kind, wn, wp, count, inputs, output)
        x = snap(x + MISC_GAP)
        found += [(net, px, pen.y(py)) for net, px, py in pins]
    if x > tie[1]:
        raise DrawError(f"the shared row ends at {x:g} um, past its tie at {tie[1]:g} um")
    widest = max(wp for *_, wp, _ in MISC)
    pen.box(rules.PSD, start - rules.PSD_C, P_LOW - rules.PSD_I, x - MISC_GAP + rules.PSD_C,
            P_LOW + widest + rules.PSD_I)
    return found


def gaps(taken, low, high, least=1.2):
    """Middles of the gaps between taken x's (and the ends) inside [low, high] at least least wide, widest
    first."""
    edges = sorted([low - least / 2, *[x for x in taken if low < x < high], high + least / 2])
    found = [(b - a, snap(round((a + b) / 2 / rules.GRID) * rules.GRID)) for a, b in zip(edges, edges[1:])
             if b - a >= least - 1e-9]
    return [middle for _, middle in sorted(found, key=lambda item: -item[0])]


def switch_row(cell, p, sizes, taken):
    """The header (VDD to VDDC, gate en_cs) and the VDDC switch (VT to VDDC, gate en_cs_b) in one n-well, drains
    on one Metal2 plate; returns their connections and the x span of the VDDC line."""
    pen = Pen(cell)
    y0 = SWITCH_Y
    found = []
    bar = snap(y0 - 0.37)
    bus = (snap(y0 + sizes.switch_w + 0.55), snap(y0 + sizes.switch_w + 0.95))
    x = snap(p.column[0] + MISC_INSET - 0.2)
    spans = []
    for name, count, width, gate, source in (("header", sizes.header_fingers, sizes.header_w, "en_cs", "VDD"),
                                             ("switch", sizes.switch_fingers, sizes.switch_w, "en_cs_b", "VT")):
        f = fingers(pen, x, y0, width, count, BIG_PITCH, BIG_END, "p", bar - 0.15, y0 + width + rules.GAT_C)
        left, right = f.gates[0] - HALF_GATE, f.gates[-1] + HALF_GATE
        pen.box(rules.GATPOLY, left, bar - 0.15, right, bar + 0.15)
        contact_row(pen, left, right, bar)
        top = strip_span(y0, width)[1]
        for strip in f.strips[0::2]:
            pen.box(rules.METAL1, strip - STRIP / 2, top - 0.1, strip + STRIP / 2, bus[1])
        pen.box(rules.METAL1, f.x0, bus[0], f.x1, bus[1])
        for strip in f.strips[1::2]:
            vias(pen, rules.VIA1, strip - 0.15, strip + 0.15, y0 + 1.2, y0 + width - 1.2)
        spans.append((f.x0, f.x1))
        if name == "header":
            reach = snap(f.x0 - 0.35)
            pen.box(rules.METAL1, reach - 0.15, bar - 0.13, right, bar + 0.13)
            stack(pen, reach, bar, 1, 3)
            found.append((gate, reach, bar))
            pen.box(rules.ACTIV, f.x0, bus[0] + 0.05, f.x1, bus[1] - 0.05)
            contact_row(pen, f.x0, f.x1, snap(sum(bus) / 2))
            at = gaps(taken, f.x0 + 0.3, f.x1 - 0.3)[0]
            stack(pen, at, snap(sum(bus) / 2), 1, 3)
            found.append((source, at, snap(sum(bus) / 2)))
        else:
            reach = snap(f.x1 + 0.4)
            pen.box(rules.METAL1, left, bar - 0.13, reach + 0.15, bar + 0.13)
            stack(pen, reach, bar, 1, 3)
            found.append((gate, reach, bar))
            free = gaps(taken, f.x0 + 0.3, f.x1 - 0.3)
            if len(free) < 3:
                raise DrawError("the shared row leaves no room for the VT and VDDC lines over the switch")
            at, vddc = free[0], sorted(free[1:3])
            wide_stack(pen, at, snap(sum(bus) / 2), 1, 3)
            found.append((source, at, snap(sum(bus) / 2)))
        x = snap(f.x1 + 0.75)
    x0, x1 = spans[0][0], spans[-1][1]
    pen.box(rules.NWELL, x0 - rules.NW_C, snap(y0 - rules.NW_C), x1 + rules.NW_C, bus[1] + rules.NW_E)
    plate = (snap(y0 + 1.0), snap(y0 + sizes.switch_w - 1.0))
    pen.box(rules.METAL2, x0, plate[0], x1, plate[1])
    for x in vddc:
        vias(pen, rules.VIA2, x - 0.15, x + 0.15, plate[0], plate[1])
    return found, vddc, plate


LEFT_CODES = tuple(range(7, -1, -1))       # bitline taps 14 to 28 bottom up
RIGHT_CODES = tuple(range(8))              # cell-supply taps 49 to 42 bottom up


def tvgen(sizes=None):
    """The generator as drawn; sizes default to Sizes()."""
    sizes = sizes or Sizes()
    p = plan(sizes)
    cell = gdstk.Cell(NAME)
    height = snap(row_y(ROWS[-1]) + ROW / 2 + 0.6 + ring.WIDTH + RING_OUT)
    width = p.width
    left, right = Pen(cell), Pen(cell, p.axis)

    side(cell, p, False, LEFT_CODES, sizes)
    side(cell, p, True, RIGHT_CODES, sizes)
    ladder(cell, p, sizes)
    vsst, vddt = enable(cell, p, sizes)
    found = misc_row(cell, p)
    switches, vddc, plate = switch_row(cell, p, sizes, [x for _, x, _ in found])
    found += switches

    # decoder lines, VT and taps up each side
    for pen, codes, taps, enable_net in ((left, LEFT_CODES, BITLINE_TAPS, "en_bl"),
                                         (right, RIGHT_CODES, CELL_TAPS, "en_cs")):
        for name, x in p.inputs.items():
            found.append((enable_net if name == "en" else name, pen.x(x), snap(SLICE_Y + 0.9)))
        y_low = snap(SLICE_Y + VT_BAR[0] - PAIR_PAD / 2)
        pen.box(rules.METAL3, p.vt_track - VT_WIDTH / 2, y_low, p.vt_track + VT_WIDTH / 2, row_y("VT") + 0.4)
        found.append(("VT", pen.x(p.vt_track), y_low))
        for index, code in enumerate(codes):
            tap = taps[code]
            fill = tap if pen is left else UNITS - tap
            y_tap = tap_y(sizes, fill)
            base, flip = slice_y(index)
            bars = [Pen(cell, None, base, flip).y(y) for y in TAP_BAR]
            track = p.tap_tracks[index]
            line(pen, rules.METAL3, track, min(bars + [y_tap]), max(bars + [y_tap]), cap=PAIR_PAD / 2)
            at = snap(p.column[0] + 0.6)
            wide_stack(pen, at, y_tap, 1, 4)
            pen.box(rules.METAL4, track - 0.145, y_tap - PAIR_PAD / 2, at, y_tap + PAIR_PAD / 2)
            pair(pen, rules.VIA3, track, y_tap)
        pen.box(rules.METAL2, TRUNK[0], snap(SLICE_Y + SLICE - 0.3), TRUNK[1], row_y("VDD") + 0.3)
        stack(pen, snap(sum(TRUNK) / 2), row_y("VDD"), 2, 4)
        found.append(("VDD", pen.x(snap(sum(TRUNK) / 2)), row_y("VDD")))
    found.append(("ten", p.ten_line, snap(ENABLE_Y + sizes.enable_w + 0.37)))

    # pins on the upper edge
    pins = []
    for name, x in PIN_X.items():
        found.append((name, x, height))

    # the channel: one Metal4 row a net, an upright Metal3 line from each connection
    pen = Pen(cell)
    for name in ROWS:
        y = row_y(name)
        points = [(x, y0) for net, x, y0 in found if net == name and x is not None]
        if len(points) < 2:
            raise DrawError(f"{name} has {len(points)} connection in the channel")
        xs = [x for x, _ in points]
        row(pen, rules.METAL4, y, min(xs), max(xs), 0.8 if name == "VT" else ROW)
        for x, y0 in points:
            if (name == "VDD" and y0 == y):
                continue
            cap = PAIR_PAD / 2 if name == "VT" else rules.V1_A / 2 + rules.MN_C1
            if y0 == height:
                pen.box(rules.METAL3, x - rules.MN_A / 2, y - cap, x + rules.MN_A / 2, height)
            else:
                line(pen, rules.METAL3, x, y0, y, cap=cap)
            if name == "VT":
                pair(pen, rules.VIA3, x, y)
            else:
                pen.square(rules.VIA3, x, y, rules.V3_A)
    check_lines(found + [("VDDC", x, plate[0]) for x in vddc], height)

    # pins
    for name in PIN_X:
        x = PIN_X[name]
        pins.append(pin(cell, name, rules.METAL3, (x - 0.1, height - 1.0, x + 0.1, height),
                        use={"VT": "SIGNAL", "VDD": "POWER"}.get(name, "SIGNAL"),
                        direction="INOUT" if name in ("VT", "VDD") else "INPUT"))
    for x in vddc:
        pen.box(rules.METAL3, x - 0.15, plate[0], x + 0.15, height)
    pins.append(pin(cell, "VDDC", rules.METAL3, (vddc[0] - 0.14, height - 1.0, vddc[0] + 0.14, height), use="POWER"))
    pen.box(rules.METAL4, vddc[0] - 0.14, height - 1.0, vddc[1] + 0.14, height - 0.6)
    for x in vddc:
        pen.square(rules.VIA3, x, height - 0.8, rules.V3_A)
    pins.append(pin(cell, "VDDT", rules.METAL4, (vddt[0], 0, vddt[1], 1.0), use="POWER"))
    pins.append(pin(cell, "VSST", rules.METAL3, (vsst[0], 0, vsst[1], 1.0), use="GROUND"))

    # guard ring, VSS
    parts = ring.ring(cell, (RING_OUT, RING_OUT, snap(width - RING_OUT), snap(height - RING_OUT)))
    x0, y0, x1, y1 = parts["left"]
    middle = snap((y0 + y1) / 2)
    pins.append(pin(cell, "VSS", rules.METAL1, (x0, middle - 1.0, x1, middle + 1.0), use="GROUND"))
    rect(cell, rules.PR_BOUNDARY, 0, 0, width, height)
    return Drawn(cell, width, height, sorted(pins, key=lambda one: PORTS.index(one.name)),
                 sizes=dataclasses.asdict(sizes))


def check_lines(found, height):
    """Every upright Metal3 line of the channel keeps Mn.b from every other one it runs beside."""
    spans = {}
    for net, x, y0 in found:
        if x is None:
            continue
        y1 = row_y(net) if net in ROWS else height
        key = (net, x)
        low, high = sorted((y0, y1))
        old = spans.get(key, (low, high))
        spans[key] = (min(old[0], low), max(old[1], high))
    items = sorted(spans.items(), key=lambda item: item[0][1])
    least = rules.MN_A + rules.MN_B
    for n, ((net, x), (low, high)) in enumerate(items):
        for (other, x2), (low2, high2) in items[n + 1:]:
            if x2 - x >= least - 1e-9:
                break
            if net != other and low < high2 and low2 < high:
                raise DrawError(f"Metal3 lines of {net} at x = {x:g} and {other} at x = {x2:g} um run too close")
