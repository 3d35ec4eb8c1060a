# testbank layout: the leaf of cells/testbank.spice drawn with the kit's PCells (SG13_dev), the
# kit's sg13g2_inv_1 and explicit wires. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/testbank.py
# writes build/layout/testbank.gds; with -rd png=FILE it also draws the plot for the datasheet.
#
# Floor plan (um; 55.4 x 80.3, bounding box 0..55.38 x 0.25..80.58):
#   x 0-55,   y 21-81   unit array: 5 x 5 places of 9.075 um (125 fF); the inner 3 x 3 in common
#                       centroid about the centre unit (TEST0), TEST1 above and below it, TEST2
#                       on the four corners, a dummy left and right of TEST0; a ring of dummy
#                       units around it (both plates on VSS)
#   x 10-45,  y 0-16    switch row under the middle of the array, one 11.2 um slice per bit in
#                       bit order TEST0, TEST1, TEST2: inverter (VDDD), pull-down and NMOS half
#                       of the TG (ptap rail), PMOS half in the VDDA NWell strip
#   SENSE               one 1.2 um Metal4 strap at y 17.5, between the switch row and the array
# The array lies on one Metal5 sheet, the bottom plates joined and tied to VSS. Every unit's top
# plate leaves through the same TopMetal1 strap, 1.84 um into the channel below it, onto a Metal5
# island in a hole of the sheet (TopVia1) and down to a Metal3 trunk: one trunk per bit and
# column, under the sheet, down to the bit's Metal4 bus under the bottom dummy row. A dummy's
# strap lands on the sheet itself: both plates on VSS.
# Metals: M1 device wiring, M2 device buses, M3 vertical, M4 horizontal buses and SENSE, M5 the
# bottom-plate sheet, TopMetal1 the top plates.
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from prims import *  # noqa: E402,F401,F403  (box, hw, vw, via, label, tap, Mos, ly)
import prims  # noqa: E402

start("testbank")
top = prims.top

# ---------------------------------------------------------------- unit capacitors
U = 9.075                        # 125 fF unit (cells/testbank.spice)
PX, PY = U + 2.2, U + 3.4        # pitch: 2.2 um between columns, 3.4 um channel under each row:
#                                  the strap keeps 1.69 um (TM1.b 1.64) from the plate below,
#                                  whose TopMetal1 the PCell insets by only 0.125 um at this size
_cm = []
_holes = pya.Region()


def cmim():
    """One kit cmim PCell, placed 25 times."""
    if not _cm:
        _cm.append(ly.create_cell("cmim", "SG13_dev", {"w": f"{U:g}u", "l": f"{U:g}u"}))
    return _cm[0]


def unit(x, y, xt, net):
    """The unit with its lower left at (x, y); its top plate leaves through a TopMetal1 strap at
    x + xt into the channel below. net None: a dummy, whose strap lands on the VSS sheet;
    otherwise the strap lands on a Metal5 island in a hole of the sheet, with vias down to
    Metal3 there. Returns the island (x, y)."""
    x, y = g(x), g(y)
    top.insert(pya.DCellInstArray(cmim().cell_index(), pya.DTrans(pya.DVector(x, y))))
    xs, yi = g(x + xt), y - 1.21
    box("TM1", xs - 0.82, y - 1.84, xs + 0.82, y + 0.6)       # strap, 0.42 around the TopVia1
    box("TV1", xs - 0.21, yi - 0.21, xs + 0.21, yi + 0.21)
    if net is None:
        return None
    box("M5", xs - 0.4, yi - 0.4, xs + 0.4, yi + 0.4)         # island, 0.21 from the sheet
    _holes.insert(pya.Box(round((xs - 0.61) * 1000), round((y - 1.82) * 1000),
                          round((xs + 0.61) * 1000), round((y - 0.6) * 1000)))
    via(xs, yi, "M3", "M5")
    return (xs, yi)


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
XS0, YS0 = 0.6, 21.0             # lower left of the ring's corner unit
isl = {}                         # (column, bit) -> islands
for i in range(5):
    for j in range(5):
        x, y = XS0 + i * PX, YS0 + j * PY
        if i in (0, 4) or j in (0, 4):
            unit(x, y, U / 2, None)
            continue
        c, ch = i - 1, TMAP[3 - j][i - 1]
        if ch == "D":
            unit(x, y, U / 2, None)
            continue
        b = int(ch)
        isl.setdefault((c, b), []).append(unit(x, y, SLOT[c][b], f"CTEST{b}"))
XS1, YS1 = XS0 + 4 * PX + U, YS0 + 4 * PY + U                  # upper right of the ring
r = pya.Region(pya.Box(round((XS0 - 0.6) * 1000), round((YS0 - 1.95) * 1000),
                       round((XS1 + 0.6) * 1000), round((YS1 + 0.6) * 1000)))
top.shapes(ly.layer(*prims.GDS["M5"])).insert(r - _holes)       # the VSS sheet, less the holes

# ---------------------------------------------------------------- switch row
# one slice per bit: (port, TG width n = p, um; cells/testbank.spice)
BITS = [("TEST0", 0.3), ("TEST1", 0.6), ("TEST2", 1.2)]
SL = 11.2                         # slice pitch
Y_VDDD, Y_VSS = 0.72, 4.5         # inverter rails (the cell mirrored: VDDD below, VSS above)
YN, YP = 6.3, 10.4                # NMOS and PMOS active bottoms
Y_NC, Y_NB = 5.2, 5.8             # M2 buses under the NMOS row: bit node, SENSE
Y_PB, Y_PC = 12.9, 13.5           # M2 buses over the PMOS row: SENSE, bit node
Y_NT = 14.5                       # ntap strip (VDDA)
Y_S = 17.5                        # SENSE strap, M4, 1.2 um
YB = {0: 21.8, 1: 23.1, 2: 24.4}  # bit buses, M4 under the bottom dummy row (on the sheet)
OX = 10.4                         # the row's left end: centred under the array, which brings
                                  # TEST0's slice under the middle column (a short TEST0 bus)
XE = OX + 1.0 + SL * len(BITS) - 0.4   # right end of the row's rails

lib = pya.Layout()
lib.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
inv = ly.create_cell("sg13g2_inv_1")
inv.copy_tree(lib.cell("sg13g2_inv_1"))

box("Activ", OX + 0.1, Y_VSS - 0.15, XE, Y_VSS + 0.15)          # ptap rail, VSS: contacts
box("pSD", OX + 0.07, Y_VSS - 0.18, XE + 0.03, Y_VSS + 0.18)    # between the inverters,
box("M1", OX + 0.1, Y_VSS - 0.22, XE, Y_VSS + 0.22)             # whose own taps lie in it
for k in range(len(BITS) + 1):                                  # inverter k at OX + 1.3 + SL k
    tap("p", OX + (0.1 if k == 0 else 1.3 + SL * (k - 1) + 1.84), Y_VSS - 0.15,
        OX + 1.3 + SL * k - 0.4 if k < len(BITS) else XE, Y_VSS + 0.15)
label("VSS", "M1", OX + 0.4, Y_VSS)
box("M1", OX + 0.5, Y_VDDD - 0.22, XE, Y_VDDD + 0.22)           # VDDD rail of the inverters
box("NWell", OX + 0.5, 0.33, XE, 2.75)                          # their NWell, VDDD
label("VDDD", "M1", OX + 0.7, Y_VDDD)
box("NWell", OX + 0.5, YN + 3.0, XE, Y_NT + 0.6)                # PMOS strip, VDDA
tap("n", OX + 0.8, Y_NT - 0.3, XE - 0.3, Y_NT + 0.3)
label("VDDA", "M1", OX + 1.0, Y_NT)

trunks = [p[0][0] for p in isl.values()]
x_c, x_s = {}, []
for k, (name, w) in enumerate(BITS):
    xs = OX + 1.0 + SL * k
    T, TB, C = name, name + "B", "C" + name
    top.insert(pya.DCellInstArray(inv.cell_index(),
                                  pya.DTrans(pya.DTrans.M0, pya.DVector(g(xs + 0.3), Y_VSS))))
    xa, ya = xs + 0.3 + 0.4675, Y_VSS - 1.685                    # pin A
    xy, yy = xs + 0.3 + 0.97, Y_VSS - 2.5                        # pin Y
    x_t, x_tb, xb = xs + 0.77, xs + 1.9, xs + 8.2
    xc = next(xs + d for d in (7.0, 6.4, 7.6, 6.0)                # clear of the array's trunks
              if all(abs(xs + d - xt) > 0.6 for xt in trunks))
    # NMOS row: pull-down (left), TG NMOS (right); gate bars above, buses below
    pd = Mos("nmos", xs + 2.5, YN, 0.3, 0.13, 1, ["VSS", C], [TB], {TB: 0.5}, {C: Y_NC},
             rail={"VSS": Y_VSS})
    tn = Mos("nmos", xs + 5.0, YN, w, 0.13, 1, [C, "SENSE"], [T], {T: max(0.5, 1.45 - w)},
             {C: Y_NC, "SENSE": Y_NB})
    # PMOS row: TG PMOS, gate bar below, buses above
    tp = Mos("pmos", xs + 5.0, YP, w, 0.13, 1, [C, "SENSE"], [TB], {TB: 0.5},
             {"SENSE": Y_PB, C: Y_PC}, flip=True)
    pd.bext(C, xc)
    tn.bext(C, xc)
    tn.bext("SENSE", xb)
    tp.bext(C, xc)
    tp.bext("SENSE", xb)
    # T: port at the slice's foot, inverter input, TG NMOS gate
    tn.ext(T, x_t)
    via(x_t, ya, "M1", "M3")
    vw("M3", x_t, 0.4, tn.bar[T][2])
    via(x_t, tn.bar[T][2], "M1", "M3")
    label(T, "M3", x_t, 0.5)
    # TB: inverter output to the pull-down and the TG PMOS
    via(xy, yy, "M1", "M2")
    hw("M2", xy, x_tb, yy)
    via(x_tb, yy, "M2", "M3")
    pd.ext(TB, x_tb)
    tp.ext(TB, x_tb)
    vw("M3", x_tb, yy, tp.bar[TB][2])
    via(x_tb, pd.bar[TB][2], "M1", "M3")
    via(x_tb, tp.bar[TB][2], "M1", "M3")
    # bit node up to its bus, SENSE up to the strap
    for y in (Y_NC, Y_PC):
        via(xc, y, "M2", "M3")
    for y in (Y_NB, Y_PB):
        via(xb, y, "M2", "M3")
    vw("M3", xb, Y_NB, Y_S)
    via(xb, Y_S, "M3", "M4")
    vw("M3", xc, Y_NC, YB[k])
    via(xc, YB[k], "M3", "M4")
    x_c[k] = xc
    x_s.append(xb)

# ---------------------------------------------------------------- trunks and buses
m3 = [(x_c[b], Y_NC, YB[b], f"slice {b}") for b in YB]
for (c, b), p in sorted(isl.items()):
    x = p[0][0]
    assert all(abs(q[0] - x) < 1e-6 for q in p), (c, b, p)
    vw("M3", x, YB[b], max(y for _, y in p))
    via(x, YB[b], "M3", "M4")
    m3.append((x, YB[b], max(y for _, y in p), f"trunk {c}/{b}"))
for b in YB:
    xs_ = [p[0][0] for (c, bb), p in isl.items() if bb == b] + [x_c[b]]
    hw("M4", min(xs_), max(xs_), YB[b])
for a in m3:                                                    # no two M3 verticals touch
    for o in m3:
        if a is not o and abs(a[0] - o[0]) < 0.51 and a[1] < o[2] and o[1] < a[2]:
            raise AssertionError(f"M3 lines meet: {a} {o}")
hw("M4", min(x_s), max(x_s), Y_S, 1.2)                          # SENSE strap
label("SENSE", "M4", (min(x_s) + max(x_s)) / 2, Y_S)

# ---------------------------------------------------------------- the sheet to VSS
vw("M3", OX + 0.4, Y_VSS, YS0 - 0.9)
via(OX + 0.4, Y_VSS, "M1", "M3")
via(OX + 0.4, YS0 - 0.9, "M3", "M5")

finish("testbank", globals().get("png"))
