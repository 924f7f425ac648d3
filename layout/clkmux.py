"""Draw clkmux (clock buffer, trim DAC and both final muxes) from the kit's PCells.

Run with the kit's Python (it has klayout): $PYTHON_EXE layout/clkmux.py build/layout/clkmux.gds
"""
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

# layers
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["v1", "v2", "v3", "v4"]

# rules used below (um)
CUT = 0.19          # Via1 to Via4
CUT_SPACE = 0.29    # via arrays (V1.b1)
CUT_ENC = 0.05      # metal around a via, endcap on every side
CONT = 0.16
CONT_SPACE = 0.18
POLY_ENC = 0.07     # poly around a contact


def nm(x):
    return int(round(x * 1000))


class Sheet:
    """A cell being drawn, with the layout's layer indices."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {k: layout.layer(*v) for k, v in LAYER.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def place(self, child, x, y, rot=0, mirror=False):
        trans = db.Trans(rot, mirror, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def pcell(self, name, params, x, y, rot=0, mirror=False):
        child = self.layout.create_cell(name, "SG13_dev", params)
        self.place(child, x, y, rot, mirror)
        return child

    def label(self, metal, name, x0, y0, x1, y1):
        layout = self.layout
        self.cell.shapes(layout.layer(*PIN[metal])).insert(
            db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        self.rect(metal, x0, y0, x1, y1)
        text = db.Text(name, db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2)))
        self.cell.shapes(layout.layer(*TEXT[metal])).insert(text)

    # wiring

    def hwire(self, metal, x0, x1, y, width):
        self.rect(metal, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, metal, x, y0, y1, width):
        self.rect(metal, x - width / 2, y0, x + width / 2, y1)

    def vias(self, lower, upper, x0, y0, x1, y1):
        """Via arrays from metal `lower` up to `upper` filling a box, with every metal between."""
        lo, hi = METALS.index(lower), METALS.index(upper)
        for k in range(lo, hi + 1):
            self.rect(METALS[k], x0, y0, x1, y1)
        for k in range(lo, hi):
            self.cut_array(CUTS[k], x0, y0, x1, y1)

    def bar_via(self, x0, x1, yc):
        """Via1 row on a 0.16 um Metal1 gate bar, enclosed at the ends, to a 0.2 um Metal2 bar."""
        self.rect("m1", x0, yc - 0.105, x1, yc + 0.105)
        self.rect("m2", x0, yc - 0.1, x1, yc + 0.1)
        for x in fit(x0 + CUT_ENC, x1 - CUT_ENC):
            self.rect("v1", x, yc - CUT / 2, x + CUT, yc + CUT / 2)

    def cut_array(self, cut, x0, y0, x1, y1):
        xs = fit(x0 + CUT_ENC, x1 - CUT_ENC)
        ys = fit(y0 + CUT_ENC, y1 - CUT_ENC)
        if not xs or not ys:
            raise ValueError(f"no room for {cut} in {x0},{y0},{x1},{y1}")
        for x in xs:
            for y in ys:
                self.rect(cut, x, y, x + CUT, y + CUT)


def fit(a, b, size=CUT, space=CUT_SPACE):
    """Left edges of as many cuts as fit in [a, b], centred."""
    n = int((b - a + space + 1e-9) // (size + space))
    if n < 1:
        return []
    used = n * size + (n - 1) * space
    start = a + (b - a - used) / 2
    start = round(start / 0.005) * 0.005
    return [start + k * (size + space) for k in range(n)]


def contacts(sheet, x0, y0, x1, y1):
    """Contacts filling a box (poly or diffusion), drawn with the Cont layer only."""
    for x in fit(x0, x1, CONT, CONT_SPACE):
        for y in fit(y0, y1, CONT, CONT_SPACE):
            sheet.rect("cont", x, y, x + CONT, y + CONT)


class Row:
    """One multi-finger PCell whose fingers may belong to different devices.

    gates[k] names the gate net of finger k, between strips k and k+1. Gates whose net is in
    `top` are contacted above the active, the others below. The strips are the PCell's
    source/drain Metal1 strips; the caller straps them by net with strap().
    """

    def __init__(self, sheet, kind, x, y, wf, l, gates, top):
        self.sheet = sheet
        self.x, self.y, self.wf, self.l = x, y, wf, l
        self.gates = gates
        ng = len(gates)
        params = {"w": f"{wf * ng:.3f}u", "l": f"{l:.3f}u", "ng": ng}
        self.pc = sheet.pcell(kind, params, x, y)
        layout = sheet.layout
        m1 = [s.bbox() for s in self.pc.shapes(layout.layer(8, 0)).each()]
        poly = [s.bbox() for s in self.pc.shapes(layout.layer(5, 0)).each()]
        self.strips = sorted({(b.left / 1000 + x, b.right / 1000 + x) for b in m1})
        self.fingers = sorted({(b.left / 1000 + x, b.right / 1000 + x) for b in poly})
        assert len(self.strips) == ng + 1 and len(self.fingers) == ng, (self.strips, self.fingers)
        self.left = x
        self.right = x + self.pc.bbox().right / 1000
        self.top_y = y + wf
        self.bar = {}
        for side in ("top", "bottom"):
            nets = [g for g in dict.fromkeys(gates) if g and (g in top) == (side == "top")]
            for track, net in enumerate(nets):
                self.bar[net] = self.gate_bar(net, side, track)
        for k in (0, ng - 1):
            if gates[k] is None:
                self.dummy(k)

    def dummy(self, k):
        """An end finger tied off to its outer strip, gate included, so it carries no current."""
        s = self.sheet
        outer = self.strips[0] if k == 0 else self.strips[-1]
        f0, f1 = self.fingers[k]
        mid = (f0 + f1) / 2
        x0, x1 = min(f0, mid - 0.15), max(f1, mid + 0.15)
        c0 = self.top_y + 0.25
        c1 = c0 + CONT
        s.rect("poly", f0, self.top_y + 0.1, f1, c1 + POLY_ENC)
        s.rect("poly", x0, c0 - POLY_ENC, x1, c1 + POLY_ENC)
        contacts(s, x0 + POLY_ENC, c0, x1 - POLY_ENC, c1)
        s.rect("m1", outer[0], self.top_y - 0.3, outer[1], c1)
        s.rect("m1", min(outer[0], x0 + 0.02), c0, max(outer[1], x1 - 0.02), c1)

    def gate_bar(self, net, side, track):
        """Poly tabs over each run of fingers of `net`, contacts, and a Metal1 bar joining them.

        Returns the Metal1 bar's box. A second net on the same side goes one track further out,
        its fingers reaching past the first bar in poly.
        """
        s = self.sheet
        pitch = 0.52
        if side == "top":
            c0 = self.top_y + 0.25 + track * pitch
        else:
            c0 = self.y - 0.25 - CONT - track * pitch
        c1 = c0 + CONT
        runs = []
        for k, g in enumerate(self.gates):
            if g != net:
                continue
            if runs and runs[-1][1] == k - 1:
                runs[-1][1] = k
            else:
                runs.append([k, k])
        xs = []
        for a, b in runs:
            x0, x1 = self.fingers[a][0], self.fingers[b][1]
            if x1 - x0 < CONT + 2 * POLY_ENC:
                mid = (x0 + x1) / 2
                x0, x1 = mid - 0.15, mid + 0.15
            # poly keeps 0.1 um off the active between the fingers (Gat.d, Cnt.f)
            if side == "top":
                s.rect("poly", self.fingers[a][0], self.top_y + 0.1, self.fingers[b][1], c1 + POLY_ENC)
            else:
                s.rect("poly", self.fingers[a][0], c0 - POLY_ENC, self.fingers[b][1], self.y - 0.1)
            s.rect("poly", x0, c0 - POLY_ENC, x1, c1 + POLY_ENC)
            contacts(s, x0 + POLY_ENC, c0, x1 - POLY_ENC, c1)
            xs += [x0 + POLY_ENC - 0.05, x1 - POLY_ENC + 0.05]
        box = (min(xs), c0, max(xs), c1)
        s.rect("m1", *box)
        return box

    def strap(self, strips, y0, y1):
        """Via1 on each listed strip between y0 and y1, and a Metal2 bar across them."""
        s = self.sheet
        xs = []
        for k in strips:
            a, b = self.strips[k]
            s.rect("m1", a - 0.025, y0, b + 0.025, y1)
            xc = (a + b) / 2
            for yv in fit(y0 + CUT_ENC, y1 - CUT_ENC):
                s.rect("v1", xc - CUT / 2, yv, xc + CUT / 2, yv + CUT)
            xs += [a - 0.025, b + 0.025]
        x0, x1 = min(xs) - 0.03, max(xs) + 0.03
        s.rect("m2", x0, y0, x1, y1)
        return (x0, y0, x1, y1)

    def extend(self, strips, y_to):
        """Run the listed strips in Metal1 out of the active to y_to."""
        for k in strips:
            a, b = self.strips[k]
            if y_to < self.y:
                self.sheet.rect("m1", a, y_to, b, self.y + 0.3)
            else:
                self.sheet.rect("m1", a, self.top_y - 0.3, b, y_to)


def tap_row(sheet, kind, x0, y, x1):
    """One long substrate (ptap) or well (ntap) tie from x0 to x1, with its Metal1 strap."""
    name = "ptap1" if kind == "p" else "ntap1"
    height = 0.78 if kind == "p" else 1.0
    sheet.pcell(name, {"w": f"{x1 - x0:.3f}u", "l": f"{height:.3f}u"}, x0, y)
    sheet.rect("m1", x0 + 0.1, y + 0.1, x1 - 0.1, y + height - 0.1)
    return (x0, y, x1, y + height)


def via_pad(sheet, lower, upper, xc, yc, w=0.5, h=0.5):
    """A via stack centred on (xc, yc)."""
    sheet.vias(lower, upper, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)


def mim_pair(sheet, x, y, gap):
    """Two 8.3 um cap_cmim side by side with their top plates brought out on the far sides.

    Each top plate leaves on TopMetal1 for a Metal5 island beyond its bottom plate, then Via4
    to Metal4. The bottom plates are one Metal5 sheet. Returns the Metal4 landing (x, y) of the
    left and the right top plate.
    """
    size = 8.3
    right = x + size + gap
    sheet.pcell("cmim", {"w": "8.3u", "l": "8.3u"}, x, y)
    sheet.pcell("cmim", {"w": "8.3u", "l": "8.3u"}, right, y)
    sheet.rect("m5", x - 0.6, y - 0.6, right + size + 0.6, y + size + 0.6)
    yc = y + size / 2
    exits = []
    for side, edge in ((-1, x), (1, right + size)):
        # island 0.24 um off the bottom plate (M5.b), TopVia1 enclosed 0.42 by TopMetal1
        near = edge + side * 0.84
        far = near + side * 1.46
        sheet.rect("m5", near, yc - 0.6, far, yc + 0.6)
        tv = near + side * 0.1
        sheet.rect("tv1", tv, yc - 0.21, tv + side * 0.42, yc + 0.21)
        sheet.rect("tm1", edge - side * 0.37, yc - 0.82, tv + side * 0.84, yc + 0.82)
        xv = far - side * 0.35
        sheet.rect("m4", xv - 0.25, yc - 0.25, xv + 0.25, yc + 0.25)
        sheet.rect("v4", xv - CUT / 2, yc - CUT / 2, xv + CUT / 2, yc + CUT / 2)
        exits.append((xv, yc))
    return exits


def flat_resistor(sheet, x, y, w, l):
    """An rppd lying along x: body from (x, y) to (x + l, y + w), heads at its two ends.

    Returns the Metal1 boxes of the left and the right head.
    """
    sheet.pcell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x + l, y, rot=1)
    heads = []
    for a in (x - 0.43, x + l + 0.13):
        heads.append((a, y + 0.02, a + 0.3, y + w - 0.02))
    return heads


def draw_clkbuf(layout):
    """Half-rate clock buffer: trim stage, limiter and output stage with their tails."""
    s = Sheet(layout, "clkbuf")
    ports = {}
    width = 37.3

    # tails, two rows of 21 bias units between dummies; the NBIAS bars face each other
    xt = 2.4
    low_g = [None] + ["NBIAS"] * 21 + [None]
    low_s = ["VSS"] + ["VSS" if k % 2 else "S2" for k in range(1, 23)] + ["S2"]
    yt1 = 2.4
    low = Row(s, "nmos", xt, yt1, 4.0, 1.0, low_g, top={"NBIAS"})
    low.extend(strips_of(low, low_s, "VSS"), 0.4)
    low.strap(strips_of(low, low_s, "VSS"), 0.95, 1.9)
    low.strap(strips_of(low, low_s, "S2"), yt1 + 2.2, yt1 + 3.6)

    # upper row: XT1 (5), XTL (8) and the rest of XT2 (8), drains towards the pairs
    high_s = ["S1", "S1"]
    for k in range(2, 23):
        net = "S1" if k < 7 else "SL" if k < 15 else "S2"
        high_s.append("VSS" if k % 2 == 0 else net)
    high_s.append("VSS")
    yt2 = 7.4
    high = Row(s, "nmos", xt, yt2, 4.0, 1.0, low_g, top=set())
    vss_high = strips_of(high, high_s, "VSS")
    ytap = 12.1
    high.extend(vss_high, ytap + 0.4)
    for net in ("S1", "SL", "S2"):
        high.strap(strips_of(high, high_s, net), yt2 + 0.2, yt2 + 1.6)
    # the right dummy's tie sits 0.13 um from the last VSS strip: join them
    a = high.strips[vss_high[-2]][0]
    s.rect("m1", a, high.top_y + 0.25, high.strips[-1][1], high.top_y + 0.41)

    # one NBIAS bar for both rows
    b1, b2 = low.bar["NBIAS"], high.bar["NBIAS"]
    s.rect("m1", b1[0], b1[1], b1[2], b2[3])
    f0, f1 = low.fingers[1][0], low.fingers[21][1]
    s.rect("poly", f0, b1[3], f1, b2[1])
    ynb = (b1[1] + b2[3]) / 2
    s.bar_via(b1[0], b1[0] + 0.8, ynb)
    s.rect("m2", 0.0, ynb - 0.15, b1[0] + 0.8, ynb + 0.15)
    ports["NBIAS"] = ("m2", (0.0, ynb - 0.15, 0.6, ynb + 0.15))

    # substrate ties and the VSS bands, joined at both ends on Metal3
    tap_row(s, "p", 0.4, 0.05, width - 0.4)
    s.vias("m1", "m2", 0.5, 0.15, width - 0.5, 0.73)
    s.rect("m2", 0.3, 0.0, width - 0.3, 2.0)
    ports["VSS"] = ("m2", (0.3, 0.0, width - 0.3, 2.0))
    tap_row(s, "p", 0.4, ytap, width - 0.4)
    s.vias("m1", "m2", 0.5, ytap + 0.1, width - 0.5, ytap + 0.68)
    s.rect("m2", 0.3, ytap, width - 0.3, ytap + 2.0)
    for x0 in (0.3, width - 2.3):
        s.vias("m2", "m3", x0, 0.0, x0 + 2.0, 2.0)
        s.vias("m2", "m3", x0, ytap, x0 + 2.0, ytap + 2.0)
        s.rect("m3", x0, 0.0, x0 + 2.0, ytap + 2.0)

    # pair row
    yp = 15.7

    # first stage as P N | N P in two PCells, so each drain gets four strips
    # XI1P: CKP, drain DACN; XI1N: CKN, drain DACP
    yi = yp + 1.0
    cross = {}
    for side, x, gates, nets in (
            ("X", 3.8, [None, "CKP", "CKN", None], ["DACN", "DACN", "S1", "DACP", "DACP"]),
            ("Y", 7.14, [None, "CKN", "CKP", None], ["DACP", "DACP", "S1", "DACN", "DACN"])):
        row = Row(s, "nmos", x, yi, 2.0, 0.13, gates, top={"CKP"})
        for net, y0 in (("DACN", 0.1), ("S1", 0.75), ("DACP", 1.4)):
            row.strap(strips_of(row, nets, net), yi + y0, yi + y0 + 0.4)
        cross[side] = row
    x_left, x_right = cross["X"].left, cross["Y"].right
    for y0 in (0.1, 0.75, 1.4):
        s.rect("m2", x_left, yi + y0, x_right, yi + y0 + 0.4)

    # CKP bars widened over the neighbouring finger for a via, joined on Metal2
    ckp = []
    for side in ("X", "Y"):
        row = cross[side]
        x0, y0, x1, y1 = row.bar["CKP"]
        if side == "X":
            x1 = row.fingers[3][0] - 0.25
        else:
            x0 = row.fingers[0][1] + 0.25
        s.rect("m1", x0, y0, x1, y1)
        s.bar_via(x0, x1, (y0 + y1) / 2)
        ckp.append((x0, x1, (y0 + y1) / 2))
    # the join runs 1 um clear of the DACP bar to keep the clock off the trim node
    yckp = ckp[0][2] + 0.65
    for x0, x1, yb in ckp:
        s.rect("m2", x0, yb, x1, yckp)
    s.rect("m2", ckp[0][0], yckp - 0.15, 10.4, yckp + 0.15)
    s.vias("m2", "m3", 9.9, yckp - 0.25, 10.4, yckp + 0.25)
    s.rect("m3", 9.9, 0.0, 10.4, yckp + 0.25)
    ports["CKP"] = ("m3", (9.9, 0.0, 10.4, 0.6))

    # CKN bars joined on Metal1 and brought out to the left
    bx, by = cross["X"].bar["CKN"], cross["Y"].bar["CKN"]
    yckn = (bx[1] + bx[3]) / 2
    s.rect("m1", 2.6, bx[1], by[2], bx[3])
    s.bar_via(2.6, 3.4, yckn)
    s.vias("m2", "m3", 2.7, yckn - 0.25, 3.2, yckn + 0.25)
    s.rect("m3", 2.7, 0.0, 3.2, yckn + 0.25)
    ports["CKN"] = ("m3", (2.7, 0.0, 3.2, 0.6))

    # S1 down to its tail
    s.vias("m2", "m3", 5.2, yi + 0.75, 5.7, yi + 1.15)
    s.vias("m2", "m3", 5.2, yt2 + 0.2, 5.7, yt2 + 1.6)
    s.rect("m3", 5.2, yt2 + 0.2, 5.7, yi + 1.15)

    # limiter, interdigitated as the mux data pairs: XLP (DACP, drain LN), XLN (DACN, drain LP)
    xl = 12.0
    lim_g = [None, "DACP", "DACP", "DACN", "DACN", "DACN", "DACN", "DACP", "DACP", None]
    lim_s = ["SL", "SL", "LN", "SL", "LP", "SL", "LP", "SL", "LN", "SL", "SL"]
    lim = Row(s, "nmos", xl, yp, 4.0, 0.13, lim_g, top={"DACP"})
    # the source bar between the two drain bars, so LP and LN have the same neighbours
    lp_bar = lim.strap(strips_of(lim, lim_s, "LP"), yp + 0.2, yp + 1.2)
    lim.strap(strips_of(lim, lim_s, "SL"), yp + 1.5, yp + 2.5)
    ln_bar = lim.strap(strips_of(lim, lim_s, "LN"), yp + 2.8, yp + 3.8)
    s.vias("m2", "m3", 14.0, yp + 1.5, 14.8, yp + 2.5)
    s.vias("m2", "m3", 14.0, yt2 + 0.2, 14.8, yt2 + 1.6)
    s.rect("m3", 14.0, yt2 + 0.2, 14.8, yp + 2.5)

    # output stage, pairs of fingers in P N N P P N N P order: XI2P (LP, drain CKB), XI2N (LN, CK)
    xc = 26.8
    out_g = [None] + ["LP"] * 2 + ["LN"] * 4 + ["LP"] * 4 + ["LN"] * 4 + ["LP"] * 2 + [None]
    out_s = ["S2", "S2"]
    drains = ["CKB", "CK", "CK", "CKB", "CKB", "CK", "CK", "CKB"]
    for d in drains:
        out_s += [d, "S2"]
    out_s.append("S2")
    out = Row(s, "nmos", xc - 4.74, yp, 4.0, 0.13, out_g, top={"LN"})
    # the source bar between the drain bars gives CK and CKB the same neighbours
    ck_bar = out.strap(strips_of(out, out_s, "CK"), yp + 0.2, yp + 1.2)
    out.strap(strips_of(out, out_s, "S2"), yp + 1.5, yp + 2.5)
    ckb_bar = out.strap(strips_of(out, out_s, "CKB"), yp + 2.8, yp + 3.8)
    for x0 in (xc - 3.6, xc - 2.4, xc + 1.5, xc + 2.7):
        s.vias("m2", "m3", x0, yp + 1.5, x0 + 0.9, yp + 2.5)
        s.vias("m2", "m3", x0, yt2 + 0.2, x0 + 0.9, yt2 + 1.6)
        s.vias("m2", "m3", x0, yt1 + 2.2, x0 + 0.9, yt1 + 3.6)
        s.rect("m3", x0, yt1 + 2.2, x0 + 0.9, yp + 2.5)

    # clocks out to the right edge, 1 um apart, each with one jog of the same length
    ymid = yp + 2.0
    for net, bar, xj, yc in (("CK", ck_bar, 32.0, ymid - 0.5), ("CKB", ckb_bar, 32.8, ymid + 0.5)):
        yb = (bar[1] + bar[3]) / 2
        s.rect("m2", bar[2] - 0.5, bar[1], xj + 0.5, bar[3])
        s.rect("m2", xj, min(yb, yc), xj + 0.5, max(yb, yc))
        s.rect("m2", xj, yc - 0.25, width, yc + 0.25)
        ports[net] = ("m2", (width - 0.6, yc - 0.25, width, yc + 0.25))

    # limiter outputs to the output stage gates, LP below and LN above
    x0, y0, x1, y1 = out.bar["LP"]
    ylp = (y0 + y1) / 2
    s.bar_via(x0, x0 + 0.8, ylp)
    s.rect("m2", xl, lp_bar[1], 18.2, lp_bar[3])
    s.rect("m2", 17.7, ylp - 0.15, 18.2, lp_bar[3])
    s.rect("m2", 17.7, ylp - 0.15, x0 + 0.8, ylp + 0.15)
    x0, y0, x1, y1 = out.bar["LN"]
    yln = (y0 + y1) / 2
    s.bar_via(x0, x0 + 0.8, yln)
    s.rect("m2", xl, ln_bar[1], 19.1, ln_bar[3])
    s.rect("m2", 18.6, ln_bar[1], 19.1, yln + 0.15)
    s.rect("m2", 18.6, yln - 0.15, x0 + 0.8, yln + 0.15)

    # trim nodes: DACN below the pair row, DACP above, both out to the left edge; DACN keeps 0.7 um
    # off the VSS band below it, as DACP has no ground bar beside it
    ydn = 15.0
    s.rect("m2", 0.0, ydn - 0.2, 14.69, ydn + 0.2)
    ports["DACN"] = ("m2", (0.0, ydn - 0.2, 0.6, ydn + 0.2))
    s.rect("m2", 6.39, ydn, 6.89, yi + 0.5)
    x0, y0, x1, y1 = lim.bar["DACN"]
    s.bar_via(x0, x0 + 0.8, (y0 + y1) / 2)
    s.rect("m2", x0, ydn, x0 + 0.8, (y0 + y1) / 2)
    ydp = 21.3
    s.rect("m2", 0.0, ydp - 0.3, 13.3, ydp + 0.3)
    ports["DACP"] = ("m2", (0.0, ydp - 0.3, 0.6, ydp + 0.3))
    x0, y0, x1, y1 = lim.bar["DACP"]
    s.bar_via(x0, x0 + 0.8, (y0 + y1) / 2)
    s.rect("m2", x0, (y0 + y1) / 2, x0 + 0.8, ydp)

    # loads of the first stage and the limiter, heads at the VDD band
    ytop = 33.0
    yband = 30.9
    for net, x, l in (("DACP", 3.0, 5.2), ("DACN", 6.0, 5.2), ("LN", 11.5, 5.0), ("LP", 14.5, 5.0)):
        yr = 30.9 - l
        s.pcell("rppd", {"w": "2u", "l": f"{l}u", "b": 0}, x, yr)
        s.vias("m1", "m3", x + 0.02, yr + l + 0.13, x + 1.98, yr + l + 0.43)
        xm = x + 1.0
        s.vias("m1", "m3", xm - 0.3, yr - 0.43, xm + 0.3, yr - 0.13)
        land = {"DACP": (yi + 1.4, yi + 1.8), "DACN": (yi + 0.1, yi + 0.5),
                "LN": (ln_bar[1], ln_bar[3]), "LP": (lp_bar[1], lp_bar[3])}[net]
        s.vias("m2", "m3", xm - 0.3, land[0], xm + 0.3, land[1])
        s.rect("m3", xm - 0.3, land[0], xm + 0.3, yr - 0.13)
        if net == "DACP":
            s.vias("m2", "m3", xm - 0.3, ydp - 0.3, xm + 0.3, ydp + 0.3)

    # output loads: each of XR2P and XR2N is two 4 um halves lying in a 2x2 cross
    yr1, yr2 = 21.6, 26.6
    heads = {}
    for name, x, y in (("BL", xc - 8.88, yr1), ("BR", xc + 1.88, yr1),
                       ("TL", xc - 8.88, yr2), ("TR", xc + 1.88, yr2)):
        heads[name] = flat_resistor(s, x, y, 4.0, 7.0)
    for name in ("BL", "TL"):
        s.vias("m1", "m3", *heads[name][0])
    for name in ("BR", "TR"):
        s.vias("m1", "m3", *heads[name][1])
    vdd_left, vdd_right = heads["BL"][0][0] + 0.15, heads["BR"][1][0] + 0.15
    s.rect("m3", vdd_left - 1.0, yr1, vdd_left + 1.0, yband)
    s.rect("m3", vdd_right - 1.0, yr1, vdd_right + 1.0, yband)

    # CK trunk left of centre, CKB right; the stubs mirror each other
    trunk = {"CK": (xc - 1.2, xc - 0.2), "CKB": (xc + 0.2, xc + 1.2)}
    stubs = (("CK", "BL", 1, yr1 + 2.0), ("CKB", "BR", 0, yr1 + 2.0),
             ("CK", "TR", 0, yr2 + 1.1), ("CKB", "TL", 1, yr2 + 2.7))
    reach = {}
    for net, unit, k, yc in stubs:
        hx0, hy0, hx1, hy1 = heads[unit][k]
        t0, t1 = trunk[net]
        s.rect("m2", min(hx0, t0), yc - 0.5, max(hx1, t1), yc + 0.5)
        s.vias("m1", "m2", hx0, yc - 0.5, hx1, yc + 0.5)
        s.rect("m1", hx0, yc - 0.5, hx1, yc + 0.5)
        s.vias("m2", "m3", t0, yc - 0.5, t1, yc + 0.5)
        reach[net] = max(reach.get(net, 0), yc + 0.5)
    for net, bar in (("CK", ck_bar), ("CKB", ckb_bar)):
        t0, t1 = trunk[net]
        s.vias("m2", "m3", t0, bar[1], t1, bar[3])
        # the CKB trunk also runs over the source bar, as long as the CK trunk
        s.rect("m3", t0, min(bar[1], yp + 1.5), t1, reach[net])

    # first-stage poles: MIMs over the tails, bottom plates to VDD by a Metal5 riser
    (xp, yc), (xn, _) = mim_pair(s, 2.6, 2.5, 1.0)
    s.rect("m5", 8.2, 11.0, 9.7, ytop)
    s.vias("m3", "m5", 8.2, yband, 9.7, ytop)
    s.rect("m4", xp - 0.25, yc, xp + 0.25, ydp)
    via_pad(s, "m2", "m4", xp, ydp, 0.5, 0.6)
    s.rect("m4", xn - 0.25, yc, xn + 0.25, ydn + 0.25)
    s.rect("m4", 13.05, ydn - 0.25, xn + 0.25, ydn + 0.25)
    via_pad(s, "m2", "m4", 13.3, ydn, 0.5, 0.5)

    # VDD band
    s.rect("m3", 0.3, yband, width - 0.3, ytop)
    ports["VDD"] = ("m3", (0.3, yband, width - 0.3, ytop))

    s.size = (width, ytop)
    return s, ports



VIA_PAD = 0.39          # via landing pad, square, meets every metal's minimum area
BAR_H = 0.29            # Metal2 track holding one row of Via1
BAR_PITCH = 0.5         # Metal2 track pitch
UNIT_W, UNIT_L = 4.0, 1.0
UNIT_PITCH = 1.38       # finger pitch of the 4/1 unit
UNIT_TAP_GAP = 0.4      # tap to unit: pSD keeps 0.3 off the gates (pSD.j)
UNIT_BREAK = 0.24       # diffusion gap around the split column


def dac_pad(s, metal, x, y, w=VIA_PAD, h=VIA_PAD):
    s.rect(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def cut_at(s, layer, x, y):
    s.rect(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def via_stack(s, x, y, lower, upper, size=VIA_PAD):
    """Single cuts from metal `lower` up to `upper` at one point, with a landing via_pad on each metal.

    A Metal1 via_pad is kept to 0.29 by 0.21, so it fits on a gate bar between two rows of strips.
    """
    lo, hi = METALS.index(lower), METALS.index(upper)
    for k in range(lo, hi + 1):
        if METALS[k] == "m1":
            dac_pad(s, "m1", x, y, 0.29, 0.21)
        else:
            dac_pad(s, METALS[k], x, y, size, size)
    for k in range(lo, hi):
        cut_at(s, CUTS[k], x, y)


def strip_via(s, strip, yt):
    """Via1 on a source/drain strip, centred in the Metal2 track starting at yt."""
    a, b = strip
    s.rect("m1", a - 0.025, yt, b + 0.025, yt + BAR_H)
    cut_at(s, "v1", (a + b) / 2, yt + BAR_H / 2)
    return (a + b) / 2


def tap_column(s, x, y0, y1):
    """A vertical substrate tie with its Metal1 strap."""
    s.pcell("ptap1", {"w": "0.78u", "l": f"{y1 - y0:.3f}u"}, x, y0)
    s.rect("m1", x + 0.1, y0 + 0.1, x + 0.68, y1 - 0.1)


def pcell_geometry(s, kind, x, y, wf, l, ng):
    """Place one multi-finger PCell; return its Metal1 strips and poly fingers in cell coordinates."""
    pc = s.pcell(kind, {"w": f"{wf * ng:.3f}u", "l": f"{l:.3f}u", "ng": ng}, x, y)
    layout = s.layout
    m1 = [sh.bbox() for sh in pc.shapes(layout.layer(8, 0)).each()]
    poly = [sh.bbox() for sh in pc.shapes(layout.layer(5, 0)).each()]
    strips = sorted({(b.left / 1000 + x, b.right / 1000 + x) for b in m1})
    fingers = sorted({(b.left / 1000 + x, b.right / 1000 + x) for b in poly})
    assert len(strips) == ng + 1 and len(fingers) == ng, (strips, fingers)
    return strips, fingers


class UnitRow:
    """One row of 4/1 current-source units, possibly split into several PCells.

    pieces holds (x, gates, nets): gates[k] is "NLSB" or None (a dummy, tied to its outer strip and
    VSS), nets[k] the net of strip k. The gate bar runs above the row, or below it when flipped, so
    two rows facing each other share one bar. Sources run to the tap on the other side.
    """

    def __init__(self, s, pieces, y, flip):
        self.s, self.y, self.flip = s, y, flip
        self.strips, self.nets, self.fingers, self.gates = [], [], [], []
        top = y + UNIT_W
        c0 = y - 0.25 - CONT if flip else top + 0.25
        c1 = c0 + CONT
        self.gate_y = (c0 + c1) / 2
        dummies = []
        for x, gates, nets in pieces:
            strips, fingers = pcell_geometry(s, "nmos", x, y, UNIT_W, UNIT_L, len(gates))
            assert len(nets) == len(strips)
            self.strips += strips
            self.nets += nets
            self.fingers += fingers
            self.gates += gates
            if gates[0] is None and any(gates):
                dummies.append((fingers[0], strips[0], "left"))
            if gates[-1] is None and any(gates):
                dummies.append((fingers[-1], strips[-1], "right"))

        active = [f for f, g in zip(self.fingers, self.gates) if g]
        if active:
            # gate bar across every unit
            x0, x1 = active[0][0], active[-1][1]
            self.tab(x0, x1, c0, c1)
            s.rect("m1", x0 + 0.02, c0, x1 - 0.02, c1)
        else:
            # an edge row of dummies: one gate bar, tied to both outer strips
            self.tab(self.fingers[0][0], self.fingers[-1][1], c0, c1)
            s.rect("m1", self.strips[0][0], c0, self.strips[-1][1], c1)
            dummies = [(None, self.strips[0], "left"), (None, self.strips[-1], "right")]

        # dummies: gate to the outer strip, which runs through to the gate bar's track
        for finger, (a, b), side in dummies:
            if finger:
                f0, f1 = finger
                self.tab(f0, f1, c0, c1)
                if side == "left":
                    s.rect("m1", a, c0, f1 - 0.02, c1)
                else:
                    s.rect("m1", f0 + 0.02, c0, b, c1)
            if flip:
                s.rect("m1", a, c0, b, y + 0.3)
            else:
                s.rect("m1", a, top - 0.3, b, c1)

        # sources to the tap row
        for (a, b), net in zip(self.strips, self.nets):
            if net == "VSS":
                if flip:
                    s.rect("m1", a, top - 0.3, b, top + UNIT_TAP_GAP + 0.2)
                else:
                    s.rect("m1", a, y - UNIT_TAP_GAP - 0.2, b, y + 0.3)

    def tab(self, x0, x1, c0, c1):
        s = self.s
        if self.flip:
            s.rect("poly", x0, c0 - POLY_ENC, x1, self.y - 0.1)
        else:
            s.rect("poly", x0, self.y + UNIT_W + 0.1, x1, c1 + POLY_ENC)
        contacts(s, x0 + POLY_ENC, c0, x1 - POLY_ENC, c1)

    def track(self, k):
        """Bottom edge of Metal2 track k, counted from the tap side."""
        if self.flip:
            return self.y + UNIT_W - 0.05 - BAR_H - BAR_PITCH * k
        return self.y + 0.05 + BAR_PITCH * k

    def drains(self):
        return [n for n in dict.fromkeys(self.nets) if n != "VSS"]


# array map: drain net of each pair column, per row (row 0 at the bottom)
DAC_ROWS = [
    ["NLSB", "CT5K", "CT0K", "CT1K", "CT6K", "NLSB", "NLSB", "CT6K", "CT1K", "CT0K", "CT5K", "NLSB"],
    ["CT2K", "CT3K", "CT1K", "CT0K", "CT4K", "CB2K", "CB1K", "CT4K", "CT0K", "CT1K", "CT3K", "CT2K"],
    ["CT4K", "CT6K", "CT3K", "CT2K", "CT5K", "CB3K", "CB3K", "CT5K", "CT2K", "CT3K", "CT6K", "CT4K"],
    ["CT4K", "CT6K", "CT3K", "CT2K", "CT5K", "CB3K", "CB3K", "CT5K", "CT2K", "CT3K", "CT6K", "CT4K"],
    ["CT2K", "CT3K", "CT1K", "CT0K", "CT4K", "NLSB", "CB2K", "CT4K", "CT0K", "CT1K", "CT3K", "CT2K"],
    ["NLSB", "CT5K", "CT0K", "CT1K", "CT6K", None, "NLSB", "CT6K", "CT1K", "CT0K", "CT5K", "NLSB"],
]
# column 5 of row 5 holds one diode unit and the single LSB unit, sharing a source
DAC_SPLIT = {4: ["VSS", "NLSB", "VSS"], 5: ["NLSB", "VSS", "CB0K"]}

# Metal3 risers of the array's drain nets, over the cascode each one feeds
DAC_RISER = {
    "CT0K": 3.55, "CT1K": 6.15, "CT2K": 8.75, "CT3K": 13.95, "CT4K": 16.55, "CT5K": 19.15,
    "CB3K": 23.2, "NLSB": 24.0, "CT6K": 24.8, "CB2K": 28.2, "CB1K": 32.0, "CB0K": 34.7,
}

def unit_pieces(x, row, split):
    """PCells of one array row: one of 26 fingers, or three around a split column 5."""
    nets = ["VSS", "VSS"]
    for net in row:
        nets += [net, "VSS"]
    nets.append("VSS")
    if not split:
        return [(x, [None] + ["NLSB"] * 24 + [None], nets)]
    left = (x, [None] + ["NLSB"] * 10, nets[:12])
    x_mid = x + 11 * UNIT_PITCH + 0.3 + UNIT_BREAK
    mid = (x_mid, ["NLSB"] * 2, split)
    x_right = x_mid + 2 * UNIT_PITCH + 0.3 + UNIT_BREAK
    right = (x_right, ["NLSB"] * 12 + [None], nets[13:])
    return [left, mid, right]


# cascodes: (line, x, fingers, source, drain), line 0 just above the switches
DAC_CASCODES = [
    (0, 1.2, 16, "CT0K", "CT0"), (1, 1.2, 16, "CT1K", "CT1"), (2, 1.2, 16, "CT2K", "CT2"),
    (0, 11.1, 16, "CT3K", "CT3"), (1, 11.1, 16, "CT4K", "CT4"), (2, 11.1, 16, "CT5K", "CT5"),
    (0, 21.0, 16, "CT6K", "CT6"), (1, 21.0, 17, "NLSB", "NCAS"),
    (2, 21.0, 8, "CB3K", "CB3"), (2, 26.82, 4, "CB2K", "CB2"),
    (0, 31.4, 2, "CB1K", "CB1"), (0, 34.16, 1, "CB0K", "CB0"),
]
# switch outputs that jog on Metal4 to their cascode's drain bus: landing x, jog track
DAC_LANDING = {
    "CT3": (11.6, 0), "CT6": (21.6, 1), "CB0": (35.5, 0), "CB1": (33.0, 1),
    "CB2": (27.4, 2), "CB3": (22.4, 3),
}
DAC_NCAS_X = 1.65       # cascode gate line, from the reference down to the cascode rows
DAC_XCD_JUMP = 30.5     # cascode diode, drain bus up to its gate line

# switch slices, left to right in the order of the ports below them
DAC_CELLS = [(f"T{k}", f"DCCT{k}", f"CT{k}", 2.0) for k in range(7)] + [
    ("B0", "DCCB0", "CB0", 0.5), ("B1", "DCCB1", "CB1", 0.5), ("B2", "DCCB2", "CB2", 0.5),
    ("B3", "DCCB3", "CB3", 1.0)]
DAC_SLICE_X0 = 2.0
DAC_SLICE = 2.6

# heights of the switch side
DAC_Y_N = 1.2           # inverter nmos
DAC_Y_G = 2.15          # inverter input contact
DAC_Y_P = 2.6           # inverter pmos
DAC_Y_NTAP = 4.1        # well tie and VDD rail over the inverters
DAC_Y_SW = 6.3          # switches and sign pair
DAC_TRACK_A = DAC_Y_SW + 0.05  # MAG, OUTP
DAC_TRACK_B = DAC_Y_SW + 0.55  # VDD, MAG at the sign pair
DAC_TRACK_C = DAC_Y_SW + 1.05  # cell outputs, OUTN
DAC_Y_LINE = 8.9        # first cascode line
DAC_LINE = 2.3


class Metal3Lanes:
    """Metal3 verticals, kept apart by net so a crossing is caught before DRC."""

    def __init__(self, s):
        self.s, self.segments = s, []

    def wire(self, net, x, y0, y1):
        y0, y1 = min(y0, y1), max(y0, y1)
        self.s.vwire("m3", x, y0, y1, 0.3)
        self.segments.append((net, x, y0, y1))

    def check(self):
        for i, (n1, x1, a1, b1) in enumerate(self.segments):
            for n2, x2, a2, b2 in self.segments[i + 1:]:
                if n1 != n2 and abs(x1 - x2) < 0.6 and a1 < b2 + 0.45 and a2 < b1 + 0.45:
                    raise ValueError(f"Metal3 {n1} at {x1} meets {n2} at {x2}")


def dac_cascode(s, x, yb, fingers, source, drain):
    """One cell's cascode: its unit fingers between two dummies, both buses below the row."""
    row = Row(s, "nmos", x, yb + 1.0, 0.5, 0.13, [None] + ["NCAS"] * fingers + [None], top={"NCAS"})
    n = len(row.strips)
    nets = [source] + [source if k % 2 else drain for k in range(1, n - 1)]
    nets.append(nets[-1])
    for net, yt in ((source, yb + BAR_PITCH), (drain, yb)):
        strips = [k for k in range(n) if nets[k] == net]
        row.extend(strips, yt)
        for k in strips:
            strip_via(s, row.strips[k], yt)
        s.rect("m2", row.left, yt, row.right, yt + BAR_H)
    x0, c0, x1, c1 = row.bar["NCAS"]
    yc = (c0 + c1) / 2
    for xv in fit(x0 + 0.1, x1 - 0.1, CUT, 1.6) or [(x0 + x1) / 2 - CUT / 2]:
        s.rect("m1", xv - 0.05, yc - 0.105, xv + CUT + 0.05, yc + 0.245)
        s.rect("v1", xv, yc - CUT / 2, xv + CUT, yc + CUT / 2)
    return row, yc


def dac_inverter(s, xi):
    """Static inverter, nmos below pmos, input contact to the left, output on the right strip."""
    s.pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, xi, DAC_Y_N)
    s.pcell("pmos", {"w": "1u", "l": "0.13u", "ng": 1}, xi, DAC_Y_P)
    s.rect("poly", xi + 0.34, DAC_Y_N + 0.6, xi + 0.47, DAC_Y_P - 0.1)
    s.rect("poly", xi - 0.01, DAC_Y_G - 0.065, xi + 0.35, DAC_Y_G + 0.065)
    s.rect("poly", xi - 0.3, DAC_Y_G - 0.15, xi, DAC_Y_G + 0.15)
    s.rect("cont", xi - 0.23, DAC_Y_G - 0.08, xi - 0.07, DAC_Y_G + 0.08)
    s.rect("m1", xi - 0.345, DAC_Y_G - 0.195, xi + 0.045, DAC_Y_G + 0.195)
    cut_at(s, "v1", xi - 0.15, DAC_Y_G)
    dac_pad(s, "m2", xi - 0.15, DAC_Y_G)
    cut_at(s, "v2", xi - 0.15, DAC_Y_G)
    s.rect("m1", xi + 0.58, DAC_Y_N, xi + 0.74, DAC_Y_P + 1.0)
    s.rect("m1", xi + 0.555, DAC_Y_G - 0.145, xi + 0.765, DAC_Y_G + 0.145)
    cut_at(s, "v1", xi + 0.66, DAC_Y_G)
    s.rect("m1", xi + 0.07, 0.4, xi + 0.23, DAC_Y_N + 0.3)
    s.rect("m1", xi + 0.07, DAC_Y_P + 0.7, xi + 0.23, DAC_Y_NTAP + 0.5)


def gate_via(s, bar, x):
    """Via1 on a gate bar at x, with the Metal1 stretched from the bar to it."""
    x0, c0, x1, c1 = bar
    yc = (c0 + c1) / 2
    s.rect("m1", min(x - 0.145, x0), c0, max(x + 0.145, x1), c1)
    s.rect("m1", x - 0.225, yc - 0.105, x + 0.225, yc + 0.105)
    cut_at(s, "v1", x, yc)
    return yc


def draw_dccdac(layout):
    """Trim DAC: unit array, cascodes, steering switches and their inverters, sign pair, reference."""
    s = Sheet(layout, "dccdac")
    ports = {}
    m3 = Metal3Lanes(s)
    xa = 0.4
    width = 38.0

    # substrate tie and VSS band
    tap_row(s, "p", 0.1, 0.03, width - 0.1)
    s.vias("m1", "m2", 0.2, 0.13, width - 0.2, 0.71)
    s.rect("m2", 0.0, 0.1, width, 1.3)
    ports["VSS"] = ("m2", (0.0, 0.1, width, 1.3))

    # inverters, their well and its tie
    tap_row(s, "n", 0.74, DAC_Y_NTAP, width - 0.74)
    s.rect("nwell", 0.5, DAC_Y_P - 0.31, width - 0.5, DAC_Y_NTAP + 1.24)
    slices = [DAC_SLICE_X0 + DAC_SLICE * k for k in range(len(DAC_CELLS) + 1)]
    for xi in slices:
        dac_inverter(s, xi)

    # switches: steering to MAG, dump to VDD; gates below, buses above
    drains = {}
    for (name, gate, out, w), xi in zip(DAC_CELLS, slices):
        row = Row(s, "nmos", xi - 0.405, DAC_Y_SW, w, 0.13, [gate, gate + "B"], top=set())
        if w < 1.5:
            row.extend([1], DAC_TRACK_C + BAR_H)
            row.extend([2], DAC_TRACK_B + BAR_H)
        strip_via(s, row.strips[0], DAC_TRACK_A)
        strip_via(s, row.strips[2], DAC_TRACK_B)
        xc = strip_via(s, row.strips[1], DAC_TRACK_C)
        s.rect("m2", xc - 0.25, DAC_TRACK_C, xc + 0.25, DAC_TRACK_C + BAR_H)
        cut_at(s, "v2", xc, DAC_TRACK_C + BAR_H / 2)
        drains[out] = xc
        yc = gate_via(s, row.bar[gate], xi - 0.15)
        s.rect("m2", xi - 0.345, yc - 0.245, xi + 0.045, yc + 0.145)
        cut_at(s, "v2", xi - 0.15, yc)
        m3.wire(gate, xi - 0.15, 0.0, yc + 0.145)
        ports[gate] = ("m3", (xi - 0.3, 0.0, xi, 0.6))
        yc = gate_via(s, row.bar[gate + "B"], xi + 0.66)
        s.rect("m2", xi + 0.515, DAC_Y_G - 0.145, xi + 0.805, yc + 0.145)
        last = row

    # sign pair, interdigitated between dummies tied to MAG; MAG between its two outputs
    xi = slices[-1]
    gates = [None, "SIGN", "SIGN", "SIGNB", "SIGNB", "SIGNB", "SIGNB", "SIGN", "SIGN", None]
    nets = ["MAG", "MAG", "OUTP", "MAG", "OUTN", "MAG", "OUTN", "MAG", "OUTP", "MAG", "MAG"]
    sign = Row(s, "nmos", xi - 0.405, DAC_Y_SW, 2.0, 0.13, gates, top=set())
    for k, net in enumerate(nets):
        strip_via(s, sign.strips[k], {"MAG": DAC_TRACK_B, "OUTP": DAC_TRACK_A, "OUTN": DAC_TRACK_C}[net])
    strip_via(s, sign.strips[1], DAC_TRACK_A)
    yc = gate_via(s, sign.bar["SIGN"], xi - 0.15)
    s.rect("m2", xi - 0.345, yc - 0.245, xi + 0.045, yc + 0.145)
    cut_at(s, "v2", xi - 0.15, yc)
    m3.wire("SIGN", xi - 0.15, 0.0, yc + 0.145)
    ports["SIGN"] = ("m3", (xi - 0.3, 0.0, xi, 0.6))
    yc = gate_via(s, sign.bar["SIGNB"], xi + 0.66)
    s.rect("m2", xi + 0.515, DAC_Y_G - 0.145, xi + 0.805, yc + 0.145)

    # MAG, VDD and the outputs
    s.rect("m2", slices[0] - 0.6, DAC_TRACK_A, sign.strips[1][1] + 0.05, DAC_TRACK_A + BAR_H)
    s.rect("m2", sign.strips[0][0] - 0.05, DAC_TRACK_B, sign.strips[-1][1] + 0.05, DAC_TRACK_B + BAR_H)
    s.rect("m2", 0.8, DAC_TRACK_B, last.strips[2][1] + 0.2, DAC_TRACK_B + BAR_H)
    for net, yt in (("OUTP", DAC_TRACK_A), ("OUTN", DAC_TRACK_C)):
        s.rect("m2", sign.strips[2][0] - 0.05, yt, width, yt + BAR_H)
        ports[net] = ("m2", (width - 0.6, yt, width, yt + BAR_H))

    # cascodes, three lines, each with its NCAS bus over the gate bars
    lines = [DAC_Y_LINE + DAC_LINE * k for k in range(3)]
    ncas_y = set()
    feet = {}
    for line, x, fingers, source, drain in DAC_CASCODES:
        row, yc = dac_cascode(s, x, lines[line], fingers, source, drain)
        if drain == "NCAS":
            cut_at(s, "v2", DAC_XCD_JUMP, lines[line] + BAR_H / 2)
            cut_at(s, "v2", DAC_XCD_JUMP, yc)
            m3.wire("NCAS", DAC_XCD_JUMP, lines[line], yc + 0.145)
        elif drain in DAC_LANDING:
            xt, jog = DAC_LANDING[drain]
            yj = DAC_TRACK_C + 0.75 + 0.6 * jog
            xs = drains[drain]
            m3.wire(drain, xs, DAC_TRACK_C, yj + 0.195)
            via_stack(s, xs, yj, "m3", "m4")
            s.hwire("m4", xs, xt, yj, 0.3)
            via_stack(s, xt, yj, "m3", "m4")
            m3.wire(drain, xt, yj - 0.195, lines[line] + BAR_H)
            cut_at(s, "v2", xt, lines[line] + BAR_H / 2)
        else:
            m3.wire(drain, drains[drain], DAC_TRACK_C, lines[line] + BAR_H)
            cut_at(s, "v2", drains[drain], lines[line] + BAR_H / 2)
        if source in DAC_RISER:
            cut_at(s, "v2", DAC_RISER[source], lines[line] + BAR_PITCH + BAR_H / 2)
            feet[source] = lines[line] + BAR_PITCH
        ncas_y.add(yc)
    ncas_y = sorted(ncas_y)
    for yc in ncas_y:
        s.rect("m2", 1.2, yc - 0.145, 36.0, yc + 0.145)
        cut_at(s, "v2", DAC_NCAS_X, yc)

    # current-source array: three pairs of rows facing their shared gate bar, taps between pairs,
    # and a row of dummies along the top and the bottom
    def edge(y, flip, split):
        pieces = unit_pieces(xa, DAC_ROWS[0], split)
        UnitRow(s, [(x, [None] * len(g), ["VSS"] * len(n)) for x, g, n in pieces], y, flip)

    y = lines[-1] + 2.7
    edge(y, True, None)
    y += UNIT_W + UNIT_TAP_GAP
    taps = []
    rows = []
    for pair in range(3):
        taps.append(y)
        tap_row(s, "p", 0.1, y, width - 0.1)
        y0 = y + 0.78 + UNIT_TAP_GAP
        y1 = y0 + UNIT_W + 0.66
        for r, yr, flip in ((2 * pair, y0, False), (2 * pair + 1, y1, True)):
            rows.append(UnitRow(s, unit_pieces(xa, DAC_ROWS[r], DAC_SPLIT.get(r)), yr, flip))
        y = y1 + UNIT_W + UNIT_TAP_GAP
    taps.append(y)
    tap_row(s, "p", 0.1, y, width - 0.1)
    y_edge = y + 0.78 + UNIT_TAP_GAP
    edge(y_edge, False, DAC_SPLIT[5])

    # drains on Metal2 tracks, joined by the Metal3 risers
    risers = {}
    for row in rows:
        for k, net in enumerate(sorted(row.drains())):
            yt = row.track(k)
            xs = [strip_via(s, st, yt) for st, n in zip(row.strips, row.nets) if n == net]
            xr = DAC_RISER[net]
            s.rect("m2", min(xs + [xr]) - 0.2, yt, max(xs + [xr]) + 0.2, yt + BAR_H)
            cut_at(s, "v2", xr, yt + BAR_H / 2)
            risers.setdefault(net, []).append(yt + BAR_H)
    for row in rows[::2]:
        via_stack(s, DAC_RISER["NLSB"], row.gate_y, "m1", "m3")
        risers["NLSB"].append(row.gate_y + 0.195)
    for net, ys in risers.items():
        m3.wire(net, DAC_RISER[net], feet[net], max(ys))

    # reference: one bias unit and its LINEG cascode in an nmos row by the left edge, the pmos mirror
    # in one row above it. Both gate bars face up, so the sources run down to the edge dummies' VSS bar.
    yn = y_edge + UNIT_W + 1.28
    ref = Row(s, "nmos", 1.8, yn, UNIT_W, UNIT_L, [None, "NBIAS", "LINEG", "LINEG", None],
              top={"NBIAS", "LINEG"})
    ref.extend([0, 1], y_edge + UNIT_W + 0.3)
    yt_refx, yt_pref_n = yn + 0.1, yn + 3.4
    xs = [strip_via(s, ref.strips[k], yt_refx) for k in (2, 4, 5)]
    s.rect("m2", min(xs) - 0.2, yt_refx, max(xs) + 0.2, yt_refx + BAR_H)
    x_pref = strip_via(s, ref.strips[3], yt_pref_n)
    ports_y = {}
    for net, x in (("NBIAS", ref.fingers[1][0] + 0.3), ("LINEG", ref.fingers[2][0] + 0.3)):
        yc = gate_via(s, ref.bar[net], x)
        s.rect("m2", 0.0, yc - 0.15, x + 0.145, yc + 0.15)
        ports[net] = ("m2", (0.0, yc - 0.15, 0.6, yc + 0.15))
        ports_y[net] = yc

    # mirror: XPD and XPM in pairs of fingers sharing a drain, D D M D D D D M D D, between dummies
    # tied to VDD, so XPM's centroid is the row's
    xp = 2.2
    yp = yn + UNIT_W + 1.8
    drains = ["PREF", "PREF", "NCAS", "PREF", "PREF", "PREF", "PREF", "NCAS", "PREF", "PREF"]
    mirror = Row(s, "pmos", xp, yp, UNIT_W, UNIT_L, [None] + ["PREF"] * 20 + [None], top=set())
    nets = ["VDD", "VDD"]
    for net in drains:
        nets += [net, "VDD"]
    nets.append("VDD")
    yt_pref, yt_ncas = yp + 0.1, yp + 0.7
    for net, yt in (("PREF", yt_pref), ("NCAS", yt_ncas)):
        xs = [strip_via(s, mirror.strips[k], yt) for k, n in enumerate(nets) if n == net]
        left = DAC_NCAS_X if net == "NCAS" else min(xs + [x_pref])
        s.rect("m2", left - 0.2, yt, max(xs) + 0.2, yt + BAR_H)
    # PREF: the cascode's drain up to the mirror's drains, through the mirror's gate bar
    gate_via(s, mirror.bar["PREF"], x_pref)
    s.rect("m2", x_pref - 0.145, yt_pref_n, x_pref + 0.145, yt_pref + BAR_H)
    cut_at(s, "v2", DAC_NCAS_X, yt_ncas + BAR_H / 2)
    m3.wire("NCAS", DAC_NCAS_X, ncas_y[0] - 0.145, yt_ncas + BAR_H)
    y_nt = yp + UNIT_W + 0.6
    tap_row(s, "n", xp - 0.2, y_nt, mirror.right + 0.2)
    mirror.extend([k for k, n in enumerate(nets) if n == "VDD"], y_nt + 0.5)
    # the end sources are VDD as the dummies' ties, so each tie runs on over its neighbour strip
    c0 = yp + UNIT_W + 0.25
    s.rect("m1", mirror.strips[0][0], c0, mirror.strips[1][1], c0 + CONT)
    s.rect("m1", mirror.strips[-2][0], c0, mirror.strips[-1][1], c0 + CONT)
    s.rect("nwell", xp - 0.44, yp - 0.31, mirror.right + 0.44, y_nt + 1.24)
    top = y_nt + 1.3
    pair = mirror

    # rails: VDD band on top, both edges tied down to the taps and the VSS band
    s.vias("m1", "m3", xp, y_nt + 0.1, pair.right, y_nt + 0.9)
    s.rect("m3", 0.0, top - 1.6, width, top)
    ports["VDD"] = ("m3", (0.0, top - 1.6, width, top))
    for x in (0.4, width - 0.4):
        tap_column(s, min(x - 0.3, width - 0.88), DAC_Y_NTAP + 1.7, lines[-1] + 1.8)
        via_stack(s, x, 0.9, "m2", "m3")
        for y in [y + 0.39 for y in taps] + [lines[0], lines[-1] + 1.0]:
            via_stack(s, x, y, "m1", "m3")
        m3.wire("VSS", x, 0.1, taps[-1] + 0.6)
    for x in (1.0, width - 1.0):
        via_stack(s, x, DAC_Y_NTAP + 0.5, "m1", "m3")
        m3.wire("VDD", x, DAC_Y_NTAP + 0.3, top)
    via_stack(s, 1.0, DAC_TRACK_B + BAR_H / 2, "m2", "m3")

    m3.check()
    s.size = (width, top)
    return s, ports



def strips_of(row, nets, net):
    return [k for k, n in enumerate(nets) if n == net]


def draw_mux2cml(layout):
    """Half-rate CML 2:1 mux: loads, two interdigitated data pairs, the select pair, the tail."""
    s = Sheet(layout, "mux2cml")
    ports = {}

    # tail, 15 fingers of the bias unit between two dummies
    tail_g = [None] + ["NBIAS"] * 15 + [None]
    tail_s = ["VSS"] + ["VSS" if k % 2 else "TAIL" for k in range(1, 17)] + ["TAIL"]
    yt = 2.0
    tail = Row(s, "nmos", 1.4, yt, 4.0, 1.0, tail_g, top={"NBIAS"})
    width = tail.right + 1.4
    mid = width / 2
    tail.extend(strips_of(tail, tail_s, "VSS"), 0.4)
    tail.strap(strips_of(tail, tail_s, "TAIL"), yt + 1.2, yt + 2.8)

    # select pair, common centroid, both clocks contacted above so they leave side by side
    sel_g = [None, "CK", "CK", "CKB", "CKB", "CKB", "CKB", "CK", "CK", None]
    sel_s = ["TAIL", "TAIL", "SA", "TAIL", "SB", "TAIL", "SB", "TAIL", "SA", "TAIL", "TAIL"]
    ys = yt + 5.6
    sel = Row(s, "nmos", mid - 3.3, ys, 5.0, 0.25, sel_g, top={"CK", "CKB"})
    # tail bar between SA and SB; SA's riser crosses the other two, so SA carries 0.7 fF more
    sel.strap(strips_of(sel, sel_s, "SA"), ys + 0.2, ys + 1.4)
    sel.strap(strips_of(sel, sel_s, "TAIL"), ys + 1.8, ys + 3.0)
    sel.strap(strips_of(sel, sel_s, "SB"), ys + 3.4, ys + 4.6)
    # both source buses as long as each other, and reaching their data rows
    s.rect("m2", mid - 2.8, ys + 0.2, mid + 2.8, ys + 1.4)
    s.rect("m2", mid - 2.8, ys + 3.4, mid + 2.8, ys + 4.6)

    # data pairs, each interdigitated about its centre: A on the left, B its mirror on the right
    yd = ys + 7.4
    rows = {}
    for side, (p, n, src) in (("A", ("AP", "AN", "SA")), ("B", ("BP", "BN", "SB"))):
        gates = [None, p, p, n, n, n, n, p, p, None]
        nets = [src, src, "YN", src, "YP", src, "YP", src, "YN", src, src]
        x = mid - 1.2 - 5.4 if side == "A" else mid + 1.2
        row = Row(s, "nmos", x, yd, 4.0, 0.13, gates, top={p})
        row.strap(strips_of(row, nets, src), yd + 0.2, yd + 1.2)
        row.strap(strips_of(row, nets, "YP"), yd + 1.5, yd + 2.5)
        row.strap(strips_of(row, nets, "YN"), yd + 2.8, yd + 3.8)
        rows[side] = row
    xa, xb = rows["A"].strips[0][0], rows["B"].strips[-1][1]
    s.rect("m2", xa, yd + 1.5, xb, yd + 2.5)
    s.rect("m2", xa, yd + 2.8, xb, yd + 3.8)

    # tail to select pair, select pair to data pairs
    for x in (mid - 0.7, mid + 0.7):
        s.vias("m2", "m3", x - 0.35, yt + 1.2, x + 0.35, yt + 2.8)
        s.vias("m2", "m3", x - 0.35, ys + 1.8, x + 0.35, ys + 3.0)
        s.rect("m3", x - 0.35, yt + 1.2, x + 0.35, ys + 3.0)
    for x, y0, y1 in ((mid - 2.3, ys + 0.2, ys + 1.4), (mid + 2.3, ys + 3.4, ys + 4.6)):
        s.vias("m2", "m3", x - 0.4, y0, x + 0.4, y1)
        s.vias("m2", "m3", x - 0.4, yd + 0.2, x + 0.4, yd + 1.2)
        s.rect("m3", x - 0.4, y0, x + 0.4, yd + 1.2)

    # loads, mirrored about the centre
    yr = yd + 4.0 + 2.4
    loads = {"YP": mid - 3.6, "YN": mid + 1.6}
    for net, x in loads.items():
        s.pcell("rppd", {"w": "2u", "l": "4u", "b": 0}, x, yr)
        ybus = yd + 2.0 if net == "YP" else yd + 3.3
        xc = x + 1.0
        s.vias("m1", "m3", x + 0.2, yr - 0.43, x + 1.8, yr - 0.13)
        s.vias("m2", "m3", xc - 0.4, ybus - 0.5, xc + 0.4, ybus + 0.5)
        s.rect("m3", xc - 0.4, ybus - 0.5, xc + 0.4, yr - 0.13)
        ports[net] = ("m3", (xc - 0.4, ybus + 0.5, xc + 0.4, yr - 0.5))
        s.rect("m1", x + 0.02, yr + 4.13, x + 1.98, yr + 6.0)

    # rails
    top = yr + 6.0
    s.vias("m1", "m3", 0.4, top - 1.6, width - 0.4, top)
    ports["VDD"] = ("m3", (0.4, top - 1.6, width - 0.4, top))
    tap_row(s, "p", 0.4, 0.0, width - 0.4)
    s.vias("m1", "m2", 0.5, 0.0, width - 0.5, 1.5)
    ports["VSS"] = ("m2", (0.5, 0.0, width - 0.5, 1.5))

    # gates out to the edges: inputs, clocks and bias on Metal2 stubs
    def stub(net, bar, edge):
        x0, y0, x1, y1 = bar
        yc = (y0 + y1) / 2
        if edge == "left":
            s.bar_via(x0, x0 + 0.8, yc)
            s.rect("m2", 0.0, yc - 0.15, x0 + 0.8, yc + 0.15)
            ports[net] = ("m2", (0.0, yc - 0.15, 0.6, yc + 0.15))
        else:
            s.bar_via(x1 - 0.8, x1, yc)
            s.rect("m2", x1 - 0.8, yc - 0.15, width, yc + 0.15)
            ports[net] = ("m2", (width - 0.6, yc - 0.15, width, yc + 0.15))

    stub("NBIAS", tail.bar["NBIAS"], "left")
    stub("CK", sel.bar["CK"], "left")
    stub("CKB", sel.bar["CKB"], "left")
    stub("AP", rows["A"].bar["AP"], "left")
    stub("AN", rows["A"].bar["AN"], "left")
    stub("BP", rows["B"].bar["BP"], "right")
    stub("BN", rows["B"].bar["BN"], "right")
    s.size = (width, top)
    return s, ports


def moved(ports, x, y, mirror=False):
    out = {}
    for name, (metal, (x0, y0, x1, y1)) in ports.items():
        if mirror:
            y0, y1 = -y1, -y0
        out[name] = (metal, (x0 + x, y0 + y, x1 + x, y1 + y))
    return out


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def draw_clkmux(layout):
    top = Sheet(layout, "clkmux")
    labels = {}
    buf, buf_ports = draw_clkbuf(layout)
    mux, mux_ports = draw_mux2cml(layout)
    wb, hb = buf.size
    wm, hm = mux.size
    w = 0.6

    dac, dac_ports = draw_dccdac(layout)
    wd, hd = dac.size
    xd, yd = 2.0, 2.0

    # muxes back to back on their VSS rows, POST mirrored below MAIN
    ymid = hm + 6.0
    xb = xd + wd + 5.0
    xt = xb + wb + 1.5
    xm = xt + 8.4
    top.place(mux.cell, xm, ymid)
    top.place(mux.cell, xm, ymid, mirror=True)
    main = moved(mux_ports, xm, ymid)
    post = moved(mux_ports, xm, ymid, mirror=True)
    right = xm + wm
    top_y = ymid + hm

    # clock buffer with its clock outputs either side of the middle
    ck_mid = (centre(buf_ports["CK"][1])[1] + centre(buf_ports["CKB"][1])[1]) / 2
    yb = ymid - ck_mid
    top.place(buf.cell, xb, yb)
    bufp = moved(buf_ports, xb, yb)

    # channel between the clock buffer and the muxes
    x_nb, x_ap, x_an = xt + 0.0, xt + 1.2, xt + 2.4
    x_sl, x_ck, x_ckb, x_sr = xt + 3.6, xt + 4.8, xt + 6.0, xt + 7.2

    def tap(x, y, lower="m2", upper="m3"):
        top.vias(lower, upper, x - w / 2, y - 0.15, x + w / 2, y + 0.15)

    # clock trunk: CK and CKB side by side between VSS shields, tapped at mirrored heights
    reach = []
    for net, x in (("CK", x_ck), ("CKB", x_ckb)):
        ys = [centre(p[net][1])[1] for p in (main, post)]
        reach += ys
        top.rect("m3", x - w / 2, min(ys) - 0.15, x + w / 2, max(ys) + 0.15)
        for y in ys:
            tap(x, y)
            top.rect("m2", x - w / 2, y - 0.15, xm + 0.6, y + 0.15)
        yo = centre(bufp[net][1])[1]
        top.rect("m2", bufp[net][1][0], yo - 0.25, x + w / 2, yo + 0.25)
        top.vias("m2", "m3", x - w / 2, yo - 0.25, x + w / 2, yo + 0.25)
        shift = 2.0 if net == "CK" else -2.0
        labels[net] = ("m3", (x - w / 2, yo + shift - 0.4, x + w / 2, yo + shift + 0.4))

    # shields, tied to the muxes' VSS rows and to each other at both ends
    y_lo, y_hi = min(reach) - 1.2, max(reach) + 1.2
    for x in (x_sl, x_sr):
        top.rect("m3", x - w / 2, bufp["VSS"][1][1], x + w / 2, y_hi + 0.3)
        for y in (y_lo, y_hi):
            top.vias("m3", "m4", x - w / 2, y - 0.3, x + w / 2, y + 0.3)
    for y in (y_lo, y_hi):
        top.rect("m4", x_sl - w / 2, y - 0.3, x_sr + w / 2, y + 0.3)
    top.vias("m2", "m3", x_sr - w / 2, ymid - 1.2, x_sr + w / 2, ymid + 1.2)
    top.rect("m2", x_sr - w / 2, ymid - 1.2, xm + 1.0, ymid + 1.2)

    # clock buffer VSS to the left shield
    vss = bufp["VSS"][1]
    top.vias("m2", "m3", x_sl - w / 2, vss[1], x_sl + w / 2, vss[3])
    top.rect("m2", vss[2] - 1.0, vss[1], x_sl + w / 2, vss[3])
    labels["VSS"] = ("m3", (x_sl - w / 2, y_lo - 2.0, x_sl + w / 2, y_lo - 1.0))

    # mux inputs A up and down to the block's top and bottom edges, inputs B at its right edge
    for prefix, ports, edge in (("MA", main, top_y), ("PA", post, 0.0)):
        for pin, x in (("AP", x_ap), ("AN", x_an)):
            y = centre(ports[pin][1])[1]
            top.rect("m2", x - w / 2, y - 0.15, xm + 0.6, y + 0.15)
            tap(x, y)
            top.rect("m3", x - w / 2, min(y, edge), x + w / 2, max(y, edge))
            box = (x - w / 2, edge - 0.8, x + w / 2, edge) if edge else (x - w / 2, 0.0, x + w / 2, 0.8)
            labels[prefix + pin[1]] = ("m3", box)
    for prefix, ports in (("MB", main), ("PB", post)):
        for pin in ("BP", "BN"):
            labels[prefix + pin[1]] = ports[pin]

    # outputs out to the right edge on Metal4
    for name, ports in (("MAIN", main), ("POST", post)):
        for pin, suffix, step in (("YP", "P", 0.0), ("YN", "N", 1.3)):
            x0, y0, x1, y1 = ports[pin][1]
            inner = y0 + 0.3 + step if name == "MAIN" else y1 - 0.3 - step
            top.vias("m3", "m4", x0, inner - 0.3, x1, inner + 0.3)
            top.rect("m4", x0, inner - 0.3, right, inner + 0.3)
            labels[name + suffix] = ("m4", (right - 0.8, inner - 0.3, right, inner + 0.3))

    # bias: one line down the channel, under the clock buffer, up to its left edge
    ys = [centre(p["NBIAS"][1])[1] for p in (main, post)]
    y_nb = yb - 2.0
    top.rect("m3", x_nb - w / 2, y_nb - 0.3, x_nb + w / 2, max(ys) + 0.2)
    for y in ys:
        tap(x_nb, y)
        top.rect("m2", x_nb - w / 2, y - 0.15, xm + 0.6, y + 0.15)
    x_bl = xb - 0.5
    yn = centre(bufp["NBIAS"][1])[1]
    top.rect("m2", x_bl - w / 2, yn - 0.15, bufp["NBIAS"][1][2], yn + 0.15)
    tap(x_bl, yn)
    top.rect("m3", x_bl - w / 2, y_nb - 0.3, x_bl + w / 2, yn + 0.2)
    top.vias("m3", "m4", x_bl - w / 2, y_nb - 0.3, x_bl + w / 2, y_nb + 0.3)
    top.vias("m3", "m4", x_nb - w / 2, y_nb - 0.3, x_nb + w / 2, y_nb + 0.3)
    top.rect("m4", x_bl - w / 2, y_nb - 0.3, x_nb + w / 2, y_nb + 0.3)
    labels["NBIAS"] = ("m3", (x_nb - w / 2, y_nb + 0.6, x_nb + w / 2, y_nb + 1.4))

    # clock inputs down to the bottom edge
    for net in ("CKP", "CKN"):
        x0, y0, x1, y1 = bufp[net][1]
        top.rect("m3", x0, 0.0, x1, y1)
        labels[net] = ("m3", (x0, 0.0, x1, 0.8))

    # mux supply: both VDD rows joined on Metal5 over the muxes' right side
    for ports in (main, post):
        x0, y0, x1, y1 = ports["VDD"][1]
        top.vias("m3", "m5", x1 - 3.0, y0, x1, y1)
    top.rect("m5", right - 3.4, post["VDD"][1][1], right - 0.4, main["VDD"][1][3])
    labels["VDDMUX"] = ("m3", main["VDD"][1])
    labels["VDDCLK"] = ("m3", bufp["VDD"][1])
    # ground: one Metal4 rail along the bottom, to the DAC, the buffer and, on Metal5, the muxes
    rail = (yd + 0.1, yd + 1.3)
    top.rect("m4", 0.3, rail[0], right - 0.3, rail[1])
    labels["VSS"] = ("m4", (0.3, rail[0], 3.0, rail[1]))
    x0 = xb + 0.3
    top.rect("m3", x0, rail[0], x0 + 2.0, yb + 2.0)
    top.vias("m3", "m4", x0, rail[0], x0 + 2.0, rail[1])
    x0 = xm + 0.8
    top.rect("m5", x0, rail[0], x0 + 2.4, ymid + 1.5)
    top.vias("m4", "m5", x0, rail[0], x0 + 2.4, rail[1])
    top.vias("m2", "m5", x0, ymid - 1.5, x0 + 2.4, ymid + 1.5)

    top.place(dac.cell, xd, yd)
    dacp = moved(dac_ports, xd, yd)
    top.vias("m2", "m4", xd + wd - 6.0, rail[0], xd + wd - 0.5, rail[1])

    # DAC outputs to the first stage's loads through the channel, side by side between VSS shields
    # and equally long, so that neither trim node carries more wiring than the other
    pair = (("OUTP", "DACP", xb - 3.4), ("OUTN", "DACN", xb - 2.4))
    ends = [centre(dacp[out][1])[1] for out, _, _ in pair] + [centre(bufp[load][1])[1] for _, load, _ in pair]
    for out, load, x in pair:
        y0 = centre(dacp[out][1])[1]
        y1 = centre(bufp[load][1])[1]
        top.rect("m2", dacp[out][1][0], y0 - 0.15, x + w / 2, y0 + 0.15)
        tap(x, y0)
        top.rect("m3", x - w / 2, min(ends) - 0.15, x + w / 2, max(ends) + 0.15)
        tap(x, y1)
        top.rect("m2", x - w / 2, y1 - 0.15, bufp[load][1][2], y1 + 0.15)
    for x in (xb - 4.4, xb - 1.4):
        top.rect("m3", x - w / 2, rail[0], x + w / 2, max(ends) + 1.0)
        top.vias("m3", "m4", x - w / 2, rail[0], x + w / 2, rail[1])

    # code lines down to the bottom edge
    for name, (metal, (x0, y0, x1, y1)) in dacp.items():
        if name.startswith("DCC") or name == "SIGN":
            top.rect("m3", x0, 0.0, x1, y1)
            labels[name] = ("m3", (x0, 0.0, x1, 0.8))

    # DAC bias over the top of the DAC into the channel line of the buffer's bias
    y_over = yd + hd + 1.0
    x0, y0, x1, y1 = dacp["NBIAS"][1]
    yc = (y0 + y1) / 2
    top.rect("m2", 0.5, yc - 0.15, x1, yc + 0.15)
    tap(0.8, yc)
    top.rect("m3", 0.8 - w / 2, yc - 0.15, 0.8 + w / 2, y_over + 0.3)
    top.vias("m3", "m4", 0.8 - w / 2, y_over - 0.3, 0.8 + w / 2, y_over + 0.3)
    top.rect("m4", 0.8 - w / 2, y_over - 0.3, x_bl + w / 2, y_over + 0.3)
    top.vias("m3", "m4", x_bl - w / 2, y_over - 0.3, x_bl + w / 2, y_over + 0.3)
    top.rect("m3", x_bl - w / 2, yn, x_bl + w / 2, y_over + 0.3)

    # LINEG, the bias line's cascode gate, one track above NBIAS over the DAC to a pin on the top edge
    # above the buffer's bias riser
    y_lineg = y_over + 1.0
    x_lg = 1.55
    x0, y0, x1, y1 = dacp["LINEG"][1]
    yc = (y0 + y1) / 2
    top.rect("m2", x_lg - 0.2, yc - 0.15, x1, yc + 0.15)
    top.vias("m2", "m3", x_lg - 0.2, yc - 0.15, x_lg + 0.2, yc + 0.15)
    top.rect("m3", x_lg - 0.2, yc - 0.15, x_lg + 0.2, y_lineg + 0.3)
    top.vias("m3", "m4", x_lg - 0.2, y_lineg - 0.3, x_lg + 0.2, y_lineg + 0.3)
    top.rect("m4", x_lg - 0.2, y_lineg - 0.3, x_bl + w / 2, y_lineg + 0.3)
    labels["LINEG"] = ("m4", (x_bl - 2.4, y_lineg - 0.3, x_bl + w / 2, y_lineg + 0.3))

    # clock supply: the DAC's VDD row and the buffer's joined on Metal4
    x0, y0, x1, y1 = dacp["VDD"][1]
    bx0, by0, bx1, by1 = bufp["VDD"][1]
    top.vias("m3", "m4", x0, y0, x1, y1)
    top.rect("m4", x0, y0, bx1 - 4.0, y1)
    top.rect("m4", bx1 - 8.0, by0, bx1 - 4.0, y1)
    top.vias("m3", "m4", bx1 - 8.0, by0, bx1 - 4.0, by1)
    labels["VDDCLK"] = ("m4", (x0, y0, x0 + 3.0, y1))
    top_y = max(top_y, y_lineg + 0.3)
    top.size = (right, top_y)
    return top, labels


def write_png(layout_path, png_path):
    """Picture of the drawn block for the README, with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 960, 540)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/clkmux.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top, labels = draw_clkmux(layout)
    for name, (metal, box) in labels.items():
        top.label(metal, name, *box)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    if len(sys.argv) > 2:
        write_png(out, sys.argv[2])
