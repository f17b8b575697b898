"""mixer_core layout (cells/mixer_core.spice) in gdstk, from kit pcells drawn by layout/pcell.py.

Floor plan: cc top left, cb bottom left, rb between them; the transconductor quad in the middle
(m3 m5 over m6 m4, each pair on a diagonal) with rd, switches and tap ring mirrored about the drain
channel; pmos loads above, the bias replica below; cmfb resistors, c_ff and c_if on the right.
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
MR = {"w": 32, "l": 0.13, "ng": 4}        # mr replica transconductor
MSR = {"w": 5, "l": 0.13, "ng": 1}        # msr replica switch
MPR = {"w": 8, "l": 1.0, "ng": 2}         # mpr, mpm replica loads
MX = {"w": 5, "l": 1.0, "ng": 1}          # mx, ms mirror
RD = {"w": 4, "l": 2.63}                  # rd3..rd6 degeneration
RR = {"w": 4, "l": 4 * 2.63, "n": 4}      # rr1..rr4 in series, 2.63 um each, one serpentine
RB = {"w": 0.5, "l": 19.4, "n": 8}        # rb: 8 serial segments, the same ends as rc1, rc2
RBIG = {"w": 0.5, "l": 194, "n": 8}       # rc1, rc2: 8 serial segments each
CC = 51.6                                 # cc side, 4 pF
CB = 44.7                                 # cb side, 3 pF
CF = 14.14                                # cf1, cf2 side, 0.3 pF
CIF = 10.0                                # cif side, 0.15 pF

# layers (layer, datatype)
ACTIV, POLY, CONT, M1, M2, M3, M4, M5, TM1 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
NWELL, PSD = (31, 0), (14, 0)
METAL = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5, 6: TM1}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# pins: RF on the top edge, VBMIX on the left edge, supplies and IF on the bottom edge (y = EDGE);
# LOP, LON inside, on their risers beside the switch rows
EDGE = 1.0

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
    Strips 0, 2, .. are joined by the source bar, 1, 3, .. by the drain bar.
    """

    def __init__(self, cell, x, y, flip=False, pads="L"):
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
        self.dy = self.pt(0, wf + 0.95)[1]
        self.sy = self.pt(0, -0.95)[1]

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
        tap("ptap1", ring_l, lo_y(r["t0"], r["t1"]), ring_r - ring_l if s > 0 else ring_r - ring_l + 5.2, 1.0)
    # ring sides
    for x in (ring_l, ring_r - 1.0):
        tap("ptap1", x, yc - r["t0"] + 0.5, 1.0, 2 * r["t0"] - 1.0)
        rect(M1, x + 0.1, yc - r["t0"] - 0.2, x + 0.9, yc + r["t0"] + 0.2)
    pts.update(xR=xR, xc=xc, aw=aw, ring_l=ring_l, ring_r=ring_r)
    return pts


def build():
    r = rows()
    yb = 39.7                   # the core's lower tap row, over the bias replica
    xL, yc = 60.0, yb + r["t1"]
    p = core(xL, yc)
    near, far = r["near_line"], r["far_line"]
    xR, xc, aw = p["xR"], p["xc"], p["aw"]
    # gate cross in the channel: rfg on Metal2, VBMIX on Metal1
    tl, br, tr, bl = p["m3_gate"], p["m4_gate"], p["m5_gate"], p["m6_gate"]
    via(*tl, 1, 2)
    via(*br, 1, 2)
    wire(M2, [tl, (tl[0], yc - 0.4), (br[0], yc - 0.4), br])
    wire(M1, [tr, (tr[0], yc + 0.4), (bl[0], yc + 0.4), bl], width=0.26)
    x_rfg, x_vb = xc - 0.6, xc + 0.6
    via(x_rfg, yc - 0.4, 2, 3)
    via(x_vb, yc + 0.4, 1, 3, pad1=False)
    # drains: IFP left column, IFN right column, Metal2 straps across the channel
    x_ifp, x_ifn = xL + 4.0, xR + aw - 4.0
    for x in (x_ifp, x_ifn):
        via(x, yc - 0.65, 1, 2, pad1=False)
        via(x, yc + 0.65, 1, 3, pad1=False)
        wire(M2, [(x, yc - 0.65), (x, yc + 0.65)])
    # lo lines and their Metal3 risers on the right
    x_a, x_b = p["ring_r"] + 2.0, p["ring_r"] + 3.0
    for s in (+1, -1):
        for rel in (near, far):
            net = p[("lonet", s, rel)]
            xs = p[("lo", s, rel)]
            y = yc + s * rel
            xr = x_a if net == "LOP" else x_b
            wire(M2, [(min(xs), y), (xr, y)])
            via(xr, y, 2, 3)
    wire(M3, [(x_a, yc - far), (x_a, yc + near)])
    wire(M3, [(x_b, yc - near), (x_b, yc + far)])
    # lo pins at the risers' lower ends, not on the edge: each um of LO wire costs LO buffer current
    label(30, "LOP", x_a, yc - far, port=True)
    label(30, "LON", x_b, yc - near, port=True)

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
    tap("ntap1", mp1.x - 1.0, y_nt, la * 2 + 4.0, 1.0)
    for m in (mp1, mp2):
        rect(M1, m.x + m.sx[0], m.sy, m.x + m.sx[1], y_nt + 0.3)
    # ifp, ifn up to the load drains
    wire(M3, [(x_ifp, yc + 0.65), (x_ifp, mp1.dy)])
    via(x_ifp, mp1.dy, 1, 3, pad1=False)
    wire(M3, [(x_ifn, yc + 0.65), (x_ifn, mp2.dy)])
    via(x_ifn, mp2.dy, 1, 3, pad1=False)
    # vdd: load tie row to the left riser
    x_vdd = xL - 7.0
    rect(M1, x_vdd - 0.2, y_nt + 0.1, mp1.x - 0.5, y_nt + 0.9)
    via(x_vdd, y_nt + 0.5, 1, 3)

    # cmfb: gate join up to Metal4, east to the cmfb resistors
    x_cm = 110.75
    gmid = ((g1[0] + g2[0]) / 2, g1[1])
    via(*gmid, 1, 4)
    wire(M4, [gmid, (x_cm, gmid[1])])
    via(x_cm, gmid[1], 3, 4)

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

    # cb: top plate VBMIX (TopMetal1 tab east), bottom plate VSS (Metal5 tab east to the ring)
    cb0 = (1.5, 1.5)
    mim(CB, *cb0)
    rect(TM1, cb0[0] + CB - 1.0, 19.0, 49.8, 21.0)
    via(49.0, y_vb, 4, 6)
    rect(M5, cb0[0] + CB, yb - 0.2, 56.0, yb + 1.3)
    via(55.5, yb + 0.5, 1, 5)
    wire(M3, [(55.5, yb + 0.5), (55.5, EDGE)])
    label(30, "VSS", 55.5, EDGE + 0.3, port=True)
    # vbmix: Metal4 line at y 20 from Rb to the replica; the core's riser down the channel
    wire(M4, [(35.25, y_vb), (88.73, y_vb)])
    wire(M3, [(x_vb, yc + 0.4), (x_vb, y_vb)])
    via(x_vb, y_vb, 3, 4)

    # bias replica below the core: nMOS row flipped (gates and drains down), pMOS row under it
    mr = Mos(mos_cell("nmos", MR), 80.0, 29.5, flip=True, pads="L")
    msr = Mos(mos_cell("nmos", MSR), 56.0, 32.5, flip=True, pads="L")
    mx = Mos(mos_cell("nmos", MX), 84.0, 32.5, flip=True, pads="L")
    ms = Mos(mos_cell("nmos", MX), 87.2, 32.5, flip=True, pads="L")
    rr = rppd_cell(RR, pitch=5.5)
    TOP.add(gdstk.Reference(rr, (58.0, 37.0), x_reflection=True))
    # vss: sources of msr, mx, ms up to the core's bottom tap row
    for m in (msr, mx, ms):
        rect(M1, m.x + m.sx[0], m.sy - 0.15, m.x + m.sx[1], yb + 0.3)
    # rs: rr right end to mr source
    rect(M1, 77.5, 37.13, 80.3, 37.43)
    rect(M1, 79.92, 37.13, 80.3, mr.sy + 0.15)
    # r4: msr drain to rr left end on Metal2
    via(msr.d[0], msr.d[1], 1, 2, pad1=False)
    via(60.0, 37.28, 1, 2)
    wire(M2, [msr.d, (60.0, msr.d[1]), (60.0, 37.28)])
    # msr gate to vdd
    gx, gy = msr.pad["L"]
    via(gx, gy, 1, 2)
    wire(M2, [(gx, gy), (gx, 17.5)])
    via(gx, 17.5, 1, 2)
    # pmos replica loads
    pload = mos_cell("pmos", MPR)
    mpr = Mos(pload, 78.5, 20.0, flip=False, pads="R")
    mpm = Mos(pload, 84.0, 20.0, flip=False, pads="L")
    rect(NWELL, 76.8, 16.4, 88.9, 24.6)
    tap("ntap1", 77.5, 17.0, 10.7, 1.0)
    for m in (mpr, mpm):
        rect(M1, m.x + m.sx[0], 17.5, m.x + m.sx[1], m.sy + 0.15)
    rect(M1, x_vdd - 0.2, 17.1, 78.0, 17.9)
    via(x_vdd, 17.5, 1, 3)
    wire(M3, [(x_vdd, 17.5), (x_vdd, y_nt + 0.5)])
    wire(M3, [(x_vdd, 17.5), (x_vdd, EDGE)])
    label(30, "VDD", x_vdd, EDGE + 0.3, port=True)
    # rd: mr drain, mpr drain and gate, mpm gate
    rect(M1, 80.0, mpr.dy - 0.15, 80.6, mr.dy + 0.15)
    mpr.dbar(82.36)
    rect(M1, 81.9, mpr.pad["R"][1] - 0.13, 82.36, mpr.dy + 0.15)
    rect(M1, 81.9, mpr.pad["R"][1] - 0.13, mpm.pad["L"][0], mpr.pad["R"][1] + 0.13)
    label(8, "rd", 80.3, 26.5)
    # x: mpm drain, mx drain and gate, ms gate
    mpm.dbar(84.5)
    rect(M1, 84.5, mpm.dy - 0.15, 84.89, mx.dy + 0.15)
    mx.dbar(83.43)
    rect(M1, 83.2, mx.dy - 0.15, 83.66, mx.pad["L"][1] + 0.13)
    rect(M1, mx.x + mx.dx[1], mx.dy - 0.15, ms.pad["L"][0], mx.dy + 0.15)
    rect(M1, ms.pad["L"][0] - 0.13, mx.dy - 0.15, ms.pad["L"][0] + 0.13, ms.pad["L"][1] + 0.13)
    label(8, "x", 84.7, 28.0)
    # vbmix: mr gate and ms drain down to the Metal4 line
    via(*mr.pad["L"], 1, 3)
    wire(M3, [mr.pad["L"], (mr.pad["L"][0], y_vb)])
    via(mr.pad["L"][0], y_vb, 3, 4)
    via(*ms.d, 1, 3, pad1=False)
    wire(M3, [ms.d, (ms.d[0], y_vb)])
    via(ms.d[0], y_vb, 3, 4)

    # cmfb resistors with dummy poly ends, c_ff under them, c_if lower
    big = rppd_cell(RBIG)
    TOP.add(gdstk.Reference(big, (95.0, 60.0)))
    TOP.add(gdstk.Reference(big, (112.0, 60.0)))
    # dummy segments at both ends, shorted onto the end they flank (IFP, IFN)
    seg = rppd_cell({"w": RBIG["w"], "l": RBIG["l"] / RBIG["n"]})
    top_pad = 60.0 + RBIG["l"] / RBIG["n"] + 0.28
    for x, strap, end in ((93.0, 92.0, 95.48), (128.0, 129.2, 126.02)):
        TOP.add(gdstk.Reference(seg, (x, 60.0)))
        rect(M1, min(x + 0.02, end), 59.57, max(x + 0.48, end), 59.87)
        rect(M1, min(x + 0.02, strap), top_pad - 0.15, max(x + 0.48, strap + 0.3), top_pad + 0.15)
        rect(M1, strap, 59.57, strap + 0.3, top_pad + 0.15)
        rect(M1, min(strap, x), 59.57, max(strap + 0.3, x + 0.48), 59.87)
    rect(M1, 109.02, 59.57, 112.48, 59.87)
    via(x_cm, 59.72, 1, 3)
    wire(M3, [(x_cm, gmid[1]), (x_cm, 46.0)])
    via(x_cm, 46.0, 3, 5)
    label(50, "cmfb", 100.0, gmid[1])
    mim(CF, 95.0, 40.0)
    mim(CF, 113.0, 40.0)
    rect(M5, 95.0 + CF, 45.0, 113.0, 47.0)
    # ifp: load drain riser east on Metal4, down Metal3 at x 95.25 to rc1, cf1 and cif
    y_ifp, y_ifn = yc + 20.0, yc + 18.0
    via(x_ifp, y_ifp, 3, 4)
    wire(M4, [(x_ifp, y_ifp), (95.25, y_ifp)])
    via(95.25, y_ifp, 3, 4)
    via(95.25, 59.72, 1, 3)
    wire(M3, [(95.25, y_ifp), (95.25, 27.0)])
    rect(TM1, 96.0, 40.0 + CF - 1.0, 98.0, 57.8)
    via(97.0, 56.8, 3, 6)
    wire(M3, [(95.25, 56.8), (97.0, 56.8)])
    wire(M3, [(95.25, 27.0), (95.25, EDGE)])
    label(30, "IFP", 95.25, EDGE + 0.3, port=True)
    # ifn: down Metal3 at x 126.25 to rc2, cf2 and cif
    via(x_ifn, y_ifn, 3, 4)
    wire(M4, [(x_ifn, y_ifn), (126.25, y_ifn)])
    via(126.25, y_ifn, 3, 4)
    via(126.25, 59.72, 1, 3)
    wire(M3, [(126.25, y_ifn), (126.25, 27.0)])
    rect(TM1, 124.0, 40.0 + CF - 1.0, 126.0, 57.8)
    via(125.0, 56.8, 3, 6)
    wire(M3, [(125.0, 56.8), (126.25, 56.8)])
    wire(M3, [(126.25, 27.0), (126.25, EDGE)])
    label(30, "IFN", 126.25, EDGE + 0.3, port=True)
    # cif: top plate IFP (tab west), bottom plate IFN (Metal5 tab east)
    mim(CIF, 98.0, 22.0)
    rect(TM1, 94.3, 26.0, 99.0, 28.0)
    via(95.25, 27.0, 3, 6)
    rect(M5, 98.0 + CIF, 26.0, 111.0, 28.0)
    via(110.5, 27.0, 4, 5)
    wire(M4, [(110.5, 27.0), (126.25, 27.0)])
    via(126.25, 27.0, 3, 4)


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
