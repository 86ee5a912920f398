import os
import sys
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import int1_caps  # Ci1 arrays and switches
OUT = os.path.join(ROOT, "build", "gds")

# ---- LAYERS ----
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
     "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
     "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
     "TopVia1": (125, 0), "TopMetal1": (126, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}

ly = None    # the layout being built
lib = pya.Library.library_by_name("SG13_dev")
nets = {}    # (layer, net) -> list of boxes, for the short check
cell = None  # the cell being drawn


def um(v):
    return int(round(v * 200)) * 5  # on the 5 nm grid


def snap(v):
    return um(v) / 1000.0


def layer(name):
    return ly.layer(*L[name]) if name in L else ly.layer(*name)


def box(name, x1, y1, x2, y2, net=None):
    b = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(name)).insert(b)
    if net and name in METALS:
        nets.setdefault((name, net), []).append(b)


def pcell(name, x, y, rot=0, **params):
    variant = ly.add_pcell_variant(lib, lib.layout().pcell_id(name), params)
    cell.insert(pya.CellInstArray(variant, pya.Trans(rot, False, um(x), um(y))))


def via(x, y, bottom, top, net):
    """Cut stack from metal `bottom` to metal `top`; 0.4 um pads meet the 0.144 um2 minimum area."""
    i, j = METALS.index(bottom), METALS.index(top)
    for k in range(i, j + 1):
        half = {"Metal5": 0.6, "TopMetal1": 0.82}.get(METALS[k], 0.2)  # TopVia1 lands on 1.64 um of TopMetal1
        box(METALS[k], x - half, y - half, x + half, y + half, net)
    for k in range(i, j):
        half = 0.21 if CUTS[k] == "TopVia1" else 0.095
        box(CUTS[k], x - half, y - half, x + half, y + half)


def wire(name, x1, y1, x2, y2, net, w=0.3):
    """Straight segment (horizontal or vertical) of width w, ends extended by w/2."""
    h = w / 2
    box(name, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h, net)


def label(name, text, x, y, top):
    top.shapes(ly.layer(*PIN[name])).insert(pya.Text(text, pya.Trans(um(x), um(y))))
    top.shapes(ly.layer(*PIN[name])).insert(pya.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))


def contacts(a, b, c, horizontal):
    """A line of contacts from a to b (centres) at c, pitch about 0.6 um."""
    n = max(2, int((b - a) / 0.6) + 1)
    for k in range(n):
        t = a + k * (b - a) / (n - 1)
        x, y = (t, c) if horizontal else (c, t)
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# ---- DEVICES ----
# A unit is one finger, one PCell: (name, finger width, l, strip nets left to right, gate net); LVS merges the
# fingers of a device. Sizes are those of cells/ota1.spice.
# Rows are mirror images about x = 0: the right half is the left half mirrored with P and N nets exchanged.
SWAP = {}
for a, b in [("fp", "fn"), ("x1p", "x1n"), ("pp", "pn"), ("outp", "outn"), ("s2p", "s2n"), ("inp", "inn"),
             ("sap", "san"), ("sbp", "sbn"), ("tap", "tan"), ("tbp", "tbn"), ("zp", "zn")]:
    SWAP[a], SWAP[b] = b, a


def u(name, fw, l, s, d, g):
    return (name, fw, l, [s, d], g)


def mirror(units, rename=None):
    rename = rename or {}
    out = []
    for name, fw, l, strips, g in reversed(units):
        if name in rename:
            out.append(rename[name])
            continue
        nm = name[:-1] + {"p": "n", "n": "p"}.get(name[-1], name[-1])
        out.append((nm, fw, l, [SWAP.get(n, n) for n in reversed(strips)], SWAP.get(g, g)))
    return out


def sym(left, centre=(), rename=None):
    return list(left) + list(centre) + mirror(left, rename)


GAP = 0.6  # activ to activ between units


def unit_width(unit):
    return unit[2] + 0.68


class Row:
    """Units side by side, centred on x = 0, inside a tap ring on the rail net."""

    def __init__(self, kind, rail, units):
        self.kind, self.rail, self.units = kind, rail, units
        self.hmax = max(unit[1] for unit in units)
        self.width = sum(unit_width(unit) for unit in units) + GAP * (len(units) - 1)
        self.height = self.hmax + 3.0  # ring inner space plus two ring widths

    def draw(self, y0):
        """y0: bottom of the ring; returns pins (net, x, y, direction)."""
        pins = []
        ya = y0 + 0.4 + 1.2  # device activ bottom
        x = -self.width / 2
        for name, fw, l, strips, g in self.units:
            x = snap(x)
            pcell("pmosHV" if self.kind == "p" else "nmosHV", x, ya,
                  w="%gu" % fw, l="%gu" % l, ng="1")
            xs = [x + 0.15, x + 0.15 + l + 0.38]
            for xi, n in zip(xs, strips):
                if n == self.rail:
                    box("Metal1", xi - 0.08, ya + fw - 0.1, xi + 0.08, ya + self.hmax + 1.2, n)
                else:
                    via(xi, ya + fw / 2, "Metal1", "Metal2", n)
                    box("Metal1", xi - 0.08, ya, xi + 0.08, ya + fw, n)
                    pins.append((n, xi, ya + fw / 2, "up"))
            xg = x + 0.34 + l / 2
            box("GatPoly", x + 0.34, ya - 0.62, x + 0.34 + l, ya)
            box("Cont", xg - 0.08, ya - 0.48, xg + 0.08, ya - 0.32)
            if g == self.rail:
                box("Metal1", xg - 0.2, ya - 1.4, xg + 0.2, ya - 0.2, g)
            else:
                via(xg, ya - 0.4, "Metal1", "Metal2", g)
                pins.append((g, xg, ya - 0.4, "down"))
            x += unit_width((name, fw, l)) + GAP
        if self.kind == "p":  # one pSD over the row: the units' own are closer than pSD.b
            box("pSD", -self.width / 2 - 0.18, ya - 0.4, x - GAP + 0.18, ya + self.hmax + 0.4)
        # tap ring
        x1, x2 = snap(-self.width / 2 - 1.4), snap(x - GAP + 1.4)
        y1, y2 = y0, ya + self.hmax + 1.4
        for a, b, c, d in [(x1, y1, x2, y1 + 0.4), (x1, y2 - 0.4, x2, y2),
                           (x1, y1, x1 + 0.4, y2), (x2 - 0.4, y1, x2, y2)]:
            box("Activ", a, b, c, d)
            box("Metal1", a, b, c, d, self.rail)
        for a, c, y in [(x1 + 0.3, x2 - 0.3, y1 + 0.2), (x1 + 0.3, x2 - 0.3, y2 - 0.2)]:
            contacts(a, c, y, True)
        for b, d, x in [(y1 + 0.8, y2 - 0.8, x1 + 0.2), (y1 + 0.8, y2 - 0.8, x2 - 0.2)]:
            contacts(b, d, x, False)
        if self.kind == "n":
            box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y1 + 0.5)
            box("pSD", x1 - 0.1, y2 - 0.5, x2 + 0.1, y2 + 0.1)
            box("pSD", x1 - 0.1, y1 - 0.1, x1 + 0.5, y2 + 0.1)
            box("pSD", x2 - 0.5, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.box = (x1, y1, x2, y2)
        for xr in (x1 + 0.2, x2 - 0.2):
            via(xr, y2 - 0.2, "Metal1", "Metal2", self.rail)
            pins.append((self.rail, xr, y2 - 0.2, "up"))
        return pins

    def nets(self):
        up = {n for unit in self.units for n in unit[3]} | {self.rail}
        down = {unit[4] for unit in self.units}
        return up - {None}, down - {self.rail}


# ---- OTA1 CORE ----
# CMFB switches, en clamps, the enable inverters' NMOS
ROW_SW = Row("n", "vss", sym(
    [u("XMIn", 0.5, 0.45, "vss", "enb", "en"), u("XEbn", 1, 0.45, "vss", "vbn", "enb"),
     u("XS1ap", 0.6, 0.45, "vcm", "sap", "ph1"), u("XS1bp", 0.5, 0.45, "vcm", "sbp", "ph1"),
     u("XS2ap", 0.6, 0.45, "cmfb", "sap", "ph2"), u("XS2bp", 0.5, 0.45, "outp", "sbp", "ph2"),
     u("XT2ap", 0.6, 0.45, "vcm", "tap", "ph2"), u("XT2bp", 0.5, 0.45, "vcm", "tbp", "ph2"),
     u("XT1ap", 0.6, 0.45, "cmfb", "tap", "ph1"), u("XT1bp", 0.5, 0.45, "outp", "tbp", "ph1"),
     u("XExp", 1, 0.45, "vcm", "x1p", "enb"), u("XEop", 1, 0.45, "vcm", "outp", "enb")],
    [u("XEcm", 1, 0.45, "vcm", "cmfb", "enb"), u("XDcm", 0.5, 0.45, "cmfb", "cmfb", "en")],
    {"XMIn": u("XMDn", 0.5, 0.45, "end", "vss", "enb"), "XEbn": u("XEbc", 1, 0.45, "vbnc", "vss", "enb")}))

# sinks interdigitated, all from vbn (5u/2u units); drivers' enable switches
ROW_SINK = Row("n", "vss", sym(
    [u("XW2p", 5, 0.45, "vss", "s2p", "end"), u("XW2n", 5, 0.45, "vss", "s2n", "end"),
     u("XW2p", 5, 0.45, "vss", "s2p", "end"), u("XW2n", 5, 0.45, "vss", "s2n", "end"),
     u("XMSp", 5, 2, "vss", "fp", "vbn"), u("XMSn", 5, 2, "fn", "vss", "vbn"),
     u("XMSp", 5, 2, "vss", "fp", "vbn"), u("XMSn", 5, 2, "fn", "vss", "vbn"),
     u("XMSp", 5, 2, "vss", "fp", "vbn"), u("XMQT", 5, 2, "cmt", "vss", "vbn"),
     u("XMNB", 5, 2, "vss", "vbn", "vbn")],
    [u("XMNBC", 1, 2, "vss", "vbnc", "vbnc")], {"XMNB": u("XMNB3", 5, 2, "vbpc", "vss", "vbn")}))

# cascodes, stage-2 drivers, CMFB pair
ROW_CAS = Row("n", "vss", sym(
    [u("XM2p", 6, 1, "s2p", "outp", "x1p"), u("XM2n", 6, 1, "outn", "s2n", "x1n"),
     u("XMCp", 5, 2, "fp", "x1p", "vbnc"), u("XMCn", 5, 2, "x1n", "fn", "vbnc"),
     u("XMCp", 5, 2, "fp", "x1p", "vbnc"), u("XMCn", 5, 2, "x1n", "fn", "vbnc"),
     u("XMQap", 5, 0.45, "cmt", "vcmp", "cmfb"), u("XMQbp", 5, 0.45, "vcmd", "cmt", "vcm")],
    [], {"XMQap": u("XMQa", 5, 0.45, "vcmp", "cmt", "cmfb"), "XMQbp": u("XMQb", 5, 0.45, "cmt", "vcmd", "vcm")}))

# the ib mirror: 5u/2u units; stage-2 loads interdigitated with the tail and the references
ROW_MIR = Row("p", "avdd", sym(
    [u("XM3p", 5, 2, "avdd", "outp", "ib"), u("XMT", 5, 2, "avdd", "tail", "ib"),
     u("XM3n", 5, 2, "outn", "avdd", "ib"), u("XM3p", 5, 2, "avdd", "outp", "ib"),
     u("XMPB1", 5, 2, "avdd", "vbn", "ib"), u("XMT", 5, 2, "tail", "avdd", "ib"),
     u("XM3n", 5, 2, "outn", "avdd", "ib"), u("XM3p", 5, 2, "avdd", "outp", "ib"),
     u("XMT", 5, 2, "tail", "avdd", "ib"), u("XMPB", 5, 2, "avdd", "ib", "ib")],
    [], {"XMPB1": u("XMPB2", 5, 2, "vbnc", "avdd", "ib")}))

# PMOS cascodes, CMFB-set top sources, references, enable clamps
ROW_TOP = Row("p", "avdd", sym(
    [u("XMIp", 1, 0.4, "avdd", "enb", "en"), u("XEib", 1, 0.4, "avdd", "ib", "en"),
     u("XMPBC", 1, 4, "avdd", "vbpc", "vbpc"), u("XMCD", 5, 3, "avdd", "vcmp", "vcmp"),
     u("XMPCp", 5, 2, "pp", "x1p", "vbpc"), u("XMPCn", 5, 2, "x1n", "pn", "vbpc"),
     u("XMPCp", 5, 2, "pp", "x1p", "vbpc"), u("XMPCn", 5, 2, "x1n", "pn", "vbpc"),
     u("XMTp", 4.5, 3, "avdd", "pp", "vcmp"), u("XMTn", 4.5, 3, "pn", "avdd", "vcmp")],
    [], {"XMIp": u("XMDp", 1, 0.4, "end", "avdd", "enb"), "XEib": u("XEcp", 1, 0.4, "vcmp", "avdd", "en"),
         "XMPBC": u("XEbp", 1, 0.4, "vbpc", "avdd", "en"), "XMCD": u("XMCE", 5, 3, "vcmd", "avdd", "vcmd")}))

# input pair: two rows ABBAAB / BAABBA in their own well on tail, a dummy at each end
DUMMY = u("dummy", 10, 0.6, "tail", "tail", "tail")
A = u("XM1p", 10, 0.6, "tail", "fp", "inp")
B = u("XM1n", 10, 0.6, "tail", "fn", "inn")
ROW_IN1 = Row("p", "tail", [DUMMY, A, B, B, A, A, B, DUMMY])
ROW_IN2 = Row("p", "tail", [DUMMY, B, A, A, B, B, A, DUMMY])


class CapRow:
    """MIM capacitors (top net, bottom net) and rppd resistors side by side, centred on x = 0."""

    def __init__(self, items):
        self.items = items
        self.width = sum(self.size(item)[0] for item in items) + 3.0 * (len(items) - 1)
        self.height = max(self.size(item)[1] for item in items)

    @staticmethod
    def size(item):
        if item[0] == "cap":
            return item[2] + 1.2, item[2] + 4.0
        return item[3] + 1.2, 2.0

    def draw(self, y0):
        pins = []
        x = -self.width / 2
        for item in self.items:
            if item[0] == "cap":
                _, name, w, top, bottom, flip = item
                xc, yc = x + 0.6, y0 + 0.6
                pcell("cmim", xc, yc, w="%gu" % w, l="%gu" % w)
                box("Metal5", xc - 0.6, yc - 0.6, xc + w + 0.6, yc + w + 0.6, bottom)
                box("TopMetal1", xc + 0.08, yc + 0.08, xc + w - 0.08, yc + w - 0.08, top)
                xb, xt = (xc + 0.75 * w, xc + 0.25 * w) if flip else (xc + 0.25 * w, xc + 0.75 * w)
                box("Metal5", xb - 0.5, yc + w, xb + 0.5, yc + w + 2.2, bottom)
                via(xb, yc + w + 1.7, "Metal2", "Metal5", bottom)
                box("TopMetal1", xt - 0.82, yc + w - 1.5, xt + 0.82, yc + w + 3.42, top)
                via(xt, yc + w + 2.6, "Metal2", "TopMetal1", top)
                pins += [(bottom, xb, yc + w + 1.7, "up"), (top, xt, yc + w + 2.6, "up")]
            else:
                _, name, w, l, a, b = item
                xr, yr = x + 0.6, y0 + 1.2
                pcell("rppd", xr, yr, rot=3, w="%gu" % w, l="%gu" % l)
                for xp, n in [(xr - 0.28, a), (xr + l + 0.28, b)]:
                    via(xp, yr - 0.5, "Metal1", "Metal2", n)
                    pins.append((n, xp, yr - 0.5, "up"))
            x += self.size(item)[0] + 3.0
        self.box = (-self.width / 2, y0, self.width / 2, y0 + self.height)
        return pins

    def nets(self):
        up = set()
        for item in self.items:
            up |= set(item[3:5]) if item[0] == "cap" else set(item[4:6])
        return up, set()


# Miller capacitors and nulling resistors, CMFB capacitors: top plate first, as in cells/ota1.spice
ROW_CC = CapRow([("cap", "XCCp", 36, "x1p", "zp", False), ("cap", "XCCn", 36, "x1n", "zn", True)])
ROW_CS = CapRow([("cap", "XCTp", 11.5, "tap", "tbp", False), ("cap", "XCSp", 11.5, "sap", "sbp", False),
                 ("cap", "XCMp", 8.1, "cmfb", "outp", False), ("cap", "XCMn", 8.1, "cmfb", "outn", True),
                 ("cap", "XCSn", 11.5, "san", "sbn", True), ("cap", "XCTn", 11.5, "tan", "tbn", True)])
ROW_RZ = CapRow([("res", "XRZp", 1, 20, "zp", "outp"), ("res", "XRZn", 1, 20, "outn", "zn")])

ROWS = [ROW_RZ, ROW_CS, ROW_CC, ROW_SW, ROW_SINK, ROW_CAS, ROW_MIR, ROW_TOP, ROW_IN1, ROW_IN2]
TOP_NETS = ["outp", "inn", "inp", "outn", "vcm", "vss"]  # met by the Ci1 cell above
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ib", "en", "ph1", "ph2", "avdd", "vss"]
PITCH = 0.8  # track pitch


# ---- CHANNELS ----
# Metal4 trunks, x in um: an N net at +x and its P net at -x, a shared net at both. Clear of the capacitor rows'
# via stacks; 1 um apart where their spans overlap.
TRUNK_X = {"inn": 2.8, "cmt": 3.0, "cmfb": 4.1, "vcmp": 4.6, "vcm": 5.9, "tail": 7.4, "tbn": 8.1, "fn": 8.7,
           "tan": 9.8, "vbnc": 10.7, "ph2": 12.0, "vbn": 12.1, "outn": 13.4, "ib": 14.8, "sbn": 15.0,
           "ph1": 16.4, "vbpc": 18.2, "san": 18.3, "enb": 19.9, "x1n": 21.2, "vss": 22.4, "vcmd": 23.9,
           "s2n": 26.8, "end": 28.9, "zn": 30.1, "en": 30.3, "avdd": 33.7}
# Channels by hand where the virtual grounds run: the input gates (inn, inp) and the pair's drains (fn, fp) each
# between tracks of one net, so that both sides of the pair see the same neighbours. "shield" tracks carry no stub.
SHIELDED = {
    7: ["tail/shield0", "inn/down", "inp/down", "tail/shield1"],
    8: ["tail/up", "fn/up", "fp/up", "tail/shield0", "inn/down", "inp/down", "tail/shield1"],
    9: ["tail/up", "fn/up", "fp/up", "tail/shield0", "inn/down", "inp/down", "tail/shield1", "vss/shield2",
        "outn/down", "outp/down", "vss/down", "vcm/down"],
}


def zone(nets, side):
    """Tracks of one side of a channel: P nets, then their N partners in reverse, so that each pair meets mirrored
    neighbours; supplies at the ends, other shared nets next to them."""
    pairs = sorted(n for n in nets if n in SWAP and SWAP[n] in nets and n < SWAP[n])
    rest = sorted(n for n in nets if n not in SWAP or SWAP[n] not in nets)
    ends = [n for n in rest if n in ("avdd", "vss")]
    rest = [n for n in rest if n not in ends]
    half = len(rest) // 2
    order = ends[:1] + rest[:half] + pairs + [SWAP[n] for n in reversed(pairs)] + rest[half:] + ends[1:]
    return [(n, side) for n in order]


def channels():
    """Track offsets per channel, keyed (net, side): stubs from the row below reach "up" tracks, stubs
    from the row above "down" tracks, so that the two never meet."""
    out = []
    for k, row in enumerate(ROWS):
        below = row.nets()[0]
        above = ROWS[k + 1].nets()[1] if k + 1 < len(ROWS) else set(TOP_NETS)
        order = zone(below, "up") + zone(above, "down")
        if k in SHIELDED:
            fixed = [tuple(key.split("/")) for key in SHIELDED[k]]
            order = [key for key in order if key not in fixed] + fixed
            assert set(order) >= set((n, "up") for n in below) | set((n, "down") for n in above)
        out.append({key: PITCH * (i + 1) for i, key in enumerate(order)})
    return out


def draw_core(top):
    global cell
    cell = top
    tracks = channels()
    y = 0.0
    pins, chan = [], []
    for k, row in enumerate(ROWS):
        p = row.draw(y)
        pins.append(p)
        y += row.height
        h = max(3.6, PITCH * (len(tracks[k]) + 1))
        chan.append({key: y + t for key, t in tracks[k].items()})
        y += h
    # stubs to tracks on Metal2, tracks on Metal3
    spans = {}
    for k, p in enumerate(pins):
        for n, x, yp, d in p:
            key = (k if d == "up" else k - 1, n, d)
            yt = chan[key[0]][(n, d)]
            wire("Metal2", x, yp, x, yt, n, 0.2)
            via(x, yt, "Metal2", "Metal3", n)
            spans.setdefault(key, []).append(x)
    for n in TOP_NETS:
        spans.setdefault((len(ROWS) - 1, n, "down"), [])
    for c in SHIELDED:
        xs = [x for (k, n, d), v in spans.items() if k == c for x in v]
        for n, d in chan[c]:
            if d.startswith("shield"):
                spans[(c, n, d)] = [min(xs), max(xs)]
    # trunks on Metal4 for nets with several tracks, and for ports
    where = {}
    for key in spans:
        where.setdefault(key[1], []).append(key)
    trunks = {}
    for n, x in TRUNK_X.items():
        trunks.update({n: [x], SWAP[n]: [-x]} if n in SWAP else {n: [-x, x]})
    need = {n for n in where if len(where[n]) > 1 or n in PORTS}
    assert need == set(trunks), need ^ set(trunks)
    for n, xs in trunks.items():
        ys = [chan[c][(n, d)] for c, n, d in where[n]]
        for xt in xs:
            wire("Metal4", xt, min(ys), xt, max(ys), n, 0.4)
            for c, _, d in where[n]:
                via(xt, chan[c][(n, d)], "Metal3", "Metal4", n)
                spans[(c, n, d)].append(xt)
    for (c, n, d), xs in spans.items():
        wire("Metal3", min(xs), chan[c][(n, d)], max(xs), chan[c][(n, d)], n, 0.4)
    # wells and thick oxide
    for a, b in [(ROW_MIR, ROW_TOP), (ROW_IN1, ROW_IN2)]:
        box("NWell", a.box[0] - 0.7, a.box[1] - 0.7, b.box[2] + 0.7, b.box[3] + 0.7)
        if a.box[0] > b.box[0]:
            box("NWell", b.box[0] - 0.7, a.box[1] - 0.7, b.box[2] + 0.7, b.box[3] + 0.7)
    first, last = ROW_SW.box, ROW_IN2.box
    wmax = max(r.box[2] for r in ROWS[3:])
    box("ThickGateOx", -wmax - 1.5, first[1] - 1.5, wmax + 1.5, last[3] + 1.5)
    return trunks, chan, where


def check():
    """Shorts between nets drawn by this script, per metal layer, at the layer's spacing."""
    bad = 0
    for m in METALS:
        regions = {n: pya.Region(bs).merged() for (lm, n), bs in nets.items() if lm == m}
        grown = {n: r.sized(um(SPACE[m] / 2 - 0.001)) for n, r in regions.items()}
        names = sorted(grown)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                hit = grown[a] & grown[b]
                if not hit.is_empty():
                    bad += 1
                    print("short %s: %s - %s at %s" % (m, a, b, hit.bbox()))
    return bad


def ports(top, trunks, chan, where, names):
    for n in names:
        if n in trunks:
            c, _, d = max(where[n], key=lambda key: chan[key[0]][(n, key[2])])
            label("Metal4", n, trunks[n][0], chan[c][(n, d)], top)
        elif n in ("avdd", "vss"):
            row = ROW_MIR if n == "avdd" else ROW_SW
            label("Metal1", n, row.box[0] + 0.2, row.box[1] + 0.2, top)


def caps_pins(caps):
    """Stub ends of the Ci1 cell, read from its Metal2 and Metal1 labels: name -> (x, y)."""
    out = {}
    for lname in ((10, 25), (10, 2), (8, 25), (8, 2)):
        index = ly.find_layer(*lname)
        if index is None:
            continue
        for shape in caps.shapes(index).each():
            if shape.is_text():
                out[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y)
    return out


def draw_int1(top, core, trunks, chan, where):
    """The Ci1 cell above the core, its bottom stubs down to the top channel, vcm and vss around its sides."""
    global cell
    cell = top
    caps = int1_caps.draw_caps(ly)
    pins = caps_pins(caps)
    last = len(ROWS) - 1
    ychan = max(y for y in chan[last].values())
    y0 = snap(ychan + 1.6)
    top.insert(pya.CellInstArray(caps.cell_index(), pya.Trans(0, um(y0))))
    box_caps = caps.dbbox()
    # bottom stubs: outp, gn (OTA inn), gp (OTA inp), outn
    for name, net in [("outp", "outp"), ("gn", "inn"), ("gp", "inp"), ("outn", "outn")]:
        x, y = pins[name]
        yt = chan[last][(net, "down")]
        wire("Metal2", x, y0 + y, x, yt, net, 0.3)
        via(x, yt, "Metal2", "Metal3", net)
        wire("Metal3", x, yt, trunks[net][0], yt, net, 0.4)
    # vss to the Ci1 cell's strap (left), vcm to its top pin (right), both outside the cell
    xs = snap(box_caps.left - 1.5)
    yv = chan[last][("vss", "down")]
    xv, yvss = pins["vss"]
    wire("Metal3", xs, yv, min(trunks["vss"]), yv, "vss", 0.4)
    via(xs, yv, "Metal3", "Metal4", "vss")
    wire("Metal4", xs, yv, xs, y0 + yvss, "vss", 0.4)
    xe = snap(box_caps.left + 0.25)
    wire("Metal4", xs, y0 + yvss, xe, y0 + yvss, "vss", 0.4)
    via(xe, y0 + yvss, "Metal1", "Metal4", "vss")
    xc = snap(box_caps.right + 1.5)
    yc = chan[last][("vcm", "down")]
    xm, ym = pins["vcm"]
    ytop = snap(y0 + box_caps.top + 1.5)
    wire("Metal3", max(trunks["vcm"]), yc, xc, yc, "vcm", 0.4)
    via(xc, yc, "Metal3", "Metal4", "vcm")
    wire("Metal4", xc, yc, xc, ytop, "vcm", 0.4)
    wire("Metal4", xc, ytop, xm, ytop, "vcm", 0.4)
    via(xm, ytop, "Metal2", "Metal4", "vcm")
    wire("Metal2", xm, ytop, xm, y0 + ym, "vcm", 0.3)
    return {name: (x, y0 + y) for name, (x, y) in pins.items()}


def build(name):
    """One layout: the core alone as ota1 (LVS of the core), or int1."""
    global ly, nets
    ly = pya.Layout()
    ly.dbu = 0.001
    nets = {}
    top = ly.create_cell(name)
    core = top if name == "ota1" else ly.create_cell("int1_ota")
    trunks, chan, where = draw_core(core)
    if name == "ota1":
        ports(top, trunks, chan, where, PORTS)
    else:
        top.insert(pya.CellInstArray(core.cell_index(), pya.Trans()))
        pins = draw_int1(top, core, trunks, chan, where)
        ports(top, trunks, chan, where, ["outp", "outn", "vcm", "ib", "en", "ph1", "ph2", "avdd", "vss"])
        for n in ["topp", "topn", "p1t", "p2t", "rst"]:
            label("Metal2", n, pins[n][0], pins[n][1], top)
    bad = check()
    ly.write(os.path.join(OUT, name + (".gds" if bad == 0 else "_shorts.gds")))
    print("%s: %d shorts, %.1f x %.1f um" % (name, bad, top.dbbox().width(), top.dbbox().height()))
    return bad


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    sys.exit(1 if build("ota1") + build("int1") else 0)
