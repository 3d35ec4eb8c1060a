# csa1_core layout: the leaf of cells/csa1_core.spice drawn with the kit's PCells (SG13_dev)
# and explicit wires. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/csa1_core.py
# writes build/layout/csa1_core.gds; with -rd png=FILE it also draws the plot for the datasheet.
#
# Floor plan (um; the OTA's axis at x = 100):
#   y 101-146  MIM row: C_C | C_SP11 | C_SP12 | C_AMP1, plate contacts all on the lower edge
#   y 91-96    M4 rails: SUM1, VDDA, OUT1 (the MIM contacts drop onto them on M3)
#   y 70-91    PMOS in one NWell with an ntap ring: M3/M4 interdigitated with MB0 (halves at
#              the row's ends), MB1, MB3; M5 | M6 mirrored, the VCP self-cascode, MD0/MD1
#   y 24-69    NMOS: the input pair (two rows, ABBA over BAAB, dummies, ptap ring), the tail
#              M0 centred on the axis with MB2/MB6, the mirror M9 and M10/M8 sharing NR
#   y 70-88    the SENSE (x 28-41) and BAL (x 159-172) halves of the H-bridge, mirror images
#              about the axis, under the SUM1 rail; RST1 and S2/S4/AMP at x 44-60
#   y 1-13     M4 control lines, labelled at the left edge; VSS is the ptap rail at y 24
# Metals: M1 gate bars and taps, M2 device buses (horizontal), M3 vertical, M4 horizontal,
# M5 and TopMetal1 only in the MIMs. Parallel fingers are merged by LVS: where a device is
# split differently from the schematic, total W and L are the schematic's (noted below).
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from prims import *  # noqa: E402,F401,F403  (box, hw, vw, via, label, tap, Mos, mim, ly)
import prims  # noqa: E402

AX = 100.0                       # axis of the input pair, the tail and M3/M4
HX, HY = 26.0, 72.0              # origin of the H-bridge's left (SENSE) half
start("csa1_core")

# ---------------------------------------------------------------- rails and control lines
CTRL = ["PDA", "PDAB", "R1", "R1B", "S2", "S2B", "S4", "S4B", "AMP", "AMPB",
        "P1", "P1B", "P3", "P3B", "P24", "P24B"]
YC = {n: 1.0 + 0.8 * i for i, n in enumerate(CTRL)}           # M4, y 1.0 .. 13.0
XL, XR = 25.0, 175.0                                           # ends of the rails
TAPS = {n: [] for n in CTRL}                                   # where each line rises


def ctrl(net, x, y, lo="M1"):
    """A control line from its M4 track up an M3 vertical at x to (x, y) on metal lo."""
    TAPS[net].append(x)
    via(x, YC[net], "M3", "M4")
    vw("M3", x, YC[net], y)
    via(x, y, lo, "M3")


def ctrl_lines():
    """Each control line drawn from its first to its last tap, no further, with its pin at
    the first. The 0.13-0.3 um gates on these lines (0.065 um² the least) allow 13-60 um²
    of metal at the kit's ratio of 200, less than the M3 rise from the track to the gate
    alone; each line's protection junction (the XAD* row below) lifts that limit."""
    for n in CTRL:
        x0 = min(TAPS[n])
        hw("M4", x0, max(TAPS[n]), YC[n])
        label(n, "M4", x0, YC[n])


# VSS and VDDA: both pins on the axis. The OTA's devices tap the rails anywhere; the two
# halves of the H-bridge are fed by their own lines that join the rails on the axis only,
# so their paths from the pins are mirror images and their IR drops match.
Y_VSS = 23.8                                                   # ptap rail, Metal1
tap("p", XL, Y_VSS - 0.4, XR, Y_VSS + 0.4)
label("VSS", "M1", AX, Y_VSS)
Y_BVSS = 15.2                                                  # the bridge's VSS line, M4
via(AX, Y_VSS, "M1", "M3")
vw("M3", AX, Y_BVSS, Y_VSS)
via(AX, Y_BVSS, "M3", "M4")
Y_SUM, Y_VDD, Y_OUT = 91.9, 93.4, 95.1                         # M4 rails under the MIMs
hw("M4", 50.0, 150.0, Y_VDD, 1.0)                              # the OTA's rail, short of the halves
label("VDDA", "M4", AX, Y_VDD)
box("M5", AX - 0.5, Y_VDD - 0.5, AX + 0.5, Y_VDD + 0.5)        # the bridge's VDDA line (M5) joins here
for dx in (-0.25, 0.25):
    box("V4", AX + dx - 0.095, Y_VDD - 0.095, AX + dx + 0.095, Y_VDD + 0.095)

# ---------------------------------------------------------------- MIM row
S_SP, S_AMP, GAP = 36.46, 44.67, 3.0
YM = 101.0
x_sp11 = AX - GAP / 2 - S_SP
x_sp12 = AX + GAP / 2
x_cc = x_sp11 - GAP - S_SP
x_amp = x_sp12 + S_SP + GAP
# C_SP11 and C_SP12: same size, orientation and contact places, side by side about the axis,
# each with a MIM neighbour at the same gap on both sides
a1_t, x_b = mim(x_sp11, YM, S_SP, 4.0, S_SP - 4.0)            # XCS11 A1 X
a2_t, vss_b = mim(x_sp12, YM, S_SP, 4.0, S_SP - 4.0)          # XCS12 A2 VSS
cc_t, cc_b = mim(x_cc, YM, S_SP, 4.0, S_SP - 4.0)             # XCC OUT1 VSS
amp_t, amp_b = mim(x_amp, YM, S_AMP, 4.0, S_AMP - 4.0)        # XCAMP SUM1 OUT1
label("X", "M4", x_b, YM - 3.0)
YP = YM - 3.0                                                  # the MIM pads' y


# ---------------------------------------------------------------- OTA1: PMOS (one NWell)
box("NWell", 69.6, 69.9, 130.4, 90.9)
for b in [(70.0, 70.3, 130.0, 70.9), (70.0, 89.9, 130.0, 90.5),
          (70.0, 71.2, 70.6, 89.6), (129.4, 71.2, 130.0, 89.6)]:
    tap("n", *b)                                               # ntap ring, VDDA
box("M1", 70.02, 70.3, 70.58, 90.5)
box("M1", 129.42, 70.3, 129.98, 90.5)

# row PA (active 82-87): M3/M4 as one 28-finger device, drains in the order BAABABBAABABBA
# (A = M3 on FL, B = M4 on FR), a mirror image with A and B exchanged about the axis;
# MB0 (the reference, 4 x 5 um) split in halves at the row's ends; MB1 left, MB3 right
PA_Y = 82.0
order = "BAABABBAABABBA"
st = ["VDDA"]
for c in order:
    st += ["FL" if c == "A" else "FR", "VDDA"]
pa_bus = {"FL": PA_Y + 0.8, "FR": PA_Y + 1.7, "VDDA": PA_Y + 4.2}
m34 = Mos("pmos", AX - 19.47, PA_Y, 140, 1, 28, st, ["IB1"] * 28, {"IB1": 0.5},
          pa_bus)                                            # XM3 + XM4, 70/1 um ng=14 each
mb0a = Mos("pmos", 76.47, PA_Y, 10, 1, 2, ["VDDA", "IB1", "VDDA"], ["IB1"] * 2, {"IB1": 0.5},
           {"VDDA": PA_Y + 4.2})                              # MB0, half of 20/1 um ng=4
mb0b = Mos("pmos", 120.47, PA_Y, 10, 1, 2, ["VDDA", "IB1", "VDDA"], ["IB1"] * 2, {"IB1": 0.5},
           {"VDDA": PA_Y + 4.2})                              # MB0, other half
mb1 = Mos("pmos", 72.41, PA_Y, 10, 1, 2, ["VDDA", "VBN", "VDDA"], ["IB1"] * 2, {"IB1": 0.5},
          {"VBN": PA_Y + 2.6, "VDDA": PA_Y + 4.2})
mb3 = Mos("pmos", 124.53, PA_Y, 10, 1, 2, ["VDDA", "VCN", "VDDA"], ["IB1"] * 2, {"IB1": 0.5},
          {"VCN": PA_Y + 2.6, "VDDA": PA_Y + 4.2})
Y_IB1 = PA_Y + 5.5
hw("M1", 72.5, 127.5, Y_IB1)                                   # IB1 gate bar across the row
label("IB1", "M1", AX, Y_IB1)
hw("M2", 72.5, 127.5, PA_Y + 4.2)                              # VDDA bus across the row
for x in (73.0, 127.0):                                        # up to the ntap ring
    vw("M2", x, PA_Y + 4.2, 90.2)
    via(x, 90.2, "M1", "M2")
for x in (70.3, 129.7):                                        # ring to the VDDA rail
    via(x, 90.2, "M1", "M3")
    vw("M3", x, 90.2, Y_VDD)
    via(x, Y_VDD, "M3", "M4")

# row PB (active top 78): M5 | M6 mirrored about the axis; the VCP self-cascode MB8, MB7 on
# the left; the power-down switches MD0/MD1 on the right
PB_T = 78.0
m5 = Mos("pmos", AX - 6.82, PB_T - 5, 20, 1, 4, ["FL", "MIR", "FL", "MIR", "FL"], ["VCP"] * 4,
         {"VCP": 0.5}, {"MIR": PB_T - 4.2, "FL": PB_T - 3.0})
m6 = Mos("pmos", AX + 1.0, PB_T - 5, 20, 1, 4, ["FR", "OUT1", "FR", "OUT1", "FR"], ["VCP"] * 4,
         {"VCP": 0.5}, {"OUT1": PB_T - 4.2, "FR": PB_T - 3.0})
mb7 = Mos("pmos", 88.62, PB_T - 5, 10, 1, 2, ["PCB", "VCP", "PCB"], ["VCP"] * 2, {"VCP": 0.5},
          {"PCB": PB_T - 0.8})
mb8 = Mos("pmos", 84.94, PB_T - 3.0, 3, 2, 1, ["PCB", "VDDA"], ["VCP"], {"VCP": 0.5},
          {"PCB": PB_T - 0.8}, rail={"VDDA": 70.6})
md01 = Mos("pmos", 110.0, PB_T - 0.5, 1, 0.13, 2, ["IB1", "VDDA", "VCP"], ["PDAB"] * 2,
           {"PDAB": 0.5}, {"IB1": PB_T - 1.1, "VCP": PB_T - 1.8}, rail={"VDDA": 70.6})  # MD0, MD1
Y_VCP = PB_T + 0.5
hw("M1", 83.8, 107.5, Y_VCP)                                   # VCP gate bar MB8..M6
hw("M2", 85.0, 91.5, PB_T - 0.8)                               # PCB
hw("M2", 107.3, 111.3, PB_T - 1.8)                             # MD1 drain to the VCP bar
via(107.3, PB_T - 1.8, "M2", "M3")
vw("M3", 107.3, PB_T - 1.8, Y_VCP)
via(107.3, Y_VCP, "M1", "M3")
vw("M3", 110.15, PB_T - 1.1, Y_IB1)                            # MD0 drain to the IB1 bar
via(110.15, PB_T - 1.1, "M2", "M3")
via(110.15, Y_IB1, "M1", "M3")
md01.ext("PDAB", 112.2)
via(112.0, Y_VCP, "M1", "M2")
hw("M2", 112.0, 131.5, Y_VCP)
ctrl("PDAB", 131.5, Y_VCP, "M2")

# ---------------------------------------------------------------- OTA1: NMOS
# input pair: two rows of 4 x 10/1 um fingers sharing diffusion, ABBA over BAAB (A = M1 at
# VCM, B = M2 at INN1), one dummy at each row end (gate, source, drain on VSS), in a ptap ring
for ya, st, gt in [(55.0, ["FL", "TAIL", "FR", "TAIL", "FL"], ["VCM", "INN1", "INN1", "VCM"]),
                   (42.5, ["FR", "TAIL", "FL", "TAIL", "FR"], ["INN1", "VCM", "VCM", "INN1"])]:
    pr = Mos("nmos", AX - 2.91, ya, 40, 1, 4, st, gt, {"VCM": 0.5, "INN1": 1.05},
             {"FL": ya + 1.5, "TAIL": ya + 5.0, "FR": ya + 8.5})  # 2 fingers of XM1, 2 of XM2
    pr.ext("VCM", AX - 2.4)
    pr.ext("INN1", AX + 2.4)
    pr.bext("FL", AX - 1.5)
    pr.bext("FR", AX + 1.5)
    dl = Mos("nmos", AX - 2.91 - 0.3 - 1.68, ya, 10, 1, 1, ["VSS", "VSS"], ["VSS"], {"VSS": 0.5})
    dr = Mos("nmos", AX + 2.91 + 0.3, ya, 10, 1, 1, ["VSS", "VSS"], ["VSS"], {"VSS": 0.5})
    dl.ext("VSS", 93.7)
    dr.ext("VSS", 106.3)
for b in [(93.4, 40.6, 106.6, 41.2), (93.4, 67.0, 106.6, 67.6),
          (93.4, 41.5, 94.0, 66.7), (106.0, 41.5, 106.6, 66.7)]:
    tap("p", *b)                                               # ptap ring, VSS
box("pSD", 93.37, 40.57, 94.03, 67.63)
box("pSD", 105.97, 40.57, 106.63, 67.63)
box("M1", 93.42, 40.6, 93.98, 67.6)
box("M1", 106.02, 40.6, 106.58, 67.6)
for x in (94.5, 105.5):                                        # ring to the VSS rail
    via(x, 40.9, "M1", "M3")
    vw("M3", x, Y_VSS, 40.9)
    via(x, Y_VSS, "M1", "M3")
# pair nets on M3 verticals, symmetric about the axis
vw("M3", AX - 2.4, 53.0, 65.5)                                 # VCM
for y in (53.0, 65.5):
    via(AX - 2.4, y, "M1", "M3")
label("VCM", "M3", AX - 2.4, 59.0)
vw("M3", AX + 2.4, 53.55, 91.0)                                # INN1: up to its pin beside SUM1's
for y in (53.55, 66.05):
    via(AX + 2.4, y, "M1", "M3")
label("INN1", "M3", AX + 2.4, 90.9)
vw("M3", AX - 1.5, 44.0, PA_Y + 0.8)                           # FL: pair, M5, M3
for y in (44.0, 56.5, PB_T - 3.0, PA_Y + 0.8):
    via(AX - 1.5, y, "M2", "M3")
vw("M3", AX + 1.5, 51.0, PA_Y + 1.7)                           # FR: pair, M6, M4
for y in (51.0, 63.5, PB_T - 3.0, PA_Y + 1.7):
    via(AX + 1.5, y, "M2", "M3")

# tail row (active 27-35): M0 9 x 8/2 um centred on the axis, MB2 and MB6 on its VBN bar;
# MB4, MB5 (VCN self-cascode) and MD2/MD3 further left; M9 and M10/M8 on the right
T_Y = 27.0
m0 = Mos("nmos", AX - 10.86, T_Y, 72, 2, 9, ["VSS", "TAIL"] * 5, ["VBN"] * 9, {"VBN": 0.5},
         {"TAIL": T_Y + 7.0}, rail={"VSS": Y_VSS})
vw("M3", AX, T_Y + 7.0, 60.0)                                  # TAIL: tail to both pair rows
for y in (T_Y + 7.0, 47.5, 60.0):
    via(AX, y, "M2", "M3")
mb2 = Mos("nmos", 85.46, T_Y, 8, 2, 1, ["VSS", "VBN"], ["VBN"], {"VBN": 0.5}, rail={"VSS": Y_VSS})
mb6 = Mos("nmos", 81.78, T_Y, 8, 2, 1, ["VSS", "VCP"], ["VBN"], {"VBN": 0.5},
          {"VCP": T_Y + 4.0}, rail={"VSS": Y_VSS})
mb4 = Mos("nmos", 77.10, T_Y, 8, 2, 1, ["NCB", "VCN"], ["VCN"], {"VCN": 0.5}, {"NCB": T_Y + 4.0})
mb5 = Mos("nmos", 71.42, T_Y + 6.8, 1.2, 4, 1, ["VSS", "NCB"], ["VCN"], {"VCN": 0.5},
          {"NCB": T_Y + 4.0}, rail={"VSS": Y_VSS})
md23 = Mos("nmos", 68.0, T_Y + 7.5, 1, 0.13, 2, ["VBN", "VSS", "VCN"], ["PDA"] * 2, {"PDA": 0.5},
           {"VBN": T_Y + 6.7, "VCN": T_Y + 5.9}, rail={"VSS": Y_VSS})  # MD2, MD3
Y_TB = T_Y + 8.5                                               # the row's gate bars
hw("M1", 80.7, 110.8, Y_TB)                                    # VBN: MB6, MB2, M0
hw("M1", 70.4, 79.8, Y_TB)                                     # VCN: MB5, MB4
hw("M2", 75.7, 77.5, T_Y + 4.0)                                # NCB
md23.ext("PDA", 67.4)
ctrl("PDA", 67.6, Y_TB)
# VBN: MB1's drain down to the bar, MD2 on the way
hw("M2", 74.0, 80.9, PA_Y + 2.6)
vw("M3", 80.9, T_Y + 6.7, PA_Y + 2.6)
via(80.9, PA_Y + 2.6, "M2", "M3")
via(80.9, Y_TB, "M1", "M3")
hw("M2", 68.0, 80.9, T_Y + 6.7)
via(80.9, T_Y + 6.7, "M2", "M3")
# VCP: MB6's drain up to the VCP bar of row PB
hw("M2", 83.8, 84.5, T_Y + 4.0)
via(84.0, T_Y + 4.0, "M2", "M3")
vw("M3", 84.0, T_Y + 4.0, Y_VCP)
via(84.0, Y_VCP, "M1", "M3")

# mirror M9 and the output branch: M10 (outer fingers) and M8 (inner) share the NR diffusion
m9 = Mos("nmos", 112.0, T_Y, 16, 2, 2, ["MIR", "VSS", "MIR"], ["MIR"] * 2, {"MIR": 0.5},
         rail={"VSS": Y_VSS})
m108 = Mos("nmos", 118.06, T_Y, 32, 2, 4, ["VSS", "NR", "OUT1", "NR", "VSS"],
           ["MIR", "VCN", "VCN", "MIR"], {"MIR": 0.5, "VCN": 1.05},
           {"NR": T_Y + 2.0, "OUT1": T_Y + 6.0}, rail={"VSS": Y_VSS})  # M10 16/2 ng=2, M8 16/2 ng=2
md4 = Mos("nmos", 128.9, T_Y + 7.5, 0.5, 0.13, 1, ["VSS", "MIR"], ["PDA"], {"PDA": 0.5},
          {"MIR": T_Y + 6.7}, rail={"VSS": Y_VSS})
hw("M1", 112.0, 128.6, Y_TB)                                   # MIR bar: M9, M10
hw("M2", 128.5, 129.8, T_Y + 6.7)                              # MD4 drain onto it
vw("M2", 128.5, T_Y + 6.7, Y_TB)
via(128.5, Y_TB, "M1", "M2")
md4.ext("PDA", 130.5)
ctrl("PDA", 130.3, Y_TB)
# MIR: M5's drain down to the M9/M10 gate bar
hw("M2", 92.0, 94.8, PB_T - 4.2)
via(92.0, PB_T - 4.2, "M2", "M3")
vw("M3", 92.0, 38.0, PB_T - 4.2)
via(92.0, 38.0, "M3", "M4")
hw("M4", 92.0, 113.0, 38.0)
via(113.0, 38.0, "M3", "M4")
vw("M3", 113.0, Y_TB, 38.0)
via(113.0, Y_TB, "M1", "M3")
# VCN: MB3's drain, MB4/MB5, MD3 and M8's gate
Y_VCNG = T_Y + 9.05
m108.ext("VCN", 126.65)
hw("M2", 126.0, 126.65, PA_Y + 2.6)
vw("M3", 126.5, Y_VCNG, PA_Y + 2.6)
via(126.5, PA_Y + 2.6, "M2", "M3")
via(126.5, Y_VCNG, "M1", "M3")
via(126.5, 39.0, "M3", "M4")
hw("M4", 70.6, 126.5, 39.0)
vw("M3", 70.6, T_Y + 5.9, 39.0)
via(70.6, 39.0, "M3", "M4")
via(70.6, Y_TB, "M1", "M3")
hw("M2", 69.0, 70.6, T_Y + 5.9)
via(70.6, T_Y + 5.9, "M2", "M3")
# OUT1: M8's drain and M6's drain to the OUT1 rail
hw("M2", 105.3, 123.0, PB_T - 4.2)
vw("M3", 123.0, T_Y + 6.0, Y_OUT)
for y in (T_Y + 6.0, PB_T - 4.2):
    via(123.0, y, "M2", "M3")
via(123.0, Y_OUT, "M3", "M4")

# ---------------------------------------------------------------- RST1 and S2, S4, AMP
# one row, gate bars below (the control lines come from below), outputs above: NMOS left,
# PMOS right in their own NWell; RST1's two halves meet at the well's edge
C_Y = 70.0
swn = Mos("nmos", 46.0, C_Y, 3, 0.3, 3, ["A2", "OUT1", "A1", "A2"], ["S2", "S4", "AMP"],
          {"S2": 0.5, "S4": 1.05, "AMP": 1.6}, {"OUT1": 70.5, "A1": 72.6, "A2": 73.3},
          flip=True)                                         # XS2N, XS4N, XAMN: 1/0.3 um each
rsn = Mos("nmos", 50.0, C_Y, 4, 0.3, 1, ["SUM1", "OUT1"], ["R1"], {"R1": 0.5},
          {"OUT1": 70.5, "SUM1": 74.6}, flip=True)
rsp = Mos("pmos", 52.5, C_Y, 8, 0.3, 2, ["OUT1", "SUM1", "OUT1"], ["R1B"] * 2, {"R1B": 0.5},
          {"OUT1": 70.5, "SUM1": 74.6}, flip=True)           # XRSP 8/0.3 um as 2 x 4 um
swp = Mos("pmos", 55.0, C_Y, 6, 0.3, 3, ["A2", "OUT1", "A1", "A2"], ["S2B", "S4B", "AMPB"],
          {"S2B": 0.5, "S4B": 1.05, "AMPB": 1.6}, {"OUT1": 70.5, "A1": 72.6, "A2": 73.3},
          flip=True)                                         # XS2P, XS4P, XAMP: 2/0.3 um each
box("NWell", 52.0, 68.6, 58.0, 76.7)
tap("n", 52.5, 75.6, 57.5, 76.2)
via(56.0, 75.9, "M1", "M3")                                   # cluster well to VDDA
vw("M3", 56.0, 75.9, Y_VDD)
via(56.0, Y_VDD, "M3", "M4")
tap("p", 45.6, 66.3, 55.6, 66.9)                              # cluster ptap, VSS rail and C_C
via(47.0, 66.6, "M1", "M3")
vw("M3", 47.0, Y_VSS, 66.6)
via(47.0, Y_VSS, "M1", "M3")
for net, x in (("S2", 43.8), ("S4", 44.6), ("AMP", 45.4)):
    swn.ext(net, x)
    ctrl(net, x, swn.bar[net][2])
for net, x in (("AMPB", 57.94), ("S4B", 58.74), ("S2B", 59.54)):
    swp.ext(net, x)
    ctrl(net, x, swp.bar[net][2])
rsn.ext("R1", 51.2)
ctrl("R1", 51.2, rsn.bar["R1"][2])
rsp.ext("R1B", 51.9)
ctrl("R1B", 51.9, rsp.bar["R1B"][2])
hw("M2", 46.0, 60.5, 70.5)                                    # OUT1 to its rail
via(60.5, 70.5, "M2", "M3")
vw("M3", 60.5, 70.5, Y_OUT)
via(60.5, Y_OUT, "M3", "M4")
hw("M2", 46.0, 66.04, 72.6)                                   # A1 up to C_SP11's top plate
via(a1_t, 72.6, "M2", "M3")
vw("M3", a1_t, 72.6, YP)
via(a1_t, YP, "M3", "M4")
hw("M2", 46.0, 64.5, 73.3)                                    # A2 over to C_SP12's top plate
via(64.5, 73.3, "M2", "M3")
vw("M3", 64.5, 73.3, 96.6)
via(64.5, 96.6, "M3", "M4")
hw("M4", 64.5, a2_t, 96.6)
vw("M4", a2_t, 96.6, YP)
hw("M2", 50.0, 53.5, 74.6)                                    # SUM1 up to its rail
via(51.5, 74.6, "M2", "M3")
vw("M3", 51.5, 74.6, Y_SUM)
via(51.5, Y_SUM, "M3", "M4")

# ---------------------------------------------------------------- the MIMs' contacts
for x, y in ((cc_t, Y_OUT), (amp_b, Y_OUT), (amp_t, Y_SUM)):
    via(x, YP, "M3", "M4")
    vw("M3", x, y, YP)
    via(x, y, "M3", "M4")
hw("M4", HX + 14.6, 2 * AX - HX - 14.6, Y_SUM)
label("SUM1", "M4", AX + 2.4, Y_SUM)                          # the loop-break pair side by side
hw("M4", cc_t, amp_b, Y_OUT)
label("OUT1", "M4", AX, Y_OUT)
for x, yl in ((cc_b, 66.6), (vss_b, Y_VSS)):                  # grounded bottom plates
    via(x, YP, "M3", "M4")
    vw("M3", x, yl, YP)
    via(x, yl, "M1", "M3")

# ---------------------------------------------------------------- H-bridge halves
# SENSE on the left, BAL its mirror image about the axis, both just under the SUM1 rail so
# that SUM1 leaves each half by a short vertical on its inner side. The mirror keeps each
# device's place: the rail finger to VDDA (Ph1 on SENSE, Ph3 on BAL) faces the edge, the one
# to VSS the axis. The phase lines rise on the outer side, with the half's VSS line between
# them and the rest; each half has its own ptap and NWell tap.


def half(node, ph_vdda, ph_vss, s):
    def X(x, wid=0.0):                                         # left edge of a mirrored box
        return HX + x if s > 0 else 2 * AX - HX - x - wid

    def R(lst):
        return lst if s > 0 else lst[::-1]
    y_n, y_p = HY + 2.0, HY + 9.5                              # NMOS and PMOS active bottoms
    rn = Mos("nmos", X(10.0, 1.32), y_n, 2, 0.13, 2, R(["VDDA", node, "VSS"]), R([ph_vdda, ph_vss]),
             {ph_vdda: 0.5, ph_vss: 1.05}, {node: y_n + 0.5, "VDDA": y_n - 0.7}, rail={"VSS": HY - 0.2})
    sn = Mos("nmos", X(12.5, 0.98), y_n, 4, 0.3, 1, R([node, "SUM1"]), ["P24"], {"P24": 0.5},
             {node: y_n + 0.5, "SUM1": y_n + 3.0})
    rp = Mos("pmos", X(10.0, 1.32), y_p, 2, 0.13, 2, R(["VDDA", node, "VSS"]),
             R([ph_vdda + "B", ph_vss + "B"]), {ph_vdda + "B": 0.5, ph_vss + "B": 1.05},
             {node: y_p + 0.5, "VSS": y_p - 0.5}, rail={"VDDA": y_p - 1.2})
    sp = Mos("pmos", X(12.5, 1.66), y_p, 8, 0.3, 2, [node, "SUM1", node], ["P24B"] * 2,
             {"P24B": 0.5}, {node: y_p + 0.5, "SUM1": y_p + 3.0})  # XSA2P/XBA2P 8/0.3 um as 2 x 4 um
    tap("p", X(7.4, 7.6), HY - 0.6, X(7.4, 7.6) + 7.6, HY + 0.2)
    box("NWell", X(8.0, 8.0), y_p - 1.9, X(8.0, 8.0) + 8.0, y_p + 5.7)
    tap("n", X(8.4, 6.6), y_p - 1.5, X(8.4, 6.6) + 6.6, y_p - 0.9)
    for dev, net, x in ((rn, ph_vdda, 1.6), (rn, ph_vss, 2.4), (sn, "P24", 3.2),
                        (rp, ph_vdda + "B", 4.0), (rp, ph_vss + "B", 4.8), (sp, "P24B", 5.6)):
        dev.ext(net, X(x))
        ctrl(net, X(x), dev.bar[net][2])
    for y in (y_n + 0.5, y_p + 0.5):                           # the node: NMOS and PMOS sides
        hw("M2", X(9.4), X(12.7), y)
        via(X(9.4), y, "M2", "M3")
    vw("M3", X(9.4), y_n + 0.5, y_p + 0.5)
    label(node, "M2", X(9.4), y_p + 0.5)
    hw("M2", X(8.6), X(10.2), y_n - 0.7)                       # VDDA: NMOS rail device, ntap
    via(X(8.6), y_n - 0.7, "M2", "M3")
    via(X(8.6), y_p - 1.2, "M1", "M3")
    vw("M3", X(8.6), y_n - 0.7, Y_VDD)                         # to the bridge's VDDA line (M5)
    via(X(8.6), Y_VDD, "M3", "M5")
    hw("M2", X(7.8), X(11.3), y_p - 0.5)                       # VSS: PMOS rail device, ptap, rail
    via(X(7.8), y_p - 0.5, "M2", "M3")
    via(X(7.8), HY - 0.2, "M1", "M3")
    vw("M3", X(7.8), Y_BVSS, y_p - 0.5)                        # to the bridge's VSS line (M4)
    via(X(7.8), Y_BVSS, "M3", "M4")
    for y in (y_n + 3.0, y_p + 3.0):                           # SUM1: inner side, up to its rail
        hw("M2", X(13.3), X(14.6), y)
        via(X(14.6), y, "M2", "M3")
    vw("M3", X(14.6), y_n + 3.0, Y_SUM)
    via(X(14.6), Y_SUM, "M3", "M4")


half("SENSE", "P1", "P3", 1)
half("BAL", "P3", "P1", -1)
hw("M5", HX + 8.6, 2 * AX - HX - 8.6, Y_VDD, 1.0)              # the bridge's VDDA line, joined on the axis
hw("M4", HX + 7.8, 2 * AX - HX - 7.8, Y_BVSS, 0.6)             # the bridge's VSS line, joined on the axis
# Antenna protection (XAD*): one 32-finger NMOS under the VSS rail, gates and sources on
# VSS (the source strips run up to the rail and down to the gate bar), each control line's
# drain strip between two VSS strips, dropping on Metal3 to its track. x 72-90, clear of
# PDA's rise at 67.6 and the VSS drop on the axis. Its drains are n+ junctions on switching
# lines 5.5 um below OTA1's bias diodes (MB2, MB4, MB6 at y 27): a ptap ring closes round
# it with the VSS rail as its top side, so the carriers that a line's edge pushes into the
# substrate are taken up by taps on all four sides, not only on the OTA's.
TIE_X, TIE_Y = 72.0, 20.5                                      # active 20.5-21.5, gate bar at 20.0
st = ["VSS"]
for n in CTRL:
    st += [n, "VSS"]
tie = Mos("nmos", TIE_X, TIE_Y, 32.0, 0.13, 32, st, ["VSS"] * 32, {"VSS": 0.5},
          bus={n: TIE_Y + 0.5 for n in CTRL}, rail={"VSS": Y_VSS}, flip=True)
for x0, y0, x1, y1 in ((70.8, 18.7, 89.8, 19.3),                # bottom of the ring
                       (70.8, 19.3, 71.4, Y_VSS - 0.4),          # left, up to the rail
                       (89.2, 19.3, 89.8, Y_VSS - 0.4)):         # right, up to the rail
    tap("p", x0, y0, x1, y1)
for x0 in (70.8, 89.2):                                         # the sides' Metal1 joined to
    box("M1", x0 + 0.02, 18.72, x0 + 0.58, Y_VSS)               # the bottom's and the rail's
for i, n in enumerate(CTRL):
    x = tie.sx[2 * i + 1]
    via(x, TIE_Y + 0.5, "M2", "M3")
    vw("M3", x, YC[n], TIE_Y + 0.5)
    via(x, YC[n], "M3", "M4")
    TAPS[n].append(x)
ctrl_lines()

# ---------------------------------------------------------------- output
finish("csa1_core", globals().get("png"))
