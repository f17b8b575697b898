"""Sizes of cells/lna.spice from the gm/ID tables, each with its reason; fails if the cell differs.

Cex, Cd, Rd and M2c were set on a bench: the first cut is printed beside the carried value.
Equations (DR-3, DR-4):
    Qs = w0 (Lg + Ls) / 50 <= 3.5;  w0^2 (Lg + Ls) Cser = 1, Cser = Ct in series with C_dc, Ct = Cgs1 + Cex
    Re Zin = gm1 Ls / Ct + R(Lg) + R(Ls) = 50 ohm,  R(L) = w0 L / 10
    G_HG = (gm1 / (w0 Ct)) eta Rp / 50,  eta the cascode-node loss
    step = 20 log(1 + k) less the cascode-node losses
    VCAS = VGS2 + VDS1 <= VDD_min - 0.3 V;  each cascode gate bypass >= 10 x its gate (DR-3)
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
W0 = 2 * math.pi * F0
RS = 50.0
Q_IND = 10.0                 # ind_q10: series R = w0 L / 10
I_UNIT = 20e-6               # a replica finger's current at 27 C (ptat): vb1 and vcas in units of it
N_REPLICA = 16               # m1r: m1's fingers, each its own instance (R-13); vb1 = 16 x 20 uA
N_VCAS = 4                   # m2c: vcas diodes, each its own instance; vcas = 4 x 20 uA
VDD_MIN = 1.08
CMIM = 1.5e-15               # F per um^2
RPPD_SQ = 260.0              # ohm per square, typical
RPPD_END = 35e-6             # rppd end, rzspec: ohm m, over w
R_LOAD, C_LOAD = 20e3, 120e-15   # mixer rf input stand-in, wire
PTAT_COLD = 253.15 / 300.15  # current at -20 C over 27 C

rows = []                    # (name, value) as printed


def say(name, value, reason):
    rows.append((name, value))
    print(f"{name:8s} {value:>22s}  {reason}")


def density_at(table, gm_id):
    return table.at_gmid(gm_id)["id_per_um"]


def gmid_at_density(table, id_per_um):
    """gm/ID where the table's current density equals id_per_um (above-threshold branch)."""
    lo, hi = 5.0, 22.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if density_at(table, mid) > id_per_um:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def interp_vds(kind, length, vds, corner, gm_id, column):
    """Linear interpolation of a table column between the swept VDS points 0.15 and 0.3 V."""
    a = gmid.table(kind, length, vds=0.15, corner=corner).at_gmid(gm_id)[column]
    b = gmid.table(kind, length, vds=0.3, corner=corner).at_gmid(gm_id)[column]
    return a + (b - a) * (vds - 0.15) / 0.15


def cmim_side(c):
    return math.sqrt(c / CMIM)


def main():
    print("LNA sizing (tt tables unless a corner is named); f0 = 2.44 GHz\n")

    # m1: current, fingers, inversion level
    n1 = 94
    i1 = n1 * I_UNIT
    say("I1", f"{i1 * 1e3:.2f} mA", f"{n1} x 20 uA of VB1: within the 2.0 mA budget; 94 rather than 90 buys NF 3.48 dB (3.55) at tt")
    vds1 = 0.195
    wf1 = 1.0
    t13 = gmid.table("nmos", 0.13, vds=0.3, corner="tt")
    g1 = gmid_at_density(t13, I_UNIT / wf1)
    say("M1 gm/ID", f"{g1:.1f} 1/V", "at 20 uA per 1 um finger (table L = 0.13, VDS 0.3): moderate inversion")
    # gate-voltage iip3 from the table's id(vgs) at the bias
    v, i = t13.vgs, t13.id
    d1 = np.gradient(i, v)
    d3 = np.gradient(np.gradient(d1, v), v) / 6
    vb = t13.at_gmid(g1)["vgs"]
    a1, a3 = np.interp(vb, v, d1), np.interp(vb, v, d3)
    viip3 = math.sqrt(4 / 3 * abs(a1 / a3))
    say("M1 vIIP3", f"{viip3 * 1e3:.0f} mV", "gate-voltage IIP3 at that bias: gm/ID ~ 10 sits near the gm3 = 0 point,"
        " so LG IIP3 (vgs ~ Qs x input) clears -3 dBm")
    say("M1", f"w={n1 * wf1:g}u ng={n1}", "L = 0.13 um (highest fT); 1 um fingers, so the replica M1r is made of M1's fingers")
    say("M1r", f"{N_REPLICA} instances of w={wf1:g}u ng=1",
        f"M1's finger at M1's density, each its own mismatch draw (R-13): VB1 {N_REPLICA} x 20 uA, M1 = {n1}/{N_REPLICA} x I(VB1);"
        f" one finger's 11 mV threshold sigma becomes {11 / math.sqrt(N_REPLICA):.1f} mV")
    r1 = t13.at_gmid(g1)
    gm1 = g1 * i1 * (interp_vds("nmos", 0.13, vds1, "tt", g1, "gm") / interp_vds("nmos", 0.13, 0.3, "tt", g1, "gm"))
    cgg1 = r1["cgg"] * n1 * wf1 / 10
    say("gm1", f"{gm1 * 1e3:.1f} mS", f"at VDS1 = {vds1} V (table interpolated between VDS 0.15 and 0.3)")
    say("Cgg1", f"{cgg1 * 1e15:.0f} fF", f"table cgg with overlaps, scaled to {n1} um")

    # input match
    qs = 3.13
    ltot = qs * RS / W0
    cdc_side = 52
    cdc = CMIM * cdc_side ** 2
    cser = 1 / (W0 ** 2 * ltot)
    ct = 1 / (1 / cser - 1 / cdc)
    rl_loss = W0 * ltot / Q_IND
    ls = (RS - rl_loss) * ct / gm1
    lg = ltot - ls
    say("Qs", f"{qs:.2f}", "<= 3.5 (DR-4); a lower Qs cost NF (2.5: +0.3 dB) and a higher one S11 margin at ff_cold")
    say("C_dc", f"w={cdc_side}u l={cdc_side}u", f"{cdc * 1e12:.2f} pF DC block: {1 / (W0 * cdc):.0f} ohm, absorbed in Lg")
    say("Ct", f"{ct * 1e15:.0f} fF", "1/(w0^2 (Lg+Ls)) with C_dc in series taken out")
    say("R(Lg+Ls)", f"{rl_loss:.1f} ohm", "Q = 10 loss of the input inductors")
    say("Ls", f"{ls * 1e9:.2f} nH -> 0.9n", "gm1 Ls / Ct = 50 - R(Lg+Ls)")
    say("Lg", f"{lg * 1e9:.2f} nH -> 9.3n", "Lg + Ls = Qs 50 / w0")
    # cex: ct less cgg1 and cgd1's miller part (hg cascode input ~1/gm2); then a bench trim
    cgd1 = r1["cgd"] * n1 * wf1 / 10
    cex0 = ct - cgg1 - cgd1
    say("Cex", f"{cex0 * 1e15:.0f} fF first cut", f"Ct - Cgg1 - Cgd1 (cmim side {cmim_side(cex0):.1f} um)")
    say("Cex", "w=15.17u l=15.17u", "345 fF carried: bench trim, HG minimum 2.42 GHz and LG 2.48 GHz at tt"
        " (LG has less Miller on Cgd1), worst S11 -13.8 dB at ff_cold")
    say("R_B", "w=1u l=77u", f"{RPPD_SQ * 77 / 1.006 + 2 * RPPD_END / 1e-6:.0f} ohm rppd from VB1 to the gate;"
        " its noise adds ~0.02 dB")
    say("C_B1", "w=25u l=25u", f"{CMIM * 625 * 1e12:.2f} pF on VB1: grounds the replica's noise at RF")

    # cascode m2 and vcas
    print()
    for length in (0.13, 0.2, 0.3, 0.5):
        t = gmid.table("nmos", length, vds=0.6, corner="ss_cold").at_vgs(0.55)
        print(f"         ss_cold L={length:<4} at VGS 0.55 V: {t['id_per_um'] * 1e6:5.1f} uA/um, fT {t['ft'] / 1e9:4.1f} GHz")
    vcas_max = VDD_MIN - 0.3
    margin = 0.04
    body = 0.03
    vgs2_max = vcas_max - margin - vds1 - body
    tss = gmid.table("nmos", 0.3, vds=0.6, corner="ss_cold")
    dens = tss.at_vgs(vgs2_max)["id_per_um"]
    w2 = i1 * PTAT_COLD / dens
    say("VCAS max", f"{vcas_max:.2f} V", "VDD - 0.3 V at ss_cold: the bias block's sourcing compliance")
    say("VGS2 max", f"{vgs2_max:.3f} V", f"{vcas_max:.2f} - {margin} margin - VDS1 {vds1} - {body} body effect")
    say("W2", f"{w2:.0f} um first cut", f"ss_cold current {i1 * PTAT_COLD * 1e3:.2f} mA at {dens * 1e6:.1f} uA/um"
        " (L = 0.3: lowest Vth by reverse short-channel effect with fT >= 4 f0)")
    wf2 = 1.556
    say("M2", f"w={90 * wf2:.2f}u ng=90", f"90 fingers of {wf2} um carried: the estimate's margin and body effect"
        " are loose; the bench puts VCAS at 0.742 V worst (ss_hot), 38 mV under the limit, and a narrower"
        " M2 (and so M2s) loads the cascode node less. M2r is M1r's count of fingers at 20 uA each")
    say("M2r", f"w={N_REPLICA * wf2:g}u ng={N_REPLICA}", "cascode replica at VCAS above M1r: M1r sees M1's VDS (M2 carries 94/90 of the replica density: ~3 mV)")
    t2 = gmid.table("nmos", 0.3, vds=0.6, corner="tt")
    g2 = gmid_at_density(t2, I_UNIT / wf2)
    vgs2 = t2.at_gmid(g2)["vgs"] + body
    tc = gmid.table("nmos", 0.13, vds=0.6, corner="tt")
    lo, hi = 5.0, 20.0             # diode's gm/ID for vgs = vgs2 + vds1
    for _ in range(60):
        gc = 0.5 * (lo + hi)
        if tc.at_gmid(gc)["vgs"] > vgs2 + vds1:
            lo = gc
        else:
            hi = gc
    wc = I_UNIT / tc.at_gmid(gc)["id_per_um"]
    say("VGS2", f"{vgs2:.3f} V", f"tt, gm/ID {g2:.1f} at 20 uA per finger, plus body effect")
    say("M2c", f"{wc:.2f} um first cut", f"L = 0.13 diode at 20 uA with VGS = VGS2 + VDS1 = {vgs2 + vds1:.3f} V")
    say("M2c", f"{N_VCAS} instances of w=0.55u ng=1", "carried: bench gives VDS1 0.187..0.194 V and VCAS 0.621..0.742 V over the"
        f" corners; {N_VCAS} diodes at 20 uA each (VCAS {N_VCAS * 20} uA), each its own draw: half one diode's 15 mV sigma (R-13)")
    cgg2 = t2.at_gmid(g2)["cgg"] * 90 * wf2 / 10
    ccas = 10 * cgg2
    say("C_cas", "w=49u l=49u", f"{CMIM * 49 ** 2 * 1e12:.2f} pF >= 10 x Cgg(M2) = {ccas * 1e12:.2f} pF (DR-3)")

    # gain step
    print()
    step_target = 16.5
    deficit = 2.5
    k = 10 ** ((step_target + deficit) / 20) - 1
    say("k", f"{k:.2f} -> 8", f"step {step_target} dB + {deficit} dB measured deficit: 1.0 dB HG cascode-node loss"
        " (M2s overlap and junction), 1.25 dB more M1 drain current in LG (lower node impedance)")
    say("M2s", f"w={720 * wf2:.2f}u ng=720", "k x M2 (same L and finger), drain to VDD")
    say("M2sr", f"w={8 * N_REPLICA * wf2:.3f}u ng={8 * N_REPLICA}", "k x M2r on g2s: in LG the replica follows M1's higher VDS")
    # m2s in lg: 8/9 of i1 in 1120 um, weak inversion; its cgs
    t2lg = gmid.table("nmos", 0.3, vds=0.6, corner="ss_cold")
    dens_lg = i1 * PTAT_COLD * 8 / 9 / (720 * wf2)          # A per um of m2s in lg
    row = t2lg.at_vgs(float(t2lg.vgs[np.argmin(abs(t2lg.id / 10 - dens_lg))]))
    cgs2s = (row["cgg"] - row["cgd"]) * 720 * wf2 / 10
    say("C_2s", "w=97u l=97u", f"{CMIM * 97 ** 2 * 1e12:.1f} pF >= 10 x (Cgg - Cgd) of M2s in LG at ss_cold"
        f" = {10 * cgs2s * 1e12:.1f} pF (DR-3; this bound holds Cgb too: the op's Cgs + overlap is 0.98 pF)")
    say("S_p", "w=2u l=0.13u", "pMOS pass, gate on CTRLG: on in LG with VSG = VCAS; settles C_2s in <= 1.7 us (VCAS dips 80..100 mV)")
    say("S_n", "w=2u l=0.13u", "nMOS pull-down, gate on CTRLG: holds M2s off in HG; no inverter needed")

    # load tank
    print()
    ld = 8e-9
    rpl = Q_IND * W0 * ld
    ctank = 1 / (W0 ** 2 * ld)
    say("Ld", "8n", f"loaded Q = Rp / (w0 Ld) ~ 2.5 keeps cmim +/-10 % below 0.2 dB; own parallel loss {rpl:.0f} ohm")
    say("Cd", f"{(ctank - 260e-15) * 1e15:.0f} fF first cut", f"tank {ctank * 1e15:.0f} fF less ~260 fF of M2 drain,"
        " mixer input and wire")
    say("Cd", "w=10u l=10u", "150 fF carried: the mixer core's input (0.19 pF) replaced the 120 fF stand-in"
        " (design notes, mixer core 11)")
    g_target = 19.4
    eta = 0.89                      # hg cascode-node loss at tt, i(m2) / i(m1)
    ai = gm1 / (W0 * ct)
    rp = 10 ** (g_target / 20) * RS / (ai * eta)
    rd = 1 / (1 / rp - 1 / rpl - 1 / R_LOAD)
    say("Rp", f"{rp:.0f} ohm", f"G_HG = (gm1/(w0 Ct)) eta Rp / 50 = {g_target} dB at tt, eta = {eta}")
    say("Rd", f"{rd:.0f} ohm first cut", "Rp less Ld's loss and the mixer's 20 kohm")
    say("Rd", "w=2u l=2.6u", f"{RPPD_SQ * 2.6 / 2.006 + 2 * RPPD_END / 2e-6:.0f} ohm rppd (Rp ~ 280 ohm) gives HG 19.4 dB"
        " at tt: the bench gain is ~2 dB under the first-cut formula (M1's gds at VDS1 = 0.2 V, the pad, Miller)")
    say("Rd", "w=2u l=4.8u", f"{RPPD_SQ * 4.8 / 2.006 + 2 * RPPD_END / 2e-6:.0f} ohm rppd carried: chain CG ~28.3 dB at tt,"
        " code 8, with the extracted mixer core and its 10 kohm Rb (DR-6, DR-11; chain bench)")

    check_cell()


def check_cell():
    """Fail if cells/lna.spice does not carry the sizes printed above."""
    cell = (ROOT / "cells" / "lna.spice").read_text()
    want = {
        "xcdc": "w=52u l=52u", "xlg": "l=9.3n", "xcex": "w=15.17u l=15.17u", "xls": "l=0.9n",
        "xm1": "w=94u l=0.13u ng=94", "xrb": "w=1u l=77u", "xcb1": "w=25u l=25u",
        **{f"xm1r{i}": "w=1u l=0.13u ng=1" for i in range(1, N_REPLICA + 1)},
        "xm2r": "w=24.896u l=0.3u ng=16", "xm2sr": "w=199.168u l=0.3u ng=128",
        **{f"xm2c{i}": "w=0.55u l=0.13u ng=1" for i in range(1, N_VCAS + 1)},
        "xccas": "w=49u l=49u", "xm2": "w=140.04u l=0.3u ng=90",
        "xm2s": "w=1120.32u l=0.3u ng=720", "xc2s": "w=97u l=97u", "xsp": "w=2u l=0.13u ng=1",
        "xsn": "w=2u l=0.13u ng=1", "xld": "l=8n", "xcd": "w=10u l=10u", "xrd": "w=2u l=4.8u",
    }
    bad = []
    for inst, sizes in want.items():
        line = re.search(rf"^{inst}\s.*$", cell, re.M)
        if not line or not line.group(0).rstrip().endswith(sizes):
            bad.append(inst)
    if bad:
        sys.exit(f"cells/lna.spice does not carry the printed sizes of: {', '.join(bad)}")
    print(f"\ncells/lna.spice carries these sizes ({len(want)} instances checked).")


if __name__ == "__main__":
    main()
