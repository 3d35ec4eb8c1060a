# testbank layout: the leaf of cells/testbank.spice drawn with the kit's PCells (SG13_dev), the
# kit's sg13g2_inv_1 and explicit wires. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/testbank.py
# writes build/layout/testbank.gds; with -rd png=FILE it also draws the plot for the datasheet.
#
# Floor plan (um; 65.4 x 90.5, bounding box 0..65.375 x 0.12..90.575):
#   x 0-65,   y 16-91   unit array: 5 x 5 places of 9.075 um (125 fF); the inner 3 x 3 in common
#                       centroid about the centre unit (TEST0), TEST1 above and below it, TEST2
#                       on the four corners, a dummy left and right of TEST0; a ring of dummy
#                       units around it (both plates on VSS). A VSS TopMetal1 mesh runs in every
#                       gap between units.
#   x 14-54,  y 0-15    switch row under the array, one slice per bit at the column pitch in the
#                       order TEST2, TEST0, TEST1: inverter (VDDD), pull-down and NMOS half of
#                       the TG (ptap rail), PMOS half in the VDDA NWell strip
#   SENSE               one 1.2 um Metal4 strap over the VDDD rail at the row's foot
# No bit node runs beside, crosses or faces another bit node or SENSE outside its own switch:
# a change of charge between two bit nodes would count only while exactly one of the two bits
# is on, and bend the line of C_T(k). The plates and straps face the VSS mesh, the bit nodes'
# Metal3 trunks in the middle column have a VSS Metal3 line between them, TEST2 joins its two
# columns above the others' trunks, TEST1 its slice below them, and SENSE leaves each slice
# downwards while the bit node leaves upwards.
# The array lies on one Metal5 sheet, the bottom plates joined and tied to VSS. Every unit's top
# plate leaves through the same TopMetal1 strap, 1.84 um into the channel below it, onto a Metal5
# island in a hole of the sheet (TopVia1) and down to a Metal3 trunk under the sheet. A dummy's
# strap lands on the sheet itself: both plates on VSS.
# Metals: M1 device wiring, M2 device buses, M3 vertical, M4 TEST1's jog, TEST2's bus, the
# ratio pads and SENSE, M5 the bottom-plate sheet, TopMetal1 the top plates and the VSS mesh.
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from prims import *  # noqa: E402,F401,F403  (box, hw, vw, via, label, tap, Mos, ly)
import prims  # noqa: E402

start("testbank")
top = prims.top

# ---------------------------------------------------------------- unit capacitors
U = 9.075                        # 125 fF unit (cells/testbank.spice)
GX, GY = 4.7, 6.65               # MIM to MIM between columns and rows: room for a 1.64 um VSS
#                                  TopMetal1 shield 1.655 um (TM1.b 1.64) from the plates (which
#                                  the PCell insets 0.125 um) and, in a row's channel, 1.65 um
#                                  below the straps of the row above
PX, PY = U + GX, U + GY          # pitch
SH = 1.64                        # shield width (TM1.a)
_holes = pya.Region()


# ---------------------------------------------------------------- unit array
# inner 3 x 3, rows from the top; digit = TEST bit, D = dummy. Every bit is symmetric about
# both axes through the centre unit (common centroid).
TMAP = ["212",
        "D0D",
        "212"]
# trunk places in each inner column (um from the unit's left edge): TEST2 in the middle of the
# outer columns; in the middle column TEST0 in the middle and TEST1 2.5 um right of it, so
# that one TEST1 trunk joins both TEST1 units and passes no island of TEST0
SLOT = [{2: U / 2}, {0: U / 2, 1: U / 2 + 2.5}, {2: U / 2}]
XS0, YS0 = 0.6, 18.0             # lower left of the ring's corner unit
isl = {}                         # (column, bit) -> islands
for i in range(5):
    for j in range(5):
        x, y = XS0 + i * PX, YS0 + j * PY
        if i in (0, 4) or j in (0, 4):
            unit(x, y, U, U, U / 2, None, _holes)
            continue
        c, ch = i - 1, TMAP[3 - j][i - 1]
        if ch == "D":
            unit(x, y, U, U, U / 2, None, _holes)
            continue
        b = int(ch)
        isl.setdefault((c, b), []).append(unit(x, y, U, U, SLOT[c][b], f"CTEST{b}", _holes))
XS1, YS1 = XS0 + 4 * PX + U, YS0 + 4 * PY + U                  # upper right of the ring
r = pya.Region(pya.Box(round((XS0 - 0.6) * 1000), round((YS0 - 1.95) * 1000),
                       round((XS1 + 0.6) * 1000), round((YS1 + 0.6) * 1000)))
top.shapes(ly.layer(*prims.GDS["M5"])).insert(r - _holes)       # the VSS sheet, less the holes

# the VSS shield mesh on TopMetal1: one line in every column gap and one in every row's channel
# (below the straps of the row above), so that every plate and strap faces VSS or its own net
# and every unit, active or dummy, sees the same surroundings; TopVia1 down to the sheet at each
# crossing and between them
xg = [XS0 + i * PX + U + GX / 2 for i in range(4)]              # column gaps' centres
yg = [YS0 + j * PY - 1.84 - 1.65 - SH / 2 for j in range(1, 5)]  # channels' shield centres
for x in xg:
    box("TM1", x - SH / 2, YS0, x + SH / 2, YS1)
    for j in range(5):
        yv = g(YS0 + j * PY + U / 2)
        box("TV1", x - 0.21, yv - 0.21, x + 0.21, yv + 0.21)
for y in yg:
    box("TM1", XS0, y - SH / 2, XS1, y + SH / 2)
    for x in xg:
        box("TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

# ---------------------------------------------------------------- switch row
# one slice per bit: (port, TG width n = p, um; cells/testbank.spice)
BITS = [("TEST0", 0.3), ("TEST1", 0.6), ("TEST2", 1.2)]
SL = 11.2                         # slice width (the row's heights: prims, bit_switch)
XC = 4.15                         # bit node's riser in the slice: between the pull-down and the
#                                   TG, so that no bit-node bus runs beside a SENSE bus
Y_S = Y_VDDD                      # SENSE strap, M4, 1.2 um, over the VDDD rail at the row's foot:
#                                   no bit node's riser crosses it
# slices left to right TEST2, TEST0, TEST1 at the column pitch: TEST2's riser is the trunk of
# the left TEST2 column, TEST0's the trunk of the middle column; TEST1 joins its trunk by a
# Metal4 jog under the bottom dummy row
ORDER = [2, 0, 1]
X_S = {b: g(XS0 + (p + 1) * PX + U / 2) - XC for p, b in enumerate(ORDER)}  # slice's left end
OX = X_S[ORDER[0]] - 1.0          # the row's left end
XE = X_S[ORDER[-1]] + SL - 0.4    # the row's right end
Y_J1 = YS0 + 1.0                  # TEST1's jog, under the bottom dummy row (on the sheet)
Y_T2 = YS0 + 4 * PY + 1.0         # TEST2's bus, under the top dummy row (on the sheet)

lib = pya.Layout()
lib.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
inv = ly.create_cell("sg13g2_inv_1")
inv.copy_tree(lib.cell("sg13g2_inv_1"))

box("Activ", OX + 0.1, Y_VSS - 0.15, XE, Y_VSS + 0.15)          # ptap rail, VSS: contacts
box("pSD", OX + 0.07, Y_VSS - 0.18, XE + 0.03, Y_VSS + 0.18)    # between the inverters,
box("M1", OX + 0.1, Y_VSS - 0.22, XE, Y_VSS + 0.22)             # whose own taps lie in it
x_inv = [X_S[b] + 0.3 for b in ORDER]                           # inverters' left ends
for k in range(len(x_inv) + 1):
    tap("p", OX + 0.1 if k == 0 else x_inv[k - 1] + 1.84, Y_VSS - 0.15,
        x_inv[k] - 0.4 if k < len(x_inv) else XE, Y_VSS + 0.15)
label("VSS", "M1", OX + 0.4, Y_VSS)
box("M1", OX + 0.5, Y_VDDD - 0.22, XE, Y_VDDD + 0.22)           # VDDD rail of the inverters
box("NWell", OX + 0.5, 0.33, XE, 2.75)                          # their NWell, VDDD
label("VDDD", "M1", OX + 0.7, Y_VDDD)
box("NWell", OX + 0.5, YN + 3.0, XE, Y_NT + 0.6)                # PMOS strip, VDDA
tap("n", OX + 0.8, Y_NT - 0.3, XE - 0.3, Y_NT + 0.3)
label("VDDA", "M1", OX + 1.0, Y_NT)

x_c, x_s = {}, []
for k, (name, w) in enumerate(BITS):
    xs = X_S[k]
    xb = bit_switch(inv, xs, w, name, xs + XC, "SENSE")
    # SENSE down to the strap at the foot; the bit node leaves upwards
    vw("M3", xb, Y_S, Y_PB)
    via(xb, Y_S, "M3", "M4")
    x_c[k] = xs + XC
    x_s.append(xb)

# ---------------------------------------------------------------- trunks, jog and bus
# Metal3 trunks under the sheet, one per bit and column, each from its highest island down.
# TEST0: the middle column's trunk runs straight down into slice 0.
# TEST1: the middle column's second trunk, 2.5 um right of TEST0's, with a VSS Metal3 line
#        between the two; at Y_J1 a Metal4 jog right to slice 1's riser.
# TEST2: the two outer trunks join on a Metal4 bus under the top dummy row; the left trunk
#        runs straight down into slice 2.
top_isl = {k: max(y for _, y in p) for k, p in isl.items()}
bot_isl = {k: min(y for _, y in p) for k, p in isl.items()}
x0 = isl[(1, 0)][0][0]
x1 = isl[(1, 1)][0][0]
x2l, x2r = isl[(0, 2)][0][0], isl[(2, 2)][0][0]
for (c, b), p in isl.items():
    assert all(abs(q[0] - p[0][0]) < 1e-6 for q in p), (c, b, p)
assert abs(x_c[0] - x0) < 1e-6 and abs(x_c[2] - x2l) < 1e-6, (x_c, x0, x2l)
vw("M3", x0, Y_NC, top_isl[(1, 0)])                             # TEST0
vw("M3", x1, Y_J1, top_isl[(1, 1)])                             # TEST1
via(x1, Y_J1, "M3", "M4")
hw("M4", x1, x_c[1], Y_J1)
via(x_c[1], Y_J1, "M3", "M4")
vw("M3", x_c[1], Y_NC, Y_J1)
xsh = (x0 + x1) / 2                                             # VSS line between them
vw("M3", xsh, YS0 - 1.5, top_isl[(1, 0)] + 1.0)
for y in (YS0 - 1.5, top_isl[(1, 0)] + 1.0):
    via(xsh, y, "M3", "M5")
vw("M3", x2l, Y_NC, Y_T2)                                       # TEST2
vw("M3", x2r, bot_isl[(2, 2)], Y_T2)
for x in (x2l, x2r):
    via(x, Y_T2, "M3", "M4")
hw("M4", x2l, x2r, Y_T2)
# ratio pads: a 1 um Metal4 stub under the sheet on TEST1's jog and on TEST2's bus, so that
# each bit's wiring and junctions to fixed nets go 1 : 2 : 4 with its units (TEST0's slice,
# riser and pull-down are a larger share of its one unit). Without them the extracted bank's
# steps at tt were D1 - 2 D0 = -1.42 fF and D2 - 4 D0 = -1.56 fF (line 0.58 fF); the stub
# extracts at about 0.21 fF/um to VSS. They trim the wiring as the extraction models it.
PAD_W = 1.0
PAD = {1: 6.9, 2: 7.15}       # um: +1.42 fF on TEST1, +1.56 fF on TEST2
box("M4", x_c[1], Y_J1 - PAD_W / 2, x_c[1] + PAD[1], Y_J1 + PAD_W / 2)
box("M4", x2r, Y_T2 - PAD_W / 2, x2r + PAD[2], Y_T2 + PAD_W / 2)
hw("M4", min(x_s), max(x_s), Y_S, 1.2)                          # SENSE strap
label("SENSE", "M4", (min(x_s) + max(x_s)) / 2, Y_S)

# ---------------------------------------------------------------- the sheet to VSS
vw("M3", OX + 0.4, Y_VSS, YS0 - 0.9)
via(OX + 0.4, Y_VSS, "M1", "M3")
via(OX + 0.4, YS0 - 0.9, "M3", "M5")

finish("testbank", globals().get("png"))
