import os
import pya

# --- device table: instance -> kind, w (um), l (um), ng, nets "d g s b" (resistors "a b" and bends, length in um).
# The sizes are the netlists' (their reasons stand there); check_table() stops the build where the two differ.
DEV = {
    # ldo_bias
    "xinvp": ("p", 0.5, 0.5, 1, "onb on_h vin vin"),
    "xinvn": ("n", 0.5, 0.5, 1, "onb on_h vss vss"),
    "xoffp": ("p", 0.5, 0.5, 1, "pa on_h vin vin"),
    "xoffn": ("n", 0.5, 0.5, 1, "nb onb vss vss"),
    "xoffq": ("p", 0.5, 0.5, 1, "qm on_h vin vin"),
    "xpa":   ("p", 12, 1, 2, "pa pa vin vin"),
    "xna":   ("n", 4, 4, 1, "pa nb vss vss"),
    "xpb1":  ("p", 12, 1, 2, "nb pa rs rs"),
    "xpb2":  ("p", 12, 1, 2, "nb pa rs rs"),
    "xpb3":  ("p", 12, 1, 2, "nb pa rs rs"),
    "xpb4":  ("p", 12, 1, 2, "nb pa rs rs"),
    "xnb":   ("n", 4, 4, 1, "nb nb vss vss"),
    "xs0":   ("p", 0.15, 50, 1, "sx onb vin vin"),
    "xs5":   ("n", 0.5, 0.5, 1, "sx onb vss vss"),
    "xs3":   ("n", 8, 4, 1, "sx nb vss vss"),
    "xs1":   ("n", 0.3, 20, 1, "pa sx vss vss"),
    "xs6":   ("p", 0.15, 50, 1, "sy onb vin vin"),
    "xs7":   ("n", 0.5, 0.5, 1, "sy onb vss vss"),
    "xs8":   ("n", 10, 1, 1, "sy qa vss vss"),
    "xs2":   ("n", 0.3, 20, 1, "qm sy vss vss"),
    "bias:xm1": ("n", 2, 1, 1, "qm qb qa vss"),     # the bias's xm1 (the OTA has one too)
    "xm3":   ("p", 2, 4, 1, "qm qm vin vin"),
    "xm4":   ("p", 2, 4, 1, "qb qm vin vin"),
    "xpbn":  ("n", 4, 4, 1, "pb nb vss vss"),
    "xpbp":  ("p", 2, 4, 1, "pb pb vin vin"),
    "xpcf":  ("p", 7.2, 1, 1, "pcf pa vin vin"),
    "xpcg":  ("p", 0.72, 4, 1, "pcf qm vin vin"),
    "xpcm":  ("n", 4, 4, 1, "pcf pcf vss vss"),
    "xpcn":  ("n", 4, 4, 1, "pc pcf vss vss"),
    "xpcc":  ("p", 12, 0.5, 2, "pc pc pcr vin"),
    "xpcr":  ("r", 0.5, 630, 7, "pcd pcr"),
    "xcq":   ("c", 20, 20, 1, "qb vss"),
    "xpcd":  ("p", 16, 1, 2, "pcd pcd vin vin"),
    "xncp":  ("p", 1.6, 4, 1, "nc pb vin vin"),
    "xncq":  ("p", 0.36, 4, 1, "nc qm vin vin"),
    "xncc":  ("n", 2.8, 1, 1, "nc nc ncs vss"),
    "xncr":  ("r", 0.5, 590, 7, "ncs vss"),
    "xdp":   ("p", 2.36, 1, 1, "idac pa vin vin"),
    "xdc":   ("p", 1.45, 4, 1, "idac qm vin vin"),
    "xsp":   ("p", 0.5, 15.1, 1, "iss pb vin vin"),
    "xsc":   ("p", 0.5, 19.4, 1, "iss qm vin vin"),
    "xq1":   ("q", 0, 0, 1, "qb qa vss vss"),
    "xr1":   ("r", 1, 300, 3, "vin rs"),
    "xr3":   ("r", 0.5, 1200, 15, "qa vss"),
    # ldo_ota
    "xt1":   ("p", 32, 4, 4, "tail pb vin vin"),
    "xp1":   ("p", 96, 1, 8, "fold_d inp tail tail"),
    "xp2":   ("p", 96, 1, 8, "fold_o inn tail tail"),
    "xp3":   ("p", 96, 1, 8, "fold_o ss tail tail"),
    "xn1":   ("n", 48, 4, 4, "fold_d nb vss vss"),
    "xn2":   ("n", 48, 4, 4, "fold_o nb vss vss"),
    "xn3":   ("n", 8, 1, 1, "dio nc fold_d vss"),
    "xn4":   ("n", 8, 1, 1, "out nc fold_o vss"),
    "xd1":   ("p", 48, 1, 4, "s1 s1 vin vin"),
    "xm1":   ("p", 12, 1, 1, "md dio s1 s1"),
    "xm1c":  ("p", 32, 0.5, 4, "dio pc md vin"),
    "xd2":   ("p", 48, 1, 4, "s2 s2 vin vin"),
    "xm2":   ("p", 12, 1, 1, "mo dio s2 s2"),
    "xm2c":  ("p", 32, 0.5, 4, "out pc mo vin"),
    "xsz":   ("n", 2, 0.5, 1, "rz4 cal_hb czp vss"),
    "xcz":   ("c", 57.7, 57.7, 1, "czp dio"),
}
_RL = ["out", "rl1", "rl2", "rl3", "rl4", "rl5", "rl6", "rl7", "dio"]
for _k in range(8):
    DEV[f"xrl{_k + 1}"] = ("r", 0.5, 580, 7, f"{_RL[_k]} {_RL[_k + 1]}")   # R_L: eight 580 um segments
_RZ = ["out", "rz1", "rz2", "rz3", "rz4"]
for _k in range(4):
    DEV[f"xrz{_k + 1}"] = ("r", 0.5, 580, 7, f"{_RZ[_k]} {_RZ[_k + 1]}")   # R_z: four R_L units
# ldo_trimdac (spice/gen_trimdac.py): unit sink, steering switches, lv drivers
DAC_UNIT = (0.5, 8)
DAC_SW_L = 0.5
DRV_N = (0.5, 0.13)
DRV_P = (1, 0.13)
for _k in range(6):
    _sw = max(1, 2 ** _k // 4)
    DEV[f"xsd{_k}"] = ("n", _sw, DAC_SW_L, 1, f"fold_d tp{_k} u{_k} vss")
    DEV[f"xso{_k}"] = ("n", _sw, DAC_SW_L, 1, f"fold_o tn{_k} u{_k} vss")
    DEV[f"xi{_k}an"] = ("nl", *DRV_N, 1, f"tn{_k} t{_k} vss vss")
    DEV[f"xi{_k}ap"] = ("pl", *DRV_P, 1, f"tn{_k} t{_k} vddaon vddaon")
    DEV[f"xi{_k}bn"] = ("nl", *DRV_N, 1, f"tp{_k} tn{_k} vss vss")
    DEV[f"xi{_k}bp"] = ("pl", *DRV_P, 1, f"tp{_k} tn{_k} vddaon vddaon")

PORTS = "vin vss vddaon on_h cal_hb inp inn ss out dio pb iss t0 t1 t2 t3 t4 t5".split()
RAILS = ("vin", "vss")

# --- dimensions (um)
WIRE = 0.30        # bars, risers, tracks, spines: a 0.19 via with 0.05 end cover (V1.c1, Vn.c1)
VIA = 0.19         # V1.a, Vn.a
PITCH = 0.60       # wire pitch on Metal2-5: 0.30 space clears M2.b 0.21 and M2.e 0.24
CNT = 0.16         # Cnt.a
CNT_ENC = 0.07     # Cnt.c, Cnt.d
GPAD = CNT + 2 * CNT_ENC   # gate contact pad on GatPoly and Metal1
FINGER_GAP = 0.40  # Activ gap between fingers: keeps the 0.30 via pads of facing stripes 0.18 apart (M1.b)
RING_W = 0.60      # guard ring: one contact row, Cnt.c 0.07 each side with room
RING_CLR = 1.00    # ring to devices: clears the hv PMOS NWell enclosure (0.62) and pSD
WELL_ENC = 0.70    # NWell and ThickGateOx beyond the ring: NW.e1 0.62 round an n+ tie in thick oxide
GROUP_GAP = 2.00   # between groups: NW.b1 (1.8) between wells of different nets
CH_GAP = 1.00      # groups to the channel
ROW_GAP = 1.00     # between rows of fingers in one group
CNT_UP = 0.25      # gate contact above the Activ and stripes: Cnt.e 0.14 to Activ, M1.b 0.18 to the stripes
BAR_OFF = 0.80     # first bar from the fingers: its via pad clear of the PCells' pSD and poly ends
RAIL_W = 3.00      # VIN and VSS tracks and spines
RAIL_SPACE = 0.60  # beside a rail: M2.f/Mn.f 0.6 (width and run over 10 um)
TRACK_SPACE = 0.60  # between signal tracks: twice the rule, for less coupling along the channel
SPINE_SPACE = 1.50  # between signal spines, which run the height of the core side by side
RES_GAP = 1.00     # between rppd segments side by side
RES_PS = 0.18      # rppd leg spacing (the PCell's minimum)
BAR_END = 0.20     # a riser's via this far inside its bar's end: half a via and the 0.05 end cover, rounded up
BAR_MIN = 0.50     # shortest bar
GRID = 0.05        # riser places: ten times the 5 nm drawing grid
CNT_PITCH = 0.36   # ring contacts: Cnt.a 0.16 + 0.20 (Cnt.b 0.18)
RING_VIA_STEP = 2.0  # ring to its Metal2 bar: a via every 2 um
MIM_TAB = 3.0      # C_z plates out to their via stacks beside the Metal5 plate

LY = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
      "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
      "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
PCELL = {"p": "pmosHV", "n": "nmosHV", "pl": "pmos", "nl": "nmos"}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("ldo_core")
LI = {k: ly.layer(*v) for k, v in LY.items()}


def fail(msg):
    # KLayout swallows SystemExit: say it and leave with a non-zero status
    import sys
    sys.stderr.write("ldo_core.py: " + msg + "\n")
    sys.stderr.flush()
    os._exit(1)


def snap(v):
    return round(v * 200) / 200.0


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LI[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pcell(name, params):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        fail(f"PCell {name} not found (KLAYOUT_PATH, technology sg13g2)")
    return c


def shapes_of(c, layer):
    seen = set()
    out = []
    for s in c.shapes(LI[layer]).each():
        b = s.dbbox()
        k = (round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
        if k not in seen:
            seen.add(k)
            out.append(b)
    return out


def um(v):
    return f"{v:g}u"


class Finger:
    """One PCell of a MOS: its stripes alternate source and drain; every gate goes to one net."""

    def __init__(self, kind, w, l, ng, d, g, s):
        self.kind, self.d, self.g, self.s = kind, d, g, s
        self.cell = pcell(PCELL[kind], {"w": um(w), "l": um(l), "ng": str(int(ng))})
        act = [b for b in shapes_of(self.cell, "activ")]
        self.ax = min(b.left for b in act)
        self.ay = min(b.bottom for b in act)
        self.width = max(b.right for b in act) - self.ax
        self.act_top = max(b.top for b in act) - self.ay
        self.stripes = sorted([b.moved(-self.ax, -self.ay) for b in shapes_of(self.cell, "m1")], key=lambda b: b.left)
        self.polys = sorted([b.moved(-self.ax, -self.ay) for b in shapes_of(self.cell, "poly")], key=lambda b: b.left)


def fingers(inst, k=1):
    kind, w, l, ng, nets = DEV[inst]
    d, g, s, _ = nets.split()
    return [Finger(kind, w / k, l, max(1, ng // k), d, g, s) for _ in range(k)]


def dummy(kind, w, l, net):
    return Finger(kind, w, l, 1, net, net, net)


class Group:
    """Devices side by side in a ring; each net on a Metal2 bar (gates above, sources and drains below)."""

    def __init__(self, name, kind, body, items, min_width=0.0, levels=None):
        self.name, self.kind, self.body, self.levels = name, kind, body, levels
        self.cell = ly.create_cell(name)
        self.bars = []          # (net, x1, x2, y) in local coordinates, Metal2
        self.points = []        # (net, x, y): fixed riser starts (Metal3 already there)
        if kind in ("r", "c", "q"):
            getattr(self, "_draw_" + kind)(items)
        else:
            self._draw_mos(items)
        self._ring(min_width)

    def _levels(self, nets):
        order = []
        for n in nets:
            if n not in order:
                order.append(n)
        return order

    def _draw_mos(self, items):
        # one row of fingers, or several rows (a list of lists) stacked in one well and ring
        rows = items if isinstance(items[0], list) else [items]
        y, box_all, placed_all = 0.0, pya.DBox(), []
        for row in rows:
            lo, hi = self._mos_row(row, None)
            content, placed = self._mos_row(row, y - lo)
            box_all += content
            placed_all += placed
            y = content.top + ROW_GAP + WIRE
        self.content = box_all
        self.placed = placed_all
        self.tgo = self.kind in ("p", "n")
        if self.kind in ("p", "pl"):
            # one pSD over the fingers: the PCells' own pSD boxes sit closer than pSD.b (0.31)
            sd = pya.DBox()
            for fx, fy, f in placed_all:
                for b in shapes_of(f.cell, "psd"):
                    sd += b.moved(fx - f.ax, fy - f.ay)
            box(self.cell, "psd", sd.left, sd.bottom, sd.right, sd.top)

    def _mos_row(self, items, y0):
        """Fingers left to right with their Activ bottoms at y0; gates onto bars above, stripes onto bars below.
        With y0 None, only the row's extent (bottom bar, top bar) is returned."""
        c = self.cell
        x = 0.0
        top_nets, bot_nets, placed = [], [], []
        for f in items:
            placed.append((x, f))
            top_nets.append(f.g)
            for i in range(len(f.stripes)):
                bot_nets.append(f.s if i % 2 == 0 else f.d)
            x += f.width + FINGER_GAP
        tlev, blev = self._levels(top_nets), self._levels(bot_nets)
        if self.levels:
            # a fixed bar order (the DAC rows: every row alike, so the array keeps its centre)
            tlev, blev = self.levels
        act_top = max(f.act_top for _, f in placed)
        stripe_top = max(max(b.top for b in f.stripes) for _, f in placed)
        stripe_bot = min(min(b.bottom for b in f.stripes) for _, f in placed)
        cy0 = max(act_top, stripe_top) + CNT_UP
        gy = [cy0 + CNT + BAR_OFF + PITCH * k for k in range(len(tlev))]
        by = [min(stripe_bot, 0) - BAR_OFF - PITCH * k for k in range(len(blev))]
        if y0 is None:
            return by[-1] - WIRE, gy[-1] + WIRE
        cy0 += y0
        gy = [v + y0 for v in gy]
        by = [v + y0 for v in by]
        x1, x2 = -0.3, x - FINGER_GAP + 0.3
        vias = {}
        for (fx, f) in placed:
            c.insert(pya.DCellInstArray(f.cell.cell_index(), pya.DTrans(fx - f.ax, y0 - f.ay)))
            for b in f.polys:
                if b.height() < 0.3:
                    continue
                cx = fx + b.center().x
                pw = max(b.width(), GPAD)
                box(c, "poly", fx + b.left, y0 + b.top - 0.01, fx + b.right, cy0 + CNT + CNT_ENC)
                box(c, "poly", cx - pw / 2, cy0 - CNT_ENC, cx + pw / 2, cy0 + CNT + CNT_ENC)
                box(c, "cont", cx - CNT / 2, cy0, cx + CNT / 2, cy0 + CNT)
                yb = gy[tlev.index(f.g)]
                box(c, "m1", cx - GPAD / 2, cy0 - CNT_ENC, cx + GPAD / 2, yb + WIRE / 2)
                via(c, "v1", cx, yb)
                vias.setdefault((f.g, yb), []).append(cx)
            for i, b in enumerate(f.stripes):
                net = f.s if i % 2 == 0 else f.d
                yb = by[blev.index(net)]
                cx = fx + b.center().x
                box(c, "m1", fx + b.left, y0 + b.bottom + 0.01, fx + b.right, yb)
                box(c, "m1", cx - WIRE / 2, yb - WIRE / 2, cx + WIRE / 2, yb + WIRE / 2)
                via(c, "v1", cx, yb)
                vias.setdefault((net, yb), []).append(cx)
        # each bar spans its own vias only (a net missing from a row of fixed levels gets none)
        for (net, yb), xs in vias.items():
            self.bars.append((net, min(xs) - WIRE / 2, max(xs) + WIRE / 2, yb))
        return pya.DBox(x1, by[-1] - WIRE, x2, gy[-1] + WIRE), [(fx, y0, f) for fx, f in placed]

    def _draw_r(self, items):
        c = self.cell
        x = 0.0
        heads, nets = [], []
        for inst in items:
            _, w, l, b, ab = DEV[inst]
            # each bend adds 2 w + ps to the extracted length: the legs make up the rest
            leg = (l - b * (2 * w + RES_PS)) / (b + 1)
            rc = pcell("rppd", {"w": um(w), "l": um(round(leg, 2)), "b": str(b), "ps": um(RES_PS)})
            bb = rc.dbbox()
            c.insert(pya.DCellInstArray(rc.cell_index(), pya.DTrans(x - bb.left, 0)))
            hs = sorted([h.moved(x - bb.left, 0) for h in shapes_of(rc, "m1")], key=lambda h: h.left)
            for h, n in zip(hs, ab.split()):
                heads.append((h, n))
                nets.append(n)
            x += bb.width() + RES_GAP
        lev = self._levels(nets)
        ybot = min(h.bottom for h, _ in heads)
        by = [ybot - BAR_OFF - PITCH * k for k in range(len(lev))]
        x1, x2 = -0.5, x - RES_GAP + 0.5
        vias = {}
        for h, n in heads:
            yb = by[lev.index(n)]
            cx = h.center().x
            box(c, "m1", cx - WIRE / 2, h.bottom + 0.01, cx + WIRE / 2, yb - WIRE / 2)
            via(c, "v1", cx, yb)
            vias.setdefault((n, yb), []).append(cx)
        for (n, yb), xs in vias.items():
            self.bars.append((n, min(xs) - WIRE / 2, max(xs) + WIRE / 2, yb))
        self.content = pya.DBox(x1 - 0.5, by[-1] - WIRE, x2 + 0.5, c.dbbox().top)
        self.tgo = False

    def _draw_q(self, items):
        # npn13G2: collector strip on top, base strip below, emitter on Metal2 in the middle
        c = self.cell
        inst = items[0]
        cnet, bnet, enet = DEV[inst][4].split()[:3]
        qc = pcell("npn13G2", {"Nx": 1})
        c.insert(pya.DCellInstArray(qc.cell_index(), pya.DTrans()))
        bb = qc.dbbox()
        strips = sorted(shapes_of(qc, "m1"), key=lambda b: b.bottom)
        base, coll = strips[0], strips[-1]
        yc, yb = bb.top + BAR_OFF, bb.bottom - BAR_OFF
        x1, x2 = bb.left, bb.right
        box(c, "m1", -WIRE / 2, coll.bottom + 0.01, WIRE / 2, yc + WIRE / 2)
        box(c, "m1", -WIRE / 2, base.top - 0.01, WIRE / 2, yb - WIRE / 2)
        for n, y in ((cnet, yc), (bnet, yb)):
            via(c, "v1", 0, y)
            self.bars.append((n, -WIRE / 2, WIRE / 2, y))
        self.emitter = (enet, -0.6, 0.6, 0.0)
        self.content = pya.DBox(x1, yb - WIRE, x2, yc + WIRE)
        self.tgo = False

    def _draw_c(self, items):
        # cap_cmim: bottom plate (Metal5) out through a tab, top plate (TopMetal1) to a Metal5 island, both down to Metal3
        c = self.cell
        inst = items[0]
        _, w, l, _, nets = DEV[inst]
        top_net, bot_net = nets.split()
        mc = pcell("cmim", {"w": um(w), "l": um(l)})
        c.insert(pya.DCellInstArray(mc.cell_index(), pya.DTrans()))
        m5 = shapes_of(mc, "m5")[0]
        tm = shapes_of(mc, "tm1")[0]
        yb = m5.bottom - MIM_TAB
        xt, xb = m5.left + MIM_TAB, m5.right - MIM_TAB
        box(c, "m5", xb - 0.5, m5.bottom + 0.1, xb + 0.5, yb - 0.5)
        box(c, "tm1", xt - 0.9, tm.bottom + 0.1, xt + 0.9, yb - 0.9)
        box(c, "m5", xt - 0.6, yb - 0.6, xt + 0.6, yb + 0.6)
        box(c, "tv1", xt - 0.21, yb - 0.21, xt + 0.21, yb + 0.21)
        for x, n in ((xt, top_net), (xb, bot_net)):
            via(c, "v4", x, yb)
            box(c, "m4", x - 0.3, yb - 0.3, x + 0.3, yb + 0.3)
            via(c, "v3", x, yb)
            box(c, "m3", x - WIRE / 2, yb - WIRE / 2, x + WIRE / 2, yb + WIRE / 2)
            self.points.append((n, x, yb))
        self.content = pya.DBox(m5.left, yb - 1.0, m5.right, m5.top)
        self.tgo = False

    def _ring(self, min_width):
        c = self.cell
        if self.kind == "c":
            self.bbox = self.content.enlarged(1.0, 1.0)
            return
        cb = self.content
        # room for a riser from every bar, and as many again for the facing row's
        min_width = max(min_width, 2 * PITCH * (len(self.bars) + 2))
        if cb.width() < min_width:
            cb = pya.DBox(cb.left, cb.bottom, cb.left + min_width, cb.top)
        # a bar with one via is stretched to Metal2's least area (M2.d 0.144 um2: 0.48 um at 0.30 um)
        self.bars = [(n, min(x1, (x1 + x2) / 2 - BAR_MIN / 2), max(x2, (x1 + x2) / 2 + BAR_MIN / 2), y)
                     for n, x1, x2, y in self.bars]
        for n, x1, x2, y in self.bars:
            box(c, "m2", x1, y - WIRE / 2, x2, y + WIRE / 2)
        inner = cb.enlarged(RING_CLR, RING_CLR)
        # a bar's riser may stand anywhere inside the ring, its bar drawn out to it
        self.bars = [(n, x1, x2, y, inner.left + BAR_END, inner.right - BAR_END) for n, x1, x2, y in self.bars]
        if self.kind == "q":
            n, x1, x2, y = self.emitter
            self.bars.append((n, x1, x2, y, x1, x2))
        outer = inner.enlarged(RING_W, RING_W)
        sides = [pya.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
                 pya.DBox(outer.left, inner.top, outer.right, outer.top),
                 pya.DBox(outer.left, inner.bottom, inner.left, inner.top),
                 pya.DBox(inner.right, inner.bottom, outer.right, inner.top)]
        for s in sides:
            box(c, "activ", s.left, s.bottom, s.right, s.top)
            box(c, "m1", s.left, s.bottom, s.right, s.top)
            horiz = s.width() > s.height()
            n = int(((s.width() if horiz else s.height()) - 0.4) // CNT_PITCH)
            for k in range(max(n, 1)):
                if horiz:
                    cx, cy = s.left + 0.2 + CNT / 2 + CNT_PITCH * k, s.center().y
                else:
                    cx, cy = s.center().x, s.bottom + 0.2 + CNT / 2 + CNT_PITCH * k
                box(c, "cont", cx - CNT / 2, cy - CNT / 2, cx + CNT / 2, cy + CNT / 2)
        ptap = self.kind in ("n", "nl", "r", "q")
        if ptap:
            for s in sides:
                e = s.enlarged(0.1, 0.1)
                box(c, "psd", e.left, e.bottom, e.right, e.top)
        else:
            w = outer.enlarged(WELL_ENC, WELL_ENC)
            box(c, "nwell", w.left, w.bottom, w.right, w.top)
        ring_net = "vss" if ptap else self.body
        # ring onto its Metal2 bar along the bottom side
        yr = outer.bottom + RING_W / 2
        box(c, "m2", outer.left, yr - WIRE / 2, outer.right, yr + WIRE / 2)
        for k in range(int((outer.width() - 0.6) // RING_VIA_STEP) + 1):
            via(c, "v1", outer.left + 0.4 + RING_VIA_STEP * k, yr)
        self.bars.append((ring_net, outer.left, outer.right, yr, outer.left + BAR_END, outer.right - BAR_END))
        self.bbox = outer.enlarged(WELL_ENC, WELL_ENC)
        if self.tgo:
            box(c, "tgo", self.bbox.left, self.bbox.bottom, self.bbox.right, self.bbox.top)


# --- groups
def pattern(seq, letters, dummies=None):
    """Fingers in the order of seq ('|' starts a new row; D a dummy); each letter's device is split into as many
    fingers as the letter occurs."""
    counts = {ch: seq.count(ch) for ch in letters}
    made = {ch: fingers(letters[ch], counts[ch]) for ch in letters}
    used = {ch: 0 for ch in letters}
    rows = []
    for part in seq.split("|"):
        out = []
        for ch in part:
            if ch == "D":
                out.append(dummies())
            elif ch in letters:
                out.append(made[ch][used[ch]])
                used[ch] += 1
        rows.append(out)
    return rows if len(rows) > 1 else rows[0]


def single(*insts):
    out = []
    for i in insts:
        out += fingers(i)
    return out


def build_groups():
    g = {}
    # --- OTA, PMOS
    g["ota_pv"] = Group("ota_pv", "p", "vin", single("xt1") + pattern("ABBA", {"A": "xd1", "B": "xd2"})
                        + pattern("ABBA", {"A": "xm1c", "B": "xm2c"}))
    pair_w, pair_l = DEV["xp1"][1] / DEV["xp1"][3], DEV["xp1"][2]
    # input pair and soft-start device: two rows, ABCCBA above CBAABC, each device's centroid at the array's centre
    half = DEV["xp1"][3] // 4
    g["ota_pair"] = Group("ota_pair", "p", "tail",
                          pattern("D" + "ABCCBA" * half + "D|D" + "CBAABC" * half + "D",
                                  {"A": "xp1", "B": "xp2", "C": "xp3"}, lambda: dummy("p", pair_w, pair_l, "tail")))
    for k, (inst, body) in enumerate((("xm1", "s1"), ("xm2", "s2"), ("xm2", "s2"), ("xm1", "s1"))):
        g[f"ota_m{k}"] = Group(f"ota_m{k}", "p", body, fingers(inst, 2)[:1])
    # --- OTA, NMOS
    g["ota_n"] = Group("ota_n", "n", "vss", pattern("ABBA", {"A": "xn1", "B": "xn2"})
                       + pattern("ABBA", {"A": "xn3", "B": "xn4"}) + single("xsz"))
    # --- bias
    # the two long weak pull-ups (l = 50 um) in a row of their own
    g["bias_pv"] = Group("bias_pv", "p", "vin", [single("xs0", "xs6"),
                                                 single("xinvp", "xoffp", "xoffq", "xm3", "xm4", "xpbp", "xpcd", "xncp",
                                                        "xdp", "xdc", "xsp", "xsc", "xpcf", "xpcg", "xpcc", "xncq")])
    # 1:4 about a common centre: xpb1 xpb2 | xpa | xpb3 xpb4, the 4x devices in wells at their source rs
    g["bias_rs0"] = Group("bias_rs0", "p", "rs", single("xpb1", "xpb2"))
    g["bias_pa"] = Group("bias_pa", "p", "vin", single("xpa"))
    g["bias_rs1"] = Group("bias_rs1", "p", "rs", single("xpb3", "xpb4"))
    g["bias_n"] = Group("bias_n", "n", "vss", single("xinvn", "xoffn", "xna", "xnb", "xs5", "xs3", "xs7", "xs8", "bias:xm1",
                                                      "xpbn", "xpcn", "xpcm", "xncc", "xs1", "xs2"))
    g["bias_q"] = Group("bias_q", "q", "vss", ["xq1"])
    # --- passives
    # side by side, each chain in order, R_z reversed so that both of out's heads meet in the middle
    g["res"] = Group("res", "r", "vss", ["xr1", "xr3", "xpcr", "xncr"] + [f"xrz{k}" for k in range(4, 0, -1)]
                     + [f"xrl{k}" for k in range(1, 9)])
    g["cz"] = Group("cz", "c", "vss", ["xcz"])
    g["cq"] = Group("cq", "c", "vss", ["xcq"])
    # --- DAC switches and drivers
    g["dac_sw"] = Group("dac_sw", "n", "vss", single(*[f"xs{s}{k}" for k in range(6) for s in "do"]))
    g["dac_dn"] = Group("dac_dn", "nl", "vss", single(*[f"xi{k}{s}n" for k in range(6) for s in "ab"]))
    g["dac_dp"] = Group("dac_dp", "pl", "vddaon", single(*[f"xi{k}{s}p" for k in range(6) for s in "ab"]))
    return g


# --- DAC unit array: bit k has 2^k units, the reference diode 28, one fixed unit; point-symmetric pairs about the
# centre go to one net, each net's pairs spread over the radii; dummies round the edge
DAC_ROWS, DAC_COLS = 10, 14


def dac_map():
    rows, cols = DAC_ROWS - 2, DAC_COLS - 2
    cells = [(r, c) for r in range(rows) for c in range(cols)]
    cy, cx = (rows - 1) / 2, (cols - 1) / 2
    pairs = []
    seen = set()
    for r, c in sorted(cells, key=lambda p: ((p[0] - cy) ** 2 + (p[1] - cx) ** 2, p)):
        if (r, c) in seen:
            continue
        m = (rows - 1 - r, cols - 1 - c)
        seen |= {(r, c), m}
        pairs.append(((r, c), m))
    need = {"idac": 14, **{f"u{k}": 2 ** k // 2 for k in range(1, 6)}}
    got = {n: 0 for n in need}
    grid = {}
    grid[pairs[0][0]], grid[pairs[0][1]] = "u0", "fold_o"
    for p in pairs[1:]:
        open_ = [n for n in need if got[n] < need[n]]
        if not open_:
            net = "vss"
        else:
            net = min(open_, key=lambda n: (got[n] / need[n], -need[n]))
            got[net] += 1
        grid[p[0]] = grid[p[1]] = net
    full = {}
    for r in range(DAC_ROWS):
        for c in range(DAC_COLS):
            inner = (r - 1, c - 1)
            full[(r, c)] = grid.get(inner, "vss") if 0 < r < DAC_ROWS - 1 and 0 < c < DAC_COLS - 1 else "vss"
    return full


def dac_rows():
    grid = dac_map()
    w, l = DAC_UNIT
    out = []
    for r in range(DAC_ROWS):
        items = []
        for c in range(DAC_COLS):
            net = grid[(r, c)]
            if net == "vss":
                items.append(Finger("n", w, l, 1, "vss", "vss", "vss"))
            else:
                items.append(Finger("n", w, l, 1, net, "idac", "vss"))
        out.append(Group(f"dac_row{r}", "n", "vss", items,
                         levels=(["idac", "vss"], ["vss", "idac", "fold_o"] + [f"u{k}" for k in range(6)])))
    return out


# --- the table against the netlists: a size changed in one place only stops the build here, not in LVS
KIND = {"sg13_hv_pmos": "p", "sg13_hv_nmos": "n", "sg13_lv_pmos": "pl", "sg13_lv_nmos": "nl", "rppd": "r",
        "npn13G2": "q", "cap_cmim": "c"}


def check_table():
    seen = set()
    for block in ("ldo_bias", "ldo_ota", "ldo_trimdac"):
        for line in open(f"spice/{block}.sp"):
            f = line.split(";")[0].split()
            if not f or not f[0].lower().startswith("x") or f[0].startswith(".") or len(f) < 3:
                continue
            model = next((t for t in f if t in KIND), None)
            if model is None:
                continue
            nets = f[1:f.index(model)]
            par = {k: float(v.rstrip("u")) for k, v in (t.split("=") for t in f if "=" in t) if k in ("w", "l", "ng")}
            inst = f[0]
            if block == "ldo_trimdac" and (inst.startswith("xd") or inst.startswith("xu")):
                if (par["w"], par["l"]) != DAC_UNIT:
                    fail(f"{block}/{inst}: w={par['w']} l={par['l']}, the table's DAC_UNIT is {DAC_UNIT}")
                continue
            key = f"bias:{inst}" if f"bias:{inst}" in DEV and block == "ldo_bias" else inst
            if key not in DEV:
                fail(f"{block}/{inst} is not in the table")
            kind, w, l, ng, tnets = DEV[key]
            want = (KIND[model], tnets.split())
            got = (KIND[model], nets[:2] if kind == "r" else nets)
            if want != got or (kind not in ("q", "c", "r") and (w, l, ng) != (par["w"], par["l"], par.get("ng", 1))) \
                    or (kind == "r" and (w, l) != (par["w"], par["l"])) or (kind == "c" and (w, l) != (par["w"], par["l"])):
                fail(f"{block}/{inst}: the netlist has {model} {' '.join(nets)} {par}, the table {DEV[key]}")
            seen.add(key)
    missing = set(DEV) - seen
    if missing:
        fail("in the table but in no netlist: " + " ".join(sorted(missing)))


# --- bands: a lower row and an upper row of groups about a channel of Metal4 tracks; Metal3 risers from each bar
def main():
    check_table()
    g = build_groups()
    rows = dac_rows()
    bands = [(rows[2 * k], rows[2 * k + 1]) for k in range(DAC_ROWS // 2)]
    bands = [([a], [b]) for a, b in bands]
    bands += [([g["dac_sw"], g["dac_dn"]], [g["dac_dp"]]),
              # R_L, R_z and C_z beside the amplifier: out, dio and the lag network stay in one channel
              ([g["ota_n"], g["res"]],
               [g["ota_pv"], g["ota_pair"], g["ota_m0"], g["ota_m1"], g["ota_m2"], g["ota_m3"], g["cz"]]),
              ([g["bias_n"], g["bias_q"], g["cq"]], [g["bias_pv"], g["bias_rs0"], g["bias_pa"], g["bias_rs1"]])]
    # nets seen on bars, by band
    bars_of = {}
    for bi, (lo, up) in enumerate(bands):
        for grp in lo + up:
            for b in grp.bars:
                bars_of.setdefault(b[0], []).append(bi)
            for p in grp.points:
                bars_of.setdefault(p[0], []).append(bi)
    routed = {n for n, v in bars_of.items() if len(v) > 1 or n in PORTS}
    spine_nets = sorted({n for n in routed if len(set(bars_of[n])) > 1}, key=lambda n: (n not in RAILS, n))
    dac_nets = sorted({b[0] for grp in rows for b in grp.bars})
    y = 0.0
    tracks = {}     # net -> list of (y, x1, x2, width)
    xmax = 0.0
    for bi, (lo, up) in enumerate(bands):
        nets = []
        for grp in lo + up:
            for n in [b[0] for b in grp.bars] + [p[0] for p in grp.points]:
                if n in routed and n not in nets:
                    nets.append(n)
        if bi < DAC_ROWS // 2:
            nets = list(dac_nets)       # every DAC channel alike
        nets.sort(key=lambda n: (n not in RAILS, n))
        lo_h = max(grp.bbox.height() for grp in lo)
        # lower row: tops at the channel
        ch0 = y + lo_h + CH_GAP
        ty = {}
        t = ch0
        prev_rail = False
        for n in nets:
            wdt = RAIL_W if n in RAILS else WIRE
            sp = RAIL_SPACE if (prev_rail or n in RAILS) else TRACK_SPACE
            if n != nets[0]:
                t += sp
            ty[n] = (t + wdt / 2, wdt)
            t += wdt
            prev_rail = n in RAILS
        ch1 = t + CH_GAP
        used = []
        risers = []
        x = 0.0
        for grp in lo:
            dx, dy = snap(x - grp.bbox.left), snap(ch0 - CH_GAP - grp.bbox.top)
            top.insert(pya.DCellInstArray(grp.cell.cell_index(), pya.DTrans(dx, dy)))
            grp.at = (dx, dy)
            x += grp.bbox.width() + GROUP_GAP
        xmax = max(xmax, x)
        x = 0.0
        for grp in up:
            dx, dy = snap(x - grp.bbox.left), snap(ch1 + CH_GAP - grp.bbox.bottom)
            top.insert(pya.DCellInstArray(grp.cell.cell_index(), pya.DTrans(dx, dy)))
            grp.at = (dx, dy)
            x += grp.bbox.width() + GROUP_GAP
        xmax = max(xmax, x)
        for grp in lo + up:
            dx, dy = grp.at
            for (n, x, yy) in grp.points:
                if n in routed:
                    risers.append((n, x + dx, yy + dy))
                    used.append(x + dx)
        # risers: bars with the least room choose first, each as near its own vias as a riser pitch from the others
        # allows; where it stands beside them, the bar is drawn out to it
        wanted = [(grp, n, x1 + grp.at[0], x2 + grp.at[0], yy + grp.at[1], r1 + grp.at[0], r2 + grp.at[0])
                  for grp in lo + up for (n, x1, x2, yy, r1, r2) in grp.bars if n in routed]
        for grp, n, x1, x2, yy, r1, r2 in sorted(wanted, key=lambda b: (b[6] - b[5], b[3] - b[2])):
            lo_k, hi_k = int(r1 / GRID) + 1, int(r2 / GRID)
            mid = (x1 + x2) / 2
            cands = sorted(range(lo_k, hi_k + 1),
                           key=lambda k: (max(x1 + BAR_END - k * GRID, k * GRID - x2 + BAR_END, 0), abs(k * GRID - mid)))
            xs = next((snap(k * GRID) for k in cands if all(abs(k * GRID - u) >= PITCH - 1e-6 for u in used)), None)
            if xs is None:
                fail(f"no room for a riser of {n} in {grp.name}")
            used.append(xs)
            if xs < x1 + BAR_END or xs > x2 - BAR_END:
                box(top, "m2", min(x1, xs - WIRE / 2), yy - WIRE / 2, max(x2, xs + WIRE / 2), yy + WIRE / 2)
            via(top, "v2", xs, yy)
            risers.append((n, xs, yy))
        for n, xs, yy in risers:
            tyn, _ = ty[n]
            box(top, "m3", xs - WIRE / 2, min(yy, tyn) - WIRE / 2, xs + WIRE / 2, max(yy, tyn) + WIRE / 2)
            via(top, "v3", xs, tyn)
            tracks.setdefault(n, []).append([tyn, xs, xs, ty[n][1]])
        up_h = max([grp.bbox.height() for grp in up] + [0.0])
        y = ch1 + CH_GAP + up_h + GROUP_GAP
    # merge the risers of one channel into its track
    merged = {}
    for n, lst in tracks.items():
        byy = {}
        for tyn, xa, xb, wdt in lst:
            e = byy.setdefault(tyn, [tyn, xa, xb, wdt])
            e[1], e[2] = min(e[1], xa), max(e[2], xb)
        merged[n] = list(byy.values())
    # spines on Metal5, right of every band
    sx = xmax + 3.0
    spine_x = {}
    prev_rail = False
    for n in spine_nets:
        wdt = RAIL_W if n in RAILS else WIRE
        if spine_x:
            sx += RAIL_SPACE if (prev_rail or n in RAILS) else SPINE_SPACE
        spine_x[n] = (sx + wdt / 2, wdt)
        sx += wdt
        prev_rail = n in RAILS
    for n, lst in merged.items():
        for e in lst:
            tyn, xa, xb, wdt = e
            xb += 0.5       # Metal4 area (M4.d) of a track with one riser
            if n in spine_x:
                xb = spine_x[n][0] + spine_x[n][1] / 2
            box(top, "m4", xa - 0.5, tyn - wdt / 2, xb, tyn + wdt / 2)
            if n in spine_x:
                xs, sw = spine_x[n]
                nv = max(1, int((min(sw, wdt) - 0.1) // 0.6))
                for k in range(nv):
                    for j in range(nv):
                        via(top, "v4", xs + 0.6 * (k - (nv - 1) / 2), tyn + 0.6 * (j - (nv - 1) / 2))
        if n in spine_x:
            xs, sw = spine_x[n]
            ys = [e[0] for e in lst]
            box(top, "m5", xs - sw / 2, min(ys) - lst[0][3] / 2, xs + sw / 2, max(ys) + lst[0][3] / 2)
    # each DAC net's centroid against the array's: the common centroid, as drawn
    pos = {}
    for grp in rows:
        for fx, fy, f in grp.placed:
            pos.setdefault(f.d, []).append((grp.at[0] + fx + f.width / 2, grp.at[1] + fy + f.act_top / 2))
    allp = [p for v in pos.values() for p in v]
    cx, cy = sum(p[0] for p in allp) / len(allp), sum(p[1] for p in allp) / len(allp)
    worst = max(max(abs(sum(p[0] for p in v) / len(v) - cx), abs(sum(p[1] for p in v) / len(v) - cy))
                for n, v in pos.items() if n != "vss" and len(v) > 1)
    print(f"DAC array: {len(allp)} units; worst centroid offset of a net of two or more units {worst * 1000:.0f} nm")
    for n in PORTS:
        if n not in merged:
            fail(f"port {n} has no track")
        tyn, xa, xb, wdt = merged[n][0]
        top.shapes(ly.layer(*TEXT["m4"])).insert(pya.DText(n, pya.DTrans(xa, tyn)))
    out = os.environ.get("LDO_CORE_GDS", "build/gds/ldo_core.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    bb = top.dbbox()
    print(f"ldo_core: {bb.width():.1f} x {bb.height():.1f} um ({bb.width() * bb.height() / 1e6:.4f} mm2) -> {out}")


try:
    main()
except Exception as e:
    import traceback
    traceback.print_exc()
    fail(str(e))
