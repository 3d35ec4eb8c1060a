# dda layout: the leaf of cells/dda.spice drawn with the kit's PCells (SG13_dev) and
# explicit wires. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dda.py
# writes build/layout/dda.gds; with -rd png=FILE it also draws the plot for the datasheet.
#
# Floor plan (um, cell about 104 x 102; the axis of the pairs and the degeneration at
# x = AX = 50.65, S21/S22's axis at x = X_SP = 34.9):
#   y 64-102   MIM row: a dummy strip | C_SP21 | C_SP22 | C_C (1.6 pF); C_SP21 and C_SP22 side
#              by side, top-aligned with C_C, same size and orientation, each with a MIM at
#              the same 4.8 um gap on both sides and a VSS TopMetal1 shield in every gap;
#              their contacts mirror images about the gap between them
#   y 64-73    under C_SP21/C_SP22: S21 and S22 as mirror images about X_SP (one NMOS over one
#              PMOS, two fingers each, OUT2 on the shared middle strip), their ptap and well
#              taps; under C_C its contacts and RZ
#   y 44-58    PMOS in one NWell, ntap rail on top: the load XM3/XM4 (16 fingers of 10 um,
#              drains ABBAABBA), XMPD1, XM6, the bias XMP0, XMPB, XMPD0
#   y 37-44    NMOS: pair 1 (XM1A/2 | XM1B | XM1A/2) left and pair 2 its mirror image right,
#              each common centroid with a dummy at each end, pair 1's two gate bars with a
#              VSS bar between them; XMFT on the axis; XMN7, XMNB, XMND0 on the right
#   y 33-36    the sources' buses S1A S1B | S2A S2B and the common foot FT, then a ptap row
#   y 2-33     the six rhigh of the degeneration in one row, terminals on top: D RT1A RT1B RS1
#              | RS2 RT2B RT2A D, the right half the mirror image of the left (pair 1's and
#              pair 2's tails then take opposite shares of a linear gradient, which cancel at
#              the output), dummies (both ends on VSS) at the row's ends; a ptap ring around
# Metals: M1 gate bars and taps, M2 device buses (horizontal), M3 vertical, M4 the MIM pads,
# M5 and TopMetal1 in the MIMs and their shields. The schematic's ng is the drawn finger
# count. The outline (104.4 x 101.7 um) and every pin label keep the places of the first cut.
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from prims import *  # noqa: E402,F401,F403  (box, hw, vw, via, label, tap, Mos, mim, ly)
import prims  # noqa: E402

start("dda")


def inst(cell, tr):
    prims.top.insert(pya.DCellInstArray(cell.cell_index(), tr))


# ---------------------------------------------------------------- degeneration resistors
# Bent rhigh with 8 stripes (b = 7): terminals at the same end. Inside a resistor the stripes
# are 0.18 um apart; between resistors 0.82 um (the SalBlocks' 0.42 um space), the same at
# every resistor's two sides, the dummies giving the outer ones their neighbour.
PS = 0.82
RT = ly.create_cell("rhigh", "SG13_dev", {"w": "2u", "l": "26.74u", "b": "7"})
RS = ly.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": "27.185u", "b": "7"})
RD = ly.create_cell("rhigh", "SG13_dev", {"w": "2u", "l": "30u", "b": "0"})   # end dummy
W_RT, W_RS, W_RD = 17.26, 9.26, 2.0
R0 = 2.0                                                       # left edge of the row
Y_VSS = 1.0
YT = g(2.2 + RT.dbbox().top)                                   # the terminals' edge (flipped)
row = [("D", W_RD), ("RT1A", W_RT), ("RT1B", W_RT), ("RS1", W_RS),
       ("RS2", W_RS), ("RT2B", W_RT), ("RT2A", W_RT), ("D", W_RD)]
xs, x = [], R0
for name, w in row:
    xs.append(x)
    x += w + PS
R1 = x - PS                                                    # right edge of the row
AX = g((R0 + R1) / 2)
term = {}                                                      # net -> [x of its terminals]
Y_TERM = YT + 0.3
for i, ((name, w), x) in enumerate(zip(row, xs)):
    c = {"D": RD, "RT1A": RT, "RT1B": RT, "RT2A": RT, "RT2B": RT}.get(name, RS)
    left = i < len(row) // 2
    # left half: mirrored about y (terminals up); right half: also about x (mirror image)
    tr = pya.DTrans(pya.DTrans.M0, pya.DVector(x, YT)) if left else \
        pya.DTrans(pya.DTrans.R180, pya.DVector(x + w, YT))
    inst(c, tr)
    wr = 2.0 if name != "RS1" and name != "RS2" else 1.0
    ends = [x + wr / 2, x + w - wr / 2]                        # terminal centres, left to right
    nets = {"D": ("VSS", "VSS"), "RT1A": ("FT", "S1A"), "RT1B": ("S1B", "FT"),
            "RS1": ("S1A", "S1B"), "RS2": ("S2B", "S2A"), "RT2B": ("FT", "S2B"),
            "RT2A": ("S2A", "FT")}[name]
    if name == "D":
        ends = [x + 1.0]
        nets = ("VSS",)
    for n, xe in zip(nets, ends):
        term.setdefault(n, []).append(xe)
    rhigh_layers(c, tr)
# ptap ring around the row
tap("p", 0.5, Y_VSS - 0.4, 2 * AX - 0.5, Y_VSS + 0.4)
Y_PT = YT + 3.2                                                # the pairs' ptap row
tap("p", 0.5, Y_VSS + 0.4, 1.1, Y_PT - 0.3)
tap("p", 2 * AX - 1.1, Y_VSS + 0.4, 2 * AX - 0.5, Y_PT - 0.3)
tap("p", 0.5, Y_PT - 0.3, 104.4, Y_PT + 0.3)
for xr in (0.5, 2 * AX - 1.1):                                 # the ring's sides on Metal1
    box("M1", xr + 0.02, Y_VSS - 0.38, xr + 0.58, Y_PT + 0.28)
box("M1", 0.52, Y_VSS - 0.38, 2 * AX - 0.52, Y_VSS + 0.38)
label("VSS", "M1", 1.0, Y_VSS)
Y_DB = YT - (RD.dbbox().top - 0.33)                            # a dummy's far end
for xd in (R0 + 1.0, R1 - 1.0):                                # both ends of each dummy on VSS
    for y in (Y_TERM, Y_DB):
        hw("M1", xd, 0.8 if xd < AX else 2 * AX - 0.8, y)

# the terminals' buses (M2) over the row: FT, then S_A, S_B for each pair
Y_FT, Y_SA, Y_SB = YT + 1.1, YT + 1.7, YT + 2.3
YB = {"FT": Y_FT, "S1A": Y_SA, "S1B": Y_SB, "S2A": Y_SA, "S2B": Y_SB}
for n, xl in term.items():
    if n == "VSS":
        continue
    for xe in xl:
        vw("M1", xe, Y_TERM, YB[n])
        via(xe, YB[n], "M1", "M2")

# ---------------------------------------------------------------- NMOS row
# Each pair: A as two halves of 2 x 5/1 um around B (4 x 5/1 um), one dummy finger at each
# end; pair 2 the mirror image of pair 1 about the axis. Buses: S_A, S_B (sources), NB1, NA
# (drains, across both pairs); gate bars: VSS (dummies), A, B.
# Pair 1's gates are the held plates: its B bar (SP21) lies lowest and spans B alone, a VSS
# bar lies over it across the whole pair, and the A bar (SP22) crosses B above that shield,
# so the two held nets never run side by side (drawn without the shield: the A bar ran
# 0.25 um from the B bar along B). Pair 2 (FB, VCM: both driven) keeps A below B, so that
# its two gate pins stay where the macro meets them.
PYN = YT + 4.2
Y_SAp, Y_SBp, Y_NB1, Y_NA = PYN + 0.8, PYN + 1.6, PYN + 3.4, PYN + 4.2
W_D, W_H, W_B = 1.68, 3.06, 5.82                              # active widths at L = 1 um
W_P = 2 * W_D + 2 * W_H + W_B + 4 * 0.6
C1 = g(AX - 23.2)                                              # pair 1's centre
H_LO, H_SH, H_HI = 0.5, 1.05, 1.6                              # gate bar heights above the active
pairs = {}
for k, (c, ga, gb, sa, sb) in enumerate(((C1, "SP22", "SP21", "S1A", "S1B"),
                                         (2 * AX - C1, "FB", "VCM", "S2A", "S2B"))):
    ha_, hb_ = (H_HI, H_LO) if k == 0 else (H_SH, H_HI)
    x0 = c - W_P / 2
    d0 = Mos("nmos", x0, PYN, 5, 1, 1, ["VSS", "VSS"], ["VSS"], {"VSS": H_LO}, rail={"VSS": Y_PT})
    ha = Mos("nmos", x0 + W_D + 0.6, PYN, 10, 1, 2, [sa, "NA", sa], [ga] * 2, {ga: ha_},
             {sa: Y_SAp, "NA": Y_NA})
    hb = Mos("nmos", x0 + W_D + W_H + 1.2, PYN, 20, 1, 4, [sb, "NB1", sb, "NB1", sb], [gb] * 4,
             {gb: hb_}, {sb: Y_SBp, "NB1": Y_NB1})
    hc = Mos("nmos", x0 + W_D + W_H + W_B + 1.8, PYN, 10, 1, 2, [sa, "NA", sa], [ga] * 2,
             {ga: ha_}, {sa: Y_SAp, "NA": Y_NA})
    d1 = Mos("nmos", x0 + W_P - W_D, PYN, 5, 1, 1, ["VSS", "VSS"], ["VSS"], {"VSS": H_LO},
             rail={"VSS": Y_PT})
    hw("M1", ha.bar[ga][0], hc.bar[ga][1], ha.bar[ga][2])      # A's gate bar across B
    hw("M2", ha.bus[sa][0], hc.bus[sa][1], Y_SAp)              # A's sources across B
    if k == 0:                                                 # VSS shield between SP21 and SP22
        ysh = PYN + 5.0 + H_SH
        box("M1", d0.bar["VSS"][0], ysh - 0.15, d1.bar["VSS"][1], ysh + 0.15)
        for d in (d0, d1):                                     # down to each dummy's VSS bar
            box("M1", d.bar["VSS"][0], d.bar["VSS"][2], d.bar["VSS"][1], ysh)
    pairs[k] = (ha, hb, hc, x0)
    # the sources down to their buses over the resistors, from above the terminal of RT
    # (RT1A/RT2A for S_A, RT1B/RT2B for S_B) that lies under the pair
    for n, yp, dev in ((sa, Y_SAp, ha if k == 0 else hc), (sb, Y_SBp, hb)):
        xd = min(term[n]) if k == 0 else max(term[n])
        dev.bext(n, xd)
        vw("M3", xd, YB[n], yp)
        via(xd, YB[n], "M2", "M3")
        via(xd, yp, "M2", "M3")
(p1a, p1b, p1c, p1x), (p2a, p2b, p2c, p2x) = pairs[0], pairs[1]
for n, yb in (("S1A", Y_SA), ("S1B", Y_SB), ("S2A", Y_SA), ("S2B", Y_SB)):
    hw("M2", min(term[n]), max(term[n]), yb)
# XMFT on the axis: the common foot to VSS, opens in PD
mft = Mos("nmos", AX - 0.405, PYN, 4, 0.13, 1, ["FT", "VSS"], ["PDAB"], {"PDAB": 1.2},
          {"FT": PYN + 1.0}, rail={"VSS": Y_PT})
X_FT = mft.sx[0]
vw("M3", X_FT, Y_FT, PYN + 1.0)
via(X_FT, PYN + 1.0, "M2", "M3")
via(X_FT, Y_FT, "M2", "M3")
term["FT"].append(X_FT)
hw("M2", min(term["FT"]), max(term["FT"]), Y_FT)
# drains across both pairs
hw("M2", p1a.bus["NA"][0], p2c.bus["NA"][1], Y_NA)
hw("M2", p1b.bus["NB1"][0], p2b.bus["NB1"][1], Y_NB1)
# pair 2's gates are ports: FB (A) and VCM (B)
X_FB, X_VCM = 63.92, 69.58                                    # the pins' places (macro)
p2a.ext("FB", X_FB)
p2b.ext("VCM", X_VCM)
label("FB", "M1", X_FB, p2a.bar["FB"][2])
label("VCM", "M1", X_VCM, p2b.bar["VCM"][2])

# second stage sink and the NBN diode, right of pair 2 (gate bar NBN at PYN + 4.6)
X7 = 88.6                                                      # XMN7's place, as drawn before (PDA pin)
mn7 = Mos("nmos", X7, PYN, 14.5, 2, 4, ["VSS", "VOUT", "VSS", "VOUT", "VSS"], ["NBN"] * 4,
          {"NBN": 0.975}, {"VOUT": PYN + 1.8}, rail={"VSS": Y_PT})  # XMN7 14.5/2 um ng=4
mnb = Mos("nmos", X7 + 10.6, PYN, 4, 2, 1, ["VSS", "NBN"], ["NBN"], {"NBN": 0.6},
          rail={"VSS": Y_PT})                                  # XMNB
mnd = Mos("nmos", X7 + 14.1, PYN, 0.5, 0.13, 1, ["VSS", "NBN"], ["PDA"], {"PDA": 0.5},
          {"NBN": PYN + 0.25}, rail={"VSS": Y_PT})             # XMND0
Y_NBN = PYN + 4.6
hw("M1", mn7.bar["NBN"][0], mnb.bar["NBN"][1], Y_NBN)
X_ND = X7 + 15.4
mnd.bext("NBN", X_ND)
mnb.ext("NBN", X_ND)
vw("M3", X_ND, PYN + 0.25, Y_NBN)
via(X_ND, PYN + 0.25, "M2", "M3")
via(X_ND, Y_NBN, "M1", "M3")
mnd.ext("PDA", X7 + 16.0)
label("PDA", "M1", X7 + 16.0, mnd.bar["PDA"][2])

# ---------------------------------------------------------------- PMOS row (one NWell)
PYP = PYN + 8.1
Y_NT = PYP + 12.0                                              # ntap rail, VDDA
box("NWell", 0.5, PYN + 7.0, 97.5, Y_NT + 0.61)
tap("n", 0.7, Y_NT - 0.3, 97.2, Y_NT + 0.3)
label("VDDA", "M1", 1.2, Y_NT)
# load: XM3 (A, the NA diode) and XM4 (B, on NB1) as one 16-finger row of 10/4 um fingers,
# drains ABBAABBA: each is 8 x 10 um = 80/4 um, common centroid
order = "ABBAABBA"
st = ["VDDA"]
for ch in order:
    st += ["NA" if ch == "A" else "NB1", "VDDA"]
load = Mos("pmos", 1.0, PYP, 160, 4, 16, st, ["NA"] * 16, {"NA": 0.5}, {"NB1": PYP + 9.0},
           rail={"VDDA": Y_NT}, flip=True)
Y_PB = PYP - 0.5                                               # the row's gate bars
pd1 = Mos("pmos", 72.18, PYP, 0.5, 0.13, 1, ["NB1", "VDDA"], ["PDAB"], {"PDAB": 0.5},
          {"NB1": PYP + 9.0}, rail={"VDDA": Y_NT}, flip=True)  # XMPD1
m6 = Mos("pmos", 73.79, PYP, 55, 2, 5, ["VDDA", "VOUT", "VDDA", "VOUT", "VDDA", "VOUT"],
         ["NB1"] * 5, {"NB1": 0.5}, {"VOUT": PYP + 10.0}, rail={"VDDA": Y_NT},
         flip=True)                                            # XM6 55/2 um as 5 x 11 um
mp0 = Mos("pmos", 86.79, PYP, 4, 2, 2, ["VDDA", "IB3", "VDDA"], ["IB3"] * 2, {"IB3": 0.5},
          rail={"VDDA": Y_NT}, flip=True)                      # XMP0 4/2 um as 2 x 2 um
mpb = Mos("pmos", 92.65, PYP, 0.9, 2, 1, ["NBN", "VDDA"], ["IB3"], {"IB3": 0.5},
          {"NBN": PYP + 1.6}, rail={"VDDA": Y_NT}, flip=True)  # XMPB
pd0 = Mos("pmos", 96.13, PYP, 0.5, 0.13, 1, ["VDDA", "IB3"], ["PDAB"], {"PDAB": 0.5},
          {"IB3": PYP + 1.6}, rail={"VDDA": Y_NT}, flip=True)  # XMPD0
hw("M1", mp0.bar["IB3"][0], mpb.bar["IB3"][1], Y_PB)           # IB3 bar: XMP0, XMPB
label("IB3", "M1", mp0.bar["IB3"][0] + 0.5, Y_PB)
X_IB = 94.5                                                    # XMPD0's drain to the IB3 bar
pd0.bext("IB3", X_IB)
via(X_IB, PYP + 1.6, "M2", "M3")
vw("M3", X_IB, Y_PB, PYP + 1.6)
via(X_IB, Y_PB, "M1", "M3")
X_NBN = mpb.sx[0]                                              # NBN: XMPB down to the NMOS bar
vw("M3", X_NBN, Y_NBN, PYP + 1.6)
via(X_NBN, PYP + 1.6, "M2", "M3")
via(X_NBN, Y_NBN, "M1", "M3")
# NA: the pairs' drains up to the load's diode bar; NB1: up to the load's NB1 bus
X_NA, X_NB1 = AX - 1.5, AX + 1.5
vw("M3", X_NA, Y_NA, Y_PB)
via(X_NA, Y_NA, "M2", "M3")
via(X_NA, Y_PB, "M1", "M3")
vw("M3", X_NB1, Y_NB1, PYP + 9.0)
via(X_NB1, Y_NB1, "M2", "M3")
via(X_NB1, PYP + 9.0, "M2", "M3")
# NB1 on to XMPD1, XM6's gate bar and C_C's top plate (one M3 at X_N1)
X_N1 = 74.3
hw("M2", load.bus["NB1"][0], X_N1, PYP + 9.0)
m6.ext("NB1", X_N1)
via(X_N1, Y_PB, "M1", "M3")
via(X_N1, PYP + 9.0, "M2", "M3")
# PDAB: XMFT, XMPD1, XMPD0 on one M2 line between the rows
Y_PDB = PYN + 7.0
via(AX, mft.bar["PDAB"][2], "M1", "M3")
vw("M3", AX, mft.bar["PDAB"][2], Y_PDB)
via(AX, Y_PDB, "M2", "M3")
for dev in (pd1, pd0):
    xg = (dev.gx[0][0] + dev.gx[0][1]) / 2
    via(xg, Y_PB, "M1", "M2")
    vw("M2", xg, Y_PDB, Y_PB)
hw("M2", AX, (pd0.gx[0][0] + pd0.gx[0][1]) / 2, Y_PDB)
label("PDAB", "M2", AX + 2.0, Y_PDB)
# VOUT: XMN7 and XM6 on one M3 up to RZ
X_VO = 86.4
mn7.bext("VOUT", X_VO)
m6.bext("VOUT", X_VO)

# ---------------------------------------------------------------- MIM row and S21/S22
YR = PYP + 13.5                                                # RZ's body (0.5 um high)
YM = PYP + 18.6                                                # the MIM row's lower edge
# MIM row, left to right: a dummy strip, C_SP21, C_SP22, C_C, all top-aligned, 4.8 um apart
# with a VSS TopMetal1 shield in each gap, so that C_SP21 and C_SP22 each have a MIM at the
# same distance behind a shield on both sides (drawn 3 um apart without shields, their top
# plates took 1.0 fF of the 3.43 fF between SP21 and SP22). TopMetal1 needs 1.64 um of width
# and of space: a 4.8 um MIM gap is a 5.4 um TopMetal1 gap, a 2.0 um shield with 1.7 um beside.
S_SP, S_CC, GAP = 25.8, 32.6, 4.8
Y_TOP = YM + 38.0                                              # the row's upper MIM edge
x_dm = 1.6
x_sp21 = x_dm + 3.0 + GAP
x_sp22 = x_sp21 + S_SP + GAP
x_cc = x_sp22 + S_SP + GAP
X_SP = 34.9                                                    # S21/S22's axis (OUT2, S21, S22 pins)
Y_SP = Y_TOP - S_SP                                            # C_SP21/C_SP22, top-aligned
Y_CC = Y_TOP - S_CC                                            # C_C, top-aligned
sp21_t, sp21_b = mim(x_sp21, Y_SP, S_SP, S_SP - 4.0, 4.0)      # XC21 SP21 VSS
sp22_t, sp22_b = mim(x_sp22, Y_SP, S_SP, 4.0, S_SP - 4.0)      # XC22 SP22 VSS (mirror image)
cc_t, cc_b = mim(x_cc, Y_CC, S_CC, X_N1 - x_cc, 100.98 - x_cc) # XCC NB1 NZ
box("TM1", cc_t - 1.0, Y_CC, cc_t + 1.0, Y_CC + 1.2)           # the PCell insets C_C's TopMetal1 0.55 um
# the shields: TopMetal1 on VSS, TopVia1 down to a Metal5 strip that joins the grounded
# bottom plates beside it (left and middle); the right one's strip stays 0.6 um off C_C's
# bottom plate (NZ)
for xg, (m5a, m5b) in ((x_dm + 3.0 + GAP / 2, (x_dm + 3.4, x_sp21 - 0.4)),
                       (x_sp21 + S_SP + GAP / 2, (x_sp21 + S_SP + 0.4, x_sp22 - 0.4)),
                       (x_sp22 + S_SP + GAP / 2, (x_sp22 + S_SP + 0.4, x_cc - 1.2))):
    box("TM1", xg - 1.0, Y_SP - 0.6, xg + 1.0, Y_TOP + 0.3)
    box("M5", m5a, Y_SP - 0.6, m5b, Y_TOP + 0.6)
    yv = Y_SP
    while yv + 0.42 < Y_TOP:
        box("TV1", xg - 0.21, yv, xg + 0.21, yv + 0.42)
        yv += 2.0
# dummy strip left of C_SP21 (both plates on VSS): same height and gap as C_C on C_SP22's side
dm = ly.create_cell("cmim", "SG13_dev", {"w": "3u", "l": f"{S_SP:g}u"})
inst(dm, pya.DTrans(pya.DVector(x_dm, Y_SP)))
box("TM1", x_dm + 0.5, Y_SP - 3.9, x_dm + 2.5, Y_SP + 0.5)   # top plate: strap, island
box("M5", x_dm + 0.8, Y_SP - 3.8, x_dm + 2.2, Y_SP - 2.2)
box("TV1", x_dm + 1.29, Y_SP - 3.21, x_dm + 1.71, Y_SP - 2.79)
box("M5", x_dm + 2.45, Y_SP - 3.8, x_dm + 3.6, Y_SP)            # bottom plate's tab
for xx in (x_dm + 1.5, x_dm + 3.0):
    for dx in (-0.25, 0.25):
        box("V4", xx + dx - 0.095, Y_SP - 3.095, xx + dx + 0.095, Y_SP - 2.905)
box("M4", x_dm + 0.9, Y_SP - 3.35, x_dm + 3.6, Y_SP - 2.65)
YPS = Y_SP - 3.0                                               # C_SP pads' y

# S21 | S22: one NMOS (bars above) over one PMOS (bars below), two fingers each, strips
# SP21 | OUT2 | SP22, so S21 and S22 are mirror images about X_SP and share OUT2's strip
SY = YM + 2.0
sp = Mos("pmos", X_SP - 1.03, SY, 1.0, 0.5, 2, ["SP21", "OUT2", "SP22"], ["S21B", "S22B"],
         {"S21B": 0.5, "S22B": 0.5}, flip=True)                # XS21P, XS22P 0.5/0.5 um
sn = Mos("nmos", X_SP - 1.03, SY + 2.5, 1.0, 0.5, 2, ["SP21", "OUT2", "SP22"], ["S21", "S22"],
         {"S21": 0.5, "S22": 0.5})                             # XS21N, XS22N 0.5/0.5 um
for xs_ in sp.sx:                                              # NMOS and PMOS strips joined
    box("M1", xs_ - 0.08, SY + 0.4, xs_ + 0.08, SY + 2.6)
Y_SM = SY + 1.5
for net, s_ in (("S21B", -1), ("S22B", 1)):
    sp.ext(net, X_SP + s_ * 4.5)
    label(net, "M1", X_SP + s_ * 4.5, sp.bar[net][2])
for net, s_ in (("S21", -1), ("S22", 1)):
    sn.ext(net, X_SP + s_ * 4.5)
    label(net, "M1", X_SP + s_ * 4.5, sn.bar[net][2])
box("NWell", X_SP - 3.8, SY - 0.31, X_SP + 3.8, SY + 1.31)
for s_ in (-1, 1):                                             # the switches' well taps
    xa = X_SP + s_ * 3.2
    tap("n", xa - 0.3, SY, xa + 0.3, SY + 1.0)
    via(xa, SY + 0.3, "M1", "M3")
    vw("M3", xa, Y_NT, SY + 0.3)
    via(xa, Y_NT, "M1", "M3")
# OUT2 on the middle strip; SP21 and SP22 out to their MIMs and down to pair 1's gates
via(X_SP, Y_SM, "M1", "M3")
vw("M3", X_SP, Y_SM, Y_SM + 3.5)
label("OUT2", "M3", X_SP, Y_SM + 3.3)
# SP21 comes down over pair 1's B (its bar spans B alone), SP22 right of the pair
for net, s_, xt, pbar, xm in (("SP21", -1, sp21_t, p1b, 29.9), ("SP22", 1, sp22_t, p1a, X_SP + 2.2)):
    xs_ = X_SP + s_ * 0.86
    via(xs_, Y_SM, "M1", "M2")
    hw("M2", xs_, xm, Y_SM)
    via(xm, Y_SM, "M2", "M3")
    vw("M3", xm, pbar.bar[net][2], YPS)
    via(xm, YPS, "M3", "M4")
    hw("M4", xm, xt, YPS)
    pbar.ext(net, xm)
    via(xm, pbar.bar[net][2], "M1", "M3")
    label(net, "M3", xm, Y_SM + 2.0)
# the switches' ptap and the grounded plates
Y_SPT = YM + 0.7
tap("p", 0.5, Y_SPT - 0.3, x_sp22 + S_SP, Y_SPT + 0.3)
for xx in (sp21_b, sp22_b, x_dm + 1.5, x_dm + 3.0):
    via(xx, YPS, "M3", "M4")
    vw("M3", xx, Y_SPT, YPS)
    via(xx, Y_SPT, "M1", "M3")
via(0.8, Y_SPT, "M1", "M3")                                    # to the ring at the left
vw("M3", 0.8, Y_PT, Y_SPT)
via(0.8, Y_PT, "M1", "M3")

# ---------------------------------------------------------------- NB1, VOUT, RZ, NZ
vw("M3", X_N1, Y_PB, Y_CC - 3.0)                               # NB1 up to C_C's top plate
via(X_N1, Y_CC - 3.0, "M3", "M4")
# RZ: rhigh 0.5/18 um lying along x under C_C, VOUT at its left end, NZ at its right end
rz = ly.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "18u", "b": "0"})
trz = pya.DTrans(pya.DTrans.R90, pya.DVector(100.7, YR))
inst(rz, trz)
rhigh_layers(rz, trz)
vw("M3", X_VO, mn7.bus["VOUT"][2], YR + 0.25)
via(X_VO, mn7.bus["VOUT"][2], "M2", "M3")
via(X_VO, m6.bus["VOUT"][2], "M2", "M3")
X_RZ = 82.42                                                   # RZ's left end: M2 over to X_VO
via(X_RZ, YR + 0.25, "M1", "M2")
hw("M2", X_RZ, X_VO, YR + 0.25)
via(X_VO, YR + 0.25, "M2", "M3")
label("VOUT", "M3", X_VO, YR - 1.0)
via(100.98, YR + 0.25, "M1", "M3")
vw("M3", 100.98, YR + 0.25, Y_CC - 3.0)
via(100.98, Y_CC - 3.0, "M3", "M4")

# ---------------------------------------------------------------- output
finish("dda", globals().get("png"))
