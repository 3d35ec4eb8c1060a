# improx_core layout: the IMPROX front end drawn as the one macro that a chip integrator
# places (cells/improx_core.spice): the six drawn leaves read from their GDS, the switch
# drivers as kit standard cells in one row, and every join between them drawn as explicit
# wires. Run by `make layout` after the leaves (it reads build/layout/LEAF.gds):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/improx_core.py
# writes build/layout/improx_core.gds; with -rd png=FILE it also draws the datasheet's plot.
#
# Floor plan (um, macro origin at the lower left; about 428 x 302):
#   left column   drivers' row (y 2-6) and its channel (y 7-22) at the bottom; csa1_core
#                 (x 18-182, y 26-171); the test bank (x 12-77) and csa2 mirrored in y
#                 (MIMs down, devices up; x 92-170) above it (y 178-249)
#   right column  balbank (x 190-427, y 2-182) at the bottom, its TRIM/RANGE pins straight
#                 below; dda (x 190-294) and bias (x 298-406) above it (y 190-293)
#   channels      left edge (x 0-18): the phase lines to the upper leaves (Metal3), the VSS
#                 trunk (TopMetal2) over them, SENSE (Metal4) beside csa1_core; between the
#                 columns (x 182-190): BAL (Metal4), OUT2 (Metal5), the upper leaves' phase
#                 lines (Metal3), the VDDA trunk (TopMetal2); top edge (y 294-300): the phase
#                 lines (Metal4) under the VSS trunk (TopMetal2)
# Layers of the joins: Metal2-Metal5 for signals and logic, TopMetal1/TopMetal2 for the
# supplies, X and the bias currents where they cross MIMs. Every join ends on a leaf's own
# shape of that net, found on the leaf's drawn geometry (leaf coordinates below).
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from prims import *  # noqa: E402,F401,F403  (box, hw, vw, via, label, ly)
import prims  # noqa: E402

GDS.update({"TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)})
TEXT.update({"M5": (67, 25), "TM1": (126, 25), "TM2": (134, 25)})
# fill exclusion: the kit's Activ and GatPoly nofill layers and NoMetFiller, which its filler
# takes as exclusion on every metal (Metal1 to TopMetal2). The per-metal nofill datatypes are
# not drawn: Magic reads them as obstruction on each metal's plane, which shields what lies
# under them, and the macro's extraction then lost about 70 % of X's and a third of OUT2's
# capacitance (design notes, "The macro")
NOFILL = {"Activ": (1, 23), "GatPoly": (5, 23), "NoMetFiller": (160, 0)}
top = start("improx_core")

# ---------------------------------------------------------------- the leaves
# name: (dx, dy, mirrored in y). A mirrored leaf's local y maps to dy - y.
PLACE = {"csa1_core": (-3.98, 25.195, False), "testbank": (12.0, 177.88, False),
         "csa2": (91.03, 249.1, True), "balbank": (190.0, 1.95, False),
         "dda": (189.61, 189.43, False), "bias": (297.53, 189.43, False)}


def P(leaf, x, y):
    """Macro coordinates of a point given in leaf coordinates."""
    dx, dy, m = PLACE[leaf]
    return (round(x + dx, 3), round(dy - y if m else y + dy, 3))


def place(leaf):
    src = pya.Layout()
    src.read(f"build/layout/{leaf}.gds")
    c = ly.create_cell(leaf)
    c.copy_tree(src.top_cell())
    dx, dy, m = PLACE[leaf]
    t = pya.DTrans(pya.DTrans.M0, pya.DVector(dx, dy)) if m else pya.DTrans(pya.DVector(dx, dy))
    top.insert(pya.DCellInstArray(c.cell_index(), t))


for name in PLACE:
    place(name)

# ---------------------------------------------------------------- drawing helpers
LEVEL = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUT = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1", "TM1": "TV2"}
CUTS = {"V1": 0.19, "V2": 0.19, "V3": 0.19, "V4": 0.19, "TV1": 0.42, "TV2": 0.9}
PAD = {"M1": 0.31, "M2": 0.39, "M3": 0.39, "M4": 0.39, "M5": 0.62, "TM1": 1.9, "TM2": 2.0}
WIDTH = {"M2": 0.3, "M3": 0.3, "M4": 0.3, "M5": 0.3, "TM1": 1.64, "TM2": 2.0}


def stack(x, y, lo, hi, land=True):
    """Vias from metal lo up to metal hi at (x, y), with a landing pad on every metal; with
    land=False none on lo itself (the via lands inside a kit pin's or a leaf's own shape)."""
    i0, i1 = LEVEL.index(lo), LEVEL.index(hi)
    for i in range(i0, i1):
        s = CUTS[CUT[LEVEL[i]]] / 2
        box(CUT[LEVEL[i]], x - s, y - s, x + s, y + s)
    for i in range(i0 if land else i0 + 1, i1 + 1):
        p = PAD[LEVEL[i]] / 2
        box(LEVEL[i], x - p, y - p, x + p, y + p)


def path(layer, pts, w=None):
    """An orthogonal wire through the points, each segment's ends covered by w/2."""
    w = w or WIDTH[layer]
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        assert x0 == x1 or y0 == y1, (layer, pts)
        box(layer, min(x0, x1) - w / 2, min(y0, y1) - w / 2, max(x0, x1) + w / 2, max(y0, y1) + w / 2)


def pin(net, layer, x0, y0, x1, y1):
    """A pin on the macro's edge: its shape and its label."""
    box(layer, x0, y0, x1, y1)
    label(net, layer, (x0 + x1) / 2, (y0 + y1) / 2)


W_MACRO, H_MACRO = 428.0, 300.5

# ---------------------------------------------------------------- drivers' row
# Kit cells abutted in one row on VDDD (VSS rail at y = Y_ROW, VDD rail 3.78 above): per
# pair UA, UB (inv_1), UX, UXB (inv_4 for the bridge, inv_2 otherwise), then VALID's buf_2.
# In a pair: a = UA.Y to UB.A and UX.A on Metal2 at the A pins' height; b = UB.Y to UXB.A on
# Metal2 above it; the outputs X (UX.Y) and XB (UXB.Y) rise on Metal3 from the Y pins' feet.
lib = pya.Layout()
lib.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
KIT = {}
for n in ("inv_1", "inv_2", "inv_4", "buf_2"):
    c = ly.create_cell("sg13g2_" + n)
    c.copy_tree(lib.cell("sg13g2_" + n))
    KIT[n] = c
CW = {"inv_1": 1.44, "inv_2": 1.92, "inv_4": 2.88, "buf_2": 2.4}
A_X = {"inv_1": 0.4675, "inv_2": 0.445, "inv_4": 0.9}          # A pin, x in the cell (y 1.685)
Y_X = {"inv_1": 0.97, "inv_2": 0.925, "inv_4": 1.925}          # Y pin foot, x in the cell (y 0.91)
Y_ROW, X_ROW = 2.0, 72.0
PAIRS = [("P1", "inv_4"), ("P3", "inv_4"), ("P24", "inv_4"), ("S2", "inv_2"), ("S4", "inv_2"),
         ("AMP", "inv_2"), ("R1", "inv_2"), ("PDA", "inv_2"), ("R2", "inv_2"), ("S21", "inv_2"),
         ("S22", "inv_2")]
OUT = {}                                                        # line -> x of its Metal3 rise
XI = {}                                                         # logic input -> x of its pin
x = X_ROW
for net, inv in PAIRS:
    cells = [("inv_1", "UA"), ("inv_1", "UB"), (inv, "UX"), (inv, "UXB")]
    xs = {}
    for kind, role in cells:
        top.insert(pya.DCellInstArray(KIT[kind].cell_index(), pya.DTrans(pya.DVector(x, Y_ROW))))
        xs[role] = (x, kind)
        x += CW[kind]
    ya, yb, yo = Y_ROW + 1.685, Y_ROW + 2.9, Y_ROW + 0.91
    (xa, ka), (xb_, kb), (xx, kx), (xxb, kxb) = xs["UA"], xs["UB"], xs["UX"], xs["UXB"]
    # input: Metal2 from the pin on the lower edge to UA.A
    XI[net + "I"] = xa + A_X["inv_1"]
    stack(xa + A_X["inv_1"], ya, "M1", "M2", False)
    path("M2", [(xa + A_X["inv_1"], 0.0), (xa + A_X["inv_1"], ya)])
    # a: UA.Y -> UB.A on Metal1 across the two cells' joint, UB.A -> UX.A on Metal2
    box("M1", xa + 0.855, Y_ROW + 1.52, xb_ + 0.625, Y_ROW + 1.85)
    for xp in (xb_ + A_X["inv_1"], xx + A_X[kx]):
        stack(xp, ya, "M1", "M2", False)
    path("M2", [(xb_ + A_X["inv_1"], ya), (xx + A_X[kx], ya)])
    # b: UB.Y -> UXB.A
    stack(xb_ + Y_X["inv_1"], yb, "M1", "M2", False)
    stack(xxb + A_X[kxb], ya, "M1", "M2", False)
    path("M2", [(xb_ + Y_X["inv_1"], yb), (xxb + A_X[kxb], yb), (xxb + A_X[kxb], ya)])
    # outputs rise on Metal3
    for line, xo in ((net, xx + Y_X[kx]), (net + "B", xxb + Y_X[kxb])):
        stack(xo, yo, "M1", "M3", False)
        OUT[line] = xo
# VALID: buf_2, input from the lower edge, output down to its pin
top.insert(pya.DCellInstArray(KIT["buf_2"].cell_index(), pya.DTrans(pya.DVector(x, Y_ROW))))
XI["VALIDI"] = x + 1.95
stack(x + 1.95, Y_ROW + 1.68, "M1", "M2", False)
path("M2", [(x + 1.95, 0.0), (x + 1.95, Y_ROW + 1.68)])
stack(x + 1.105, Y_ROW + 0.9, "M1", "M2", False)
path("M2", [(x + 1.105, 0.0), (x + 1.105, Y_ROW + 0.9)])
X_VALID = x + 1.105
X_ROW_END = x + CW["buf_2"]
for net, xp in XI.items():
    pin(net, "M2", xp - 0.15, 0.0, xp + 0.15, 0.6)
pin("VALID", "M2", X_VALID - 0.15, 0.0, X_VALID + 0.15, 0.6)

# ---------------------------------------------------------------- phase lines
# csa1_core's control lines run on Metal4 along its lower edge; each is met from below at
# its first tap (its left end) by a Metal3 rise from the channel. The upper leaves' lines
# (R2, S21, S22 and PDA) leave the channel at the left edge, rise there on Metal3 and run
# along the top edge on Metal4. X and XB of a pair take neighbouring levels in the channel,
# neighbouring rises at the left edge and neighbouring levels along the top edge.
YC = {n: 1.0 + 0.8 * i for i, n in enumerate(
    ["PDA", "PDAB", "R1", "R1B", "S2", "S2B", "S4", "S4B", "AMP", "AMPB",
     "P1", "P1B", "P3", "P3B", "P24", "P24B"])}                # csa1_core's tracks (leaf y)
X0 = {"PDA": 67.6, "PDAB": 73.68, "R1": 51.2, "R1B": 51.9, "S2": 43.8, "S2B": 59.54,
      "S4": 44.6, "S4B": 58.74, "AMP": 45.4, "AMPB": 57.94, "P1": 27.6, "P1B": 30.0,
      "P3": 28.4, "P3B": 30.8, "P24": 29.2, "P24B": 31.6}     # their first taps (leaf x)
UPPER = ["S21", "S21B", "S22", "S22B", "R2", "R2B", "PDA", "PDAB"]
X_LEFT = {n: 3.0 + 0.8 * i for i, n in enumerate(UPPER)}       # left-edge rises (Metal3)
ORDER = ["P1", "P1B", "P3", "P3B", "P24", "P24B", "S2", "S2B", "S4", "S4B", "AMP", "AMPB",
         "R1", "R1B", "PDA", "PDAB", "R2", "R2B", "S21", "S21B", "S22", "S22B"]
Y_CH = {n: 7.4 + 0.6 * i for i, n in enumerate(ORDER)}         # channel levels (Metal2)
for n in ORDER:
    xo, yl = OUT[n], Y_CH[n]
    path("M3", [(xo, Y_ROW + 0.91), (xo, yl)])
    stack(xo, yl, "M2", "M3")
    xl = [X_LEFT[n]] if n in X_LEFT else []
    xt = [P("csa1_core", X0[n], 0)[0]] if n in X0 else []
    path("M2", [(min(xl + xt), yl), (xo, yl)])
    for xe in xl + xt:
        stack(xe, yl, "M2", "M3")
    if xt:                                                      # rise into csa1_core's track
        path("M3", [(xt[0], yl), P("csa1_core", X0[n], YC[n])])
Y_TOP = {n: 295.0 + 0.6 * i for i, n in enumerate(UPPER)}      # top-edge levels (Metal4)
for n in UPPER:
    path("M3", [(X_LEFT[n], Y_CH[n]), (X_LEFT[n], Y_TOP[n])])
    stack(X_LEFT[n], Y_TOP[n], "M3", "M4")

# dda: S21 and S21B on Metal2, S22 and S22B on Metal5, all from its left edge to the switch's
# gate bars (leaf y 69.185 and 65.185); their rises in the channel between the columns
X_MID = {"S21": 185.5, "S21B": 186.3, "S22": 187.1, "S22B": 187.9}
for n, (xd, yd, lay) in {"S21": (30.4, 69.185, "M2"), "S21B": (30.4, 65.185, "M2"),
                         "S22": (39.2, 69.185, "M5"), "S22B": (39.2, 65.185, "M5")}.items():
    xg, yg = P("dda", xd, yd)
    path("M4", [(X_LEFT[n], Y_TOP[n]), (X_MID[n], Y_TOP[n])])
    stack(X_MID[n], Y_TOP[n], "M3", "M4")
    path("M3", [(X_MID[n], Y_TOP[n]), (X_MID[n], yg)])
    stack(X_MID[n], yg, lay if lay == "M2" else "M3", "M3" if lay == "M2" else lay)
    path(lay, [(X_MID[n], yg), (xg, yg)])
    stack(xg, yg, "M1", lay)

# csa2 (mirrored): R2 from the left of INN2, R2B from the right, PDA and PDAB from above,
# each down on Metal5 from the top edge to its gate bar or line
R2 = P("csa2", 42.7, 24.0)
R2B = P("csa2", 47.3, 24.0)
for n, xd, end in (("R2", 128.0, R2), ("R2B", 150.0, R2B)):
    path("M4", [(X_LEFT[n], Y_TOP[n]), (xd, Y_TOP[n])])
    stack(xd, Y_TOP[n], "M4", "M5")
    path("M5", [(xd, Y_TOP[n]), (xd, end[1]), end])
    stack(end[0], end[1], "M1", "M5")
C2_PDA = P("csa2", 21.5, 4.0)
C2_PDAB = P("csa2", 24.85, 16.4)
# PDA and PDAB: along the top edge to csa2, on to the channel between dda and bias, down it
X_DB = {"PDA": 295.5, "PDAB": 296.3}
for n, end, lo in (("PDA", C2_PDA, "M1"), ("PDAB", C2_PDAB, "M2")):
    path("M4", [(X_LEFT[n], Y_TOP[n]), (X_DB[n], Y_TOP[n])])
    stack(end[0], Y_TOP[n], "M4", "M5")
    path("M5", [(end[0], Y_TOP[n]), end])
    stack(end[0], end[1], lo, "M5")
    stack(X_DB[n], Y_TOP[n], "M3", "M4")
DDA_PDA = P("dda", 103.3, 37.985)
DDA_PDAB = P("dda", 96.5, 44.3)
BIAS_PDA = P("bias", 7.97, 10.0)
BIAS_PDAB = P("bias", 8.97, 14.0)
for n, dd, lo, bb in (("PDA", DDA_PDA, "M1", BIAS_PDA), ("PDAB", DDA_PDAB, "M2", BIAS_PDAB)):
    path("M3", [(X_DB[n], Y_TOP[n]), (X_DB[n], bb[1])])
    stack(X_DB[n], dd[1], "M3", "M5")
    path("M5", [(X_DB[n], dd[1]), dd])
    stack(dd[0], dd[1], lo, "M5")
    stack(X_DB[n], bb[1], "M3", "M5")
    path("M5", [(X_DB[n], bb[1]), bb])
    stack(bb[0], bb[1], "M3", "M5")

# ---------------------------------------------------------------- loop-break pairs
# csa1_core: INN1 (Metal3, ends at leaf y 91.15) up onto the SUM1 rail (Metal4, y 91.9)
path("M3", [P("csa1_core", 102.4, 91.0), P("csa1_core", 102.4, 91.9)])
stack(*P("csa1_core", 102.4, 91.9), "M3", "M4")
# csa2: INN2 (Metal3, ends at leaf y 23.35) up onto X's Metal2 (leaf y 24.8-25.2)
path("M3", [P("csa2", 44.5, 23.2), P("csa2", 44.5, 25.0)])
stack(*P("csa2", 44.5, 25.0), "M2", "M3")
# dda: FB's gate bar (Metal1, ends at leaf x 80.23) along to VOUT's Metal3 (x 86.4)
box("M1", *P("dda", 80.0, 42.885), *P("dda", 86.6, 43.185))
stack(*P("dda", 86.4, 43.035), "M1", "M3")

# ---------------------------------------------------------------- X: csa1_core -> csa2
# On TopMetal2, the only metal free over both MIM rows: from the tab of C_SP11's bottom
# plate (Metal5, below its MIM) up over C_SP11 itself, across the gap above csa1_core, and up
# over C_AMP2 (its top plate, TopMetal1, is X and shields its bottom plate) to that plate's
# strap
X1 = P("csa1_core", 94.5, 97.6)
X2 = P("csa2", 45.5, 32.5)
stack(X1[0], X1[1], "M5", "TM2")
stack(X2[0], X2[1], "TM1", "TM2", False)
Y_X = 174.6                                    # the gap between csa1_core's MIM row and csa2
path("TM2", [X1, (X1[0], Y_X), (X2[0], Y_X), X2])   # then up over C_AMP2, whose top plate is X
label("X", "TM2", *X2)

# ---------------------------------------------------------------- SENSE, BAL, OUT2
# SENSE: the test bank's strap (Metal4, its lower edge) -> csa1_core's SENSE half, entered
# from its left edge on Metal2 at leaf y 82; the pin on the macro's left edge
XS = 15.5
S1 = P("csa1_core", 35.4, 82.0)
S_TB = P("testbank", 36.0, 0.72)
Y_SH = 175.9
path("M2", [(XS, S1[1]), S1])
stack(XS, S1[1], "M2", "M4")
path("M4", [(XS, S1[1]), (XS, Y_SH), (S_TB[0], Y_SH), S_TB])
pin("SENSE", "M4", 0.0, 149.7, 1.0, 150.3)
path("M4", [(0.5, 150.0), (XS, 150.0)])
# BAL: csa1_core's BAL half, entered from its right edge on Metal2 at leaf y 82 -> the bank's
# strap (Metal4) along its lower left
B1 = P("csa1_core", 164.6, 82.0)
B_BB = P("balbank", 9.0, 17.5)
XB = 183.0
path("M2", [B1, (XB, B1[1])])
stack(XB, B1[1], "M2", "M4")
path("M4", [(XB, B1[1]), (XB, B_BB[1]), B_BB])
# OUT2: csa2's output (Metal4) -> dda's OUT2 (Metal3 between the hold switches), Metal5
O1 = P("csa2", 51.5, 29.5)
O2 = P("dda", 34.855, 70.44)
XO = 180.0
stack(O1[0], O1[1], "M4", "M5")
stack(O2[0], O2[1], "M3", "M5")
path("M5", [O1, (XO, O1[1]), (XO, O2[1]), O2])

# ---------------------------------------------------------------- bias currents and VCM
# From the bias's own lines (Metal4), each down on Metal5 into the channel over balbank and
# left along it; the sources ordered left to right as their levels top to bottom, so that no
# two cross. VCM: a star from the bias's VCM line beside its capacitor, a branch a leaf.
Y_RCH = {"IB3": 188.5, "VCMD": 187.7, "VCM2": 186.9, "IB2": 186.1, "VCM1": 185.3, "IB1": 184.5}
SRC = {"IB3": P("bias", 57.5, 17.1), "VCMD": P("bias", 61.2, 18.2), "VCM2": P("bias", 62.5, 18.2),
       "IB2": P("bias", 64.3, 16.5), "VCM1": P("bias", 66.1, 18.2), "IB1": P("bias", 90.0, 15.9)}
for n, (xs, ys) in SRC.items():
    stack(xs, ys, "M4", "M5")
    path("M5", [(xs, ys), (xs, Y_RCH[n])])
# IB3 -> dda's diode (Metal1), up from the channel
IB3 = P("dda", 89.0, 44.6)
path("M5", [(SRC["IB3"][0], Y_RCH["IB3"]), (IB3[0], Y_RCH["IB3"]), IB3])
stack(IB3[0], IB3[1], "M1", "M5", False)
# VCM -> dda: its gate bar (Metal1) drawn out to the left and down beside FB
VD = P("dda", 58.0, 42.95)
box("M1", *P("dda", 57.85, 43.435), *P("dda", 69.5, 43.735))
box("M1", *P("dda", 57.85, 42.8), *P("dda", 58.15, 43.735))
stack(VD[0], VD[1], "M1", "M5")
path("M5", [(SRC["VCMD"][0], Y_RCH["VCMD"]), (VD[0], Y_RCH["VCMD"]), VD])
# IB1 -> csa1_core's PMOS diode (Metal1) and VCM1 -> its input pair (Metal3): down the gap
# between the columns on Metal5, then over csa1_core's devices under its rails
X_DN = {"VCM1": 184.0, "IB1": 185.0}
IB1 = P("csa1_core", 126.0, 87.4)
V1C = P("csa1_core", 97.555, 60.0)
stack(IB1[0], IB1[1], "M1", "M5")
stack(V1C[0], V1C[1], "M3", "M5")
Y_V1 = P("csa1_core", 0, 90.0)[1]
path("M5", [(SRC["IB1"][0], Y_RCH["IB1"]), (X_DN["IB1"], Y_RCH["IB1"]), (X_DN["IB1"], IB1[1]), IB1])
path("M5", [(SRC["VCM1"][0], Y_RCH["VCM1"]), (X_DN["VCM1"], Y_RCH["VCM1"]), (X_DN["VCM1"], Y_V1),
            (V1C[0], Y_V1), V1C])
# IB2 and VCM2 -> csa2 (mirrored): up the wide gap beside csa2 and over its devices on
# TopMetal1, which crosses OUT2's Metal5
X_UP = {"IB2": 175.5, "VCM2": 179.5}
IB2 = P("csa2", 20.5, 16.55)
V2C = P("csa2", 27.755, 12.955)
stack(IB2[0], IB2[1], "M1", "TM1")
stack(V2C[0], V2C[1], "M3", "TM1")
for n, end in (("IB2", IB2), ("VCM2", V2C)):
    path("M5", [(SRC[n][0], Y_RCH[n]), (X_UP[n], Y_RCH[n])])
    stack(X_UP[n], Y_RCH[n], "M5", "TM1")
    path("TM1", [(X_UP[n], Y_RCH[n]), (X_UP[n], end[1]), end])

# ---------------------------------------------------------------- supplies
# VSS: a TopMetal2 trunk up the left edge (its pin at the foot) and one between dda and
# bias, joined along the top edge; the drivers' row on its own strap to the same pin.
# VDDA: a TopMetal2 trunk between the columns, its pin at the foot. VDDD: TopMetal1 from its
# pin to the row, the balancing bank and (up the left edge) the test bank.
path("TM2", [(10.5, 0.0), (10.5, H_MACRO - 3.0), (296.0, H_MACRO - 3.0), (296.0, 195.0)], 3.0)
pin("VSS", "TM2", 9.0, 0.0, 12.0, 2.0)
# row's own strap: the row's VSS rail drawn out beyond its ends, a stack at each end
RL, RR = X_ROW - 2.5, X_ROW_END + 2.5
for yr in (Y_ROW, Y_ROW + 3.78):
    box("M1", RL - 0.5, yr - 0.22, X_ROW, yr + 0.22)
    box("M1", X_ROW_END, yr - 0.22, RR + 0.5, yr + 0.22)
for xv in (RL, RR):
    stack(xv, Y_ROW, "M1", "TM2")
path("TM2", [(10.5, Y_ROW), (RR, Y_ROW)])
for leaf, (lx, ly_), jog in (("csa1_core", (25.6, 23.8), "left"), ("testbank", (22.4, 4.5), "left"),
                             ("csa2", (5.0, 1.0), "left"), ("dda", (60.0, 1.0), "right"),
                             ("bias", (12.0, 1.0), "right")):
    xv, yv = P(leaf, lx, ly_)
    stack(xv, yv, "M1", "TM2")
    path("TM2", [(10.5 if jog == "left" else 296.0, yv), (xv, yv)])
BV = P("balbank", 63.4, 4.45)
stack(BV[0], BV[1], "M1", "TM2")
path("TM2", [(296.0, 195.0), (296.0, BV[1]), BV], 3.0)
# VDDA
XA = 188.3
Y_A2 = 258.0                                   # the trunk's top: csa2 fed from above
path("TM2", [(XA, 0.0), (XA, Y_A2)], 2.4)
pin("VDDA", "TM2", XA - 1.2, 0.0, XA + 1.2, 2.0)
A_C1 = P("csa1_core", 163.98, 93.4)
stack(A_C1[0], A_C1[1], "M5", "TM2")
path("TM2", [(XA, A_C1[1]), A_C1])
for leaf, (lx, ly_) in (("dda", (5.0, 57.0)), ("balbank", (10.0, 14.45))):
    xv, yv = P(leaf, lx, ly_)
    stack(xv, yv, "M1", "TM2")
    path("TM2", [(XA, yv), (xv, yv)])
# csa2 from above, clear of X's run under it
A_C2 = P("csa2", 15.0, 22.1)
stack(A_C2[0], A_C2[1], "M1", "TM2")
path("TM2", [(XA, Y_A2 - 1.0), (XA, Y_A2), (A_C2[0], Y_A2), A_C2])
A_BI = P("bias", 7.0, 24.8)
stack(A_BI[0], A_BI[1], "M1", "TM1")
stack(XA, A_BI[1], "TM1", "TM2")
path("TM1", [(XA, A_BI[1]), A_BI])
# the test bank from the left edge: TopMetal1 along the channel under csa1_core, TopMetal2 up
# the left edge over the VDDD line, TopMetal1 under the bank's lower edge to its rail's left
# end (X crosses the gap above csa1_core, clear of it)
A_TB = P("testbank", 14.73, 14.45)
Y_TB2 = P("testbank", 0, 12.0)[1]
stack(A_TB[0], A_TB[1], "M1", "TM1")
Y_TBA, X_TBA = 23.0, 5.0
stack(XA - 1.8, Y_TBA, "TM1", "TM2")
stack(X_TBA, Y_TBA, "TM1", "TM2")
stack(X_TBA, Y_TB2, "TM1", "TM2")
path("TM1", [(XA - 1.8, Y_TBA), (X_TBA, Y_TBA)])
path("TM2", [(X_TBA, Y_TBA), (X_TBA, Y_TB2)])
path("TM1", [(X_TBA, Y_TB2), (A_TB[0], Y_TB2), A_TB], 1.9)
# VDDD
XD = 162.0
pin("VDDD", "TM1", XD - 0.95, 0.0, XD + 0.95, 2.0)
stack(RR, Y_ROW + 3.78, "M1", "TM1")
stack(RL, Y_ROW + 3.78, "M1", "TM1")
D_BB = P("balbank", 10.0, 0.75)
stack(D_BB[0], D_BB[1], "M1", "TM1")
D_TB = P("testbank", 20.0, 0.75)
stack(D_TB[0], D_TB[1], "M1", "TM1")
path("TM1", [(XD, 1.0), (XD, Y_ROW + 3.78), (RR, Y_ROW + 3.78)])
path("TM1", [(XD, 1.0), (XD, D_BB[1]), D_BB])
path("TM1", [(RL, Y_ROW + 3.78), (1.2, Y_ROW + 3.78), (1.2, D_TB[1]), D_TB])
path("TM1", [(RL, Y_ROW + 3.78), (RR, Y_ROW + 3.78)])

# ---------------------------------------------------------------- logic pins of the banks
for i, n in enumerate(["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "RANGE0", "RANGE1"]):
    xp, yp = P("balbank", 1.77 + 11.2 * i, 0.5)
    path("M3", [(xp, 0.3), (xp, yp)])
    pin(n, "M3", xp - 0.15, 0.0, xp + 0.15, 0.6)
for i, (n, lx) in enumerate((("TEST0", 29.31), ("TEST1", 43.08), ("TEST2", 15.53))):
    xp, yp = P("testbank", lx, 0.5)
    yl = 172.6 + 0.6 * i
    path("M3", [(xp, yp), (xp, yl)])
    stack(xp, yl, "M2", "M3")
    path("M2", [(0.0, yl), (xp, yl)])
    pin(n, "M2", 0.0, yl - 0.15, 0.6, yl + 0.15)

# ---------------------------------------------------------------- fill exclusion
# The macro is delivered unfilled; the chip's fill runs around it. The kit's per-layer
# nofill layers mark what matches or is sensitive: OTA1's input pair, csa1_core's MIM row
# (C_SP11, C_SP12, C_AMP1) with the SUM1 and OUT1 rails, csa2's C_AMP2 with X and INN2, the
# dda's MIM row (C_SP21, C_SP22), both bank arrays, the bias's VCM capacitor, and the joins
# X, BAL, SENSE and VCM.
def nofill(x0, y0, x1, y1, base=True):
    """The fill exclusion over a box: NoMetFiller, and with base the nofill layers of Activ and
    GatPoly (only where no transistor lies: Magic reads them as obstructions and then
    extracts the devices under them wrongly)."""
    for name, lay in NOFILL.items():
        if base or name not in ("Activ", "GatPoly"):
            top.shapes(ly.layer(*lay)).insert(pya.DBox(g(min(x0, x1)), g(min(y0, y1)),
                                                       g(max(x0, x1)), g(max(y0, y1))))


for leaf, (a0, b0, a1, b1), base in (("csa1_core", (84.0, 36.0, 116.0, 70.0), False),
                                     ("csa1_core", (22.0, 96.5, 186.2, 146.3), True),
                                     ("csa1_core", (40.0, 90.0, 160.0, 96.5), False),
                                     ("csa2", (40.0, 28.0, 79.0, 71.1), True),
                                     ("csa2", (40.0, 12.0, 50.0, 28.0), False),
                                     ("dda", (0.4, 60.0, 104.8, 102.3), False),
                                     ("testbank", (0.0, 16.0, 65.4, 90.6), True),
                                     ("testbank", (0.0, 0.0, 65.4, 16.0), False),
                                     ("balbank", (0.0, 16.0, 236.7, 180.5), True),
                                     ("balbank", (0.0, 0.0, 236.7, 16.0), False),
                                     ("bias", (20.0, 22.0, 108.2, 103.5), True)):
    nofill(*P(leaf, a0, b0), *P(leaf, a1, b1), base)
nofill(X1[0] - 2.0, X1[1] - 2.0, X1[0] + 2.0, Y_X + 2.0, False)         # X
nofill(X1[0] - 2.0, Y_X - 2.0, X2[0] + 2.0, Y_X + 2.0, False)
nofill(X2[0] - 2.0, X2[1] - 2.0, X2[0] + 2.0, Y_X + 2.0, False)
nofill(XB - 1.0, B_BB[1] - 1.0, B1[0], B1[1] + 1.0, False)              # BAL
nofill(XS - 1.0, S1[1] - 1.0, XS + 1.0, Y_SH + 1.0, False)              # SENSE
nofill(XS - 1.0, Y_SH - 1.0, S_TB[0] + 1.0, Y_SH + 1.0, False)
nofill(XS - 1.0, S1[1] - 1.0, S1[0], S1[1] + 1.0, False)
nofill(X_DN["VCM1"] - 1.0, Y_V1 - 1.0, X_DN["VCM1"] + 1.0, Y_RCH["VCM1"] + 1.0, False)  # VCM
nofill(V1C[0] - 1.0, Y_V1 - 1.0, X_DN["VCM1"] + 1.0, Y_V1 + 1.0, False)
nofill(X_UP["VCM2"] - 1.5, Y_RCH["VCM2"] - 1.0, X_UP["VCM2"] + 1.5, V2C[1] + 1.5, False)
nofill(V2C[0] - 1.5, V2C[1] - 1.5, X_UP["VCM2"] + 1.5, V2C[1] + 1.5, False)
nofill(X_UP["VCM2"], Y_RCH["VCMD"] - 1.0, SRC["VCM1"][0] + 1.0, Y_RCH["VCMD"] + 1.0, False)

# ---------------------------------------------------------------- the other pins and labels
# VOUT: from the dda's output (Metal3) on TopMetal2 down over the dda's devices and right over
# the bias's devices (clear of its VCM capacitor) to the right edge, passing under the VSS
# trunk between dda and bias on TopMetal1
VO = P("dda", 86.4, 50.0)
Y_VO = P("bias", 0, 9.6)[1]
stack(VO[0], VO[1], "M3", "TM2")
stack(291.5, Y_VO, "TM1", "TM2")
stack(301.0, Y_VO, "TM1", "TM2")
path("TM2", [VO, (VO[0], Y_VO), (291.5, Y_VO)])
path("TM1", [(291.5, Y_VO), (301.0, Y_VO)])
path("TM2", [(301.0, Y_VO), (W_MACRO, Y_VO)])
pin("VOUT", "TM2", W_MACRO - 2.0, Y_VO - 1.0, W_MACRO, Y_VO + 1.0)
# IBIAS: from the bias's input (Metal3) on Metal4 under the bias's lower edge to the right edge
IBP = P("bias", 1.6, 5.0)
stack(IBP[0], IBP[1], "M3", "M4")
path("M4", [IBP, (W_MACRO, IBP[1])])
pin("IBIAS", "M4", W_MACRO - 1.0, IBP[1] - 0.15, W_MACRO, IBP[1] + 0.15)
# test-only nets: labelled where they lie (the noise and AC decks probe them)
label("SUM1", "M4", *P("csa1_core", 102.4, 91.9))
label("OUT1", "M4", *P("csa1_core", 100.0, 95.1))
label("OUT2", "M5", *O1)
label("VCM", "M4", *P("bias", 63.725, 18.2))

# ---------------------------------------------------------------- the outline
# every shape of the top cell (wire ends included) clipped to the macro's outline, so that the
# pins lie flush with its edges
OUTLINE = pya.Region(pya.DBox(0, 0, W_MACRO, H_MACRO).to_itype(ly.dbu))
for li in ly.layer_indexes():
    sh = top.shapes(li)
    polys = pya.Region(sh)
    if polys.is_empty() or polys.bbox().to_dtype(ly.dbu).inside(pya.DBox(0, 0, W_MACRO, H_MACRO)):
        continue
    texts = [s.text for s in sh.each() if s.is_text()]
    sh.clear()
    sh.insert(polys & OUTLINE)
    for t in texts:
        sh.insert(t)

# the macro's outline on the kit's prBoundary layer: the LEF's SIZE
top.shapes(ly.layer(189, 4)).insert(pya.DBox(0, 0, W_MACRO, H_MACRO))

finish("improx_core", globals().get("png"))
