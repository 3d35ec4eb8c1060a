# balbank layout: the leaf of cells/balbank.spice drawn with the kit's PCells (SG13_dev), the
# kit's sg13g2_inv_1 and explicit wires. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/balbank.py
# writes build/layout/balbank.gds; with -rd png=FILE it also draws the plot for the datasheet.
#
# Floor plan (um; 237 x 181):
#   x 0-92,    y 19-144  TRIM array: 7 x 9 units of 8.11 um (100 fF) in common centroid about
#                        the centre unit (TRIM0), TRIM5's 32 units outside; a ring of dummy
#                        units, two places of its bottom row C_fix's 100 fF units
#   x 92-237,  y 0-181   large array: 5 x 6 units of 23.04 um (800 fF) in columns C_fix |
#                        RANGE | C_fix | RANGE | C_fix, RANGE0 in the middle rows, RANGE1 above
#                        and below: mirror-symmetric about the vertical axis; a ring of dummies
#                        8.11 um deep (the same gap and facing edge as a unit), two spare units
#   x 0-91,    y 0-16    switch row under the TRIM array, one 11.2 um slice per bit in bit
#                        order TRIM0..TRIM5, RANGE0, RANGE1: inverter (VDDD), pull-down and
#                        NMOS half of the TG (ptap rail), PMOS half in the VDDA NWell strip
#   BAL                  one 1.2 um Metal4 strap along both arrays: y 17.5 between the switch
#                        row and the TRIM array, y 9 under the large array's bottom dummies
# Both arrays lie on one Metal5 sheet, which joins the bottom plates and is tied to VSS.
# Every unit's top plate leaves through the same TopMetal1 strap, 1.84 um into the channel
# below it, onto a Metal5 island in a hole of the sheet (TopVia1) and down to a Metal3 trunk:
# one trunk per net and column, under the sheet, down to the net's Metal4 bus under the
# bottom dummy row.
# A C_fix column is one TopMetal1 chain (each unit's strap bridges to the unit below) with
# one trunk to BAL, which keeps BAL's wiring short. A dummy's strap lands on the sheet
# itself: both plates on VSS.
# Metals: M1 device wiring, M2 device buses, M3 vertical, M4 horizontal buses, BAL and the
# RANGE units' plates, M5 the bottom-plate sheet, TopMetal1 the top plates.
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from prims import *  # noqa: E402,F401,F403  (box, hw, vw, via, label, tap, Mos, ly)
import prims  # noqa: E402

start("balbank")
top = prims.top

# ---------------------------------------------------------------- unit capacitors
U_T, U_R = 8.11, 23.04           # TRIM and C_fix units (cells/balbank.spice)
# TRIM0's unit: its switch, bus and trunk serve one unit, not two as TRIM1's do, so at 8.11 um
# TRIM0 held ~7.6 fF more than half of TRIM1 (C_bal(1) - C_bal(0) 117.7 fF against 220.1 / 2
# at tt) and every even-to-odd step was the bank's largest. Its MIM is drawn 7.79 um, about
# the same centre (the centroid stays at the array's centre; strap and trunk in place), so
# that its MIM plus its wiring is half of TRIM1's at each corner (bench bank_steps:
# 110.1 / 110.0 fF at tt, 119.2 / 119.9 at ss_cold, 101.1 / 100.2 at ff_hot).
U_T0 = 7.79
# A TRIM unit carries more wire per fF than a RANGE unit (its plate's edge, strap, island
# and trunk share over 100 fF, not 800 fF): 31 TRIM units of bits 0-4 hold ~130 fF more
# wiring than the 4 units of RANGE0. Each RANGE unit gets it back as wiring too: a Metal4
# plate under its bottom plate (Metal4-Metal5, ~76 aF/um2), joined to its island, so that a
# RANGE bit has the TRIM array's wiring per fF at every MIM corner. PLATE: the plate's
# height (um) under a RANGE0 and a RANGE1 unit, set on the extraction (bench bank_steps):
# 5.4 fF/um on RANGE0, 12.3 fF/um on RANGE1. Set again with the smaller TRIM0 (20.8 and 20.4
# before), which lowered bits 0-4 by 7.5 fF and raised each RANGE carry by as much: the
# carries 31 -> 32, 63 -> 64, 95 -> 96 and 127 -> 128 now lie at 0.87 to 1.07 mean steps at
# the three corners, under the bank's largest step (1.09, from the coupling between the
# TRIM buses and trunks, TRIM2 turning on with TRIM5 on).
PLATE = {"0": 19.55, "1": 19.3}
D_W = 8.11                       # depth of the large array's ring dummies
CH = 3.35                        # channel under each unit row: strap, island, sheet
_holes = pya.Region()


def sheet(x0, y0, x1, y1):
    """Metal5 sheet joining the bottom plates, less the islands' holes."""
    r = pya.Region(pya.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    top.shapes(ly.layer(*prims.GDS["M5"])).insert(r - _holes)


# ---------------------------------------------------------------- TRIM array
# rows from the top; digit = TRIM bit. Centre unit TRIM0; TRIM1 above and below it; TRIM2 on
# the diagonals; TRIM3 and TRIM4 in the next ring; TRIM5's 32 units outside. Every bit is
# symmetric about both axes (common centroid at the centre unit).
TMAP = ["5555555",
        "5544455",
        "5434345",
        "5421245",
        "5330335",
        "5421245",
        "5434345",
        "5544455",
        "5555555"]
XS0, YS0 = 0.6, 21.0             # lower left of the ring's corner unit
PX_T, PY_T = U_T + 2.2, U_T + 3.3
# TRIM buses, M4 under the bottom dummies; TRIM4's and TRIM5's apart
YB_T = {b: 21.8 + 1.3 * k for k, b in enumerate([4, 1, 5, 0, 3, 2])}
# trunk order in a column, by the bits it holds: no TRIM4 trunk beside a TRIM5 trunk, no bit
# below two higher ones (a coupling to a higher bit makes a step depend on that bit's state)
ORDER = {(5,): [5], (3, 4, 5): [5, 3, 4], (2, 3, 4, 5): [5, 3, 4, 2], (0, 1, 4, 5): [5, 1, 0, 4]}


def tslots(bits):
    """Trunk places in a column (um from the unit's left edge), one per bit, in ORDER."""
    bits = ORDER[tuple(sorted(bits))]
    n = len(bits)
    if n == 1:
        return {bits[0]: U_T / 2}
    return {b: 1.1 + i * (U_T - 2.2) / (n - 1) for i, b in enumerate(bits)}


# Two places of the ring's bottom row, mirror images about the axis, hold C_fix's 100 fF
# units (cells/balbank.spice); C_fix is drawn 0.6 pF short of 13.6 pF, which the bank's own
# wiring at BAL makes up
CF_T = (2, 6)
cf_isl = []
t_isl = {}                                                      # (col, bit) -> islands
for i in range(9):
    for j in range(11):
        x, y = XS0 + i * PX_T, YS0 + j * PY_T
        if i in (0, 8) or j in (0, 10):
            if j == 0 and i in CF_T:                            # C_fix's 100 fF units
                cf_isl.append(unit(x, y, U_T, U_T, U_T / 2, "BAL", _holes))
                xs = g(x + U_T / 2)                             # the hole opens the sheet's edge
                _holes.insert(pya.Box(round((xs - 0.61) * 1000), round((YS0 - 2.1) * 1000),
                                      round((xs + 0.61) * 1000), round((y - 0.6) * 1000)))
                continue
            unit(x, y, U_T, U_T, U_T / 2, None, _holes)
            continue
        c, b = i - 1, int(TMAP[9 - j][i - 1])
        src = c if c <= 3 else 6 - c                            # mirror image about the axis
        xt = tslots({int(r[src]) for r in TMAP})[b]
        if c > 3:
            xt = U_T - xt
        if b == 0:                                              # the smaller TRIM0 unit:
            d = (U_T - U_T0) / 2                                # strap and trunk in place
            t_isl.setdefault((c, b), []).append(unit(x + d, y + d, U_T0, U_T0, xt - d,
                                                     "CTRIM0", _holes))
            continue
        t_isl.setdefault((c, b), []).append(unit(x, y, U_T, U_T, xt, f"CTRIM{b}", _holes))
XS1 = XS0 + 8 * PX_T + U_T                                       # right edge of the ring
YS1 = YS0 + 10 * PY_T + U_T
sheet(XS0 - 0.6, YS0 - 1.95, XS1 + 0.6, YS1 + 0.6)
_holes = pya.Region()

# ---------------------------------------------------------------- large array
# rows from the top; B = C_fix (BAL), 0/1 = RANGE0/RANGE1, D = spare dummy units
LMAP = ["B1D1B",
        "B1D1B",
        "B0B0B",
        "B0B0B",
        "B1B1B",
        "B1B1B"]
NETL = {"B": "BAL", "0": "CRANGE0", "1": "CRANGE1"}   # D: None
LSLOT = [{"B": U_R / 2}, {"1": 6.0, "0": 17.5}, {"B": U_R / 2, "D": U_R / 2}]  # trunks, cols 0-2
XL0, YL0 = XS0 + 9 * PX_T - 2.2 + 1.5, 2.0
GX_L = 2.0                        # 2 um, not 1.4: less BAL on a RANGE unit beside it
colx = [XL0] + [XL0 + D_W + GX_L + k * (U_R + GX_L) for k in range(5)]
colx.append(colx[-1] + U_R + GX_L)
rowy = [YL0] + [YL0 + D_W + CH + k * (U_R + CH) for k in range(6)]
rowy.append(rowy[-1] + U_R + CH)
l_isl = {}                                                      # (col, net) -> islands
for i in range(7):
    for j in range(8):
        w = D_W if i in (0, 6) else U_R
        l = D_W if j in (0, 7) else U_R
        if i in (0, 6) or j in (0, 7):
            unit(colx[i], rowy[j], w, l, w / 2, None, _holes)
            continue
        c, ch = i - 1, LMAP[6 - j][i - 1]
        src = c if c <= 2 else 4 - c
        xt = LSLOT[src][ch] if c <= 2 else U_R - LSLOT[src][ch]   # mirror image about the axis
        ux, uy = g(colx[i]), g(rowy[j])
        if ch == "B" and j > 1:                                  # C_fix: bridged to the unit below
            top.insert(pya.DCellInstArray(cmim(U_R, U_R).cell_index(),
                                          pya.DTrans(pya.DVector(ux, uy))))
            box("TM1", ux + xt - 0.82, g(rowy[j - 1]) + U_R - 0.6, ux + xt + 0.82, uy + 0.6)
            continue
        isl = unit(ux, uy, U_R, U_R, xt, NETL.get(ch), _holes)
        if isl:
            l_isl.setdefault((c, ch), []).append(isl)
        if ch in PLATE:                                          # RANGE: the Metal4 plate
            other = "0" if ch == "1" else "1"
            xf = ux + (LSLOT[src][other] if c <= 2 else U_R - LSLOT[src][other])
            y0, y1 = uy + 0.5, uy + 0.5 + PLATE[ch]
            crossed = any(LMAP[6 - jj][c] == other for jj in range(j + 1, 7))
            if crossed:                                          # a slot over the other
                box("M4", ux + 0.5, y0, xf - 3.0, y1)            # bit's trunk, bridged
                box("M4", xf + 3.0, y0, ux + U_R - 0.5, y1)
                box("M4", xf - 3.0, y1 - 0.6, xf + 3.0, y1)
            else:
                box("M4", ux + 0.5, y0, ux + U_R - 0.5, y1)
            box("M4", isl[0] - 0.2, isl[1], isl[0] + 0.2, y0)   # neck to the island's pad
XL1, YL1 = colx[6] + D_W, rowy[7] + D_W
sheet(XL0 - 0.6, YL0 - 1.95, XL1 + 0.6, YL1 + 0.6)
# The TRIM array's sheet and the large array's are one: Metal5 fills the 0.3 um between them
# along the TRIM sheet's height. Apart, they would be two lines wider than 10 um facing each
# other over more than 10 um, which M5.f keeps 0.6 um apart, and neither can give up any of
# its 0.6 um around its MIMs (MIM.c) without moving an array.
box("M5", XS1 + 0.6, YS0 - 1.95, XL0 - 0.6, YS1 + 0.6)

# ---------------------------------------------------------------- switch row
# one slice per bit: (port, TG width n = p, um)
BITS = [("TRIM0", 0.3), ("TRIM1", 0.3), ("TRIM2", 0.3), ("TRIM3", 0.3), ("TRIM4", 0.5),
        ("TRIM5", 1.0), ("RANGE0", 1.0), ("RANGE1", 2.0)]
SL = 11.2                         # slice pitch (the row's heights: prims, bit_switch)
Y_BAL = 17.5                      # BAL strap, M4, 1.2 um, under the switch row's top
Y_BALL = 9.0                      # ... and under the large array's bottom dummies
X_BALJ = XL0 - 0.8                # where it steps down (M3)
YB_R = {"0": 3.0, "1": 7.0}       # RANGE buses, M4 under the large array's bottom ring,
Y_SH = 5.0                        # a VSS line between them (M4, on the sheet)

lib = pya.Layout()
lib.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
inv = ly.create_cell("sg13g2_inv_1")
inv.copy_tree(lib.cell("sg13g2_inv_1"))

XR = XL0 - 0.1                     # right end of the ptap rail, under the large sheet
box("Activ", 0.1, Y_VSS - 0.15, XR, Y_VSS + 0.15)               # ptap rail, VSS: contacts
box("pSD", 0.07, Y_VSS - 0.18, XR + 0.03, Y_VSS + 0.18)         # between the inverters,
box("M1", 0.1, Y_VSS - 0.22, XR, Y_VSS + 0.22)                  # whose own taps lie in it
for k in range(9):                                              # inverter k at 1.3 + SL k
    tap("p", 0.1 if k == 0 else 1.3 + SL * (k - 1) + 1.84, Y_VSS - 0.15,
        1.3 + SL * k - 0.4 if k < 8 else XR, Y_VSS + 0.15)
label("VSS", "M1", 0.4, Y_VSS)
box("M1", 0.5, Y_VDDD - 0.22, 90.6, Y_VDDD + 0.22)              # VDDD rail of the inverters
box("NWell", 0.5, 0.33, 90.6, 2.75)                             # their NWell, VDDD
label("VDDD", "M1", 0.7, Y_VDDD)
box("NWell", 0.5, YN + 3.0, 90.6, Y_NT + 0.6)                   # PMOS strip, VDDA
tap("n", 0.8, Y_NT - 0.3, 90.3, Y_NT + 0.3)
label("VDDA", "M1", 1.0, Y_NT)

x_c = {}
for k, (name, w) in enumerate(BITS):
    xs = 1.0 + SL * k
    xc = next(xs + d for d in (7.0, 6.4, 7.6, 6.0)                # clear of the array's trunks
              if all(abs(xs + d - isl[0][0]) > 0.6 for isl in t_isl.values()))
    xb = bit_switch(inv, xs, w, name, xc, "BAL")
    # BAL up to its strap
    vw("M3", xb, Y_NB, Y_BAL)
    via(xb, Y_BAL, "M3", "M4")
    x_c[name] = xc
    if name.startswith("TRIM"):
        b = int(name[4:])
        vw("M3", xc, Y_NC, YB_T[b])
        via(xc, YB_T[b], "M3", "M4")
    else:
        r = name[5:]
        vw("M3", xc, min(Y_NC, YB_R[r]), Y_PC)
        via(xc, YB_R[r], "M3", "M4")

# ---------------------------------------------------------------- trunks and buses
m3_lines = []                                                   # (x, y0, y1) in the TRIM band
for (c, b), isl in sorted(t_isl.items()):
    x = isl[0][0]
    y1 = max(y for _, y in isl)
    vw("M3", x, YB_T[b], y1)
    via(x, YB_T[b], "M3", "M4")
    m3_lines.append((x, YB_T[b], y1, f"trunk {c}/{b}"))
for b in range(6):
    xs_ = [isl[0][0] for (c, bb), isl in t_isl.items() if bb == b] + [x_c[f"TRIM{b}"]]
    hw("M4", min(xs_), max(xs_), YB_T[b])
    m3_lines.append((x_c[f"TRIM{b}"], Y_NC, YB_T[b], f"slice {b}"))
for a in m3_lines:                                              # no two M3 verticals touch
    for o in m3_lines:
        if a is not o and abs(a[0] - o[0]) < 0.51 and a[1] < o[2] and o[1] < a[2]:
            raise AssertionError(f"M3 lines meet: {a} {o}")

x_bal = [1.0 + 8.2]                                             # slice 0's BAL line
for (c, ch), isl in sorted(l_isl.items()):
    x = isl[0][0]
    ys = [y for _, y in isl]
    yb = Y_BALL if ch == "B" else YB_R[ch]
    vw("M3", x, min(ys + [yb]), max(ys + [yb]))
    via(x, yb, "M3", "M4")
    if ch == "B":
        x_bal.append(x)
for r in ("0", "1"):
    xs_ = [isl[0][0] for (c, ch), isl in l_isl.items() if ch == r] + [x_c[f"RANGE{r}"]]
    hw("M4", min(xs_), max(xs_), YB_R[r])
xs_ = [isl[0][0] for (c, ch), isl in l_isl.items() if ch != "B"] + [x_c["RANGE0"]]
hw("M4", min(xs_) + 1.0, max(xs_), Y_SH)                        # shield between the RANGE buses
for x in range(int(XL0) + 2, int(max(xs_)), 20):
    via(x, Y_SH, "M4", "M5")
for xs, yi in cf_isl:                                            # C_fix's ring units
    vw("M3", xs, Y_BAL, yi)
    via(xs, Y_BAL, "M3", "M4")
hw("M4", min(x_bal[:1]), X_BALJ, Y_BAL, 1.2)                    # BAL strap
vw("M3", X_BALJ, Y_BALL, Y_BAL)
via(X_BALJ, Y_BAL, "M3", "M4")
via(X_BALJ, Y_BALL, "M3", "M4")
hw("M4", X_BALJ, max(x_bal), Y_BALL, 1.2)
label("BAL", "M4", 40.0, Y_BAL)

# ---------------------------------------------------------------- the sheet to VSS
vw("M3", 0.4, Y_VSS, YS0 - 0.9)                                 # at the TRIM array
via(0.4, Y_VSS, "M1", "M3")
via(0.4, YS0 - 0.9, "M3", "M5")
box("M1", XL0 - 0.55, 0.8, XL0 - 0.05, Y_VSS + 0.22)            # at the large array
via(XL0 - 0.3, 1.0, "M1", "M5")

finish("balbank", globals().get("png"))
