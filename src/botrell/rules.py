"""SG13G2 layer numbers and the layout rules that Botrell's generators use.

Values in micrometres, named as in the SG13G2 layout rules document.
"""

# (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

PINS = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL2: (METAL2_PIN, METAL2_TEXT), METAL3: (METAL3_PIN, METAL3_TEXT),
        METAL4: (METAL4_PIN, METAL4_TEXT)}
LEF_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4"}

GRID = 0.005

# Activ
ACT_A = 0.15   # width
ACT_B = 0.21   # space
ACT_C = 0.23   # source/drain extension past gate
ACT_D = 0.122  # area, um2

# GatPoly
GAT_A = 0.13   # width (1.2 V channel length)
GAT_B = 0.18   # space
GAT_C = 0.18   # end cap past Activ
GAT_D = 0.07   # space to Activ
GAT_E = 0.09   # area, um2

# Cont
CNT_A = 0.16   # size
CNT_B = 0.18   # space
CNT_C = 0.07   # Activ enclosure
CNT_D = 0.07   # GatPoly enclosure
CNT_E = 0.14   # on GatPoly, space to Activ
CNT_F = 0.11   # on Activ, space to GatPoly
CNT_G = 0.09   # pSD edge to Cont (g1, g2)

# Metal1
M1_A = 0.16
M1_B = 0.18
M1_C1 = 0.05   # end cap over Cont
M1_D = 0.09    # area, um2

# Via1 and Metal2, Via2 and Metal3
V1_A = 0.19
V1_B = 0.22
V1_C = 0.01    # Metal1 enclosure
V1_C1 = 0.05   # Metal1 end cap
MN_A = 0.20
MN_B = 0.21
MN_C = 0.005   # enclosure of the via below
MN_C1 = 0.05   # end cap
MN_D = 0.144   # area, um2
V2_A = 0.19    # Via2 size
V2_B = 0.22    # Via2 space
V3_A = 0.19    # Via3 size
V3_B = 0.22    # Via3 space

# NWell and pSD
NW_A = 0.62
NW_B1 = 1.80   # space to an n-well of another net
NW_C = 0.31    # enclosure of P+ Activ
NW_D = 0.31    # space to N+ Activ
NW_E = 0.24    # enclosure of an NWell tie
NW_F = 0.24    # space to a substrate tie
PSD_A = 0.31
PSD_B = 0.31
PSD_C = 0.18   # enclosure of P+ Activ in NWell
PSD_C1 = 0.03  # enclosure of P+ Activ in PWell
PSD_D = 0.18   # space to N+ Activ in PWell
PSD_I = 0.30   # enclosure of a PFET gate
PSD_J = 0.30   # space to an NFET gate
PSD_K = 0.25   # area, um2

# devices
L_MIN = GAT_A
W_MIN = ACT_A


def on_grid(value):
    """True when value lies on the manufacturing grid."""
    return abs(value / GRID - round(value / GRID)) < 1e-6


def snap(value):
    return round(round(value / GRID) * GRID, 6)
