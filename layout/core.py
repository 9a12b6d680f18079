import math
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# DEVICE SIZES (cells/core.sp)
DEVICES = {
    "q1": ("npn13G2", {"Nx": 5}),  # xq1a-j and the dummies
    "q2": ("npn13G2", {"Nx": 10}),
    "unit": ("npn13G2", {"Nx": 1}),  # xqd, xqr1-5, xqh, xqhca, xqhcb, xqcas
    "rl": ("rppd", {"w": "14u", "l": "0.81u"}),
    "rdamp": ("rppd", {"w": "1.2u", "l": "0.5u"}),
    "rtop": ("rppd", {"w": "0.5u", "l": "7.72u"}),
    "rbot": ("rppd", {"w": "0.5u", "l": "16.48u"}),
    "re": ("rppd", {"w": "5.26u", "l": "0.59u"}),  # xre1a-xre5b
    "rqh": ("rppd", {"w": "0.5u", "l": "19.2u"}),
    "rpd": ("rppd", {"w": "0.5u", "l": "40u"}),
    "riso": ("rppd", {"w": "1u", "l": "0.5u"}),
    "risok": ("rppd", {"w": "0.5u", "l": "3.6u"}),
    "rvccd": ("rppd", {"w": "8u", "l": "0.5u"}),
    "c5p": ("cmim", {"w": "58u", "l": "58u"}),  # VCC, VRF and VCAS cells
    "ccomp": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "cex": ("cmim", {"w": "17u", "l": "17u"}),
    "cdamp": ("cmim", {"w": "5.8u", "l": "5.8u"}),
    "cnear": ("cmim", {"w": "44u", "l": "30.5u"}),  # xcvcas and xcvccn
    "tap": ("ptap1", {"w": "2u", "l": "2u"}),
    "tiepd": ("ptap1", {"w": "3u", "l": "1u"}),  # below the pull-down, 0.85 um clear of its ThickGateOx
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "pd": ("nmosHV", {"w": "0.5u", "l": "40u"}),
    "n1": ("nmosHV", {"w": "1u", "l": "0.45u"}),  # xmninv, xmnref, xmnsenen, xmnrun
    "nsmall": ("nmosHV", {"w": "0.5u", "l": "0.45u"}),  # xmnqhc, xmnwake
    "nhold": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "2"}),  # xmnxt and xmnbleed
    "nsense": ("nmosHV", {"w": "0.5u", "l": "3u"}),
    "nvb": ("nmosHV", {"w": "1u", "l": "1u"}),
    "ncas": ("nmosHV", {"w": "10u", "l": "0.45u"}),
    "p1": ("pmosHV", {"w": "1u", "l": "0.45u"}),  # xmpsenen
    "pinv": ("pmosHV", {"w": "2u", "l": "0.45u"}),  # xmpinv, xmprun
    "psense": ("pmosHV", {"w": "1u", "l": "2u"}),
    "pvb": ("pmosHV", {"w": "0.5u", "l": "20u"}),
    "ptop": ("pmosHV", {"w": "20u", "l": "0.45u", "ng": "2"}),
    "pqh": ("pmosHV", {"w": "10u", "l": "0.45u"}),
    "pref": ("pmosHV", {"w": "100u", "l": "0.45u", "ng": "10"}),
    # Each leg of a bent rhigh is l long. LVS counts 1.18 um for each bend
    # and the kit's model 0.68 um, so the legs are sized for the mean of the
    # two, and both stay within 0.6 % of the schematic's length.
    "rkeep": ("rhigh", {"w": "0.5u", "l": "43.535u", "b": "1"}),  # 88 um
    "rkeepb": ("rhigh", {"w": "0.5u", "l": "35.68u", "b": "3"}),  # 145.5 um
    "rbleed": ("rhigh", {"w": "0.5u", "l": "21.535u", "b": "1"}),  # 44 um
    "rbleedb": ("rhigh", {"w": "0.5u", "l": "36.055u", "b": "4"}),  # 184 um, legs on the 5 nm grid
    "rxt": ("rhigh", {"w": "0.5u", "l": "37.225u", "b": "5"}),  # 228 um
}

# FLOORPLAN
PITCH = 6.95  # clears Act.b between rows and EXTB.c at the Qref strips
YA = 62.85  # bottom dummy row
# The columns stand 1.4 um further left than the VEE bus needs, so the VCC
# column's plate, which is VEECAP, clears the VEE shapes at local x = -35
X0 = 215.6  # EMIT spine
# Keep Q2's pSD apart from the top dummies. Merged with one column's pSD, it
# made the deck report nSDB.c on every npn13G2 of the other column.
Y_Q2 = YA + 9 * PITCH + 7.5
CAP_X = (0.6, 60.8, 121.0)  # VRF, VCAS and VCC columns, left of the array
CAP_Y = (0.6, 61.2, 121.8)
EDGE = 38.4  # right edge of the core, where Le lands
NEAR_X = 41.0  # near decoupling, right of the edge above the VEEREF exit
# Metal5 plate of the Qref grounds in each column, 2 um clear of the X bus,
# whose capacitance lowers K with ground inductance
KELVIN = (-18.0, -6.2)

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NoMetFiller": (160, 0),
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {  # size, space, space in large arrays, enclosure
    "Via1": (0.19, 0.22, 0.29, 0.05), "Via2": (0.19, 0.22, 0.29, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05), "Via4": (0.19, 0.22, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 1.06, 0.5),
}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")
pcells = {}
GRID = 0.005
LEFT = db.DCplxTrans(1, 0, False, X0, 0)
RIGHT = db.DCplxTrans(1, 180, True, X0, 0)
CELL = db.DCplxTrans()


def rect(layer, x1, y1, x2, y2, t=LEFT):
    top.shapes(layout.layer(*LAYERS[layer])).insert(t * db.DBox(x1, y1, x2, y2))


def cuts(via, x1, y1, x2, y2, t=LEFT):
    size, space, wide, enclosure = CUTS[via]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    x1, y1, x2, y2 = x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure
    count = [max(1, math.floor((d + space + 1e-6) / (size + space))) for d in (x2 - x1, y2 - y1)]
    if min(count) > 3:
        space = wide
        count = [max(1, math.floor((d + space + 1e-6) / (size + space))) for d in (x2 - x1, y2 - y1)]
    pitch = size + space
    left = round((x1 + x2 - count[0] * pitch + space) / 2 / GRID) * GRID
    bottom = round((y1 + y2 - count[1] * pitch + space) / 2 / GRID) * GRID
    for i in range(count[0]):
        for j in range(count[1]):
            x, y = left + i * pitch, bottom + j * pitch
            rect(via, x, y, x + size, y + size, t)


def stack(x1, y1, x2, y2, low, high, t=LEFT):
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        rect(metal, x1, y1, x2, y2, t)
    for via in list(CUTS)[first:last]:
        cuts(via, x1, y1, x2, y2, t)


def place(key, x, y, rotation=0, t=LEFT):
    if key not in pcells:
        name, params = DEVICES[key]
        pcells[key] = layout.create_cell(name, "SG13_dev", dict(params))
    local = db.DCplxTrans(1, rotation, False, x, y)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), t * local))


def label(text, layer, x, y, t=LEFT):
    number = LAYERS[layer][0]
    point = t * db.DPoint(x, y)
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, point.x, point.y))


# ARRAY SLOTS
# Left column: D Q Q R Q Q R Q Q D from the bottom; the right column sits half a
# pitch higher with D R Q Q R Q Q R D, so both Qref sets centre on the EMIT exit.
Q1_X = -13.75
QR_X = -6.35
STRIP_A, STRIP_B = -11.2, -13.59
BUS = {"X": (-21.75, -20.1), "BASE": (-26.1, -24.6),
       "QC": (-29.3, -28.7), "REFB": (-30.5, -29.9), "VEE": (-34.0, -31.0)}
TURN = {"QC": (39.4, 40.0), "REFB": (38.2, 38.8)}
COLUMNS = (
    (LEFT, [(kind, YA + k * PITCH) for k, kind in enumerate("DQQRQQRQQD")]),
    (RIGHT, [(kind, YA + (k + 0.5) * PITCH) for k, kind in enumerate("DRQQRQQRD")]),
)


def bus(name, x_out, y1, y2, t):
    """One leaf's M2 from its strip out to a bus, with Via2 under the bus."""
    low, high = BUS[name]
    rect("Metal2", low, y1, x_out, y2, t)
    cuts("Via2", low, y1, high, y2, t)


def q1_slot(y, t):
    """Base and collector leave on Metal1, away from the emitter's Metal2, and
    climb only under their buses."""
    place("q1", Q1_X, y, t=t)
    rect("Metal2", Q1_X + 8.2, y - 0.785, 2.0, y + 0.77, t)
    cuts("Via2", -2.0, y - 0.785, 2.0, y + 0.77, t)
    rect("Metal1", BUS["BASE"][0], y - 1.9, Q1_X - 0.9, y - 1.02, t)
    stack(BUS["BASE"][0], y - 2.8, BUS["BASE"][1], y - 1.02, "Metal1", "Metal3", t)
    # Past the third emitter the strip carries two fifths of the current, which
    # its own 0.44 um holds, and the band stops to keep capacitance off X. It
    # covers the whole third contact: ending in its middle, it left the strip
    # 80 to 84 % of its limit.
    rect("Metal1", BUS["X"][0], y + 1.02, Q1_X + 4.6, y + 2.2, t)
    stack(BUS["X"][0], y + 1.02, BUS["X"][1], y + 2.2, "Metal1", "Metal3", t)


def emitter_strips(y, t):
    """Two rppd strips beside a Qref, its emitter on their inner bars, VEE on the outer."""
    bars = {}
    length = float(DEVICES["re"][1]["l"][:-1])
    for strip, x in (("a", STRIP_A), ("b", STRIP_B)):
        place("re", x, y - 2.43, 90, t)
        bars[strip + "_inner"] = (x + 0.13, x + 0.43)
        bars[strip + "_outer"] = (x - length - 0.43, x - length - 0.13)
    for bar in ("a_inner", "b_inner"):
        low, high = bars[bar]
        cuts("Via1", low - 0.05, y - 0.65, high + 0.05, y + 0.65, t)
    for bar in ("a_outer", "b_outer"):
        low, high = bars[bar]
        cuts("Via1", low - 0.05, y + 2.02, high + 0.05, y + 2.86, t)
        cuts("Via1", low - 0.05, y - 2.55, high + 0.05, y - 2.05, t)


def qref_slot(y, t):
    """Each Qref emitter reaches only its own strips. Joined emitters would make
    the five units parallel, and the extraction would then draw one area
    mismatch for all five."""
    place("unit", QR_X, y, t=t)
    emitter_strips(y, t)
    rect("Metal2", STRIP_B - 0.1, y - 0.785, QR_X + 0.925, y + 0.77, t)
    cuts("Via1", QR_X - 0.85, y + 0.995, QR_X + 0.85, y + 1.285, t)
    bus("QC", QR_X + 0.925, y + 1.02, y + 1.8, t)
    cuts("Via1", QR_X - 0.9, y - 1.285, QR_X + 0.9, y - 0.995, t)
    bus("REFB", QR_X + 0.975, y - 1.8, y - 1.03, t)
    # The upper band keeps 0.24 um from the wide QC band (M2.e)
    for low, high in ((y + 2.04, y + 3.0), (y - 2.95, y - 2.05)):
        rect("Metal2", KELVIN[0] + 0.2, low, -11.5, high, t)
        stack(KELVIN[0] + 0.2, low, -15.0, high, "Metal2", "Metal5", t)


def dummy_slot(y, t):
    place("q1", Q1_X, y, t=t)
    cuts("Via1", Q1_X - 0.95, y - 1.285, Q1_X + 8.35, y - 0.995, t)
    cuts("Via1", Q1_X - 0.9, y + 1.095, Q1_X + 8.3, y + 1.385, t)
    rect("Metal2", Q1_X - 0.975, y - 1.9, Q1_X + 8.375, y + 1.9, t)
    rect("Metal2", BUS["VEE"][0], y - 0.3, Q1_X - 0.975, y + 0.3, t)


for t, slots in COLUMNS:
    for kind, y in slots:
        {"Q": q1_slot, "R": qref_slot, "D": dummy_slot}[kind](y, t)
        place("tap", BUS["VEE"][0] + 0.5, y - 1.0, t=t)
    q1 = [y for kind, y in slots if kind == "Q"]
    qref = [y for kind, y in slots if kind == "R"]

    # BUSES
    stack(BUS["X"][0], q1[0] + 1.02, BUS["X"][1], Y_Q2 + 0.77, "Metal3", "Metal4", t)
    stack(BUS["BASE"][0], YA - 9.0, BUS["BASE"][1], q1[-1] - 1.03, "Metal3", "Metal4", t)
    rect("Metal3", BUS["QC"][0], TURN["QC"][0], BUS["QC"][1], qref[-1] + 1.8, t)
    rect("Metal3", BUS["REFB"][0], TURN["REFB"][0], BUS["REFB"][1], qref[-1] - 1.03, t)
    # The left bus leaves Metal5 to the VEECAP landing over the top rows
    vee_top = slots[-1][1] + 1.9 if t is RIGHT else 106.0
    stack(BUS["VEE"][0], 36.0, BUS["VEE"][1], slots[-1][1] + 1.9, "Metal1", "Metal4", t)
    stack(BUS["VEE"][0], 36.0, BUS["VEE"][1], vee_top, "Metal4", "Metal5", t)
    rect("Metal5", -35.0, 36.0, BUS["VEE"][1], vee_top, t)
    rect("Metal5", KELVIN[0], 59.7, KELVIN[1], qref[-1] + 3.2, t)
    stack(KELVIN[0] + 0.2, 59.7, KELVIN[1] - 0.2, 65.5, "Metal3", "Metal5", t)

    # BASE TO CEX
    stack(BUS["BASE"][1], YA - 9.0, -10.0, YA - 5.0, "Metal3", "Metal4", t)
    stack(-12.4, YA - 9.0, -10.0, YA - 3.5, "Metal4", "TopMetal1", t)
    rect("TopMetal1", -12.4, YA - 9.0, -8.0, YA - 5.0, t)

# KELVIN LINE
# The Qref grounds return on their own plates to VEEREF beside the EMIT exit,
# so no VEE current enters the mirror ratio.
for metal in ("Metal3", "Metal4"):
    rect(metal, KELVIN[0] + 0.2, 59.7, -KELVIN[0] - 0.2, 65.5)
y_emit = YA + 4.5 * PITCH
# The exit's TopMetal1 stops short of the X bus, whose capacitance lowers K
stack(-KELVIN[1], y_emit + 7.1, -KELVIN[0], y_emit + 11.6, "Metal5", "TopMetal1")
rect("TopMetal1", -KELVIN[1], y_emit + 7.1, 18.6, y_emit + 11.6)
cuts("TopVia2", -KELVIN[1], y_emit + 7.1, 18.6, y_emit + 11.6)
rect("TopMetal2", -KELVIN[1], y_emit + 7.1, EDGE, y_emit + 11.6)

# REFERENCE LINES UNDER CEX
for name, (low, high) in TURN.items():
    rect("Metal3", BUS[name][0], low, -BUS[name][0], high)

# EMIT SPINE
spine_low = YA + PITCH - 0.785
spine_high = YA + 8 * PITCH + 0.77
stack(-2.0, spine_low, 2.0, spine_high, "Metal3", "Metal5")
rect("Metal5", -2.0, YA - 4.3, 2.0, spine_low)
# The exit climbs along 20 um of the spine, and its TopMetal1 stays off the
# Kelvin plates. Under the bar over a plate, it added 6.8 fF from EMIT to
# VEEREF and took K with ground inductance down by 0.03.
stack(-4.0, y_emit - 4.0, 4.0, y_emit + 4.0, "Metal5", "TopMetal1")
cuts("TopVia1", -2.0, y_emit - 10.0, 2.0, y_emit - 4.42)
cuts("TopVia1", -2.0, y_emit + 4.42, 2.0, y_emit + 10.0)
for metal in ("TopMetal1", "TopMetal2"):
    rect(metal, -4.0, y_emit - 10.0, 4.0, y_emit + 10.0)
cuts("TopVia2", -4.0, y_emit - 10.0, 4.0, y_emit + 10.0)
rect("TopMetal2", -4.0, y_emit - 5.0, EDGE, y_emit + 5.0)
place("cex", -8.5, YA - 21.8)

# BASE leaves the right tree pad on TopMetal2, over the VCC rail, at the
# right edge. Its 2.5 fF to VEE costs about 0.004 of K at fast_hot.
rect("TopMetal2", 4.0, YA - 9.0, 12.4, YA - 5.11)
cuts("TopVia2", 4.0, YA - 9.0, 12.4, YA - 5.11)
rect("TopMetal2", 4.0, YA - 8.0, EDGE, YA - 6.0)

# CASCODE AND OUTPUT
place("q2", -8.325, Y_Q2)
# X crosses on Metal3, widened away from OUT as far as the middle emitters,
# where Metal3 alone carries up to the whole column's current. Metal4 stays
# under the widening and outside Q2. With Metal4 over the whole row, Metal3
# took 94 % of its limit at the first Via2.
CROSS_LOW = Y_Q2 + 0.77 - 3.3
rect("Metal3", BUS["X"][0], Y_Q2 - 0.785, -BUS["X"][0], Y_Q2 + 0.77)
rect("Metal3", BUS["X"][0], CROSS_LOW, -3.0, Y_Q2 + 0.77)
rect("Metal3", 4.0, CROSS_LOW, -BUS["X"][0], Y_Q2 + 0.77)
for side in (-1, 1):
    rect("Metal4", -side * BUS["X"][0], CROSS_LOW, side * 15.0, CROSS_LOW + 1.555)
    cuts("Via3", -side * (BUS["X"][1] + 0.1), CROSS_LOW, side * 15.0, CROSS_LOW + 1.555)
cuts("Via2", -9.25, Y_Q2 - 0.785, 9.25, Y_Q2 + 0.77)
cuts("Via1", -9.2, Y_Q2 + 1.165, 9.2, Y_Q2 + 1.46)
# OUT
# The collector strip's Metal2 carries the current in from both ends to a
# central stack 8 um wide. Every fF from OUT to VEE or VCC costs about 0.027
# of K with 50 pH of ground at fast_hot, so the stack, its TopMetal1 and the
# route to the top edge are no larger than their current needs.
OUT_STACK = (Y_Q2 + 1.9, Y_Q2 + 3.5)
OUT_X = (0.5, 2.5)
rect("Metal2", -9.25, Y_Q2 + 1.21, 9.25, OUT_STACK[1])
stack(-4.0, OUT_STACK[0], 4.0, OUT_STACK[1], "Metal2", "Metal5")
rect("TopMetal1", -4.0, OUT_STACK[0] - 0.42, 4.0, OUT_STACK[1] + 0.42)
cuts("TopVia1", -4.0, OUT_STACK[0], 4.0, OUT_STACK[1])
rect("TopMetal2", -3.5, OUT_STACK[1] - 1.78, OUT_X[1], OUT_STACK[1] + 0.42)
cuts("TopVia2", -3.5, OUT_STACK[1] - 1.78, OUT_X[1], OUT_STACK[1] + 0.42)

# Up over RL on TopMetal2 and under the VCC strap on TopMetal1
rect("TopMetal2", OUT_X[0], OUT_STACK[1], OUT_X[1], 164.0)
cuts("TopVia2", OUT_X[0], 160.1, OUT_X[1], 164.0)
rect("TopMetal1", OUT_X[0], 160.1, OUT_X[1], 164.0)
rect("TopMetal1", OUT_X[0] + 0.18, 160.1, OUT_X[1] - 0.18, 180.4)

# Q2 base to VCAS
for side in (-1, 1):
    rect("Metal1", side * 9.2, Y_Q2 - 1.26, side * 15.0, Y_Q2 - 1.02)
    rect("Metal1", side * 13.0, Y_Q2 - 1.9, side * 15.0, Y_Q2 - 1.02)
    cuts("Via1", side * 13.0, Y_Q2 - 1.9, side * 15.0, Y_Q2 - 1.03)
rect("Metal2", -27.5, Y_Q2 - 1.9, -13.0, Y_Q2 - 1.03)
rect("Metal2", 13.0, Y_Q2 - 1.9, 24.5, Y_Q2 - 1.03)

# VCAS DIVIDER
stack(-27.5, Y_Q2 - 2.5, -23.5, Y_Q2 + 1.5, "Metal2", "TopMetal2")
rect("TopMetal2", CAP_X[1] + 40.0 - X0, Y_Q2 - 2.5, -23.5, Y_Q2 + 1.5)
stack(CAP_X[1] + 40.0 - X0, Y_Q2 - 2.5, CAP_X[1] + 50.0 - X0, Y_Q2 + 1.5, "TopMetal1", "TopMetal2")
place("rtop", 23.75, 134.0)
place("rbot", 21.25, 134.0)
rect("Metal2", 20.8, Y_Q2 - 1.9, 24.5, 133.95)
for x in (21.25, 23.75):
    cuts("Via1", x - 0.03, 133.52, x + 0.53, 133.92)
cuts("Via1", 23.72, 141.8, 24.28, 142.2)
place("unit", 20.0, 158.0)
cuts("Via1", 21.22, 150.56, 21.78, 150.96)
rect("Metal2", 15.5, 150.5, 21.78, 152.3)
rect("Metal2", 15.5, 151.3, 16.5, 159.8)
cuts("Via1", 19.15, 158.995, 20.85, 159.285)
rect("Metal2", 15.5, 159.02, 20.925, 159.8)
cuts("Via1", 19.1, 156.705, 20.9, 156.995)
rect("Metal2", 15.5, 156.1, 20.975, 156.97)
rect("Metal2", 19.075, 157.215, 28.7, 158.77)
rect("Metal5", 24.5, 156.5, 35.0, 159.5)
rect("Metal5", -BUS["VEE"][1], 120.0, 35.0, 159.5)

# LOAD
place("rl", -7.0, 146.0)
# The VCC head reaches TopMetal1 right of OUT's crossing only, on a stack drawn
# on past the resistor as far as the BLEED line
stack(-6.98, 146.94, 9.4, 149.5, "Metal1", "Metal5")
rect("TopMetal1", OUT_X[1] + 1.64, 146.94, EDGE, 149.5)
cuts("TopVia1", OUT_X[1] + 1.64, 146.94, 9.4, 149.5)
stack(-6.98, 143.8, 6.98, 145.87, "Metal1", "Metal3")

# PEAK climbs to TopMetal1 in the gap between OUT and the RL head, left of
# OUT's crossing, and runs up beside the damping cap to the top edge. Under
# the crossing the head stops at Metal3, which took OUT to PEAK from 0.81 to
# 0.51 fF.
PEAK_X = (-14.9, -12.0)
stack(PEAK_X[0], 143.8, OUT_X[0] - 1.0, 145.87, "Metal3", "Metal5")
# Metal2 beside the head keeps Metal3 under 70 % where the head ends
rect("Metal2", PEAK_X[0], 143.8, -6.98, 145.87)
cuts("Via2", PEAK_X[0], 143.8, -7.2, 145.87)
rect("TopMetal1", PEAK_X[0], 143.58, OUT_X[0] - 1.0, 145.25)
cuts("TopVia1", PEAK_X[0], 143.8, OUT_X[0] - 1.0, 145.25)
rect("TopMetal1", PEAK_X[0], 143.58, PEAK_X[1], 180.4)

# OUTPUT DAMPING
place("rdamp", -20.0, 136.5)
rect("Metal2", -20.0, Y_Q2 + 1.9, -9.25, Y_Q2 + 3.5)
rect("Metal2", -20.0, Y_Q2 + 1.9, -18.0, 136.42)
cuts("Via1", -19.98, 136.02, -18.82, 136.42)
rect("Metal1", -19.98, 137.13, -18.02, 139.8)
stack(-20.0, 137.8, -18.0, 139.8, "Metal1", "TopMetal1")
rect("TopMetal1", -20.0, 137.8, -18.0, 142.0)
place("cdamp", -22.0, 141.0)
rect("Metal5", -35.0, 142.0, -22.0, 146.0)

# VCC
# The rail runs outside the right VEE bus, at the edge. The VCC column takes
# VCC over the top on TopMetal2, and the near VCC cell joins the rail on
# TopMetal1.
rect("TopMetal1", EDGE - 2.4, 12.0, EDGE, 176.0)
stack(EDGE - 2.4, 166.0, EDGE, 176.0, "TopMetal1", "TopMetal2")
rect("TopMetal2", CAP_X[2] + 10.0 - X0, 166.0, EDGE, 176.0)
stack(CAP_X[2] + 10.0 - X0, 166.0, CAP_X[2] + 20.0 - X0, 176.0, "TopMetal1", "TopMetal2")

# REFERENCE AND HELPER
place("unit", -18.0, 31.0)
rect("Metal2", -18.925, 30.215, -13.0, 31.77)
rect("Metal2", -14.0, 30.215, -13.0, 40.0)
# Qd carries the whole mirror current into QC, about 0.8 mA at fast_hot
for metal in ("Metal2", "Metal3"):
    rect(metal, -15.0, 39.4, -12.0, 41.2)
cuts("Via2", -15.0, 39.4, -12.0, 41.2)
cuts("Via1", -18.85, 31.995, -17.15, 32.285)
rect("Metal2", -25.0, 32.02, -17.075, 32.8)
cuts("Via1", -18.9, 29.705, -17.1, 29.995)
rect("Metal2", -25.0, 29.2, -17.025, 29.97)
stack(-27.5, 29.2, -24.0, 32.8, "Metal2", "TopMetal2")
rect("TopMetal2", CAP_X[1] + 40.0 - X0, 29.2, -24.0, 32.8)
stack(CAP_X[1] + 40.0 - X0, 29.2, CAP_X[1] + 50.0 - X0, 32.8, "TopMetal1", "TopMetal2")
place("risok", -8.25, 32.5)
cuts("Via1", -8.28, 36.18, -7.72, 36.58)
rect("Metal2", -8.5, 36.1, -7.5, 38.8)
cuts("Via2", -8.5, 38.2, -7.5, 38.8)
cuts("Via1", -8.28, 32.02, -7.72, 32.42)
rect("Metal2", -8.5, 22.1, -7.5, 32.45)
place("unit", 6.0, 31.0)
rect("Metal2", -8.5, 30.215, 6.925, 31.77)
cuts("Via1", 5.1, 29.705, 6.9, 29.995)
rect("Metal2", 0.0, 29.2, 6.975, 29.97)
cuts("Via1", 5.15, 31.995, 6.85, 32.285)
rect("Metal2", 5.075, 32.02, 16.925, 32.8)
rect("Metal2", 11.0, 13.9, 12.0, 32.8)

# QHC clamp, xqhca on the QHC line and xqhcb from QHM to VEE
place("unit", 16.0, 31.0)
cuts("Via1", 15.15, 31.995, 16.85, 32.285)
cuts("Via1", 15.1, 29.705, 16.9, 29.995)
rect("Metal2", 11.0, 29.2, 16.975, 29.97)
rect("Metal2", 15.075, 30.215, 21.0, 31.77)
place("unit", 24.0, 31.0)
rect("Metal1", 20.5, 29.49, 24.0, 29.98)
rect("Metal1", 20.5, 32.01, 24.0, 32.51)
rect("Metal1", 20.5, 29.49, 21.0, 32.51)
cuts("Via1", 20.5, 30.215, 21.0, 31.77)
rect("Metal2", 23.075, 30.215, 33.0, 31.77)
stack(31.2, 30.215, 33.0, 31.77, "Metal2", "Metal5")
place("rqh", 24.0, 14.0, 90)
cuts("Via1", 4.32, 13.97, 4.72, 14.53)
rect("Metal2", 4.3, 13.9, 12.0, 14.6)
place("riso", -12.5, 21.5)
cuts("Via1", -12.53, 22.08, -11.47, 22.48)
rect("Metal2", -26.2, 22.1, -7.5, 22.8)
rect("Metal1", -12.48, 18.0, -11.52, 21.37)
stack(-13.5, 15.0, -10.5, 18.5, "Metal1", "TopMetal1")
rect("TopMetal1", 57.0 - X0, 15.0, CAP_X[2] - 4.0 - X0, 18.5)
stack(CAP_X[2] - 14.0 - X0, 15.0, CAP_X[2] - 4.0 - X0, 18.5, "TopMetal1", "TopMetal2")
rect("TopMetal2", CAP_X[2] - 14.0 - X0, 15.0, -26.0, 18.5)
stack(-31.0, 15.0, -26.0, 18.5, "TopMetal1", "TopMetal2")
rect("TopMetal1", -31.0, 15.0, -10.5, 18.5)
place("rpd", 14.5, 8.0, 90)
cuts("Via1", -25.98, 7.97, -25.58, 8.53)
rect("Metal2", -26.2, 7.8, -25.4, 22.8)
stack(14.6, 6.0, 17.5, 10.5, "Metal1", "Metal5")
place("tap", 15.5, 7.0)
rect("Metal5", BUS["VEE"][0], 9.6, -BUS["VEE"][0], 11.6)
place("rvccd", 26.0, 1.0, 90)
rect("Metal1", 26.13, 1.02, 27.0, 8.98)
stack(26.8, 1.02, 31.4, 8.98, "Metal1", "TopMetal1")
stack(26.8, 1.02, 31.4, 8.98, "TopMetal1", "TopMetal2")
rect("TopMetal2", CAP_X[2] + 10.0 - X0, 1.02, 31.4, 8.98)
stack(CAP_X[2] + 10.0 - X0, 1.02, CAP_X[2] + 20.0 - X0, 8.98, "TopMetal1", "TopMetal2")
rect("Metal1", 22.5, 1.02, 25.37, 8.98)
stack(21.0, 1.02, 23.6, 8.98, "Metal1", "TopMetal1")
rect("TopMetal1", 21.0, 1.02, 23.6, 16.5)
rect("TopMetal1", 21.0, 12.0, EDGE, 16.5)

# VEECAP LINK
# The capacitor columns return to the right edge on their own TopMetal2 band
# over the top rows. The band is slotted over the X buses, where TopMetal1
# used to add 4.7 fF to X.
stack(-34.9, 108.0, -27.0, 128.3, "Metal5", "TopMetal2")
rect("Metal5", -36.2, 108.0, -34.9, 128.3)
link = (-34.9, -22.1, -19.6, 19.6, 22.1, EDGE - 2.0)
for x1, x2 in zip(link[::2], link[1::2]):
    rect("TopMetal2", x1, 108.0, x2, 128.3)
for x1, x2 in zip(link[1::2], link[2::2]):
    rect("TopMetal2", x1, 108.0, x2, 110.0)
    rect("TopMetal2", x1, 126.3, x2, 128.3)
rect("TopMetal2", 22.1, 108.0, NEAR_X + 9.0, 128.3)

# VEE AT THE TOP LEFT
# The damping cap, the EN pull-down and the bleed leg reach the left bus here
rect("Metal4", -35.0, 120.0, BUS["VEE"][1], 132.5)
cuts("Via4", -35.0, 130.5, -33.6, 132.5)
rect("Metal5", -35.0, 130.5, -33.6, 171.2)

# NEAR DECOUPLING
# VCAS and VCC cells right of the edge, on a Metal5 plate that leaves as VEE
# on the lower face of the extension, right of the VEECAP exit and under the
# VCAS cell, over Le's ground
place("cnear", NEAR_X, 114.0)
place("cnear", NEAR_X, 146.3)
rect("Metal5", 35.0, 106.6, NEAR_X + 44.6, 170.0)
stack(NEAR_X + 11.5, 107.4, NEAR_X + 44.0, 112.0, "Metal5", "TopMetal2")
rect("TopMetal1", EDGE - 1.4, 147.0, NEAR_X + 1.0, 176.0)
rect("Metal2", 24.5, 130.4, 27.2, 133.9)
stack(24.6, 130.4, 27.2, 133.9, "Metal2", "TopMetal2")
rect("TopMetal2", 24.6, 130.4, NEAR_X + 9.0, 133.9)
cuts("TopVia2", NEAR_X + 1.0, 130.4, NEAR_X + 9.0, 133.9)

# VEE BELOW THE ARRAY
stack(BUS["VEE"][0], 6.0, BUS["VEE"][1], 36.0, "Metal1", "Metal5")
rect("Metal5", -35.0, 21.5, BUS["VEE"][1], 36.0)
for y in (8.0, 18.0, 28.0):
    place("tap", BUS["VEE"][0] + 0.5, y)
rect("Metal5", -BUS["VEE"][1], 9.6, 35.0, 36.0)

# CAPACITORS
# VRF, VCAS (with Ccomp under them) and VCC columns. Bottom plates and the
# Metal5 between them are VEE; top plates join across the gaps on TopMetal1.
for x, y in ((CAP_X[0], y) for y in CAP_Y):
    place("c5p", x, y, t=CELL)
for y in CAP_Y[1:]:
    place("c5p", CAP_X[1], y, t=CELL)
    place("c5p", CAP_X[2], y, t=CELL)
place("c5p", CAP_X[2], CAP_Y[0], t=CELL)
place("ccomp", CAP_X[1] + 58.0 - 36.5, 22.0, t=CELL)
for x, y in ((CAP_X[0], CAP_Y[1]), (CAP_X[0], CAP_Y[2]), (CAP_X[1], CAP_Y[2]),
             (CAP_X[2], CAP_Y[1]), (CAP_X[2], CAP_Y[2])):
    rect("Metal5", x - 0.6, y - 2.0, x + 58.6, y, CELL)
rect("Metal5", CAP_X[1] + 20.9, CAP_Y[1] - 2.2, CAP_X[1] + 58.6, CAP_Y[1], CELL)
rect("Metal5", CAP_X[0] + 58.0, 0.0, CAP_X[1], 180.4, CELL)
rect("Metal5", CAP_X[1] + 58.0, 0.0, CAP_X[2], 180.4, CELL)
for x, pairs in ((CAP_X[0], CAP_Y[1:]), (CAP_X[1], CAP_Y[2:]), (CAP_X[2], CAP_Y[2:])):
    for y in pairs:
        rect("TopMetal1", x + 10.0, y - 3.2, x + 48.0, y + 0.6, CELL)

# ENABLE STAGE AND POWER-DOWN SWITCHES
def mos(key, x, y, pads, gate):
    """Place an HV MOS with its gate along y and give every strip a Metal1 pad
    with one Via1, outside the active area. pads holds the side ("top" or
    "bottom") and the pad's distance from the active edge, one per strip.
    Returns the pad centres, strips first and the gate last."""
    place(key, x, y)
    params = DEVICES[key][1]
    width = float(params["w"][:-1]) / int(params.get("ng", "1"))
    length = float(params["l"][:-1])
    pitch = length + 0.38
    centres = []
    for strip, (side, gap) in enumerate(pads):
        centre = x + 0.15 + pitch * strip
        if side == "top":
            low, high = y + width + gap, y + width + gap + 0.5
            rect("Metal1", centre - 0.2, y + width, centre + 0.2, high)
        else:
            low, high = y - gap - 0.5, y - gap
            rect("Metal1", centre - 0.2, low, centre + 0.2, y)
        rect("Metal1", centre - 0.25, low, centre + 0.25, high)
        cuts("Via1", centre - 0.25, low, centre + 0.25, high)
        rect("Metal2", centre - 0.25, low, centre + 0.25, high)
        centres.append((centre, (low + high) / 2))
    fingers = len(pads) - 1
    middle = x + 0.34 + length / 2 + pitch / 2 * (fingers - 1)
    if gate == "top":
        low, high = y + width + 0.18, y + width + 0.62
    else:
        low, high = y - 0.62, y - 0.18
    rect("GatPoly", x + 0.34, low, x + 0.34 + length + pitch * (fingers - 1), high)
    centre = (low + high) / 2
    poly_contact(middle, centre)
    centres.append((middle, centre))
    return centres


def poly_contact(x, y):
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cuts("Via1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("Metal2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def lift(point, low, high):
    """Via stack on the 0.5 um pad centred on point."""
    x, y = point
    stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, low, high)


def ntap(x, y, well):
    """ntap1 at (x, y) joined to a pMOS NWell given as x1, y1, x2, y2."""
    place("ntap", x, y)
    x1, y1, x2, y2 = well
    rect("NWell", min(x1, x - 0.24), min(y1, y - 0.24), max(x2, x + 1.24), max(y2, y + 1.24))


# Enable inverter and pull-down, with EN leaving at the top edge
pd = mos("pd", -29.0, 162.0, [("bottom", 0.5), ("bottom", 0.5)], "top")
stack(-33.5, 160.9, -32.0, 161.6, "Metal1", "Metal5")
rect("Metal5", -35.0, 160.9, -32.0, 161.6)
# A tie below the pull-down's middle keeps all 40 um of its n+ Activ within
# 20 um of a substrate tie (LU.b). It reaches VEE on the source's Metal1.
TIE_X = -17.5
place("tiepd", TIE_X, 159.6)
rect("Metal1", TIE_X + 0.23, 160.5, TIE_X + 2.77, 161.5)
rect("Metal1", -33.5, 161.0, TIE_X + 2.77, 161.5)
stack(-10.2, 162.65, -8.0, 166.5, "Metal2", "TopMetal2")
ninv = mos("n1", 14.0, 163.0, [("bottom", 0.5), ("bottom", 0.5)], "top")
pinv = mos("pinv", 14.0, 167.0, [("top", 0.5), ("top", 0.5)], "bottom")
ntap(11.2, 167.5, (13.38, 166.38, 15.75, 169.62))
stack(ninv[0][0] - 0.25, ninv[0][1] - 0.25, ninv[0][0] + 0.25, ninv[0][1] + 0.25, "Metal2", "Metal5")
rect("Metal5", 12.0, 159.5, 35.0, 162.5)
rect("Metal1", 14.365, 164.2, 14.765, 166.8)
stack(12.3, 170.3, 14.4, 172.6, "Metal1", "TopMetal2")
rect("TopMetal2", 12.3, 170.3, 14.4, 176.0)
rect("Metal1", 12.3, 169.5, 14.4, 170.4)
rect("Metal1", 11.3, 168.0, 13.1, 168.5)
rect("Metal1", 12.3, 168.0, 13.1, 170.4)
for centre, level in (ninv[1], pinv[1]):
    cuts("Via2", centre - 0.25, level - 0.25, centre + 0.25, level + 0.25)
    rect("Metal3", centre - 0.25, level - 0.25, 16.3, level + 0.25)
rect("Metal3", 15.8, ninv[1][1] - 0.25, 16.3, pinv[1][1] + 0.25)

# CONTROL LINES
# EN and LOWB run on Metal4 under the VCC rail, between the sense stages at
# the bottom and the switches they drive at the top. RUNB stays at the
# bottom, where xmpqh and xmnqhc take it.
LINES = {"RUNB": (36.1, 36.5, 23.65, 24.15), "EN": (36.9, 37.3, 14.6, 165.8),
         "LOWB": (37.7, 38.1, 11.2, 135.15)}
for x1, x2, y1, y2 in LINES.values():
    rect("Metal4", x1, y1, x2, y2)

# EN to the pull-down, the inverter, xmnwake and its line
cuts("Via1", 14.365, 165.3, 14.765, 165.7)
rect("Metal2", 11.28, 165.2, LINES["EN"][1], 165.8)
stack(LINES["EN"][0], 165.2, LINES["EN"][1], 165.8, "Metal2", "Metal4")
rect("Metal2", pd[1][0] - 0.25, pd[1][1] - 0.25, pd[1][0] + 0.25, 165.8)
cuts("Via2", 11.28, 165.2, 11.78, 165.8)
rect("Metal3", 11.28, 165.2, 11.78, 180.4)

# ENB down the right side to the reference block, and up to the RUN driver
rect("Metal3", 15.8, 163.0, 35.8, 163.6)
rect("Metal3", 35.2, 24.0, 35.8, 170.0)
rect("Metal3", -22.7, 24.0, 35.8, 24.6)

# VCAS divider switches
ptop = mos("ptop", 27.0, 135.5, [("top", 0.4), ("top", 1.4), ("top", 0.4)], "bottom")
ntap(30.1, 140.0, (26.38, 134.88, 29.58, 146.12))
lift(ptop[3], "Metal2", "Metal3")
rect("Metal3", ptop[3][0] - 0.25, ptop[3][1] - 0.25, ptop[3][0] + 0.25, 136.6)
cuts("Via3", ptop[3][0] - 0.25, 136.1, ptop[3][0] + 0.25, 136.6)
rect("Metal4", ptop[3][0] - 0.25, 136.1, 35.8, 136.6)
cuts("Via3", 35.3, 136.1, 35.8, 136.6)
rect("Metal2", ptop[0][0] - 0.25, ptop[0][1] - 0.25, 30.7, ptop[0][1] + 0.25)
stack(29.3, 146.94, 30.7, 149.4, "Metal1", "TopMetal1")
rect("Metal2", 29.3, ptop[0][1] - 0.25, 30.7, 147.0)
rect("Metal1", 30.2, 140.0, 30.7, 147.0)
rect("Metal2", 23.72, 141.8, 24.28, ptop[1][1] + 0.25)
rect("Metal2", 23.72, ptop[1][1] - 0.25, ptop[1][0] + 0.25, ptop[1][1] + 0.25)
ncas = mos("ncas", 29.0, 151.5, [("bottom", 0.5), ("bottom", 0.5)], "top")
rect("Metal2", 28.2, ncas[0][1] - 0.25, ncas[0][0] + 0.25, ncas[0][1] + 0.25)
rect("Metal2", 28.2, ncas[0][1] - 0.25, 28.7, 158.77)
rect("Metal1", ncas[1][0] - 0.25, ncas[1][1] - 0.25, 31.9, ncas[1][1] + 0.25)
stack(31.2, 150.4, 31.9, 151.1, "Metal1", "Metal5")

# Keep-alive, lower leg from CASE to the right VEE bus
place("rkeepb", 32.0, 125.0)
rect("Metal1", 32.02, 123.5, 32.48, 124.85)
rect("Metal1", 34.06, 124.57, 35.0, 124.83)
rect("Metal1", 34.5, 124.45, 35.0, 124.95)
cuts("Via1", 34.5, 124.45, 35.0, 124.95)
rect("Metal2", 34.5, 124.45, 35.0, 152.5)
rect("Metal2", 28.2, 152.0, 35.0, 152.5)

# Keep-alive, upper leg from VCC to VCAS
place("rkeep", -29.0, 152.8, 270)
rect("Metal1", -31.0, 151.64, -29.15, 152.1)
stack(-33.0, 149.5, -31.0, 152.1, "Metal1", "TopMetal2")
rect("TopMetal2", -33.0, 149.5, -31.0, 176.0)
rect("Metal1", -29.41, 152.32, -29.15, 153.4)
rect("Metal1", -29.6, 152.9, -29.1, 153.4)
cuts("Via1", -29.6, 152.9, -29.1, 153.4)
rect("Metal2", -29.6, 133.5, -29.1, 153.4)
rect("Metal2", -29.6, 133.5, -27.0, 134.1)

# X HOLD
# xmnxt and xmnbleed are the two fingers of one device, XT, X and BLEED
# from the left, with X on the middle strip over the crossing
hold = mos("nhold", 17.0, 134.0, [("bottom", 0.5)] * 3, "top")
lift(hold[1], "Metal2", "Metal3")
lift(hold[3], "Metal2", "Metal4")
rect("Metal4", hold[3][0] - 0.25, 134.65, 34.0, 135.15)
stack(33.5, 134.65, 34.0, 135.15, "Metal1", "Metal4")
rect("Metal1", 33.5, 134.65, LINES["LOWB"][1], 135.15)
stack(LINES["LOWB"][0], 134.65, LINES["LOWB"][1], 135.15, "Metal1", "Metal4")

# Upper leg from VCC to XT
place("rxt", -29.0, 158.0, 270)
rect("Metal1", -31.0, 154.12, -29.15, 154.58)
rect("Metal1", -31.0, 151.64, -30.5, 154.58)
rect("Metal1", -29.41, 157.52, -29.15, 159.1)
rect("Metal1", -29.6, 158.6, -29.1, 159.1)
cuts("Via1", -29.6, 158.6, -29.1, 159.1)
rect("Metal2", -29.6, 158.6, 13.5, 159.1)
rect("Metal2", 13.0, 133.0, 13.5, 159.1)
rect("Metal2", 13.0, 133.0, hold[0][0], 133.5)

# Lower legs from BLEED through TAP to VEE, above the EN pull-down
place("rbleedb", -29.0, 171.0, 270)
place("rbleed", 7.8, 172.2, 90)
rect("Metal1", -33.5, 170.52, -29.15, 170.98)
stack(-33.5, 170.3, -32.0, 171.2, "Metal1", "Metal5")
rect("Metal5", -35.0, 170.3, -32.0, 171.2)
rect("Metal2", hold[2][0] - 0.25, 133.0, hold[2][0] + 0.25, 149.0)
cuts("Via2", hold[2][0] - 0.25, 148.5, hold[2][0] + 0.25, 149.0)
rect("Metal3", 10.0, 148.5, hold[2][0] + 0.25, 149.0)
rect("Metal3", 10.0, 148.5, 10.5, 173.4)
stack(10.0, 172.9, 10.5, 173.4, "Metal1", "Metal3")
rect("Metal1", 7.95, 172.9, 10.5, 173.4)
rect("Metal1", 7.95, 172.22, 9.5, 172.68)
rect("Metal1", 9.0, 166.9, 9.5, 172.68)
rect("Metal1", 8.35, 167.8, 9.5, 168.26)
wake = mos("nsmall", 5.0, 165.0, [("top", 0.5), ("top", 0.5)], "bottom")
rect("Metal2", wake[2][0] - 0.25, wake[2][1] - 0.25, 11.78, wake[2][1] + 0.25)
lift(wake[0], "Metal2", "Metal5")
rect("Metal5", 4.9, 162.0, 5.4, 166.5)
rect("Metal5", 4.9, 162.0, 12.5, 162.6)
rect("Metal1", 5.73, 166.0, 6.23, 167.4)
rect("Metal1", 5.73, 166.9, 9.5, 167.4)

# RUN DRIVER
# The RUN inverter sits above xmncas, the only gate it drives, and takes ENB
nrun = mos("n1", 30.0, 167.5, [("bottom", 0.5), ("bottom", 0.5)], "top")
prun = mos("pinv", 30.0, 171.0, [("top", 0.5), ("top", 1.4)], "bottom")
ntap(33.0, 171.5, (29.38, 170.38, 31.75, 173.62))
rect("Metal1", nrun[2][0] - 0.2, nrun[2][1] - 0.2, nrun[2][0] + 0.2, prun[2][1] + 0.2)
stack(30.315, 169.5, 30.815, 170.0, "Metal1", "Metal4")
rect("Metal4", 30.315, 169.5, 35.8, 170.0)
cuts("Via3", 35.3, 169.5, 35.8, 170.0)
lift(ncas[2], "Metal2", "Metal4")
rect("Metal4", 29.315, ncas[2][1] - 0.25, 29.815, prun[0][1] + 0.25)
for drain in (nrun[0], prun[0]):
    lift(drain, "Metal2", "Metal4")
    rect("Metal4", 29.315, drain[1] - 0.25, drain[0] + 0.25, drain[1] + 0.25)
lift(nrun[1], "Metal2", "Metal5")
rect("Metal5", 30.73, 162.4, 31.23, 167.0)
rect("Metal1", 30.73, 174.4, EDGE, 174.9)
rect("Metal1", 33.08, 171.53, 33.92, 174.9)
stack(EDGE - 2.4, 173.4, EDGE, 174.9, "Metal1", "TopMetal1")

# Qh collector supply and hold
pqh = mos("pqh", 27.5, 13.5, [("bottom", 0.5), ("bottom", 0.5)], "top")
ntap(29.2, 16.0, (26.88, 12.88, 30.13, 24.12))
rect("Metal1", 24.13, 12.5, pqh[0][0], 14.48)
rect("Metal1", 24.13, 12.5, pqh[0][0] + 0.25, 13.0)
stack(28.3, 12.0, 29.8, 13.5, "Metal2", "TopMetal1")
rect("Metal1", pqh[1][0], 12.5, 29.8, 13.0)
rect("Metal1", 29.3, 12.5, 29.8, 16.1)
qhc = mos("nsmall", 13.0, 20.0, [("bottom", 0.5), ("bottom", 0.5)], "top")
rect("Metal2", 11.5, qhc[0][1] - 0.25, qhc[0][0] + 0.25, qhc[0][1] + 0.25)
rect("Metal1", qhc[1][0] - 0.25, 10.0, qhc[1][0] + 0.25, qhc[1][1] + 0.25)
rect("Metal1", qhc[1][0] - 0.25, 10.0, 15.0, 10.5)
lift(qhc[2], "Metal2", "Metal3")
rect("Metal2", qhc[2][0] - 0.25, qhc[2][1] - 0.25, qhc[2][0] + 0.25, 24.15)
rect("Metal2", qhc[2][0] - 0.25, 23.65, LINES["RUNB"][1], 24.15)
stack(LINES["RUNB"][0], 23.65, LINES["RUNB"][1], 24.15, "Metal2", "Metal4")

# IREF hold
ref = mos("n1", -23.0, 25.5, [("top", 0.5), ("top", 0.5)], "bottom")
rect("Metal1", -31.5, ref[0][1] - 0.25, ref[0][0] + 0.25, ref[0][1] + 0.25)
rect("Metal2", ref[1][0] - 0.25, ref[1][1] - 0.25, ref[1][0] + 0.25, 29.5)
stack(ref[2][0] - 0.25, ref[2][1] - 0.25, ref[2][0] + 0.25, ref[2][1] + 0.25, "Metal2", "Metal3")
rect("Metal3", ref[2][0] - 0.25, 24.0, ref[2][0] + 0.25, ref[2][1] + 0.25)

# REFERENCE SWITCH
# xmpref carries the whole reference, up to 0.8 mA at fast_hot. Every strip
# has its own Metal2 finger. The IREF strips climb to a Metal3 and Metal4
# plate over the upper half of the device, the REFPIN strips to one over
# the lower half.
REF_X, REF_Y = -22.8, 10.0
place("pref", REF_X, REF_Y)
for strip in range(11):
    centre = REF_X + 0.15 + 0.83 * strip
    rect("Metal1", centre - 0.15, REF_Y, centre + 0.15, REF_Y + 10.0)
    rect("Metal2", centre - 0.15, REF_Y, centre + 0.15, REF_Y + 9.8)
    cuts("Via1", centre - 0.15, REF_Y, centre + 0.15, REF_Y + 9.8)
    low, high = (REF_Y + 5.3, REF_Y + 9.8) if strip % 2 == 0 else (REF_Y, REF_Y + 4.7)
    cuts("Via2", centre - 0.15, low, centre + 0.15, high)
stack(REF_X, REF_Y + 5.3, REF_X + 8.6, REF_Y + 9.8, "Metal3", "Metal4")
stack(REF_X, REF_Y, REF_X + 8.6, REF_Y + 4.7, "Metal3", "Metal4")
rect("GatPoly", REF_X + 0.34, REF_Y + 10.18, REF_X + 8.26, REF_Y + 10.62)
poly_contact(REF_X + 4.3, REF_Y + 10.4)
lift((REF_X + 4.3, REF_Y + 10.4), "Metal2", "Metal3")
rect("Metal3", REF_X + 4.05, REF_Y + 10.15, REF_X + 4.55, 24.6)
ntap(-25.0, 14.5, (REF_X - 0.62, REF_Y - 0.62, REF_X + 9.22, REF_Y + 10.62))
stack(-24.95, 14.6, -24.2, 15.4, "Metal1", "Metal3")
rect("Metal3", -24.95, 1.1, -24.2, 15.4)

# IREF up to the Qd stack and over to the sense gates, REFPIN down to the edge
rect("Metal4", -27.5, REF_Y + 5.3, -20.5, 32.8)
rect("Metal4", REF_X + 8.6, REF_Y + 9.3, -7.41, REF_Y + 9.8)
rect("Metal4", -21.5, 0.0, -17.5, REF_Y)

# VCC under the sense stages, from the rvccd stack
rect("Metal3", -24.95, 1.1, 23.6, 1.9)

# REFERENCE SENSE
nsense = mos("nsense", -9.0, 12.8, [("bottom", 0.5), ("bottom", 0.5)], "top")
nsenen = mos("n1", -3.5, 12.8, [("bottom", 0.5), ("bottom", 0.5)], "top")
psense = mos("psense", -9.0, 16.0, [("top", 1.4), ("top", 0.5)], "bottom")
psenen = mos("p1", -4.0, 16.0, [("top", 0.5), ("top", 1.4)], "bottom")
ntap(-1.2, 16.0, (-9.62, 15.38, -2.25, 17.62))
rect("Metal2", psense[2][0] - 0.25, nsense[2][1] - 0.25, nsense[2][0] + 0.25, psense[2][1] + 0.25)
lift(psense[2], "Metal2", "Metal4")
rect("Metal4", psense[2][0] - 0.25, psense[2][1] - 0.25, psense[2][0] + 0.25, REF_Y + 9.8)
rect("Metal2", psenen[2][0] - 0.25, nsenen[2][1] - 0.25, nsenen[2][0] + 0.25, psenen[2][1] + 0.25)
stack(psenen[2][0] - 0.25, 14.55, psenen[2][0] + 0.25, 15.05, "Metal2", "Metal4")
rect("Metal4", psenen[2][0] - 0.25, 14.6, LINES["EN"][1], 15.0)
rect("Metal2", nsense[1][0] - 0.25, 11.8, nsenen[0][0] + 0.25, 12.3)
lift(nsenen[1], "Metal2", "Metal5")
rect("Metal5", nsenen[1][0] - 0.25, 11.4, nsenen[1][0] + 0.25, 12.3)
lift(nsense[0], "Metal2", "Metal3")
lift(psense[0], "Metal2", "Metal3")
rect("Metal3", -9.1, 11.8, -8.6, 21.15)
rect("Metal2", -9.1, 18.4, psenen[1][0] + 0.25, 18.9)
rect("Metal3", -9.1, 20.65, qhc[2][0] + 0.25, 21.15)
rect("Metal2", psense[1][0] - 0.25, 17.5, -0.7, 18.0)
rect("Metal1", -1.12, 16.03, -0.7, 18.0)
stack(-1.2, 17.5, -0.7, 18.0, "Metal1", "Metal3")
rect("Metal3", -1.2, 1.1, -0.7, 18.0)

# BIAS SENSE
pvb = mos("pvb", -12.0, 4.6, [("top", 0.5), ("top", 0.5)], "bottom")
nvb = mos("nvb", 10.5, 2.3, [("top", 0.5), ("top", 0.5)], "bottom")
ntap(-14.6, 4.4, (-12.62, 3.98, 9.3, 5.72))
# A second tap over the middle of the 20 um gate keeps all of its active
# area within the 20 um of LU.a
ntap(-1.45, 6.2, (-12.62, 3.98, 9.3, 5.72))
stack(-1.37, 6.4, -0.7, 7.0, "Metal1", "Metal3")
rect("Metal1", -14.52, 5.6, pvb[0][0] + 0.25, 6.1)
rect("Metal1", -14.52, 1.1, -13.68, 6.1)
stack(-14.52, 1.1, -13.68, 1.9, "Metal1", "Metal3")
rect("Metal2", -26.2, 2.4, -25.4, 7.8)
rect("Metal2", -26.2, 2.4, nvb[2][0] + 0.25, 2.9)
rect("Metal2", pvb[2][0] - 0.25, 2.4, pvb[2][0] + 0.25, pvb[2][1] + 0.25)
rect("Metal2", nvb[2][0] - 0.25, nvb[2][1] - 0.25, nvb[2][0] + 0.25, 2.9)
rect("Metal2", pvb[1][0] - 0.25, nvb[0][1] - 0.25, pvb[1][0] + 0.25, pvb[1][1] + 0.25)
rect("Metal2", pvb[1][0] - 0.25, nvb[0][1] - 0.25, nvb[0][0] + 0.25, nvb[0][1] + 0.25)
lift(pvb[1], "Metal2", "Metal4")
rect("Metal4", pvb[1][0] - 0.25, pvb[1][1] - 0.25, pvb[1][0] + 0.25, 11.6)
rect("Metal4", pvb[1][0] - 0.25, 11.2, LINES["LOWB"][1], 11.6)
lift(nvb[1], "Metal2", "Metal5")
rect("Metal5", nvb[1][0] - 0.25, nvb[1][1] - 0.25, nvb[1][0] + 0.25, 9.7)

# FILL EXCLUSION
# Chip fill is kept off the array, Cex, Q2, the load, the exits and the OUT
# and PEAK routes, where it would add capacitance that the extraction of the
# core does not see. OUT's capacitance costs K with ground inductance most.
rect("NoMetFiller", -35.0, 38.0, EDGE, 153.0)
rect("NoMetFiller", -20.0, 153.0, 12.0, 180.4)
rect("NoMetFiller", EDGE, 106.5, NEAR_X + 44.6, 114.0)

# LABELS
for text, layer, x, y in (
    ("VCC", "TopMetal1", EDGE - 1.2, 100.0), ("VEE", "TopMetal2", NEAR_X + 19.0, 109.7),
    ("VEECAP", "TopMetal2", EDGE + 2.0, 108.5),
    ("IREF", "TopMetal1", -25.5, 31.0), ("HB", "Metal2", 1.0, 29.6),
    ("VBIAS", "Metal2", -8.0, 25.0), ("VRF", "TopMetal1", -20.0, 16.7),
    ("BASE", "TopMetal2", EDGE - 1.0, YA - 7.0), ("EMIT", "TopMetal2", EDGE - 1.0, y_emit),
    ("VEEREF", "TopMetal2", EDGE - 1.0, y_emit + 9.35),
    ("OUT", "TopMetal1", (OUT_X[0] + OUT_X[1]) / 2, 180.0), ("PEAK", "TopMetal1", -13.45, 180.0),
    ("X", "Metal3", 0.0, Y_Q2), ("VCAS", "Metal2", 22.0, Y_Q2 - 1.5),
    ("QC", "Metal3", 0.0, 39.7), ("REFE", "Metal2", -8.0, YA + 3 * PITCH),
    ("VD", "Metal2", 16.0, 155.0), ("QHC", "Metal2", 11.5, 20.0),
    ("CASE", "Metal2", 28.45, 155.0), ("EN", "Metal3", 11.53, 180.0),
    ("REFPIN", "Metal4", -19.5, 0.5),
):
    label(text, layer, x, y)

target = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
os.makedirs(target, exist_ok=True)
layout.write(os.path.join(target, "core.gds"))
