# csa2 layout: the leaf of cells/csa2.spice drawn with the kit's PCells (SG13_dev) and
# explicit wires. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/csa2.py
# writes build/layout/csa2.gds; with -rd png=FILE it also draws the plot for the datasheet.
#
# Floor plan (um; the input pair's axis at x = 30):
#   y 34-70.5  MIM row: C_C (N1 top, NZ bottom) | C_AMP2 (X top, OUT2 bottom), side by side,
#              plate contacts on the lower edge: N1 right above the mirror, X right above RST2
#   y 23-31    the OUT2 rail (M4), RST2 (XMRN | XMRP) under X's contact, the nulling
#              resistor RZ lying under C_C's NZ contact
#   y 15.6-23  PMOS in one NWell with the ntap rail on top: power-down, XMP0 and XMPB on the
#              left, the mirror XM3/XM4 interdigitated on the axis, XMPD1 beside it, XM6
#   y 8.9-14   the input pair XM1/XM2 (ABBA, a dummy finger at each end) over its ptap
#   y 0.6-8.2  NMOS on one NB gate bar: XMND0, XMNB, the tail XMN5 on the axis, the sink XMN7;
#              VSS is the ptap rail at y 1
# Metals: M1 gate bars and taps, M2 device buses (horizontal), M3 vertical, M4 the OUT2 rail
# and the MIM pads, M5 and TopMetal1 only in the MIMs. X and INN2 (the loop-break pair,
# joined in the top cell) end side by side at RST2, away from the R2/R2B gate bars, which
# leave to the sides. The schematic's ng is the drawn finger count.
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from prims import *  # noqa: E402,F401,F403  (box, hw, vw, via, label, tap, Mos, mim, ly)
import prims  # noqa: E402

AX = 30.0                        # axis of the input pair, the mirror and the tail
start("csa2")


# ---------------------------------------------------------------- rails
Y_VSS = 1.0
tap("p", 1.0, Y_VSS - 0.4, 79.0, Y_VSS + 0.4)                 # ptap rail, VSS
label("VSS", "M1", 1.5, Y_VSS)
Y_VDD = 22.2
box("NWell", 12.4, 15.6, 49.3, 22.81)
box("NWell", 45.6, 22.0, 48.4, 26.9)                          # RST2's PMOS, same well
tap("n", 12.8, Y_VDD - 0.3, 45.0, Y_VDD + 0.3)                # ntap rail, VDDA
label("VDDA", "M1", 13.3, Y_VDD)

# ---------------------------------------------------------------- MIM row
YM = 34.0
YP = YM - 3.0                                                  # the MIM pads' y (M4)
n1_t, nz_b = mim(2.0, YM, 36.5, 28.0, 4.0)                     # XCC N1 NZ: N1 over the axis
x_t, o2_b = mim(41.5, YM, 36.5, 4.0, 10.0)                     # XCAMP X OUT2
label("X", "M4", x_t, YP)

# ---------------------------------------------------------------- NMOS row (bars at y 8)
NY = 3.0
tail = Mos("nmos", AX - 2.53, NY, 9, 2, 2, ["VSS", "TAIL", "VSS"], ["NB"] * 2, {"NB": 0.5},
           {"TAIL": NY + 2.25}, rail={"VSS": Y_VSS})          # XMN5 9/2 um ng=2, on the axis
sink = Mos("nmos", AX + 3.53, NY, 16, 2, 4, ["VSS", "OUT2", "VSS", "OUT2", "VSS"], ["NB"] * 4,
           {"NB": 1.0}, {"OUT2": NY + 2.0}, rail={"VSS": Y_VSS})  # XMN7 16/2 um ng=4
nbd = Mos("nmos", AX - 6.21, NY, 4, 2, 1, ["VSS", "NB"], ["NB"], {"NB": 1.0},
          rail={"VSS": Y_VSS})                                 # XMNB, the NB diode
pd_n = Mos("nmos", AX - 8.02, NY, 0.5, 0.13, 1, ["VSS", "NB"], ["PDA"], {"PDA": 0.5},
           {"NB": NY - 0.9}, rail={"VSS": Y_VSS})              # XMND0
Y_NB = NY + 5.0
hw("M1", AX - 6.0, sink.x1 - 0.4, Y_NB)                        # NB gate bar: XMNB, XMN5, XMN7
pd_n.ext("PDA", AX - 9.0)
label("PDA", "M1", AX - 9.0, pd_n.bar["PDA"][2])

# ---------------------------------------------------------------- input pair
# 2 + 2 fingers of 2/1 um in one row, ABBA (A = XM1 at VCM on N1, B = XM2 at INN2 on ND),
# the common source TAIL between them; one dummy finger at each end, all of it on VSS
PY = 10.5
pair = Mos("nmos", AX - 2.91, PY, 8, 1, 4, ["N1", "TAIL", "ND", "TAIL", "N1"],
           ["VCM", "INN2", "INN2", "VCM"], {"VCM": 0.5, "INN2": 1.05},
           {"N1": PY + 0.4, "TAIL": PY + 1.0, "ND": PY + 1.6})
Y_PT = 9.2
tap("p", AX - 6.0, Y_PT - 0.3, AX + 6.0, Y_PT + 0.3)           # the pair's ptap
for xd in (AX - 4.89, AX + 3.21):
    Mos("nmos", xd, PY, 2, 1, 1, ["VSS", "VSS"], ["VSS"], {"VSS": 0.5}, rail={"VSS": Y_PT})
for x in (AX - 5.5, AX + 5.5):                                  # the pair's ptap to the rail
    via(x, Y_PT, "M1", "M3")
    vw("M3", x, Y_VSS, Y_PT)
    via(x, Y_VSS, "M1", "M3")
vw("M3", AX, tail.bus["TAIL"][2], pair.bus["TAIL"][2])         # TAIL: tail to the pair
via(AX, tail.bus["TAIL"][2], "M2", "M3")
via(AX, pair.bus["TAIL"][2], "M2", "M3")
via(AX - 2.2, pair.bar["VCM"][2], "M1", "M3")                  # VCM on an M3 stub
vw("M3", AX - 2.2, pair.bar["VCM"][2], 14.6)
label("VCM", "M3", AX - 2.2, 14.4)
X_INN = 44.5                                                   # INN2 ends beside X at RST2
pair.ext("INN2", X_INN)
via(X_INN, pair.bar["INN2"][2], "M1", "M3")
vw("M3", X_INN, pair.bar["INN2"][2], 23.2)
label("INN2", "M3", X_INN, 23.0)

# ---------------------------------------------------------------- PMOS row (bars at y 16.5)
QY = 17.0
mir = Mos("pmos", AX - 2.91, QY, 3, 1, 4, ["ND", "VDDA", "N1", "VDDA", "ND"], ["ND"] * 4,
          {"ND": 0.5}, {"N1": QY + 1.4}, rail={"VDDA": Y_VDD}, flip=True)
# XM3 (outer fingers, the ND diode) and XM4 (inner, on N1): 1.5/1 um each as 2 x 0.75 um
m6 = Mos("pmos", AX + 4.11, QY, 6, 1, 2, ["VDDA", "OUT2", "VDDA"], ["N1"] * 2, {"N1": 0.5},
         {"OUT2": QY + 2.3}, rail={"VDDA": Y_VDD}, flip=True)  # XM6 6/1 um as 2 x 3 um
pd1 = Mos("pmos", AX - 4.92, QY, 0.5, 0.13, 1, ["VDDA", "N1"], ["PDAB"], {"PDAB": 0.5},
          {"N1": QY + 1.4}, rail={"VDDA": Y_VDD}, flip=True)   # XMPD1
mp0 = Mos("pmos", AX - 11.18, QY, 4, 2, 2, ["VDDA", "IB2", "VDDA"], ["IB2"] * 2, {"IB2": 0.5},
          rail={"VDDA": Y_VDD}, flip=True)                     # XMP0 4/2 um as 2 x 2 um, diode
mpb = Mos("pmos", AX - 14.86, QY, 0.9, 2, 1, ["VDDA", "NB"], ["IB2"], {"IB2": 0.5},
          {"NB": QY + 1.6}, rail={"VDDA": Y_VDD}, flip=True)   # XMPB
pd0 = Mos("pmos", AX - 16.67, QY, 0.5, 0.13, 1, ["VDDA", "IB2"], ["PDAB"], {"PDAB": 0.5},
          {"IB2": QY + 1.6}, rail={"VDDA": Y_VDD}, flip=True)  # XMPD0
Y_PB = QY - 0.5
hw("M1", mpb.bar["IB2"][0], mp0.bar["IB2"][1], Y_PB)           # IB2 bar: XMPB, XMP0
label("IB2", "M1", AX - 10.0, Y_PB)
# ND: the pair's drain up to the mirror's diode bar; N1: the pair, XM4, XMPD1, XM6's gate
vw("M3", AX + 0.9, pair.bus["ND"][2], Y_PB)
pair.bext("ND", AX + 0.9)
via(AX + 0.9, pair.bus["ND"][2], "M2", "M3")
via(AX + 0.9, Y_PB, "M1", "M3")
Y_N1 = QY + 1.4
pair.bext("N1", AX - 0.9)
vw("M3", AX - 0.9, pair.bus["N1"][2], Y_N1)
via(AX - 0.9, pair.bus["N1"][2], "M2", "M3")
hw("M2", pd1.sx[1], AX + 3.5, Y_N1)
via(AX - 0.9, Y_N1, "M2", "M3")
m6.ext("N1", AX + 3.5)
via(AX + 3.5, Y_PB, "M1", "M3")
vw("M3", AX + 3.5, Y_PB, Y_N1)
via(AX + 3.5, Y_N1, "M2", "M3")
vw("M3", n1_t, Y_N1, YP)                                       # N1 up to C_C's top plate
via(n1_t, Y_N1, "M2", "M3")
via(n1_t, YP, "M3", "M4")
# NB: XMPB's drain down to the NB bar, XMND0's drain on the way
X_NB = mpb.sx[1]
pd_n.bext("NB", X_NB)
nbd.ext("NB", X_NB)
vw("M3", X_NB, pd_n.bus["NB"][2], mpb.bus["NB"][2])
via(X_NB, pd_n.bus["NB"][2], "M2", "M3")
via(X_NB, Y_NB, "M1", "M3")
via(X_NB, mpb.bus["NB"][2], "M2", "M3")
# IB2: XMPD0's drain over to the IB2 bar
X_IB = AX - 14.4
pd0.bext("IB2", X_IB)
via(X_IB, pd0.bus["IB2"][2], "M2", "M3")
vw("M3", X_IB, Y_PB, pd0.bus["IB2"][2])
via(X_IB, Y_PB, "M1", "M3")
# PDAB: the two power-down gates on one M2 line under the row
Y_PDB = 15.3
for dev, x in ((pd0, AX - 17.2), (pd1, AX - 5.1)):
    dev.ext("PDAB", x)
    via(x, Y_PB, "M1", "M2")
    vw("M2", x, Y_PDB, Y_PB)
hw("M2", AX - 17.2, AX - 5.1, Y_PDB)
label("PDAB", "M2", AX - 17.2, Y_PDB)

# ---------------------------------------------------------------- OUT2
Y_OUT = 28.5
X_O = AX + 8.2
m6.bext("OUT2", X_O)
vw("M3", X_O, sink.bus["OUT2"][2], Y_OUT)                      # XMN7, XM6 up to the OUT2 rail
via(X_O, sink.bus["OUT2"][2], "M2", "M3")
via(X_O, m6.bus["OUT2"][2], "M2", "M3")
via(X_O, Y_OUT, "M3", "M4")
hw("M4", 17.3, o2_b, Y_OUT)
vw("M4", o2_b, Y_OUT, YP)                                      # C_AMP2's bottom plate
label("OUT2", "M4", o2_b, Y_OUT)

# ---------------------------------------------------------------- RST2 under X's contact
# XMRN | XMRP side by side, X strips facing each other, gate bars below leaving sideways
TY = 24.5
rn = Mos("nmos", 43.0, TY, 1, 0.5, 1, ["OUT2", "X"], ["R2"], {"R2": 0.5},
         {"X": TY + 0.5, "OUT2": TY + 1.7}, flip=True)         # XMRN
rp = Mos("pmos", 46.0, TY, 1, 0.5, 1, ["X", "OUT2"], ["R2B"], {"R2B": 0.5},
         {"X": TY + 0.5, "OUT2": TY + 1.7}, flip=True)         # XMRP
hw("M2", rn.sx[1], rp.sx[0], TY + 0.5)                         # X: both strips, up to C_AMP2
via(x_t, TY + 0.5, "M2", "M3")
vw("M3", x_t, TY + 0.5, YP)
via(x_t, YP, "M3", "M4")
hw("M2", 42.6, rp.sx[1], TY + 1.7)                             # OUT2 up to its rail
via(42.6, TY + 1.7, "M2", "M3")
vw("M3", 42.6, TY + 1.7, Y_OUT)
via(42.6, Y_OUT, "M3", "M4")
rn.ext("R2", 42.2)
label("R2", "M1", 42.2, rn.bar["R2"][2])
rp.ext("R2B", 47.8)
label("R2B", "M1", 47.8, rp.bar["R2B"][2])

# ---------------------------------------------------------------- RZ under C_C's NZ contact
# rhigh 0.5/13 um lying along x: NZ end at the left (x 3.7), OUT2 end at the right (x 17.3)
rz = ly.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "13u", "b": "0"})
trz = pya.DTrans(pya.DTrans.R90, pya.DVector(17.0, 25.0))
prims.top.insert(pya.DCellInstArray(rz.cell_index(), trz))
rhigh_layers(rz, trz)
Y_RZ = 25.25
via(17.28, Y_RZ, "M1", "M4")
vw("M4", 17.3, Y_RZ, Y_OUT)
via(3.72, Y_RZ, "M1", "M3")
vw("M3", 3.72, Y_RZ, 29.6)
via(3.72, 29.6, "M3", "M4")
hw("M4", 3.72, nz_b, 29.6)
vw("M4", nz_b, 29.6, YP)

# ---------------------------------------------------------------- output
finish("csa2", globals().get("png"))
