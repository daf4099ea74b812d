# ----------------------------------------------------------------------------------------------
# papcal_core.py: drawn core, preamp and latch
# ----------------------------------------------------------------------------------------------
# klayout -zz -r layout/papcal_core.py -rd out=build/papcal_core.gds   (KLAYOUT_PATH: the kit's)
import pya

OUT = globals().get("out", "build/papcal_core.gds")

# layers
ACT, POLY, CONT, M1, M2, PSD, V1, V2, M3, NW = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# placing (um)
PAD = 0.29              # metal pad on a cut: 0.05 round a via (V1.c1)
TRK = 0.28              # Metal2, Metal3 tracks
GC = 0.36               # gate contact from the active's edge
S0, S1 = 0.195, 0.525   # strap beside a gate contact, from the active's edge

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("papcal_core")


def um(v):
    return int(round(v * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*layer)).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def sq(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(layer, x0, x1, y, w=TRK):
    rect(layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)


def vwire(layer, x, y0, y1, w=TRK):
    rect(layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)


def via1(x, y):
    sq(V1, x, y, 0.19)
    rect(M1, x - PAD / 2, y - 0.165, x + PAD / 2, y + 0.165)
    sq(M2, x, y, PAD)


def via2(x, y):
    sq(V2, x, y, 0.19)
    sq(M2, x, y, PAD)
    sq(M3, x, y, PAD)


def via12(x, y):
    """Stacked cuts; the lone Metal2 between them sized for M2.d."""
    via1(x, y)
    via2(x, y)
    sq(M2, x, y, 0.38)


def pcont(x, y):
    """Poly contact: 0.30 poly, 0.16 cut, M1 pad."""
    sq(POLY, x, y, 0.30)
    sq(CONT, x, y, 0.16)
    rect(M1, x - PAD / 2, y - 0.165, x + PAD / 2, y + 0.165)


def label(layer, x, y, text):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def tap(x0, y0, x1, y1, p):
    """Tie: Activ with a grid of cuts under Metal1; pSD over a substrate tie."""
    rect(ACT, x0, y0, x1, y1)
    rect(M1, x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    if p:
        rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    nx, ny = int((x1 - x0 - 0.14 + 0.18) // 0.34), int((y1 - y0 - 0.14 + 0.18) // 0.34)
    cx0 = (x0 + x1) / 2 - (nx - 1) * 0.17
    cy0 = (y0 + y1) / 2 - (ny - 1) * 0.17
    for i in range(nx):
        for j in range(ny):
            sq(CONT, round(cx0 + 0.34 * i, 3), round(cy0 + 0.34 * j, 3), 0.16)


class Mos:
    """Kit PCell, active's lower left at (x, y); stripes and fingers left to right."""

    def __init__(self, kind, w, l, ng, x, y):
        cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
        m1 = pya.Region(cell.begin_shapes_rec(ly.layer(*M1))).merged()
        poly = pya.Region(cell.begin_shapes_rec(ly.layer(*POLY))).merged()
        act = pya.Region(cell.begin_shapes_rec(ly.layer(*ACT))).bbox()
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + act.right * ly.dbu, y + act.top * ly.dbu
        self.sd = sorted(x + p.bbox().center().x * ly.dbu for p in m1.each())
        self.fingers = sorted((x + p.bbox().left * ly.dbu, x + p.bbox().right * ly.dbu) for p in poly.each())

    def stripe(self, i, y0, y1):
        """Stripe i extended, y0 to y1."""
        x = self.sd[i]
        rect(M1, x - 0.08, y0, x + 0.08, y1)

    def gate_bar(self, side, at=None):
        """Fingers joined above (1) or below (-1); contact at x = at, else centred."""
        f0, f1 = self.fingers[0][0], self.fingers[-1][1]
        if side > 0:
            yb0, yb1 = self.y1 + 0.12, self.y1 + 0.52
            yc = self.y1 + GC
        else:
            yb0, yb1 = self.y0 - 0.52, self.y0 - 0.12
            yc = self.y0 - GC
        x = (f0 + f1) / 2 if at is None else at
        rect(POLY, min(f0, x - 0.15), yb0, max(f1, x + 0.15), yb1)
        for a, b in self.fingers:
            rect(POLY, a, min(yb0, self.y0), b, max(yb1, self.y1))
        pcont(x, yc)
        return x, yc


def rail(x0, x1, y, p):
    """Supply rail over a tie strip."""
    rect(M1, x0, y, x1, y + 0.6)
    tap(x0 + 0.1, y + 0.12, x1 - 0.1, y + 0.48, p)


def strap(m, i0, i1, y, side):
    """Stripes i0..i1 (every other) joined beside the gate contact."""
    y0, y1 = (y + S0, y + S1) if side > 0 else (y - S1, y - S0)
    for i in range(i0, i1 + 1, 2 if i1 - i0 > 1 else 1):
        m.stripe(i, min(y0, m.y0) if side < 0 else m.y1 - 0.1, max(y1, m.y1) if side > 0 else m.y0 + 0.1)
    rect(M1, m.sd[i0] - 0.08, y0, m.sd[i1] + 0.08, y1)


def preamp(ax, xr, xout):
    """Preamp about x = ax, VSS rail at y = 0."""
    yt, yp = 1.35, 4.1                   # tail, input pair
    yl = yp + 4.4                        # loads
    yv = yl + 2.75                       # VDD rail
    yps, yns = yv + 1.95, yv + 3.6       # switches: PMOS, NMOS
    yu = yns + 1.85                      # upper VSS rail
    ya, yb = yps + 0.22, yps + 0.78      # tracks over the PMOS switches
    yca, ycb = yps - GC, yps - GC - 0.56     # CAL, CALB under the PMOS switches
    ycc, ycd = yns + 0.5 + GC, yns + 0.5 + GC + 0.56   # CAL, CALB over the NMOS switches
    yg1, yg2 = yp + 2.5 + GC, yp + 2.5 + GC + 0.56     # GP, GN
    yon, yop = yp + 0.75, yp + 1.75      # OUTN, OUTP

    rail(ax - 8.6, xr, 0, True)
    rail(ax - 8.6, xr, yu, True)
    for y in (0.3, yu + 0.3):
        via1(ax - 8.45, y)
    vwire(M2, ax - 8.45, 0.3, yu + 0.3)

    # XMT, tail
    mt = Mos("nmos", 4, 1, 2, ax - 1.53, yt)
    vbn = mt.gate_bar(-1, at=mt.x0 - 0.35)
    mt.stripe(0, 0.3, yt + 0.1)
    mt.stripe(2, 0.3, yt + 0.1)
    mt.stripe(1, mt.y1 - 0.1, yp - S1)
    via1(*vbn)
    hwire(M2, ax - 7.6, vbn[0], vbn[1])
    label(M2, ax - 7.6, vbn[1], "VBN")

    # XM1 (A), XM2 (B): dummy A B B A dummy
    x = ax - 6.3
    row = []
    for kind in "DABBAD":
        ng, w = (1, 2.5) if kind == "D" else (2, 5)
        row.append(Mos("nmos", w, 0.5, ng, x, yp))
        x = row[-1].x1 + 0.4
    for d in (row[0], row[-1]):
        g = d.gate_bar(-1)
        vwire(M1, g[0], 0.3, g[1], PAD)
        d.stripe(0, 0.3, yp + 0.1)
        d.stripe(1, 0.3, yp + 0.1)
    pair = row[1:5]
    for m in pair:
        m.stripe(0, yp - S1, yp + 0.1)
        m.stripe(2, yp - S1, yp + 0.1)
        g = m.gate_bar(1)
        if m in (row[1], row[4]):
            via1(g[0], yg1)
        else:
            vwire(M1, g[0], g[1], yg2, PAD)
            via1(g[0], yg2)
    rect(M1, pair[0].sd[0] - 0.08, yp - S1, pair[-1].sd[2] + 0.08, yp - S0)
    for m, y in zip(pair, (yon, yop, yop, yon)):
        via1(m.sd[1], y)
    hwire(M2, ax - 5.0, ax + 5.0, yg1)
    hwire(M2, ax - 5.0, ax + 5.0, yg2)

    # XMP1 in W1, XMP2 in W2: tie, dummy, load, dummy
    for s, name, riser_y in ((-1, "W1", yon), (1, "W2", yop)):
        def at(a, b):
            return (ax + s * a, ax + s * b) if s > 0 else (ax + s * b, ax + s * a)
        di = Mos("pmos", 0.5, 0.25, 1, at(1.21, 2.14)[0], yl)
        mp = Mos("pmos", 1, 0.25, 2, at(2.54, 4.10)[0], yl)
        do = Mos("pmos", 0.5, 0.25, 1, at(4.50, 5.43)[0], yl)
        t0, t1 = at(5.83, 6.33)
        tap(t0, yl, t1, yl + 0.5, False)
        w0, w1 = at(0.9, 6.57)
        rect(NW, w0, yl - 0.31, w1, yl + 0.81)
        p0, p1 = at(1.21 - 0.18, 5.43 + 0.18)
        rect(PSD, p0, yl - 0.3, p1, yl + 0.8)
        # diode; the inner diffusion (the kit's ad, the smaller junction) to VDD, as the hold budget asks
        mp.gate_bar(-1)
        strap(mp, 0, 2, yl, -1)
        mp.stripe(1, yl + 0.4, yv + 0.1)
        # output up from the pair's drain track
        xo = ax + s * 3.69
        via12(xo, yl - GC)
        via2(xo, riser_y)
        vwire(M3, xo, riser_y, yl - GC)
        # dummies on their own well
        for d in (di, do):
            d.gate_bar(-1)
            rect(M1, d.sd[0] - 0.08, yl - S1, d.sd[1] + 0.08, yl + 0.5)
            via1((d.sd[0] + d.sd[1]) / 2, yl + 0.25)
        tx = (t0 + t1) / 2
        via1(tx, yl + 0.25)
        xd = (di.sd[0] + di.sd[1]) / 2
        hwire(M2, min(tx, xd), max(tx, xd), yl + 0.25)
        label(M2, tx, yl + 0.25, name)
    hwire(M2, ax - 3.69, xout, yon)
    hwire(M2, ax - 3.69, xout + 0.56, yop)
    label(M2, xout, yon, "OUTN")
    label(M2, xout + 0.56, yop, "OUTP")

    # VDD rail, the switches' well
    rect(M1, ax - 8.6, yv, xr, yv + 0.6)
    tap(ax - 7.5, yv + 0.12, ax + 7.5, yv + 0.48, False)
    rect(NW, ax - 7.74, yv - 0.12, ax + 7.74, yps + 1.31)
    rect(PSD, ax - 6.625 - 0.18, yps - 0.3, ax + 6.625 + 0.18, yps + 1.3)
    label(M1, ax - 8.0, yv + 0.3, "VDD")
    label(M1, ax - 8.0, 0.3, "VSS")

    # switches, P over N, drains joined: XSP XJP XCP XIC XCN XJN XSN
    cols = []
    x = ax - 6.625
    for name, wp, wn, ng, gap in (("S", 4, 2, 4, 0.5), ("J", 2, 1, 2, 0.5), ("C", 1, 0.5, 1, 0.75),
                                  ("I", 1, 0.5, 1, 0.75), ("c", 1, 0.5, 1, 0.5), ("j", 2, 1, 2, 0.5), ("s", 4, 2, 4, 0)):
        p = Mos("pmos", wp, 0.13, ng, x, yps)
        n = Mos("nmos", wn, 0.13, ng, x, yns)
        cols.append((name, p, n))
        x = p.x1 + gap
    xs = {}
    for name, p, n in cols:
        xs[name] = p.sd
        for i, sx in enumerate(p.sd):
            if name != "I" or i == 1:
                rect(M1, sx - 0.08, p.y1 - 0.1, sx + 0.08, n.y0 + 0.1)
        if name == "I":
            gp = p.gate_bar(-1, at=p.x0 + 1.0)
            gn = n.gate_bar(1, at=n.x0 + 1.0)
            p.stripe(0, yv + 0.3, p.y0 + 0.1)
            n.stripe(0, n.y1 - 0.1, yu + 0.3)
        else:
            gp = p.gate_bar(-1)
            gn = n.gate_bar(1)
        # CAL on yca, ycc; CALB on ycb, ycd
        if name in "SIs":
            via1(*gp)
        else:
            vwire(M1, gp[0], gp[1], ycb, PAD)
            via1(gp[0], ycb)
        if name not in "Ss":
            via1(*gn)
        else:
            vwire(M1, gn[0], gn[1], ycd, PAD)
            via1(gn[0], ycd)
    hwire(M2, ax - 7.3, xs["s"][2], yca)
    hwire(M2, xs["J"][1], ax + 7.3, ycb)
    hwire(M2, ax - 7.3, xs["j"][1], ycc)
    hwire(M2, xs["S"][2], ax + 7.3, ycd)
    for xl, y0, y1 in ((ax - 7.3, yca, ycc), (ax + 7.3, ycb, ycd)):
        via2(xl, y0)
        via2(xl, y1)
        vwire(M3, xl, y0, y1)
    label(M2, ax - 7.3, yca, "CAL")
    # XIC's output, CALB
    xc = xs["I"][1]
    via12(xc, yb)
    via2(xc, ycb)
    vwire(M3, xc, yb, ycb)

    # over the PMOS switches: INP | CMX | INN on ya, GP | RPX | RNX | GN on yb
    for i in (0, 2, 4):
        via1(xs["S"][i], ya)
        via1(xs["s"][i], ya)
    for i in (1, 3):
        via1(xs["S"][i], yb)
        via1(xs["s"][i], yb)
    via1(xs["J"][1], ya)
    via1(xs["j"][1], ya)
    for i in (0, 2):
        via1(xs["J"][i], yb)
        via1(xs["j"][i], yb)
    via1(xs["C"][0], ya)
    via1(xs["c"][1], ya)
    via12(xs["C"][1], yb)
    via12(xs["c"][0], yb)
    hwire(M2, ax - 7.9, xs["S"][4], ya)
    hwire(M2, xs["J"][1], xs["j"][1], ya)
    hwire(M2, xs["s"][0], ax + 7.9, ya)
    hwire(M2, xs["S"][1], xs["J"][2], yb)
    hwire(M2, xs["j"][0], xs["s"][3], yb)

    # GP and GN down to the pair
    for xg, yg in ((xs["S"][3], yg1), (xs["s"][1], yg2)):
        via2(xg, yb)
        via2(xg, yg)
        vwire(M3, xg, yb, yg)

    # XRP, XRN: 38 um straight, as the schematic's b=0; pin ends on the left
    yr1, yr2 = yu + 1.6, yu + 3.1
    for yr in (yr1, yr2):
        cell = ly.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "38u", "b": 0})
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(3, False, um(ax - 7.9 + 0.28), um(yr + 0.25))))
    l1 = l2 = ax - 7.9
    r1 = r2 = ax - 7.9 + 38.56
    # INP
    via12(l1, yr1)
    via2(l1, ya)
    vwire(M3, l1, ya, yr1)
    label(M3, l1, yr1, "INP")
    # INN
    via1(l2, yr2)
    vwire(M2, l2, yr2, yr2 + 0.56)
    hwire(M2, l2, ax + 7.9, yr2 + 0.56)
    via2(ax + 7.9, yr2 + 0.56)
    via2(ax + 7.9, ya)
    vwire(M3, ax + 7.9, ya, yr2 + 0.56)
    label(M2, l2, yr2, "INN")
    # RPX, RNX from the far ends
    for xe, yr, xsw in ((r1, yr1, xs["C"][1]), (r2, yr2, xs["c"][0])):
        via1(xe, yr)
        hwire(M2, xsw, xe, yr)
        via2(xsw, yr)
        vwire(M3, xsw, yb, yr)
    return {"yu": yu, "yv": yv, "yon": yon, "yop": yop}


# latch sizes, as in cells/papcal_strongarm.sp: width (um), fingers
LATCH = {
    "M": (6, 2),                      # XM1, XM2: two halves of one finger each, A B B A
    "T1": (4, 2), "RA": (0.5, 1), "IA": (2.5, 2), "PA": (0.7, 1), "NA": (2, 2), "T2": (2, 2),
    "OP": (1.2, 1), "ON": (2, 2),
    "HAP": (1, 1), "HAN": (3, 3), "HBP": (1, 1), "HBN": (3, 3),
    "GAP": (1, 1), "GAN": (3, 3), "GBP": (1, 1), "GBN": (3, 3), "GLP": (3, 3), "GLN": (1, 1),
}
L_NA = 0.3                            # XNA, XNB length


def span(ng, l=0.13):
    """Width of a kit MOS PCell of ng fingers."""
    return round(0.3 + ng * (l + 0.38), 3)


def latch(lx, yv, yu, yin, xj):
    """Latch about x = lx; its clock gate between the rails yv, yu; inputs from yin at xj."""
    yn1 = 2.45                            # N row tops; 1.5 um fingers keep pSD.j
    nt1 = yn1 - 0.45                      # S, over the N row
    g0 = yn1 + GC                         # N gate contacts; each side's own node
    g2, g3, g4 = g0 + 1.12, g0 + 1.68, g0 + 2.24   # other node, CLKB, VSS: OA and OB a track apart
    h1, h0 = g0 + 2.8, g0 + 3.36          # DA | DB; P gate contacts
    yp0 = h0 + GC                         # P row
    ph = LATCH["M"][0] / 2                # pair finger
    pt_a, pt_b, pt_t = yp0 + 0.55, yp0 + ph / 2, yp0 + ph - 0.55   # DA, OA, OB | T | DB
    yva, yvb = yp0, yp0 + ph              # VDD beside DA and DB
    yia, yib = yp0 + ph + 0.66, yp0 + ph + 1.22                    # INA, INB
    xcb, xcl = lx + 10.4, lx + 10.96      # CLKB, CLKL down from the clock gate
    xout = -8.63 - (span(LATCH["ON"][1]) - 0.81)   # output inverter, A side

    def dev(kind, key, x, y0=None, ftop=None, l=0.13):
        w, ng = LATCH[key]
        return Mos(kind, w, l, ng, x, y0 if ftop is None else ftop - w / ng)

    # stage 1 pair and tail: dummy A B T1 B A dummy
    wt1 = span(LATCH["T1"][1])
    x = lx - (6 * 0.81 + wt1 + 6 * 0.4) / 2
    row = []
    for kind in "DABTBAD":
        row.append(dev("pmos", "T1", x, yp0) if kind == "T" else Mos("pmos", ph, 0.13, 1, x, yp0))
        x = row[-1].x1 + 0.4
    da, a1, b1, t1, b2, a2, db = row
    for d in (da, db):
        d.gate_bar(-1)
        rect(M1, d.sd[0] - 0.08, yp0 - S1, d.sd[1] + 0.08, yp0 + 0.1)
        d.stripe(0, yp0, yv + 0.1)
        d.stripe(1, yp0, yv + 0.1)
    # stripes: a1 [T, DA], b1 [DB, T], b2 [T, DB], a2 [DA, T]: DA beside DB, T beside VDD
    pads = {}
    for m, y in ((a1, yia), (a2, yia), (b1, yib), (b2, yib)):
        g = m.gate_bar(1)
        vwire(M1, g[0], g[1], y, PAD)
        via1(g[0], y)
        pads[m] = g[0]
    for x0 in (a1.sd[1], a2.sd[0]):
        via1(x0, pt_a)
    for x0 in (b1.sd[0], b2.sd[1]):
        via1(x0, pt_t)
    for i in range(1, len(t1.sd), 2):
        t1.stripe(i, yp0, pt_b)
    for x0 in (a1.sd[0], b1.sd[1], *t1.sd[1::2], b2.sd[0], a2.sd[1]):
        via1(x0, pt_b)
    for i in range(0, len(t1.sd), 2):
        t1.stripe(i, t1.y1 - 0.1, yv + 0.1)
    for y in (yva, yvb):
        for x0 in t1.sd[0::2]:
            via1(x0, y)
        hwire(M2, da.x1, db.x0, y)
    hwire(M2, a1.sd[0], a2.sd[1], pt_b)
    hwire(M2, lx - 3.5, a2.sd[0], pt_a)
    hwire(M2, a1.sd[1], lx + 3.5, pt_t)
    gt1 = t1.gate_bar(-1, at=lx)
    vwire(M1, gt1[0], gt1[1], g3, PAD)
    via1(gt1[0], g3)
    # preamp outputs up to the pair's gates: INA = OUTN, INB = OUTP
    for y0, y1, xo, m in ((yin[0], yia, xj, a2), (yin[1], yib, xj + 0.56, b2)):
        via2(xo, y0)
        via2(xo, y1)
        vwire(M3, xo, y0, y1)
        hwire(M2, xo, pads[m], y1)

    # stage 2 tail on S: VSS on even stripes (the outer two also up to the shield), gate CLKL from below
    t2 = dev("nmos", "T2", lx - span(LATCH["T2"][1]) / 2, ftop=yn1)
    for i in range(0, len(t2.sd), 2):
        t2.stripe(i, 0.3, t2.y0 + 0.1)
    for i in (0, len(t2.sd) - 1):
        t2.stripe(i, t2.y1 - 0.1, g4)
        via1(t2.sd[i], g4)
    for x0 in t2.sd[1::2]:
        via1(x0, nt1)
    gt2 = t2.gate_bar(-1, at=t2.x1 + 0.35)
    via1(*gt2)
    hwire(M2, gt2[0], xcl, gt2[1])

    # each side, A (s = -1) mirrored to B: stage 2, reset, output inverter
    ends = {}
    for s in (-1, 1):
        def mx(x0, w):
            return lx + x0 if s < 0 else lx - x0 - w
        inner = (lambda m: m.sd[-1]) if s < 0 else (lambda m: m.sd[0])
        outer = (lambda m: m.sd[0]) if s < 0 else (lambda m: m.sd[-1])
        side = (lambda m: m.x0 - 0.35) if s < 0 else (lambda m: m.x1 + 0.35)
        pa = dev("pmos", "PA", mx(-5.7, 0.81), yp0)                   # OA | OB, gate OB | OA
        ia = dev("pmos", "IA", mx(-7.42, 1.32), yp0)                  # OA | OB, gate DA | DB
        op = dev("pmos", "OP", mx(xout, 0.81), yp0)                   # SP | SN
        na = dev("nmos", "NA", mx(-4.945, 1.66), ftop=yn1, l=L_NA)     # OA | OB over S
        ra = dev("nmos", "RA", mx(-6.91, 0.81), ftop=yn1)              # DA | DB reset, gate CLKB
        on = dev("nmos", "ON", mx(xout, span(LATCH["ON"][1])), ftop=yn1)   # SP | SN
        # P sources up to VDD, N sources down to VSS
        for m in (pa, op):
            m.stripe(m.sd.index(outer(m)), m.y1 - 0.1, yv + 0.1)
        ia.stripe(0, ia.y1 - 0.1, yv + 0.1)
        ia.stripe(2, ia.y1 - 0.1, yv + 0.1)
        ra.stripe(ra.sd.index(inner(ra)), 0.3, ra.y0 + 0.1)
        for i, x0 in enumerate(on.sd):
            if abs(x0 - inner(op)) > 0.01:
                on.stripe(i, 0.3, on.y0 + 0.1)
        via1(na.sd[0], nt1)
        via1(na.sd[2], nt1)
        # OA | OB: IA and PA drains on pt_a, a spine down to g0, NA's drain up to it
        xo = inner(pa)
        via1(xo, pt_a)
        via1(ia.sd[1], pt_a)
        hwire(M2, ia.sd[1], xo, pt_a)
        via2(xo, pt_a)
        via2(xo, g0)
        vwire(M3, xo, g0, pt_a)
        na.stripe(1, na.y1 - 0.1, g0)
        via1(na.sd[1], g0)
        # gates of PA and NA | PB and NB: the other side's node, one lane to g2
        gp = pa.gate_bar(-1)
        gn = na.gate_bar(1, at=gp[0])
        vwire(M1, gp[0], gp[1], gn[1], PAD)
        via1(gp[0], g2)
        # output inverter: drains joined through the channel, gates on one lane to g0
        xs_ = inner(op)
        rect(M1, xs_ - 0.08, on.y1 - 0.1, xs_ + 0.08, op.y0 + 0.1)
        go_p = op.gate_bar(-1, at=side(op))
        go_n = on.gate_bar(1, at=side(on))
        vwire(M1, go_p[0], go_p[1], go_n[1], PAD)
        via1(go_n[0], g0)
        label(M1, xs_, g3, "SP" if s < 0 else "SN")
        # DA | DB: reset drain and IA's gate on one lane to h1, the pair's drains by a spine
        xr = ia.sd[1]
        rect(M1, xr - 0.08, ra.y1 - 0.1, xr + 0.08, h1)
        gi = ia.gate_bar(-1)
        vwire(M1, gi[0], gi[1], h1, PAD)
        via1(xr, h1)
        xd = lx + s * 3.5
        yt = pt_a if s < 0 else pt_t
        via2(xd, yt)
        via2(xd, h1)
        vwire(M3, xd, h1, yt)
        hwire(M2, xr, xd, h1)
        # reset gate: CLKB
        gr = ra.gate_bar(1, at=side(ra))
        vwire(M1, gr[0], gr[1], g3, PAD)
        via1(gr[0], g3)
        ends[s] = (go_n[0], gp[0], gr[0], na)
    # OA, OB twisted at the axis: each side's node on g0, the other's on g2
    hwire(M2, ends[-1][0], lx - 0.8, g0)
    hwire(M2, lx + 0.8, ends[1][1], g2)
    via2(lx - 0.8, g0)
    via2(lx + 0.8, g2)
    hwire(M3, lx - 0.8, lx + 0.8, g0)
    vwire(M3, lx + 0.8, g0, g2)
    hwire(M2, ends[-1][1], lx - 0.3, g2)
    vwire(M2, lx - 0.3, g0, g2)
    hwire(M2, lx - 0.3, ends[1][0], g0)
    hwire(M2, ends[-1][3].sd[0], ends[1][3].sd[2], nt1)
    hwire(M2, ends[-1][2], xcb, g3)
    # VSS between CLKB and DA | DB, from the tail's outer stripes
    hwire(M2, lx - 9.2, lx + 9.2, g4)

    # clock gate between the rails: columns GA GB HB HA GL, P on the VDD rail, N under the VSS rail
    # stripes: even ones the source (VDD, VSS, HM or GM), odd ones the drain
    ypc, ync = yv + 1.2, yu - 0.35
    cols, x1 = {}, lx + 9.9
    for name in ("GL", "HA", "HB", "GB", "GA"):
        x0 = x1 - max(span(LATCH[name + "P"][1]), span(LATCH[name + "N"][1]))
        p_ = dev("pmos", name + "P", x0, ypc)
        n_ = dev("nmos", name + "N", x0, ftop=ync)
        gp_ = p_.gate_bar(1, at=p_.x0 - 0.35)
        gn_ = n_.gate_bar(-1, at=n_.x0 - 0.35)
        vwire(M1, gp_[0], gp_[1], gn_[1], PAD)
        cols[name] = (p_, n_, gp_, gn_)
        x1 = x0 - 0.9
    ga, gb, hb, ha, gl = (cols[k] for k in ("GA", "GB", "HB", "HA", "GL"))
    rect(PSD, ga[0].x0 - 0.18, ypc - 0.3, gl[0].x1 + 0.18, max(c[0].y1 for c in cols.values()) + 0.3)
    # P sources down to VDD; N sources up to VSS
    for p_, n_, _, _ in cols.values():
        for i in range(0, len(p_.sd), 2):
            p_.stripe(i, yv + 0.3, p_.y0 + 0.1)
    for n_ in (gb[1], hb[1], gl[1]):
        for i in range(0, len(n_.sd), 2):
            n_.stripe(i, n_.y1 - 0.1, yu + 0.3)
    # drains joined through the channel: CLKBL (GA), CLKB (HA), CLKL (GL); their second drains on yhd
    yhm, yhd = ync - 0.78, ync - 0.22
    for p_, n_, _, _ in (ga, ha, gl):
        rect(M1, p_.sd[1] - 0.08, p_.y1 - 0.1, p_.sd[1] + 0.08, n_.y0 + 0.1)
        if len(n_.sd) > 2:
            for x0 in n_.sd[1::2]:
                via1(x0, yhd)
            hwire(M2, n_.sd[1], n_.sd[-1 if len(n_.sd) % 2 == 0 else -2], yhd)
    # CLK on the N contacts of GA, HA; CLKEN on the P contacts of GB, HB
    for col in (ga, ha):
        via1(*col[3])
    hwire(M2, ga[3][0], ha[3][0], ga[3][1])
    label(M2, ga[3][0], ga[3][1], "CLK")
    for col in (gb, hb):
        via1(*col[2])
    hwire(M2, gb[2][0], hb[2][0], gb[2][1])
    label(M2, gb[2][0], gb[2][1], "CLKEN")
    # over the P row: CLKB (HB, HA drains) to its spine; CLKBL (GA, GB drains) to GL's gate; CLKL
    ycb, ycbl = ypc + 0.22, ypc + 0.78
    for col in (hb, ha):
        via1(col[0].sd[1], ycb)
    hwire(M2, hb[0].sd[1], xcb, ycb)
    for col in (ga, gb):
        via1(col[0].sd[1], ycbl)
    hwire(M2, ga[0].sd[1], gl[2][0], ycbl)
    vwire(M2, gl[2][0], ycbl, gl[2][1])
    via1(*gl[2])
    for x0 in gl[0].sd[1::2]:
        via1(x0, ycbl)
    hwire(M2, gl[0].sd[1], xcl, ycbl)
    # over the N row: HM (HA's sources, HB's drains), GM (GA's sources, GB's drains)
    for src, drn in ((ha[1], hb[1]), (ga[1], gb[1])):
        xs = src.sd[0::2] + drn.sd[1::2]
        for x0 in xs:
            via1(x0, yhm)
        hwire(M2, min(xs), max(xs), yhm)
    for xs_, y0, y1 in ((xcb, g3, ycb), (xcl, gt2[1], ycbl)):
        via2(xs_, y0)
        via2(xs_, y1)
        vwire(M3, xs_, y0, y1)
    label(M3, xcl, yv - 1.0, "CLKL")

    # the latch's well: P row, VDD rail tie, the clock gate's P row
    rect(NW, lx + xout - 0.31, yp0 - 0.31, lx + 10.21, max(c[0].y1 for c in cols.values()) + 0.31)
    tap(lx - 8.5, yv + 0.12, lx + 8.5, yv + 0.48, False)
    rect(PSD, lx + xout - 0.18, yp0 - 0.3, lx - xout + 0.18, yp0 + max(ph, LATCH["IA"][0] / 2, LATCH["OP"][0]) + 0.3)


AX, LX = 8.7, 28.3
io = preamp(AX, LX + 11.2, AX + 8.6)
latch(LX, io["yv"], io["yu"], (io["yon"], io["yop"]), AX + 8.6)

ly.write(OUT)
print(f"wrote {OUT}: papcal_core {top.dbbox()}")

# picture for the datasheet: -rd png=doc/papcal_core.png
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(OUT, 0)
    view.load_layer_props(f"{pya.Technology.technology_by_name('sg13g2').base_path()}/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 486)
    print(f"wrote {png}")
