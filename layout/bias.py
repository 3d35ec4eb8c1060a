# bias layout: the leaf of cells/bias.spice drawn with the kit's PCells (SG13_dev) and
# explicit wires. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py
# writes build/layout/bias.gds; with -rd png=FILE it also draws the plot for the datasheet.
#
# Floor plan (um; about 108 x 103):
#   x 1-19, y 27-100   VCM divider: XRT and XRB as four 67.5 um rhigh pieces each, in one row
#                      D A B B A A B B A D (common centroid, all pieces the same orientation,
#                      a dummy at each end with both heads on VSS), ptap row beneath
#   x 2-12, y 2-26     power-down switches: NMOS MSW, MNB, MVB over the VSS rail; PMOS MVT,
#                      MPU in their own NWell under a VDDA tap
#   x 22-105, y 18-103 XCV1 | XCV2, 5 pF each; top plates (VCM) contacted on the facing
#                      edges, bottom plates (VSS) on the outer ones
#   x 16-106, y 1-15   mirrors: one row of 2/8 um fingers, dummy | a b | c d d c | b a | dummy
#                      (a = XMD0, b = XM1, c = XM2, d = XM3: one common centroid for all four
#                      outputs), the drains joined by Metal2 lines beneath; above each finger
#                      the half of its cascode (12/1 um ng=2), in the same order
#   y 15.9-17.1        IB1, IB2, IB3 on Metal4, labelled at the right edge
# VCM: the divider's midpoint on Metal2, down Metal3 at x 20.6 and under the plates to the
# top-plate pads (30 fF of wiring extracted, budget 100 fF).
# Metals: M1 gate bars, taps, resistor heads; M2 device buses and resistor jumpers; M3
# vertical; M4 horizontal; M5 and TopMetal1 only in the MIM. Parallel fingers and series
# resistor pieces are merged by LVS: where a device is split differently from the schematic,
# total W and L (resistors: total l) are the schematic's (noted below).
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from prims import *  # noqa: E402,F401,F403  (box, hw, vw, via, label, tap, Mos, mim, ly)
import prims  # noqa: E402
import pya  # noqa: E402

prims.GDS.update({"EXTBlock": (111, 0), "nSD": (7, 0)})        # rhigh layers Magic drops
start("bias")

# ---------------------------------------------------------------- VSS rail
Y_VSS = 1.0                                                    # ptap rail, Metal1
X_L, X_R = 0.5, 108.0
tap("p", X_L, Y_VSS - 0.4, X_R, Y_VSS + 0.4)
label("VSS", "M1", X_L + 1.0, Y_VSS)

# ---------------------------------------------------------------- MIM (XCV1, XCV2: VCM VSS)
# 10 pF as two 5 pF plates of 40.825 x 81.65 um side by side: one 81.65 um square exceeds
# the kit's largest MIM (MIM.g, 5625 um2 a device). Top plates (VCM) contacted on the facing
# edges, bottom plates (VSS) on the outer ones.


def mim_r(x, y, w, h, top_dx, bot_dx):
    """cmim of w x h um with its lower left at (x, y), contacted as prims.mim does (TopMetal1
    strap onto a Metal5 island, Metal5 tab, both down to Metal4 pads at y - 3.0); the strap
    runs 0.7 um onto the plate, which the PCell insets by 0.505 um at this size."""
    c = ly.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{h:g}u"})
    prims.top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(g(x), g(y)))))
    xt, xb = x + top_dx, x + bot_dx
    box("TM1", xt - 1.0, y - 3.9, xt + 1.0, y + 1.2)          # strap
    box("M5", xt - 0.7, y - 3.8, xt + 0.7, y - 2.2)           # island
    box("TV1", xt - 0.21, y - 3.21, xt + 0.21, y - 2.79)
    box("M5", xb - 1.0, y - 3.8, xb + 1.0, y)                 # tab of the bottom plate
    for xx in (xt, xb):
        for dx in (-0.25, 0.25):
            box("V4", xx + dx - 0.095, y - 3.095, xx + dx + 0.095, y - 2.905)
        box("M4", xx - 0.6, y - 3.35, xx + 0.6, y - 2.65)
    return xt, xb


W_CV, H_CV, G_CV = 40.825, 81.65, 1.8                          # 5 pF each (schematic)
XM, YM = 22.0, 21.2
XM2 = XM + W_CV + G_CV
X_MIM_R = XM2 + W_CV                                           # right edge of the plates
vcm_1, vss_1 = mim_r(XM, YM, W_CV, H_CV, W_CV - 3.0, 1.0)
vcm_2, vss_2 = mim_r(XM2, YM, W_CV, H_CV, 3.0, W_CV - 1.0)
YP = YM - 3.0                                                  # the MIM pads' y (Metal4)
hw("M4", vcm_1, vcm_2, YP)                                     # both top plates
label("VCM", "M4", (vcm_1 + vcm_2) / 2, YP)
X_VR = X_MIM_R + 1.5                                           # right plate's VSS down to the rail
hw("M4", vss_2, X_VR, YP)
via(X_VR, YP, "M3", "M4")
vw("M3", X_VR, Y_VSS, YP)
via(X_VR, Y_VSS, "M1", "M3")

# ---------------------------------------------------------------- mirrors and cascodes
Y_ND = {"ND0": 2.0, "ND1": 2.6, "ND2": 3.2, "ND3": 3.8}        # M2 drain lines under the row
Y_MR = 4.8                                                     # mirror row, active bottom
Y_CR = 8.3                                                     # cascode row, active bottom
Y_IB = {"IB1": 15.9, "IB2": 16.5, "IB3": 17.1}                 # M4 output lines
GAP = 0.6                                                      # between the row's PCells


def width(kind, w, l, ng):
    c = ly.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    return c.dbbox().right


W1, W2, W4 = width("nmos", 2, 8, 1), width("nmos", 4, 8, 2), width("nmos", 8, 8, 4)
row_w = 2 * W1 + 2 * W2 + W4 + 4 * GAP
x = X_MIM_R - row_w                                            # the row ends under the MIM's edge
mirrors = []
dl = Mos("nmos", x, Y_MR, 2, 8, 1, ["VSS", "VSS"], ["VSS"], {"VSS": 0.5},
         rail={"VSS": Y_VSS})                                  # dummy, every terminal on VSS
x += W1 + GAP
for strips, w, ng, ww in ((["ND0", "VSS", "ND1"], 4, 2, W2),
                          (["ND2", "VSS", "ND3", "VSS", "ND2"], 8, 4, W4),
                          (["ND1", "VSS", "ND0"], 4, 2, W2)):
    bus = {n: Y_ND[n] for n in strips if n != "VSS"}
    m = Mos("nmos", x, Y_MR, w, 8, ng, strips, ["NB"] * ng, {"NB": 0.5}, bus,
            rail={"VSS": Y_VSS})
    m.nets = strips
    mirrors.append(m)
    x += ww + GAP
dr = Mos("nmos", x, Y_MR, 2, 8, 1, ["VSS", "VSS"], ["VSS"], {"VSS": 0.5},
         rail={"VSS": Y_VSS})                                  # dummy
# XMD0, XM1, XM2, XM3 (4/8 um each) as two 2/8 um fingers, placed a b c d d c b a
fingers = [f for m in mirrors for f in m.gx]
order = ["ND0", "ND1", "ND2", "ND3", "ND3", "ND2", "ND1", "ND0"]
nd_x = {n: [sx for m in mirrors for sx, s in zip(m.sx, m.nets) if s == n] for n in Y_ND}
Y_MB = mirrors[0].bar["NB"][2]                                 # mirror NB gate bar
hw("M1", mirrors[0].bar["NB"][0] + 0.15, mirrors[2].bar["NB"][1] - 0.15, Y_MB)

# cascodes: XMDC0, XMC1, XMC2, XMC3 (24/1 um ng=4 each) as two halves 12/1 um ng=2, one
# above each mirror finger; the reference halves are diodes (drain on the NB bar)
OUT = {"ND0": "NB", "ND1": "IB1", "ND2": "IB2", "ND3": "IB3"}
casc = []
for (a, b), n in zip(fingers, order):
    xk = (a + b) / 2 - width("nmos", 12, 1, 2) / 2
    o = OUT[n]
    bus = {n: Y_CR + 1.0} if o == "NB" else {n: Y_CR + 1.0, o: Y_CR + 3.0}
    c = Mos("nmos", xk, Y_CR, 12, 1, 2, [n, o, n], ["NB", "NB"], {"NB": 0.5}, bus)
    casc.append((c, n, o))
    # source: down an M3 vertical to the device's drain line
    xs = c.sx[0]
    via(xs, Y_CR + 1.0, "M2", "M3")
    vw("M3", xs, Y_ND[n], Y_CR + 1.0)
    via(xs, Y_ND[n], "M2", "M3")
    nd_x[n].append(xs)
    if o != "NB":                                              # drain: up to its output line
        xd = c.sx[1]
        via(xd, Y_CR + 3.0, "M2", "M3")
        vw("M3", xd, Y_CR + 3.0, Y_IB[o])
        via(xd, Y_IB[o], "M3", "M4")
for n, xs in nd_x.items():                                     # each device's two halves joined
    hw("M2", min(xs) - 0.2, max(xs) + 0.2, Y_ND[n])
Y_CB = casc[0][0].bar["NB"][2]                                 # cascode NB gate bar
hw("M1", casc[0][0].bar["NB"][0] + 0.15, casc[-1][0].bar["NB"][1] - 0.15, Y_CB)
xmid = (casc[3][0].x1 + casc[4][0].x0) / 2                     # the row's axis: bar to bar
via(xmid, Y_MB, "M1", "M3")
vw("M3", xmid, Y_MB, Y_CB)
via(xmid, Y_CB, "M1", "M3")
for o, y in Y_IB.items():                                      # outputs, to the right edge
    xs = [c.sx[1] for c, n, oo in casc if oo == o]
    hw("M4", min(xs), X_R, y)
    label(o, "M4", X_R - 0.2, y)

# ---------------------------------------------------------------- power-down switches
# M3 verticals of the cluster: VSS 0.9, IBIAS 1.6, VT 3.4, NB 5.5, PDA 8.0, PDAB 9.0, VB 14.8
XV = {"VSS": 0.9, "IBIAS": 1.6, "VT": 3.4, "NB": 5.5, "PDA": 8.0, "PDAB": 9.0, "VB": 14.8}
# NMOS over the VSS rail: MSW (IBIAS-NB, PDAB), MNB (NB-VSS, PDA), MVB (VB-VSS, PDAB)
Y_SW = 3.0
msw = Mos("nmos", 2.5, Y_SW, 4, 0.13, 1, ["IBIAS", "NB"], ["PDAB"], {"PDAB": 0.5},
          {"IBIAS": Y_SW + 1.0, "NB": Y_SW + 3.0})
mnb = Mos("nmos", 6.5, Y_SW, 0.5, 0.13, 1, ["NB", "VSS"], ["PDA"], {"PDA": 0.5},
          {"NB": 2.1}, rail={"VSS": Y_VSS})
mvb = Mos("nmos", 10.0, Y_SW, 2, 0.13, 1, ["VSS", "VB"], ["PDAB"], {"PDAB": 0.5},
          {"VB": Y_SW + 1.0}, rail={"VSS": Y_VSS})
# PMOS in their NWell, gate bars below, sources up to the VDDA tap: MVT (VDDA-VT, PDA),
# MPU (VDDA-IBIAS, PDAB)
Y_NT = 24.9
box("NWell", 1.6, 18.9, 11.9, 25.8)
tap("n", 2.0, Y_NT - 0.5, 11.5, Y_NT + 0.5)
label("VDDA", "M1", 10.5, Y_NT)
mvt = Mos("pmos", 2.5, 19.8, 4, 0.13, 1, ["VDDA", "VT"], ["PDA"], {"PDA": 0.5},
          {"VT": 21.0}, rail={"VDDA": Y_NT}, flip=True)
mpu = Mos("pmos", 6.0, 23.3, 0.5, 0.13, 1, ["VDDA", "IBIAS"], ["PDAB"], {"PDAB": 0.5},
          {"IBIAS": 23.55}, rail={"VDDA": Y_NT}, flip=True)

# IBIAS: MSW's drain, MPU's drain
msw.bext("IBIAS", XV["IBIAS"])
mpu.bext("IBIAS", XV["IBIAS"])
for y in (Y_SW + 1.0, 23.55):
    via(XV["IBIAS"], y, "M2", "M3")
vw("M3", XV["IBIAS"], Y_SW + 1.0, 23.55)
label("IBIAS", "M3", XV["IBIAS"], 12.0)
# NB: MSW's source, MNB's drain, the cascode gate bar (and through it the mirror bar)
msw.bext("NB", XV["NB"])
mnb.bext("NB", XV["NB"])
casc[0][0].ext("NB", XV["NB"])
for y in (2.1, Y_SW + 3.0):
    via(XV["NB"], y, "M2", "M3")
vw("M3", XV["NB"], 2.1, Y_CB)
via(XV["NB"], Y_CB, "M1", "M3")
# PDA: MNB, MVT
mnb.ext("PDA", XV["PDA"])
mvt.ext("PDA", XV["PDA"])
y0, y1 = mnb.bar["PDA"][2], mvt.bar["PDA"][2]
via(XV["PDA"], y0, "M1", "M3")
via(XV["PDA"], y1, "M1", "M3")
vw("M3", XV["PDA"], y0, y1)
label("PDA", "M3", XV["PDA"], 10.0)
# PDAB: MSW, MVB, MPU
ys = []
for d in (msw, mvb, mpu):
    d.ext("PDAB", XV["PDAB"])
    ys.append(d.bar["PDAB"][2])
    via(XV["PDAB"], ys[-1], "M1", "M3")
vw("M3", XV["PDAB"], min(ys), max(ys))
label("PDAB", "M3", XV["PDAB"], 13.0)
# VB: MVB's drain up to the divider; VT: MVT's drain up to it
mvb.bext("VB", XV["VB"])
via(XV["VB"], Y_SW + 1.0, "M2", "M3")
mvt.bext("VT", XV["VT"])
via(XV["VT"], 21.0, "M2", "M3")

# ---------------------------------------------------------------- VCM divider
# XRT (VT-VCM) and XRB (VCM-VB), 270 um each, as four 67.5 um pieces in series (LVS merges
# them; 0.1 % above one piece in simulation, the heads' contacts). Pieces left to right:
#   0 D | 1 A | 2 B | 3 B | 4 A | 5 A | 6 B | 7 B | 8 A | 9 D   (A = XRT, B = XRB)
# A: VT at 1 bottom, 1-4 top, 4-5 bottom, 5-8 top, VCM at 8 bottom
# B: VCM at 2 bottom, 2-3 top, 3-6 bottom, 6-7 top, VB at 7 bottom
# Both resistors: two pieces upward and two downward, centroids on the row's axis.
L_R, P_R, X_R0, Y_R = 67.5, 1.9, 1.0, 31.0
YT = Y_R + L_R                                                 # top of the bodies
xr = [X_R0 + P_R * i for i in range(10)]
xc = [x + 0.5 for x in xr]
for x in xr:
    c = ly.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": f"{L_R:g}u", "b": "0"})
    prims.top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(g(x), g(Y_R)))))
    # Magic writes rhigh without EXTBlock and nSD: drawn here as the PCell has them
    box("EXTBlock", x - 0.2, Y_R - 0.61, x + 1.2, YT + 0.61)
    box("nSD", x - 0.18, Y_R - 0.61, x + 1.18, YT + 0.61)
Y_RT = Y_R - 3.6                                               # ptap row beneath the divider
tap("p", 0.5, Y_RT - 0.4, 20.0, Y_RT + 0.4)
via(XV["VSS"], Y_RT, "M1", "M3")
vw("M3", XV["VSS"], Y_VSS, Y_RT)
via(XV["VSS"], Y_VSS, "M1", "M3")


def head(i, top_, reach):
    """Metal1 from a head of piece i, outward by reach."""
    if top_:
        box("M1", xr[i] + 0.02, YT + 0.2, xr[i] + 0.98, YT + reach)
    else:
        box("M1", xr[i] + 0.02, Y_R - reach, xr[i] + 0.98, Y_R - 0.2)


for i in (0, 9):                                               # dummies: both heads on VSS
    box("M1", xr[i] + 0.02, Y_RT, xr[i] + 0.98, YT + 0.41)
# bottom
head(4, False, 0.9)
head(5, False, 0.9)
box("M1", xr[4] + 0.02, Y_R - 0.9, xr[5] + 0.98, Y_R - 0.41)   # A: 4-5
for i in (3, 6):                                               # B: 3-6 on Metal2
    head(i, False, 1.5)
    via(xc[i], Y_R - 1.2, "M1", "M2")
hw("M2", xc[3], xc[6], Y_R - 1.2)
Y_VCM = Y_R - 2.1
for i in (2, 8):                                               # VCM: A's end, B's start
    head(i, False, 2.4)
    via(xc[i], Y_VCM, "M1", "M2")
X_VCM, Y_VCM3 = 20.6, YP + 1.0                                 # M3 down, then under the plates
hw("M2", xc[2], X_VCM, Y_VCM)
via(X_VCM, Y_VCM, "M2", "M3")
vw("M3", X_VCM, Y_VCM3, Y_VCM)
hw("M3", X_VCM, vcm_1, Y_VCM3)
vw("M3", vcm_1, YP, Y_VCM3)
via(vcm_1, YP, "M3", "M4")
# the left plate's VSS: Metal4 over to the divider's ptap row
X_VL = 19.6
hw("M4", X_VL, vss_1, YP)
vw("M4", X_VL, YP, Y_RT)
via(X_VL, Y_RT, "M1", "M4")
for i, net in ((1, "VT"), (7, "VB")):                          # the switches' ends
    head(i, False, 1.0)
    via(xc[i], Y_R - 0.8, "M1", "M3")
vw("M3", XV["VT"], 21.0, Y_R - 0.8)
vw("M3", XV["VB"], Y_SW + 1.0, Y_R - 0.8)
assert abs(xc[1] - XV["VT"]) < 1e-6 and abs(xc[7] - XV["VB"]) < 1e-6
# top
for a, b in ((2, 3), (6, 7)):                                  # B: 2-3, 6-7
    box("M1", xr[a] + 0.02, YT + 0.2, xr[b] + 0.98, YT + 0.9)
for a, b in ((1, 4), (5, 8)):                                  # A: 1-4, 5-8 on Metal2
    for i in (a, b):
        head(i, True, 1.5)
        via(xc[i], YT + 1.2, "M1", "M2")
    hw("M2", xc[a], xc[b], YT + 1.2)

# ---------------------------------------------------------------- output
finish("bias", globals().get("png"))
