"""mixer_core layout (cells/mixer_core.spice) in gdstk, from kit pcells drawn by layout/pcell.py.

Floor plan: cc top left, cb bottom left, rb between them; the transconductor quad in the middle
(m3 m5 over m6 m4, each pair on a diagonal) with rd, switches and tap ring mirrored about the drain
channel; pmos loads above; the bias replica below, drawn as the quad's lower half on the core's axis
(mr as m3's row, its four rr as the quad's rd, msr as a switch, in a ring of its own), with the
mpr/mpm row under the VDD trunk and the mx/ms row beside it;
over the loads the IF passives mirrored about the core's vertical axis: c_ff1, the two halves of
c_if stacked on the axis, c_ff2, then rc1 and rc2; IFP left, IFN right, pins on the top edge.
Supplies: VSS from both tap rows through a network mirrored about both axes of the quad, VDD on a
2 um trunk; straps and via arrays sized by the kit's current rules (notes in doc/design-notes.md).
"""

import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gds"

# device sizes (um): one line each, as in cells/mixer_core.spice
GM = {"w": 128, "l": 0.13, "ng": 16}      # m3..m6 transconductors, 8 um fingers
GM_DUMMY = {"w": 2 * GM["w"] / GM["ng"], "l": GM["l"], "ng": 2}  # quad row end dummies, same finger
SW = {"w": 20, "l": 0.13, "ng": 4}        # s3..s6 lo switches
SWQ = {"w": 10, "l": 0.13, "ng": 2}       # q3..q6 half-size charge dummies
LOAD = {"w": 32, "l": 1.0, "ng": 8}       # mp1, mp2 pmos loads
MR = GM                                   # mr1..mr4 (4 x 32/0.13 um, ng 4): m3's 16 fingers of 8 um in one row
MSR = SW                                  # msr replica switch, a whole switch
MPRM = {"w": 40, "l": 1.0, "ng": 10}      # mpr (8 fingers, a whole load) and mpm (the middle 2) in one row
MXS = {"w": 5, "l": 2.0, "ng": 1}         # mx, ms (10/2 um, ng 2): a row of one-finger devices, dummy mx ms ms mx dummy
RD = {"w": 4, "l": 2.63}                  # rd3..rd6 degeneration
RR = RD                                   # rr1..rr4, each an rd: two parallel pairs in series
RB = {"w": 0.5, "l": 19.4, "n": 8}        # rb: 8 serial segments, the same ends as rc1, rc2
RBIG = {"w": 0.5, "l": 194, "n": 8}       # rc1, rc2: 8 serial segments each
CC = 51.6                                 # cc side, 4 pF
CB = 44.7                                 # cb side, 3 pF
CF = 14.14                                # cf1, cf2 side, 0.3 pF
CIF = 7.05                                # cifa, cifb side, 0.075 pF each (cross-connected halves of C_IF)

# layers (layer, datatype)
ACTIV, POLY, CONT, M1, M2, M3, M4, M5, TM1 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
NWELL, PSD = (31, 0), (14, 0)
METAL = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5, 6: TM1}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# pins: RF on the top edge, VBMIX on the left edge, supplies and IF on the bottom edge (y = EDGE);
# LOP, LON inside, on their risers beside the switch rows
EDGE = 1.0
XL, YB = 69.0, 39.7         # the quad's left column and the core's lower tap row: the core axis sits at
                            # x 78.96, so the IF row mirrored about it clears Cc's TopMetal1 by 2.4 um

LIB = gdstk.Library("mixer_core", unit=1e-6, precision=1e-9)
TOP = LIB.new_cell("mixer_core")


def um(value):
    return f"{value:g}u"


def pcell(kind, params):
    """The kit's PCell as a gdstk cell, drawn once by layout/pcell.py and cached under build/gds/pcells."""
    key = hashlib.sha1(json.dumps([kind, params], sort_keys=True).encode()).hexdigest()[:10]
    name = f"{kind}_{key}"
    for cell in LIB.cells:
        if cell.name == name:
            return cell
    folder = OUT / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    if not path.exists():
        python = os.environ.get("PYTHON_EXE", "python3")
        done = subprocess.run([python, str(ROOT / "layout" / "pcell.py"), kind, json.dumps(params), str(path), name],
                              capture_output=True, text=True)
        if done.returncode or not path.exists():
            sys.exit(f"mixer_core: pcell {kind} {params} failed: {done.stderr.strip()[-400:]}")
    cell = [c for c in gdstk.read_gds(str(path)).cells if c.name == name][0]
    LIB.add(cell)
    return cell


def mos_aw(size):
    """Active width of a PCell MOS: finger pitch l + 0.38 um, 0.30 um of contacted end."""
    return size["ng"] * (size["l"] + 0.38) + 0.30


def mos_cell(kind, size):
    return pcell(kind, {"w": um(size["w"]), "l": um(size["l"]), "ng": size["ng"]})


def rppd_cell(size, pitch=2.0):
    params = {"w": um(size["w"]), "l": um(size["l"] / size.get("n", 1))}
    if size.get("n", 1) > 1:
        params.update({"NumberOfSegments": size["n"], "SegmentConnection": "Serial", "SegmentSpacing": um(pitch)})
    return pcell("rppd", params)


def rect(layer, x1, y1, x2, y2, cell=None):
    (cell or TOP).add(gdstk.rectangle((min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2)),
                                      layer=layer[0], datatype=layer[1]))


def wire(layer, points, width=0.3):
    """Manhattan wire through points, square ends."""
    h = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def via(x, y, lo, hi, pad1=True):
    """Stacked vias from metal lo to metal hi at (x, y), with landing pads (none on Metal1 with pad1 False)."""
    for level in range(lo, hi):
        if level == 5:
            rect(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        else:
            rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(lo, hi + 1):
        if level == 1 and not pad1:
            continue
        half = {1: 0.155, 5: 0.5, 6: 0.9}.get(level, 0.2)
        if level == 5 and lo == 4 and hi == 5:
            half = 0.2
        rect(METAL[level], x - half, y - half, x + half, y + half)


def label(layer_number, text, x, y, port=False):
    """A net name on metal: a port (pin datatype 2) or an inner net (text datatype 25)."""
    if port:
        rect((layer_number, 2), x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    TOP.add(gdstk.Label(text, (x, y), layer=layer_number, texttype=2 if port else 25))


def bbox_of(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return boxes


class Mos:
    """A placed MOS PCell with its gate bar, gate pads and source/drain bars on Metal1.

    (x, y) is the active's lower left corner; flip puts the gate and drain side at low y.
    Strips 0, 2, .. are joined by the source bar, 1, 3, .. by the drain bar; with bars False the
    strips are left to the caller (a row that holds more than one device).
    """

    def __init__(self, cell, x, y, flip=False, pads="L", bars=True):
        self.x, self.y, self.flip = x, y, flip
        big = max(bbox_of(cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.aw, self.wf = big[1][0] - big[0][0], big[1][1] - big[0][1]
        strips = sorted({round((b[0][0] + b[1][0]) / 2, 3) for b in bbox_of(cell, M1)
                         if abs(b[1][1] - b[0][1] - self.wf) < 1e-3})
        self.strips = strips
        if flip:
            TOP.add(gdstk.Reference(cell, (x, y + self.wf), x_reflection=True))
        else:
            TOP.add(gdstk.Reference(cell, (x, y)))
        wf, aw = self.wf, self.aw
        left = -0.65 if "L" in pads else 0.2
        right = aw + 0.65 if "R" in pads else aw - 0.2
        self.box(POLY, left, wf + 0.10, right, wf + 0.46)
        self.pad = {}
        for side in pads:
            c = -0.47 if side == "L" else aw + 0.47
            self.box(CONT, c - 0.08, wf + 0.20, c + 0.08, wf + 0.36)
            outer = c - 0.33 if side == "L" else c + 0.33
            self.box(M1, outer, wf + 0.15, c + 0.13 if side == "L" else c - 0.13, wf + 0.41)
            self.pad[side] = self.pt(c - 0.10 if side == "L" else c + 0.10, wf + 0.28)
        self.dy = self.pt(0, wf + 0.95)[1]
        self.sy = self.pt(0, -0.95)[1]
        if not bars:
            return
        odd, even = strips[1::2], strips[0::2]
        for s in odd:
            self.box(M1, s - 0.08, wf, s + 0.08, wf + 0.80)
        for s in even:
            self.box(M1, s - 0.08, -0.80, s + 0.08, 0)
        self.dx = (min(odd) - 0.23, max(odd) + 0.23)
        self.sx = (min(even) - 0.23, max(even) + 0.23)
        self.box(M1, *self.dx[:1], wf + 0.80, self.dx[1], wf + 1.10)
        self.box(M1, self.sx[0], -1.10, self.sx[1], -0.80)
        self.d = self.pt((self.dx[0] + self.dx[1]) / 2, wf + 0.95)
        self.s = self.pt((self.sx[0] + self.sx[1]) / 2, -0.95)

    def xs(self, i):
        """Absolute x of strip i."""
        return self.x + self.strips[i]

    def pt(self, lx, ly):
        return (self.x + lx, self.y + (self.wf - ly if self.flip else ly))

    def box(self, layer, lx1, ly1, lx2, ly2):
        a, b = self.pt(lx1, ly1), self.pt(lx2, ly2)
        rect(layer, a[0], a[1], b[0], b[1])

    def dbar(self, x_to):
        """Drain bar extended to x_to."""
        rect(M1, min(x_to, self.x + self.dx[0]), self.dy - 0.15, max(x_to, self.x + self.dx[1]), self.dy + 0.15)

    def sbar(self, x_to):
        rect(M1, min(x_to, self.x + self.sx[0]), self.sy - 0.15, max(x_to, self.x + self.sx[1]), self.sy + 0.15)

    def strap(self, side):
        """Source bar joined to drain bar on one side (a device with D = S)."""
        x1, x2 = (-0.65, -0.35) if side == "L" else (self.aw + 0.35, self.aw + 0.65)
        self.box(M1, x1, -1.10, x2, self.wf + 1.10)
        self.dbar(self.x + (x1 if side == "L" else x2))
        self.sbar(self.x + (x1 if side == "L" else x2))


def tap(kind, x, y, w, l):
    """A substrate tie (ptap1) or well tie (ntap1) strip with lower left corner at (x, y)."""
    TOP.add(gdstk.Reference(pcell(kind, {"w": um(w), "l": um(l)}), (x, y)))


def mim(side, x, y):
    """cap_cmim with its MIM's lower left corner at (x, y); top plate TopMetal1, bottom Metal5."""
    TOP.add(gdstk.Reference(pcell("cmim", {"w": um(side), "l": um(side)}), (x, y)))


def rows():
    """Heights in a column half, from the drain channel's middle outward (um), from the sizes."""
    r = {"g0": 1.6}                                   # transconductor active, 0.5 um channel each side
    r["g1"] = r["g0"] + GM["w"] / GM["ng"]
    r["rd0"] = r["g1"] + 1.10 + 1.03                  # rd body start, its near pad on the source bar
    r["far"] = r["rd0"] + RD["l"] + 0.13              # rd far pad, lower edge
    r["sw0"] = r["far"] + 0.30 + 0.60 + 1.10          # switch active, drain bar 0.6 um past the pad
    r["sw1"] = r["sw0"] + SW["w"] / SW["ng"]
    r["near_line"], r["far_line"] = r["sw0"] - 1.49, r["sw0"] + 2.51  # lo lines on Metal2
    r["t0"] = r["sw1"] + 1.81                         # tap row
    r["t1"] = r["t0"] + 1.0
    return r


def core(xL, yc):
    """The transconductor quad with Rd, switches and tap ring; returns the nets' access points."""
    gm = mos_cell("nmos", GM)
    dummy = mos_cell("nmos", GM_DUMMY)
    sw, swq = mos_cell("nmos", SW), mos_cell("nmos", SWQ)
    rd = rppd_cell(RD)
    aw = mos_aw(GM)
    xR = xL + aw + 3.0
    xc = xL + aw + 1.5
    ring_l, ring_r = xL - 5.0, xR + aw + 5.0
    pts = {}
    # each half: s = +1 above the drain channel (flipped devices), -1 below
    r = rows()
    halves = {+1: {"L": ("m3", "rfg", "LOP", "LON"), "R": ("m5", "VBMIX", "LOP", "LON")},
              -1: {"L": ("m6", "VBMIX", "LON", "LOP"), "R": ("m4", "rfg", "LON", "LOP")}}
    for s in (+1, -1):
        def Y(rel):
            return yc + s * rel

        def lo_y(rel_lo, rel_hi):
            return min(Y(rel_lo), Y(rel_hi))
        flip = s > 0
        for side, xcol in (("L", xL), ("R", xR)):
            mirror = side == "R"

            def X(p, w=0.0):
                """Column position p (from the outer edge) of an object of width w: its left x."""
                return xcol + (aw - p - w if mirror else p)
            inner = "R" if side == "L" else "L"
            outer = side
            name, gate, lo_s, lo_q = halves[s][side]
            m = Mos(gm, xcol, lo_y(r["g0"], r["g1"]), flip, pads=inner)
            pts[name + "_gate"] = m.pad[inner]
            pts[name + "_drain"] = m
            # end dummy, all terminals on VSS through the ring
            dxo = xcol - 2.62 if side == "L" else xcol + aw + 1.3
            d = Mos(dummy, dxo, lo_y(r["g0"], r["g1"]), flip, pads=outer)
            ring_x = ring_l + 0.5 if side == "L" else ring_r - 0.5
            d.dbar(ring_x)
            d.sbar(ring_x)
            px, py = d.pad[outer]
            rect(M1, ring_x, py - 0.13, px, py + 0.13)
            # rd: near pad on the source bar, far pad on the switch drains
            xrd = X((aw - RD["w"]) / 2, RD["w"])
            TOP.add(gdstk.Reference(rd, (xrd, Y(r["rd0"])), x_reflection=s < 0))
            rect(M1, X(2.4), Y(r["g1"] + 0.8), X(6.0), Y(r["rd0"] - 0.13))
            # switch and its charge dummy
            sw_aw, q_aw = mos_aw(SW), mos_aw(SWQ)
            S = Mos(sw, X(1.0, sw_aw), lo_y(r["sw0"], r["sw1"]), flip, pads=outer)
            Q = Mos(swq, X(5.34, q_aw), lo_y(r["sw0"], r["sw1"]), flip, pads=outer)
            Q.strap(inner)
            # d: switch drain, dummy drain, rd far pad
            rect(M1, X(1.43), S.dy - 0.15, X(6.23), S.dy + 0.15)
            rect(M1, X(2.4), Y(r["far"]), X(6.0), Y(r["sw0"] - 0.80))
            # switch source to the tap row
            rect(M1, S.x + S.sx[0], S.sy, S.x + S.sx[1], Y(r["t0"] + 0.2))
            # lo gates: switch down to the near line, dummy up to the far line
            for dev, net, rel in ((S, lo_s, r["near_line"]), (Q, lo_q, r["far_line"])):
                gx, gy = dev.pad[outer]
                via(gx, gy, 1, 2)
                wire(M2, [(gx, gy), (gx, Y(rel))])
                pts.setdefault(("lo", s, rel), []).append(gx)
                pts[("lonet", s, rel)] = net
            pts[name + "_col"] = xcol
        # tap row of this half
        tap("ptap1", ring_l, lo_y(r["t0"], r["t1"]), ring_r - ring_l, 1.0)
    # ring sides
    for x in (ring_l, ring_r - 1.0):
        tap("ptap1", x, yc - r["t0"] + 0.5, 1.0, 2 * r["t0"] - 1.0)
        rect(M1, x + 0.1, yc - r["t0"] - 0.2, x + 0.9, yc + r["t0"] + 0.2)
    pts.update(xR=xR, xc=xc, aw=aw, ring_l=ring_l, ring_r=ring_r)
    return pts


def via_array(x, y, lo, hi, nx=2, ny=4):
    """nx x ny cuts of each via level lo..hi-1 (Via1..Via4) centred on (x, y), with a pad on every
    metal lo..hi enclosing the array by 0.1 um. Pitch 0.48 um (0.29 um apart, legal in any array:
    V1.b1, Vn.b1). Each cut carries 0.4 mA (JMAXVIA1..4, SG13G2 process spec 2.15)."""
    p = 0.48
    hx, hy = (nx - 1) * p / 2, (ny - 1) * p / 2
    for level in range(lo, hi):
        if level > 4:
            raise ValueError("via_array: Via1..Via4 only")
        for i in range(nx):
            for j in range(ny):
                cx, cy = x - hx + i * p, y - hy + j * p
                rect(VIA[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    for level in range(lo, hi + 1):
        rect(METAL[level], x - hx - 0.195, y - hy - 0.195, x + hx + 0.195, y + hy + 0.195)


def row_bus(x1, x2, y, vx1=None):
    """Metal2 bus over a 1 um tap row (lower edge y) from x1 to x2, joined to the row's Metal1 by two
    Via1 rows every 0.96 um from vx1 (default x1) on: the row's resistance less than halved, and
    2 mA of Metal2 (JMAXM2)."""
    rect(M2, x1, y + 0.07, x2, y + 0.93)
    vx1 = x1 if vx1 is None else vx1
    n = int((x2 - vx1 - 0.6) / 0.96) + 1
    x0 = (vx1 + x2) / 2 - (n - 1) * 0.96 / 2
    for i in range(n):
        for cy in (y + 0.26, y + 0.74):
            rect(VIA[1], x0 + i * 0.96 - 0.095, cy - 0.095, x0 + i * 0.96 + 0.095, cy + 0.095)


def build():
    r = rows()
    yb = YB                     # the core's lower tap row, over the bias replica
    xL, yc = XL, YB + r["t1"]
    p = core(xL, yc)
    near, far = r["near_line"], r["far_line"]
    xR, xc, aw = p["xR"], p["xc"], p["aw"]
    ring_l, ring_r = p["ring_l"], p["ring_r"]
    # gate cross in the channel: rfg on Metal2, VBMIX on Metal1
    tl, br, tr, bl = p["m3_gate"], p["m4_gate"], p["m5_gate"], p["m6_gate"]
    via(*tl, 1, 2)
    via(*br, 1, 2)
    wire(M2, [tl, (tl[0], yc - 0.4), (br[0], yc - 0.4), br])
    wire(M1, [tr, (tr[0], yc + 0.4), (bl[0], yc + 0.4), bl], width=0.26)
    x_rfg, x_vb = xc - 0.6, xc + 0.6
    via(x_rfg, yc - 0.4, 2, 3)
    via(x_vb, yc + 0.4, 1, 3, pad1=False)
    # drains: IFP left column, IFN right column, Metal2 straps across the channel (mirrored about xc)
    x_ifp, x_ifn = xL + 4.0, xR + aw - 4.0
    for x in (x_ifp, x_ifn):
        via(x, yc - 0.65, 1, 2, pad1=False)
        via(x, yc + 0.65, 1, 3, pad1=False)
        wire(M2, [(x, yc - 0.65), (x, yc + 0.65)])
    # lo lines and their Metal3 risers on the right, 3 um clear of the VSS trunk on the ring's side.
    # The risers are twisted at yc (LOP on Metal4 over LON there): each LO net runs half its riser
    # on the inner track and half on the outer, each has one line to either track and one line
    # under the other's riser (an outer riser alone reads ~0.35 fF, 2.7 %, more than the inner)
    x_a, x_b = ring_r + 4.0, ring_r + 5.0
    track = {(+1, "LOP"): x_b, (+1, "LON"): x_a, (-1, "LOP"): x_a, (-1, "LON"): x_b}
    for s in (+1, -1):
        for rel in (near, far):
            net = p[("lonet", s, rel)]
            xs = p[("lo", s, rel)]
            y = yc + s * rel
            xr = track[(s, net)]
            wire(M2, [(min(xs), y), (xr, y)])
            via(xr, y, 2, 3)
    wire(M3, [(x_a, yc - far), (x_a, yc - 1.0)])
    via(x_a, yc - 1.0, 3, 4)
    wire(M4, [(x_a, yc - 1.0), (x_a, yc + 1.0), (x_b, yc + 1.0)])
    via(x_b, yc + 1.0, 3, 4)
    wire(M3, [(x_b, yc + 1.0), (x_b, yc + near)])
    wire(M3, [(x_b, yc - near), (x_b, yc), (x_a, yc), (x_a, yc + far)])
    # lo pins at the risers' lower ends, not on the edge: each um of LO wire costs LO buffer current
    label(30, "LOP", x_a, yc - far, port=True)
    label(30, "LON", x_b, yc - near, port=True)

    # VSS: both tap rows strapped on Metal2, joined at the four ring corners (2 x 4 cuts a level) to
    # a 2 um Metal3 trunk on each side of the ring; the trunks meet a 2 um Metal4 bar across the core
    # at yc (3 x 4 cuts), and the bar's centre (3 x 4 cuts) is fed by a 2 um Metal5 strap down the
    # axis to the pin. The network is mirrored about both axes of the quad: M3 and M4 (and M5, M6)
    # return alike, through the same cuts and the same lengths.
    y_lo, y_up = yc - r["t0"] + 1.02, yc + r["t0"] - 1.02
    for x in (ring_l + 0.5, ring_r - 0.5):
        for y in (y_lo, y_up):
            via_array(x, y, 1, 3, 2, 4)
        # the arrays' Metal1 and Metal2 pads reach into the tap rows (no notch)
        for layer in (M1, M2):
            rect(layer, x - 0.435, yc - r["t1"] + 0.5, x + 0.435, y_lo)
            rect(layer, x - 0.435, y_up, x + 0.435, yc + r["t1"] - 0.5)
        rect(M3, x - 1.0, y_lo - 0.915, x + 1.0, y_up + 0.915)
        via_array(x, yc, 3, 4, 3, 4)
    row_bus(ring_l + 0.1, ring_r - 0.1, yc - r["t1"])
    row_bus(ring_l + 0.1, ring_r - 0.1, yc + r["t0"])
    rect(M4, ring_l - 0.5, yc - 1.0, ring_r + 0.5, yc + 1.0)
    via_array(xc, yc, 4, 5, 3, 4)
    y_vss = 3.0
    rect(M5, xc - 1.0, y_vss - 1.0, xc + 1.0, yc + 1.0)
    via_array(xc, y_vss, 3, 5, 3, 4)
    rect(M3, xc - 1.0, EDGE, xc + 1.0, y_vss + 0.9)
    label(30, "VSS", xc, EDGE + 0.3, port=True)

    # pmos loads above the core, gates (cmfb) joined in the middle, sources to the well tie row
    load = mos_cell("pmos", LOAD)
    la = mos_aw(LOAD)
    y_ld = yc + r["t1"] + 4.2  # load active, over the rfg line
    y_nt = y_ld + LOAD["w"] / LOAD["ng"] + 1.7  # well tie row
    mp1 = Mos(load, xc - 1.0 - la, y_ld, flip=True, pads="R")
    mp2 = Mos(load, xc + 1.0, y_ld, flip=True, pads="L")
    g1, g2 = mp1.pad["R"], mp2.pad["L"]
    rect(M1, g1[0], g1[1] - 0.13, g2[0], g1[1] + 0.13)
    rect(NWELL, mp1.x - 1.5, y_ld - 1.5, mp2.x + la + 1.5, y_nt + 1.5)
    x_nt0, x_nt1 = mp1.x - 1.0, mp1.x + 3.0 + la * 2
    tap("ntap1", x_nt0, y_nt, x_nt1 - x_nt0, 1.0)
    for m in (mp1, mp2):
        rect(M1, m.x + m.sx[0], m.sy, m.x + m.sx[1], y_nt + 0.3)
    row_bus(x_nt0 + 0.2, x_nt1 - 0.2, y_nt, vx1=x_nt0 + 2.2)
    # VDD: 2 um Metal3 trunk from the pin up the left of the ring to the tie row (4 x 2 cuts a level)
    x_vdd = xL - 10.5
    rect(M3, x_vdd - 1.0, EDGE, x_vdd + 1.0, y_nt + 1.0)
    rect(M3, x_vdd - 1.0, y_nt, x_nt0 + 2.0, y_nt + 1.0)
    via_array(x_nt0 + 1.0, y_nt + 0.5, 1, 3, 4, 2)
    label(30, "VDD", x_vdd, EDGE + 0.3, port=True)

    # rfg riser to Metal4 between the core and the loads, west to Rb and Cc
    y_rfg = yc + r["t1"] + 1.5
    wire(M3, [(x_rfg, yc - 0.4), (x_rfg, y_rfg)])
    via(x_rfg, y_rfg, 3, 4)
    wire(M4, [(x_rfg, y_rfg), (49.25, y_rfg)])
    wire(M4, [(56.0, y_rfg), (56.0, 96.0)])
    label(30, "rfg", x_rfg, 80.0)

    # cc: top plate RF, bottom plate rfg
    cc0 = (1.5, 95.0)
    mim(CC, *cc0)
    rect(M5, cc0[0] + CC, 95.0, 56.5, 97.0)
    via(56.0, 96.0, 4, 5)
    rect(TM1, 25.5, cc0[1] + CC - 1.0, 27.5, cc0[1] + CC + 3.0)
    via(26.5, cc0[1] + CC + 2.0, 3, 6)
    label(30, "RF", 26.5, cc0[1] + CC + 2.0, port=True)

    # rb: serpentine with both ends on top; right end rfg, left end VBMIX
    TOP.add(gdstk.Reference(rppd_cell(RB), (35.0, 84.25), x_reflection=True))
    via(49.25, 84.53, 1, 4)
    wire(M4, [(49.25, 84.53), (49.25, y_rfg)])
    via(35.25, 84.53, 1, 3)
    y_vb = 20.0
    wire(M3, [(35.25, 84.53), (35.25, y_vb)])
    via(35.25, y_vb, 3, 4)
    via(35.25, 52.0, 3, 4)
    wire(M4, [(35.25, 52.0), (EDGE, 52.0)])
    label(50, "VBMIX", EDGE + 0.3, 52.0, port=True)

    # cb: top plate VBMIX (TopMetal1 tab east), bottom plate VSS (Metal5 tab east to the VSS strap)
    cb0 = (1.5, 1.5)
    mim(CB, *cb0)
    rect(TM1, cb0[0] + CB - 1.0, 19.0, 49.8, 21.0)
    via(49.0, y_vb, 4, 6)
    rect(M5, cb0[0] + CB, y_vss - 1.0, xc, y_vss + 1.0)
    # vbmix: the core's riser down the channel to the Metal4 line at y 20 from Rb; the replica's
    # ms drain joins the line at its east end, mr's gate the riser
    wire(M3, [(x_vb, yc + 0.4), (x_vb, y_vb)])
    via(x_vb, y_vb, 3, 4)
    x_ms = replica(xc, yb, x_vdd, x_vb, y_vb)
    wire(M4, [(35.25, y_vb), (x_ms, y_vb)])

    if_band(xc, mp1, mp2, (g1, g2), x_ifp, x_ifn, y_nt)


def replica(xc, yb, x_vdd, x_vb, y_vb):
    """The bias replica under the core's lower tap row (yb); returns the x of ms's drain riser.

    A column centred on the core's axis xc, drawn as the quad's lower half (m6, m4) is: mr as m3's
    16 fingers of 8 um with the same-finger dummy at each row end, gate and drain up; under it the
    four rr as the quad's rd (4 x 2.63 um, current down), two side by side in each of two rows
    (rr1 | rr2 from rs to r1, rr3 | rr4 from r1 to r4); msr, a whole switch; a tap row; a ptap ring
    (this row, two side columns, the core's lower tap row) closes it. Under the ring, in one row:
    mpr and mpm in one pMOS row of ten 4 um fingers with mpm the middle two (common centroid) and
    its well tie below; mx and ms as four one-finger devices mx ms ms mx (common centroid), each in
    its own active with its drain on the right, a same-finger dummy at each end. Every path carries
    the replica's 0.11 mA (code 15, 85 C) at least twice by the kit's current rules: Metal1 >= 0.3
    um, one Via1 cut (0.4 mA) or more.
    """
    # mr row: m3's cell, unflipped as m6 and m4, its drain bar 0.6 um under the core's tap row
    aw = mos_aw(MR)
    xm = xc - aw / 2
    ya = yb - 1.7 - MR["w"] / MR["ng"]                 # mr active, lower edge
    mr = Mos(mos_cell("nmos", MR), xm, ya, flip=False, pads="R")
    ring_l, ring_r = xm - 5.0, xm + aw + 5.0           # the ring's side columns, as the quad's
    # rr rows: rd's pcell reflected as the quad's lower half draws it; pitch 5.5 um across, each
    # row's near pads at the same distance from its driver as in the quad
    rd = rppd_cell(RR)
    o1 = ya - 2.13                                     # rr1, rr2 body top (near pads above it)
    o2 = o1 - RR["l"] - 1.22 - 0.6                     # rr3, rr4 body top: 0.6 um between the rows' pSD
    xr = (xc - 4.75, xc + 0.75)                        # body left edges
    for y0 in (o1, o2):
        for x0 in xr:
            TOP.add(gdstk.Reference(rd, (x0, y0), x_reflection=True))
    pad_l, pad_r = xr[0] + 0.02, xr[1] + RR["w"] - 0.02
    # rs: mr source bar down to rr1, rr2 (Metal1 9.5 um wide)
    rect(M1, pad_l, o1 + 0.13, pad_r, mr.sy + 0.15)
    label(8, "rs", xc, o1 + 0.5)
    # r1: rr1, rr2 far pads to rr3, rr4 near pads
    rect(M1, pad_l, o2 + 0.13, pad_r, o1 - RR["l"] - 0.13)
    label(8, "r1", xc, o2 + 0.8)
    # msr: a whole switch, unflipped, drain up to rr3, rr4's far pads; source down to the tap row
    sw_aw = mos_aw(MSR)
    ys = o2 - RR["l"] - 0.13 - 2.0 - MSR["w"] / MSR["ng"]
    msr = Mos(mos_cell("nmos", MSR), xc - sw_aw / 2, ys, flip=False, pads="L")
    rect(M1, pad_l, msr.dy - 0.15, pad_r, o2 - RR["l"] - 0.13)
    label(8, "r4", xc, msr.dy)
    yt = ys - 1.81 - 1.0                               # tap row, lower edge
    rect(M1, msr.x + msr.sx[0], msr.sy, msr.x + msr.sx[1], yt + 0.8)
    # msr gate to VDD: Metal3 west to the VDD trunk
    gx, gy = msr.pad["L"]
    via(gx, gy, 1, 3)
    wire(M3, [(gx, gy), (x_vdd, gy)])
    # end dummies of the mr row, all terminals to the ring's side columns (VSS), as in the quad
    dummy = mos_cell("nmos", GM_DUMMY)
    for side, xd, ring_x in (("L", xm - 2.62, ring_l + 0.5), ("R", xm + aw + 1.3, ring_r - 0.5)):
        d = Mos(dummy, xd, ya, flip=False, pads=side)
        d.dbar(ring_x)
        d.sbar(ring_x)
        px, py = d.pad[side]
        rect(M1, ring_x, py - 0.13, px, py + 0.13)
    # ring: tap row under msr (on east over the mx/ms row), side columns up to the core's tap row
    for x in (ring_l, ring_r - 1.0):
        tap("ptap1", x, yt + 1.5, 1.0, yb - yt - 2.0)
        rect(M1, x + 0.1, yt + 0.8, x + 0.9, yb + 0.2)
    # mr gate: Metal3 west to the core's vbmix riser
    gx, gy = mr.pad["R"]
    via(gx, gy, 1, 3)
    wire(M3, [(gx, gy), (x_vb, gy)])
    # rd: two Via1 cuts on mr's drain bar (0.8 mA), Metal2 west past the ring, down to the pMOS row
    x_rd = ring_l - 2.7
    for cx in (mr.d[0] - 0.24, mr.d[0] + 0.24):
        rect(VIA[1], cx - 0.095, mr.dy - 0.095, cx + 0.095, mr.dy + 0.095)
    rect(M2, mr.d[0] - 0.44, mr.dy - 0.2, mr.d[0] + 0.44, mr.dy + 0.2)
    label(8, "rd", mr.d[0], mr.dy)

    # pMOS row under the VDD trunk: strips 0, 2, .. 10 VDD; 1, 3 and 7, 9 rd (mpr, 8 fingers);
    # 5 x (mpm, the middle 2 fingers)
    pa = mos_aw(MPRM)
    wf = MPRM["w"] / MPRM["ng"]
    xp, yp = x_vdd - 7.5, 4.1                          # active's lower left corner
    yn = yp - 1.6 - 1.0                                # well tie row, lower edge
    p = Mos(mos_cell("pmos", MPRM), xp, yp, flip=False, pads="LR", bars=False)
    rect(NWELL, xp - 1.5, yn - 0.6, xp + pa + 1.5, yp + wf + 0.6)
    tap("ntap1", xp - 1.0, yn, pa + 2.0, 1.0)
    for i in range(0, 11, 2):
        p.box(M1, p.strips[i] - 0.08, -0.80, p.strips[i] + 0.08, 0)
    p.box(M1, p.strips[0] - 0.23, -1.10, p.strips[10] + 0.23, -0.80)
    rect(M1, p.xs(0) - 0.23, yn + 0.5, p.xs(10) + 0.23, p.sy)
    # VDD: the trunk's 2 x 2 cuts a level straight onto the well tie row
    via_array(x_vdd, yn + 0.5, 1, 3, 2, 2)
    # rd bars, each joined to its gate pad (mpr is a diode, mpm's gate on it)
    bars = {}
    for side, (a, b) in (("L", (1, 3)), ("R", (7, 9))):
        for i in (a, b):
            p.box(M1, p.strips[i] - 0.08, wf, p.strips[i] + 0.08, wf + 0.80)
        if side == "L":
            x1, x2 = -0.60, p.strips[b] + 0.23
            p.box(M1, -0.60, wf + 0.15, -0.34, wf + 1.10)
        else:
            x1, x2 = p.strips[a] - 0.23, pa + 0.60
            p.box(M1, pa + 0.34, wf + 0.15, pa + 0.60, wf + 1.10)
        p.box(M1, x1, wf + 0.80, x2, wf + 1.10)
        bars[side] = p.pt((p.strips[a] + p.strips[b]) / 2, wf + 0.95)
    for bx, by in bars.values():
        via(bx, by, 1, 2, pad1=False)
    wire(M2, [bars["L"], bars["R"]])
    # rd from mr down to the bars' join, between strips 3 and 5
    x_rd = (p.xs(3) + p.xs(5)) / 2
    wire(M2, [(mr.d[0], mr.dy), (x_rd, mr.dy), (x_rd, bars["L"][1])])
    # x: mpm's drain strip up to Metal2, east to the mx/ms row
    x5 = p.xs(5)
    y_x = yp + wf + 1.85
    p.box(M1, p.strips[5] - 0.08, wf, p.strips[5] + 0.08, wf + 1.85)
    via(x5, y_x, 1, 2)
    label(8, "x", x5, yp + wf + 0.5)

    # mx/ms row under the ring's tap row, flipped (gates and drains down, sources up to the row):
    # mx ms ms mx, four one-finger devices in their own actives, each with its drain on the right
    # (translated copies, common centroid; the extraction names a finger's right diffusion its
    # drain, as bench bias_loop reads ms), a same-finger dummy (every terminal VSS) at each end;
    # one poly gate (x) across the four
    cell = mos_cell("nmos", MXS)
    na, wn = mos_aw(MXS), MXS["w"]
    pitch = na + 1.3
    x0 = xc + 8.0 - (6 * na + 5 * 1.3) / 2             # left dummy's active
    yq = yt - 1.81 - wn
    devs = []
    for k in range(6):
        outer = {0: "L", 5: "R"}.get(k, "")
        pads = outer or {1: "L", 4: "R"}.get(k, "")
        m = Mos(cell, x0 + k * pitch, yq, flip=True, pads=pads, bars=bool(outer))
        if outer:
            m.strap(outer)
            rect(M1, m.x + m.sx[0], m.sy, m.x + m.sx[1], yt + 0.5)
        devs.append(m)
    mx1, ms1, ms2, mx2 = devs[1:5]
    # the gate: one poly bar from mx1's pad to mx2's
    a, b = mx1.pt(-0.65, wn + 0.10), mx2.pt(na + 0.65, wn + 0.46)
    rect(POLY, a[0], a[1], b[0], b[1])
    # sources (left strips) up to the tap row, drains (right strips) down
    for m in devs[1:5]:
        m.box(M1, m.strips[0] - 0.08, -0.80, m.strips[0] + 0.08, 0)
        rect(M1, m.xs(0) - 0.23, m.sy - 0.15, m.xs(0) + 0.23, yt + 0.5)
        m.box(M1, m.strips[1] - 0.08, wn, m.strips[1] + 0.08, wn + 0.80)
    # x: mx1's drain under its source to its gate pad (left), mx2's drain to its pad (right)
    mx1.box(M1, -0.60, wn + 0.15, -0.34, wn + 1.10)
    mx1.box(M1, -0.60, wn + 0.80, mx1.strips[1] + 0.23, wn + 1.10)
    mx2.box(M1, na + 0.34, wn + 0.15, na + 0.60, wn + 1.10)
    mx2.box(M1, mx2.strips[1] - 0.23, wn + 0.80, na + 0.60, wn + 1.10)
    xj = [mx1.pt((-0.60 + mx1.strips[1] + 0.23) / 2, wn + 0.95),
          mx2.pt((mx2.strips[1] - 0.23 + na + 0.60) / 2, wn + 0.95)]
    for bx, by in xj:
        via(bx, by, 1, 2, pad1=False)
    wire(M2, xj)
    # x from mpm: Metal2 east, down the gap between ms1 and ms2 to the x join
    x_down = (ms1.x + na + ms2.x) / 2
    wire(M2, [(x5, y_x), (x_down, y_x), (x_down, xj[0][1])])
    # vbmix: ms1 and ms2 drains joined under them, a stub down to Metal3, which rises to Metal4
    rect(M1, ms1.xs(1) - 0.23, ms1.pt(0, wn + 0.80)[1], ms2.xs(1) + 0.23, ms1.pt(0, wn + 1.10)[1])
    x3 = (ms1.xs(1) + ms2.xs(1)) / 2
    y3 = ms1.pt(0, wn + 1.70)[1]
    rect(M1, x3 - 0.155, y3, x3 + 0.155, ms1.pt(0, wn + 0.80)[1])
    via(x3, y3, 1, 3)
    wire(M3, [(x3, y3), (x3, y_vb)])
    via(x3, y_vb, 3, 4)
    # ring's tap row over the row's east end
    tap("ptap1", ring_l, yt, devs[5].x + na + 1.3 - ring_l, 1.0)
    return x3


def if_band(xc, mp1, mp2, gates, x_ifp, x_ifn, y_nt):
    """IF passives over the loads, mirrored about the core's axis xc with IFP on the left, IFN on the
    right: C_ff and the two C_IF halves in one row, Rc1 and Rc2 with their end dummies above; the
    IF lines rise to pins on the top edge. C_IF is two cross-connected halves stacked on the axis:
    cifa (top plate IFP, bottom IFN) over cifb (top IFN, bottom IFP), so each IF net holds one top
    and one bottom plate, and neither IF line crosses the axis (the crossing is in the dielectric)."""
    # IF risers from the load drains up to a Metal4 bus under the row, west/east to the IF spines
    y_bus = y_nt + 2.3
    x_sp, x_sn = xc - 22.5, xc + 22.5
    for x, spine, drain in ((x_ifp, x_sp, mp1.dy), (x_ifn, x_sn, mp2.dy)):
        wire(M3, [(x, YB + rows()["t1"] + 0.65), (x, y_bus)])
        via(x, drain, 1, 3, pad1=False)
        via(x, y_bus, 3, 4)
        wire(M4, [(x, y_bus), (spine, y_bus)], width=0.5)
        via(spine, y_bus, 3, 4)
    # row 1: cf1 | cifa over cifb | cf2
    gap, gap_v = 3.0, 2.0
    yr1 = y_bus + 1.7
    ya, yb_ = yr1 + CIF + gap_v, yr1
    y_mid = yr1 + CIF + gap_v / 2
    mim(CIF, xc - CIF / 2, ya)
    mim(CIF, xc - CIF / 2, yb_)
    ycf = yr1 + (2 * CIF + gap_v - CF) / 2
    cf1_x, cf2_x = xc - CIF / 2 - gap - CF, xc + CIF / 2 + gap
    mim(CF, cf1_x, ycf)
    mim(CF, cf2_x, ycf)
    # top plates: cifa to cf1 (IFP), cifb to cf2 (IFN), on TopMetal1
    rect(TM1, cf1_x + CF - 1.0, ya + 1.0, xc - CIF / 2 + 1.0, ya + CIF - 1.0)
    rect(TM1, xc + CIF / 2 - 1.0, yb_ + 1.0, cf2_x + 1.0, yb_ + CIF - 1.0)
    # bottom plates: Metal5 tab, Via4, Metal4 out to the spine; cifa (IFN) east, cifb (IFP) west
    for sign, y, spine in ((+1, ya + CIF / 2, x_sn), (-1, yb_ + CIF / 2, x_sp)):
        xe = xc + sign * (CIF / 2 + 0.6)
        rect(M5, xe - sign * 0.05, y - 0.5, xe + sign * 0.6, y + 0.5)
        via(xe + sign * 0.3, y, 4, 5)
        wire(M4, [(xe + sign * 0.3, y), (spine, y)])
        via(spine, y, 3, 4)
    # cf bottom plates (cmfb) to the axis on Metal4, down to the cmfb riser
    for sign, edge in ((-1, cf1_x + CF), (+1, cf2_x)):
        xe = edge - sign * 0.6
        rect(M5, xe + sign * 0.05, y_mid - 0.5, xe - sign * 0.6, y_mid + 0.5)
        via(xe - sign * 0.3, y_mid, 4, 5)
        wire(M4, [(xe - sign * 0.3, y_mid), (xc, y_mid)])
    via(xc, y_mid, 3, 4)
    # cf top plates (IFP, IFN) out to the spines on TopMetal1
    for x_out, spine in ((cf1_x + 1.0, x_sp), (cf2_x + CF - 1.0, x_sn)):
        rect(TM1, min(x_out, spine - 0.9), y_mid - 1.0, max(x_out, spine + 0.9), y_mid + 1.0)
        via(spine, y_mid, 3, 6)
    # row 2: cmfb resistors side by side about the axis, a shorted rppd dummy segment at each end
    big = rppd_cell(RBIG)
    y0 = yr1 + 2 * CIF + gap_v + 1.4
    x0 = xc - 15.75
    TOP.add(gdstk.Reference(big, (x0, y0)))
    TOP.add(gdstk.Reference(big, (x0 + 17.0, y0)))
    seg = rppd_cell({"w": RBIG["w"], "l": RBIG["l"] / RBIG["n"]})
    top_pad = y0 + RBIG["l"] / RBIG["n"] + 0.28
    yl1, yl2 = y0 - 0.43, y0 - 0.13
    for x, strap, end, spine in ((x0 - 2.0, x0 - 3.0, x0 + 0.48, x_sp), (x0 + 33.0, x0 + 34.2, x0 + 31.02, x_sn)):
        TOP.add(gdstk.Reference(seg, (x, y0)))
        rect(M1, min(x + 0.02, end), yl1, max(x + 0.48, end), yl2)
        rect(M1, min(x + 0.02, strap), top_pad - 0.15, max(x + 0.48, strap + 0.3), top_pad + 0.15)
        rect(M1, strap, yl1, strap + 0.3, top_pad + 0.15)
        rect(M1, min(strap, x, spine - 0.25), yl1, max(strap + 0.3, x + 0.48, spine + 0.25), yl2)
        via(spine, (yl1 + yl2) / 2, 1, 3, pad1=False)
    rect(M1, x0 + 14.02, yl1, x0 + 17.48, yl2)
    # cmfb: load gates' join up the axis on Metal3, through row 1, to the resistors' middle
    gmid = ((gates[0][0] + gates[1][0]) / 2, gates[0][1])
    via(*gmid, 1, 3)
    wire(M3, [gmid, (xc, (yl1 + yl2) / 2)])
    via(xc, (yl1 + yl2) / 2, 1, 3, pad1=False)
    label(30, "cmfb", xc, gmid[1] + 3.0)
    # IF spines to pins on the top edge
    y_top = y0 + RBIG["l"] / RBIG["n"] + 2.5
    for spine, name in ((x_sp, "IFP"), (x_sn, "IFN")):
        wire(M3, [(spine, y_bus), (spine, y_top)], width=0.5)
        label(30, name, spine, y_top - 0.3, port=True)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    build()
    TOP.flatten()
    for cell in list(LIB.cells):
        if cell is not TOP:
            LIB.remove(cell)
    LIB.write_gds(str(OUT / "mixer_core.gds"))
    (x1, y1), (x2, y2) = TOP.bounding_box()
    print(f"mixer_core: {x2 - x1:.2f} x {y2 - y1:.2f} um = {(x2 - x1) * (y2 - y1):.0f} um2 -> {OUT / 'mixer_core.gds'}")


if __name__ == "__main__":
    main()
