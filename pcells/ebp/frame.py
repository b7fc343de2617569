from .rules import RULES as R

# KIT CELL FRAME
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
RAIL_HALF = 0.22
TAP_HALF = 0.15
NWELL_BOTTOM = 1.75
NWELL_OVERHANG = 0.24
PSD_OVERHANG = 0.07
PSD_TAP_HALF = 0.18
PSD_BOTTOM = 1.76
PSD_TOP = 3.60

# Layers, GDS number and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def snap(value):
    return round(value / R.grid) * R.grid


# ROW TEMPLATE
# The nMOS row carries a Metal1 track along its lower edge, the pMOS row one along its upper
# edge, and the channel between them three Metal1 levels. Diffusion contacts sit either next
# to the channel ("inner") or next to a track ("outer"), so a net leaves its device either way.
CONT = R.Cnt_a
TRACK_LOW = (RAIL_HALF + R.M1_e, RAIL_HALF + R.M1_e + R.M1_a)
TRACK_HIGH = (ROW_HEIGHT - RAIL_HALF - R.M1_e - R.M1_a, ROW_HEIGHT - RAIL_HALF - R.M1_e)

# GatPoly lane along the VSS rail, clear of the ptap, under nMOS whose gates stop above it
LANE = (TAP_HALF + R.Gat_d, TAP_HALF + R.Gat_d + R.Gat_a)

N_BOTTOM = PSD_TAP_HALF + R.pSD_j
N_OUTER = N_BOTTOM + R.Cnt_c
N_INNER = TRACK_LOW[1] + R.M1_b + R.M1_c1
N_TOP = N_INNER + CONT + R.Cnt_c

LEVEL1 = max(N_TOP + R.Cnt_e, N_INNER + CONT + R.M1_c1 + R.M1_b)
POLY_MID = LEVEL1 + CONT + R.Cnt_d + R.Gat_b
LEVEL3 = POLY_MID + R.Gat_a + R.Gat_b + R.Cnt_d
LEVEL2 = LEVEL3 - R.M1_b - CONT

P_INNER = LEVEL3 + CONT + R.M1_b + R.M1_c1
P_BOTTOM = P_INNER - R.Cnt_c
P_TOP = PSD_TOP - R.pSD_i
P_OUTER = P_TOP - R.Cnt_c - CONT

N_ROOM = N_TOP - N_BOTTOM
P_ROOM = P_TOP - P_BOTTOM

# Contacted gate pitch: contact, two contact-to-gate spaces, one gate
DIFF_END = R.Cnt_c + CONT / 2
GATE_GAP = R.Cnt_f + CONT / 2
