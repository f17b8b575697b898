#!/usr/bin/env python3
"""Sizes of cells/mixer_core.spice from the gm/ID tables, each with its reason.

Equations (DR-2, DR-3, DR-5, DR-7, DR-11):
    A_mix = (2/pi) Gm R_side,  Gm = gm / (1 + k),  k = gm (Rd + Ron),  Ron <= 0.2 Rd
    CM = VDD - VSG(load) at the load's ptat current, 0.4 .. 0.8 V at every corner
    CMFB: C_ff >= C_gp;  IF pole 1 / (2 pi R_side C_side) >= 20 MHz
Switching losses, the lo charge and the source nodes' extra current are not in the tables: their
bench figures are in the design notes.
"""
import math
import sys

import numpy as np
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

CORNERS = {"tt": (1.2, 27, 1.0), "ss_cold": (1.08, -20, 1.1), "ss_hot": (1.08, 85, 1.1), "ff_cold": (1.32, -20, 0.9)}
RSH_RPPD, RPPD_DW, RPPD_END = 260.0, 0.006, 35.0   # ohm/sq, um width bias, ohm um an end
CMIM = 1.5e-15                                     # F/um^2
LOAD_R_DIFF, LOAD_C = 10e3, 0.5e-12                # if load: the next stage
I_U = 0.8e-6                                       # bias unit at 27 C, ptat
N0, CODE = 14, 8
RATIO = 4                                          # core transconductor / replica
W_TC, L_TC, W_SW, RD, W_P, L_P = 128.0, 0.13, 20.0, 188.0, 32.0, 1.0
PTAT = lambda temp: (temp + 273.15) / 300.15


def rppd(r_ohm, w_um):
    """rppd length for r at width w, two ends."""
    return (r_ohm - 2 * RPPD_END / w_um) * (w_um + RPPD_DW) / RSH_RPPD


def cmim_side(c):
    return math.sqrt(c / CMIM)


def line(name, value, reason):
    print(f"  {name:28s} {value:34s} {reason}")


def ron_per_um(corner):
    """Switch ron x width from the vds 0.15 V table, taken to vds -> 0."""
    vdd = CORNERS[corner][0]
    t = gmid.table("nmos", 0.13, vds=0.15, corner=corner)
    row = t.at_vgs(vdd)
    r15 = 0.15 / row["id"] * 10.0            # ohm um; table per 10 um
    vov = vdd - row["vth"]
    return r15 * (vov - 0.075) / vov


def at_current(kind, length, corner, current, width, vds=0.6):
    """Table row of a device of this width at this current."""
    t = gmid.table(kind, length, vds=vds, corner=corner)
    row = t.at_vgs(_vgs_for_id(t, current / width * 10.0))
    return row, float(np.nanmax(t.gm_id[5:]))


def main():
    print("mixer_core sizing (tt, 1.2 V, 27 C, code 8 unless stated)")
    i_mix = I_U * (N0 + CODE)
    i_d = RATIO * i_mix
    print(f"\nBias: VBMIX = I_u (N0 + code) = {i_mix*1e6:.1f} uA; transconductor current I_D = {RATIO} x VBMIX = {i_d*1e6:.1f} uA")

    print("\nTransconductors M3..M6: weak inversion, gm/ID >= 75 % of the plateau at every corner and code")
    line("W/L", f"{W_TC:g}/{L_TC:g} um, ng=16", "L minimum: least gate capacitance for the width weak inversion needs")
    for c, (vdd, temp, _) in CORNERS.items():
        for code in (0, 8, 15):
            i = RATIO * I_U * (N0 + code) * PTAT(temp)
            row, plateau = at_current("nmos", L_TC, c, i, W_TC)
            line(f"{c} code {code}", f"{i/W_TC*1e6:.2f} uA/um, gm/ID {row['gm_id']:.1f}", f"{100*row['gm_id']/plateau:.0f} % of the table's plateau {plateau:.1f}")
    row, _ = at_current("nmos", L_TC, "tt", i_d, W_TC)
    gm, cgg, gds = row["gm"] * W_TC / 10.0, row["cgg"] * W_TC / 10.0, row["gds"] * W_TC / 10.0
    line("gm, gds", f"{gm*1e3:.2f} mS, {gds*1e6:.0f} uS", "gm/gds ~ 20: DIBL, not inversion, sets it at L = 0.13 um")
    line("Cgg (table, each)", f"{cgg*1e15:.0f} fF", "two RF gates + Rb body ~0.28 pF at LNAOUT, absorbed by the LNA tank in place of Cd")

    print("\nLO switches and degeneration (DR-5)")
    ron = {c: ron_per_um(c) / W_SW for c in ("tt", "ss_cold", "ff_cold")}
    line("switch W/L", f"{W_SW:g}/0.13 um, ng=4", "Ron <= 0.2 Rd; light LO gates (two switches and two dummies a phase)")
    line("Ron (table est.)", ", ".join(f"{c} {r:.0f}" for c, r in ron.items()) + " ohm", "")
    line("Rd", f"{RD:.0f} ohm: rppd w=4 l={rppd(RD, 4.0):.2f} um", "own resistor per transconductor (DR-5)")
    k = gm * (RD + ron["tt"])
    line("k = gm (Rd + Ron)", f"{k:.2f}", "third-order null of a degenerated exponential at k = 0.5: "
         "IIP3 = 2 sqrt2 n U_T (1 + k)^1.5 / sqrt|1 - 2k|")
    n_ut = 1.3 * 8.617e-5 * 253.15
    for code in (0, 8, 15):
        kc = k * (N0 + code) / (N0 + CODE)
        line(f"IIP3 at -20 C, code {code}", f"{2*math.sqrt(2)*n_ut*(1+kc)**1.5/math.sqrt(abs(1-2*kc))*1e3:.0f} mV at the gate", f"k = {kc:.2f}")
    gmd = gm / (1 + k)
    line("Gm = gm/(1+k)", f"{gmd*1e3:.2f} mS", "")
    line("dummies", f"{W_SW/2:g}/0.13 um on the other phase", "cancel the switch channel charge dumped into d3..d6")

    print("\npMOS loads and output CM (CM = VDD - VSG at the load current)")
    for c, (vdd, temp, _) in CORNERS.items():
        rp, _ = at_current("pmos", L_P, c, i_d * PTAT(temp), W_P)
        line(f"{c}", f"VSG {rp['vgs']:.3f} V, CM {vdd-rp['vgs']:.3f} V", f"gm/ID {rp['gm_id']:.1f}")
    rp, _ = at_current("pmos", L_P, "tt", i_d, W_P)
    cgp, gdsp = rp["cgg"] * W_P / 10.0, rp["gds"] * W_P / 10.0
    line("load W/L", f"{W_P:g}/{L_P:g} um, ng=8", "J L = 2.2 uA where VSG is nearly flat with temperature")
    line("C_gp (one load)", f"{cgp*1e15:.0f} fF", "")

    print("\nResistive CMFB (DR-2)")
    r_cm, c_ff = 100e3, 0.3e-12
    line("R_cmfb", f"{r_cm/1e3:.0f} kohm: rppd w=0.5 l={rppd(r_cm, 0.5):.0f} um", "10 uS per side beside the 200 uS IF load")
    line("C_ff", f"{c_ff*1e12:.2f} pF: cmim {cmim_side(c_ff):.2f} um square", f">= C_gp {cgp*1e15:.0f} fF")

    print("\nOutput network and trim reach (DR-11): gds follows the current as gm does")
    g_fixed = 2 / LOAD_R_DIFF + 1 / r_cm
    for code in (0, 8, 15):
        f = (N0 + code) / (N0 + CODE)
        kc = k * f
        g_side = g_fixed + gds * f / (1 + kc) + gdsp * f
        a = 2 / math.pi * gm * f / (1 + kc) / g_side
        if code == CODE:
            a8 = a
        print(f"  code {code:2d}: R_side {1/g_side:.0f} ohm, A = (2/pi) Gm R_side {20*math.log10(a):.2f} dB")
    line("reach", "see above against code 8", f"A(8) = {20*math.log10(a8):.1f} dB; static-LO .ac of the macro: -2.06 / +0.92 dB at codes 0 / 15")
    c_if = 0.15e-12
    line("C_IF", f"{c_if*1e12:.2f} pF: two cmim {cmim_side(c_if / 2):.2f} um square, cross-connected",
         "LO and RF ripple; each half's bottom plate on the other side, so IFP and IFN load alike (R-10)")

    print("\nRF input and VBMIX")
    cc, rb, cb = 4.0e-12, 10e3, 3.0e-12
    line("Cc", f"{cc*1e12:.1f} pF: cmim {cmim_side(cc):.1f} um square", f"gate/pin {20*math.log10(cc/(cc+2*cgg)):.2f} dB")
    line("Rb", f"{rb/1e3:.0f} kohm: rppd w=0.5 l={rppd(rb, 0.5):.0f} um", f"Rb (Cc + 2 Cgg) = {rb*(cc+2*cgg)*1e9:.0f} ns: the gate settles within 100 ns")
    line("replica", f"M3's size: four 32/0.13 um instances, two Rd pairs in series, one 20/0.13 um switch on",
         f"carries M3's current, {RATIO} x the bias current; four draws of its own (R-13, DR-7)")
    line("Mpr, Mpm", f"{W_P:g}/{L_P:g} um and {W_P/RATIO:g}/{L_P:g} um",
         "Mpr a whole load: the replica drain sits at the output CM; Mpm copies a quarter into Mx")
    line("Mx, Ms", "10/2 um, two fingers", "1:1 mirror at the 5/1 um pair's w/l, four times its area; Ms sinks the bias current at VBMIX")
    line("C_byp (VBMIX)", f"{cb*1e12:.1f} pF: cmim {cmim_side(cb):.1f} um square", f">= 10 x Cgg(M5+M6) = {20*cgg*1e12:.2f} pF; loop pole")
    line("core current (static)", f"{(3*i_d + i_mix)*1e6:.0f} uA",
         "two conducting transconductors, the replica at M3's current and Mpm's quarter (budget 1.0 mA)")


def _vgs_for_id(t, i_per_10um):
    """VGS at which the table's device carries i_per_10um."""
    import numpy as np
    return float(np.interp(math.log(i_per_10um), np.log(np.maximum(t.id, 1e-18)), t.vgs))


if __name__ == "__main__":
    main()
