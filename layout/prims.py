# Drawing primitives shared by the leaf scripts under layout/: kit layers, wires, stacked
# vias, substrate and well taps, one kit MOS PCell with its gate bars and buses (Mos), one
# MIM with its plate contacts (mim), the banks' unit capacitor (unit) and bit switch
# (bit_switch), and the output (GDS and the datasheet's PNG).
# A leaf script calls start(NAME) first and finish(NAME, png) last; every drawing call
# goes into that leaf's top cell. Run inside KLayout (`klayout -zz -r layout/NAME.py`).
import os
import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = None

GDS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
       "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
       "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = ["V1", "V2", "V3", "V4"]
W = 0.3                          # signal wire width on M2-M4 (0.055 enclosure of a 0.19 via)


def g(v):                        # onto the 5 nm grid
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1, t=None):
    b = pya.DBox(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1)))
    top.shapes(ly.layer(*GDS[layer])).insert(b if t is None else b.transformed(t))


def hw(layer, x0, x1, y, w=W):   # horizontal wire, ends covering a via at x0 and x1
    box(layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)


def vw(layer, x, y0, y1, w=W):   # vertical wire
    box(layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)


def via(x, y, lo, hi):
    """Stacked vias from metal lo to metal hi at (x, y), with landing pads between."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for i in range(i0, i1):
        box(CUTS[i], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for i in range(i0, i1 + 1):
        p = 0.155 if METALS[i] == "M1" else 0.195
        box(METALS[i], x - p, y - p, x + p, y + p)


def label(net, layer, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(net, pya.DTrans(pya.DVector(g(x), g(y)))))


def tap(kind, x0, y0, x1, y1):
    """Substrate tap (p, VSS) or NWell tap (n, VDDA): Activ, contacts on a 0.36 grid, Metal1."""
    box("Activ", x0, y0, x1, y1)
    if kind == "p":
        box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    else:
        box("NWell", x0 - 0.31, y0 - 0.31, x1 + 0.31, y1 + 0.31)
    nx, ny = int((x1 - x0 - 0.3) / 0.36) + 1, int((y1 - y0 - 0.3) / 0.36) + 1
    cx0 = (x0 + x1) / 2 - (nx - 1) * 0.18
    cy0 = (y0 + y1) / 2 - (ny - 1) * 0.18
    for i in range(nx):
        for j in range(ny):
            box("Cont", cx0 + 0.36 * i - 0.08, cy0 + 0.36 * j - 0.08,
                cx0 + 0.36 * i + 0.08, cy0 + 0.36 * j + 0.08)
    box("M1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)


class Mos:
    """One kit PCell (nmos/pmos) with its gate bars and source/drain buses.

    (x, y) is the lower left of the active; flip=True mirrors it about its centre line so
    that the gate bars lie below. strips: net of each source/drain column, left to right;
    gates: net of each finger. bars: {net: height of its Metal1 gate bar above the active};
    a strip whose net has a bar rises to it on Metal1 (a diode). bus: {net: y of its Metal2
    bus}; a bus beyond the active's free edge is reached by the strips on Metal1.
    rail: {net: y} strips running on Metal1 to a tap rail beyond the free edge."""

    def __init__(self, kind, x, y, w, l, ng, strips, gates, bars, bus=None, rail=None,
                 flip=False):
        self.cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        fw = w / ng
        self.t = pya.DTrans(pya.DTrans.M0, pya.DVector(g(x), g(y + fw))) if flip else \
            pya.DTrans(pya.DVector(g(x), g(y)))
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.t))
        sx, gx, act = self._read(fw)
        assert len(sx) == ng + 1 and len(gx) == ng, (kind, w, l, ng, sx, gx)
        self.x0, self.x1, self.fw, self.flip = x + act.left, x + act.right, fw, flip
        bus, rail = bus or {}, rail or {}
        self.bus, self.bar = {}, {}
        t = self.t
        for net, h in bars.items():          # gate bars: fingers rise to them, a contact each
            fs = [gx[i] for i in range(ng) if gates[i] == net]
            for (a, b) in fs:
                c = (a + b) / 2
                box("GatPoly", a, fw, b, fw + h + 0.15, t)
                box("GatPoly", min(a, c - 0.15), fw + h - 0.15, max(b, c + 0.15), fw + h + 0.15, t)
                box("Cont", c - 0.08, fw + h - 0.08, c + 0.08, fw + h + 0.08, t)
            c0, c1 = (fs[0][0] + fs[0][1]) / 2, (fs[-1][0] + fs[-1][1]) / 2
            xa = min(0.0, fs[0][0], c0 - 0.155) if net in strips else min(fs[0][0], c0 - 0.155)
            xb = max(fs[-1][1], c1 + 0.155)
            for i, n in enumerate(strips):
                if n == net:
                    xa, xb = min(xa, sx[i] - 0.08), max(xb, sx[i] + 0.08)
            box("M1", xa, fw + h - 0.15, xb, fw + h + 0.15, t)
            self.bar[net] = (x + xa, x + xb, self._gy(fw + h))
        for i, n in enumerate(strips):
            s = sx[i]
            if n in bars:                    # diode: the strip rises to its gate bar
                lower = [h for m, h in bars.items() if m != n and h < bars[n]]
                assert not lower, f"strip {n} would cross a lower bar"
                box("M1", s - 0.08, fw - 0.1, s + 0.08, fw + bars[n], t)
            if n in rail:                    # down to a tap rail
                ly_ = self._ly(rail[n])
                box("M1", s - 0.08, ly_, s + 0.08, 0.1, t)
            if n in bus:
                h = self._ly(bus[n])
                assert h < fw - 0.15, f"bus {n} on the gate side"
                if h - 0.155 < 0:
                    box("M1", s - 0.08, h - 0.155, s + 0.08, 0.1, t)
                box("M1", s - 0.115, h - 0.155, s + 0.115, h + 0.155, t)
                box("V1", s - 0.095, h - 0.095, s + 0.095, h + 0.095, t)
        for net, yb in bus.items():
            h = self._ly(yb)
            xs = [sx[i] for i, n in enumerate(strips) if n == net]
            xa, xb = min(xs) - 0.2, max(xs) + 0.2
            box("M2", xa, h - 0.15, xb, h + 0.15, t)
            self.bus[net] = (x + xa, x + xb, self._gy(h))
        self.gx = [(x + a, x + b) for a, b in gx]
        self.sx = [x + s for s in sx]

    def ext(self, net, x):
        """Carry the gate bar of net on Metal1 to x."""
        a, b, y = self.bar[net]
        box("M1", min(a, x - 0.155), y - 0.15, max(b, x + 0.155), y + 0.15)
        self.bar[net] = (min(a, x - 0.155), max(b, x + 0.155), y)

    def bext(self, net, x):
        """Carry the Metal2 bus of net to x."""
        a, b, y = self.bus[net]
        box("M2", min(a, x - 0.15), y - 0.15, max(b, x + 0.15), y + 0.15)
        self.bus[net] = (min(a, x - 0.15), max(b, x + 0.15), y)

    def _gy(self, h):                        # local height -> global y
        return g(self.t.disp.y - h if self.flip else self.t.disp.y + h)

    def _ly(self, y):                        # global y -> local height
        return (self.t.disp.y - y) if self.flip else (y - self.t.disp.y)

    def _read(self, fw):
        """Source/drain strip centres, gate extents and active box as the PCell drew them; the
        finger must be whole (contacts in every strip, finger width as asked)."""
        strips, gates, act, conts = set(), set(), None, []
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            for s in self.cell.shapes(li).each():
                if s.is_text():
                    continue
                b = s.dbbox()
                if (info.layer, info.datatype) == (8, 0):
                    strips.add(round((b.left + b.right) / 2, 3))
                elif (info.layer, info.datatype) == (5, 0):
                    gates.add((round(b.left, 3), round(b.right, 3)))
                elif (info.layer, info.datatype) == (1, 0) and (act is None or b.area() > act.area()):
                    act = b
                elif (info.layer, info.datatype) == (6, 0):
                    conts.append((b.left + b.right) / 2)
        strips = sorted(strips)
        assert abs(act.height() - fw) < 0.001, f"finger drawn {act.height()} um, asked {fw}"
        for s in strips:
            assert any(abs(c - s) < 0.01 for c in conts), f"no contact in strip at {s}"
        return strips, sorted(gates), act


def mim(x, y, s, top_dx, bot_dx):
    """cmim of s x s um with its lower left at (x, y). The top plate leaves through a
    TopMetal1 strap at x + top_dx onto a Metal5 island (TopVia1), the bottom plate through a
    Metal5 tab at x + bot_dx; both end on Metal4 pads at y - 3.0. Returns the pads' x."""
    c = ly.create_cell("cmim", "SG13_dev", {"w": f"{s:g}u", "l": f"{s:g}u"})
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(g(x), g(y)))))
    xt, xb = x + top_dx, x + bot_dx
    box("TM1", xt - 1.0, y - 3.9, xt + 1.0, y + 0.5)          # strap
    box("M5", xt - 0.7, y - 3.8, xt + 0.7, y - 2.2)           # island, 1.6 um from the plate
    box("TV1", xt - 0.21, y - 3.21, xt + 0.21, y - 2.79)
    box("M5", xb - 1.0, y - 3.8, xb + 1.0, y)                 # tab of the bottom plate
    for xx in (xt, xb):
        for dx in (-0.25, 0.25):
            box("V4", xx + dx - 0.095, y - 3.095, xx + dx + 0.095, y - 2.905)
        box("M4", xx - 0.6, y - 3.35, xx + 0.6, y - 2.65)
    return xt, xb


def rhigh_layers(cell, tr):
    """A rhigh's own nSD (7/0) and EXTBlock (111/0) repeated in the top cell, shape for
    shape (Magic writes rhigh without them; equal shapes keep pSD = nSD, Rhi.b)."""
    for lay in ((7, 0), (111, 0)):
        li = ly.layer(*lay)
        for sh in cell.shapes(li).each():
            top.shapes(li).insert(sh.dpolygon.transformed(tr))


# The banks' unit capacitors (balancing bank and test bank): kit cmim PCells on a Metal5 sheet
_mims = {}


def cmim(w, l):
    """One kit cmim PCell per size, placed many times."""
    if (w, l) not in _mims:
        _mims[(w, l)] = ly.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    return _mims[(w, l)]


def unit(x, y, w, l, xt, net, holes):
    """cmim w x l with its lower left at (x, y); its top plate leaves through a TopMetal1 strap
    at x + xt into the channel below. net None: a dummy, whose strap lands on the VSS sheet;
    otherwise the strap lands on a Metal5 island in a hole of the sheet (added to the Region
    holes), with vias down to Metal3 there. Returns the island (x, y)."""
    x, y = g(x), g(y)
    top.insert(pya.DCellInstArray(cmim(w, l).cell_index(), pya.DTrans(pya.DVector(x, y))))
    xs, yi = g(x + xt), y - 1.21
    box("TM1", xs - 0.82, y - 1.84, xs + 0.82, y + 0.6)       # strap, 0.42 around the TopVia1
    box("TV1", xs - 0.21, yi - 0.21, xs + 0.21, yi + 0.21)
    if net is None:
        return None
    box("M5", xs - 0.4, yi - 0.4, xs + 0.4, yi + 0.4)         # island, 0.21 from the sheet
    holes.insert(pya.Box(round((xs - 0.61) * 1000), round((y - 1.82) * 1000),
                         round((xs + 0.61) * 1000), round((y - 0.6) * 1000)))
    via(xs, yi, "M3", "M5")
    return (xs, yi)


# The banks' switch row (balancing bank and test bank: the same bit cell), one slice a bit
Y_VDDD, Y_VSS = 0.72, 4.5         # inverter rails (the cell mirrored: VDDD below, VSS above)
YN, YP = 6.3, 10.4                # NMOS and PMOS active bottoms
Y_NC, Y_NB = 5.2, 5.8             # M2 buses under the NMOS row: bit node, bank node
Y_PB, Y_PC = 12.9, 13.5           # M2 buses over the PMOS row: bank node, bit node
Y_NT = 14.5                       # ntap strip (VDDA)


def bit_switch(inv, xs, w, T, xc, out):
    """One bit of a bank at slice xs: the kit's sg13g2_inv_1 (cell inv) makes TB = T + "B";
    the pull-down (0.3/0.13, gate TB) holds bit node C = "C" + T at VSS; the transmission gate
    (w/0.13 each, NMOS gate T, PMOS gate TB) joins C to the bank node out. T is labelled at
    the slice's foot on Metal3; C leaves on Metal3 at xc, out at xb = xs + 8.2 (returned)."""
    TB, C = T + "B", "C" + T
    top.insert(pya.DCellInstArray(inv.cell_index(),
                                  pya.DTrans(pya.DTrans.M0, pya.DVector(g(xs + 0.3), Y_VSS))))
    ya = Y_VSS - 1.685                                           # pin A
    xy, yy = xs + 0.3 + 0.97, Y_VSS - 2.5                        # pin Y
    x_t, x_tb, xb = xs + 0.77, xs + 1.9, xs + 8.2
    # NMOS row: pull-down (left), TG NMOS (right); gate bars above, buses below
    pd = Mos("nmos", xs + 2.5, YN, 0.3, 0.13, 1, ["VSS", C], [TB], {TB: 0.5}, {C: Y_NC},
             rail={"VSS": Y_VSS})
    tn = Mos("nmos", xs + 5.0, YN, w, 0.13, 1, [C, out], [T], {T: max(0.5, 1.45 - w)},
             {C: Y_NC, out: Y_NB})
    # PMOS row: TG PMOS, gate bar below, buses above
    tp = Mos("pmos", xs + 5.0, YP, w, 0.13, 1, [C, out], [TB], {TB: 0.5},
             {out: Y_PB, C: Y_PC}, flip=True)
    pd.bext(C, xc)
    tn.bext(C, xc)
    tn.bext(out, xb)
    tp.bext(C, xc)
    tp.bext(out, xb)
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
    # bit node and bank node to Metal3
    for y in (Y_NC, Y_PC):
        via(xc, y, "M2", "M3")
    for y in (Y_NB, Y_PB):
        via(xb, y, "M2", "M3")
    return xb


def start(name):
    """Make NAME the top cell that every drawing call writes into."""
    global top
    top = ly.create_cell(name)
    return top


def finish(name, png=None):
    """Write build/layout/NAME.gds; with png, the datasheet's plot of the leaf."""
    os.makedirs("build/layout", exist_ok=True)
    ly.write(f"build/layout/{name}.gds")
    if not png:
        return
    # the plot carries a note in its PNG Comment chunk: generated, not to be edited by hand
    import struct
    import zlib
    lv = pya.LayoutView()
    lv.show_layout(ly, False)
    lv.set_config("background-color", "#ffffff")
    lv.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(png, 1000, 760)
    data = open(png, "rb").read()
    txt = f"Comment\0Generated by `make layout` (layout/{name}.py, KLayout); do not edit".encode()
    chunk = struct.pack(">I", len(txt)) + b"tEXt" + txt + struct.pack(">I", zlib.crc32(b"tEXt" + txt))
    open(png, "wb").write(data[:33] + chunk + data[33:])
