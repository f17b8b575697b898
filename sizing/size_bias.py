#!/usr/bin/env python3
"""Sizes of cells/bias.spice from the gm/ID tables, each with its reason.

Rules (DR-6): mirrors >= 100 mV above VDsat at ss_cold 1.08 V; sources up to VDD - 0.3 V,
the sink down to 0.3 V; <= 0.3 mA in all.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

IREF = 10e-6
I_OUT = 20e-6
# the lna's replicas in units of I_OUT (R-13): vb1 16 of m1's fingers, vcas 4 diodes
OUTPUT_UNITS = {"VB1": 16, "VCAS": 4, "VBLN": 1}
I_U, N0 = 0.8e-6, 14            # vbmix unit at 27 C, fixed units: largest step 20 log(15/14) = 0.60 dB
N_UNIT, P_UNIT = 2e-6, 0.8e-6   # a mirror finger, nmos / pmos: 20 uA = 10 / 25 fingers
L_M, L_C = 2.0, 1.0             # mirror (pMOS), cascode length
L_MN, W_MN = 4.0, 4.4           # nMOS mirror on an: 4.4/4 um a finger, four times 2.2/2 at one w/l
GMID = 15.0                     # moderate inversion: vdsat ~0.12 V, room for the cascode
RSH_RPPD, RPPD_DW, RPPD_END = 260.0, 0.006, 35.0
SS_COLD = 253.15 / 300.15       # ptat factor at -20 C


def rppd(r_ohm, w_um):
    return (r_ohm - 2 * RPPD_END / w_um) * (w_um + RPPD_DW) / RSH_RPPD


def rppd_r(w_um, l_um):
    return RSH_RPPD * l_um / (w_um + RPPD_DW) + 2 * RPPD_END / w_um


def _vgs(t, i_per_10um):
    import numpy as np
    return float(np.interp(math.log(i_per_10um), np.log(np.maximum(t.id, 1e-18)), t.vgs))


def line(name, value, reason):
    print(f"  {name:30s} {value:30s} {reason}")


def main():
    print("bias sizing")
    tn = gmid.table("nmos", L_M, vds=0.3, corner="tt")
    tp = gmid.table("pmos", L_M, vds=0.3, corner="tt")
    rn, rp = tn.at_gmid(GMID), tp.at_gmid(GMID)
    wn = N_UNIT / rn["id_per_um"]
    wp = P_UNIT / rp["id_per_um"]
    print("\nUnit fingers (tt, gm/ID 15)")
    line("nMOS mirror finger", f"{wn:.2f} -> 2.2/{L_M:g} um = {N_UNIT*1e6:g} uA", f"J {rn['id_per_um']*1e6:.2f} uA/um; L = 2 um for matching and ro")
    line("pMOS mirror finger", f"{wp:.2f} -> 3/{L_M:g} um = {P_UNIT*1e6:g} uA", f"J {rp['id_per_um']*1e6:.3f} uA/um")
    line("cascode fingers", f"2.2/{L_C:g} and 3/{L_C:g} um", "same current per finger, shorter L: lower VGS, more room")

    print("\nMirror VDS target (ss_cold, 1.08 V, -20 C)")
    # vdsat at the fingers' density there (ptat current, fixed width)
    tn_c = gmid.table("nmos", L_M, vds=0.3, corner="ss_cold").at_vgs(_vgs(gmid.table("nmos", L_M, vds=0.3, corner="ss_cold"), N_UNIT * SS_COLD / 2.2 * 10))
    tp_c = gmid.table("pmos", L_M, vds=0.3, corner="ss_cold").at_vgs(_vgs(gmid.table("pmos", L_M, vds=0.3, corner="ss_cold"), P_UNIT * SS_COLD / 3.0 * 10))
    vds_n = tn_c["vdsat"] + 0.1 + 0.02
    vds_p = tp_c["vdsat"] + 0.1 + 0.01
    line("nMOS VDsat, VDS target", f"{tn_c['vdsat']:.3f}, {vds_n:.2f} V", "VDsat + 100 mV + margin")
    line("pMOS VDsat, VSD target", f"{tp_c['vdsat']:.3f}, {vds_p:.2f} V", "")
    line("sink compliance", f"VBLP >= {vds_n + 0.08:.2f} V for 1 %", "cascode near saturation at 0.3 V: -0.8 % simulated")
    line("source compliance", f"pins <= VDD - {vds_p + 0.0:.2f} V for 1 %", "simulated: within 1 % up to VDD - 0.21 V")

    print("\nnMOS reference: IREF splits 3:2 into the cascoded branch and the level branch")
    i_a, i_b = 0.6 * IREF, 0.4 * IREF
    line("MNC0 + MN0 (3 fingers)", f"{i_a*1e6:.0f} uA", "MNC0 diode-connected at IREF: saturated at every corner")
    line("MNS (2 fingers, 8.6/4 um)", f"{i_b*1e6:.0f} uA", "diode at the mirror gate an; width trimmed for its larger VDS (DIBL)")
    line("nMOS mirror on an", f"{W_MN:g}/{L_MN:g} um a finger", "every device on an at the old 2.2/2 um's w/l and four times its area:"
         " half its threshold sigma, which moves every replica's current alike (R-13)")
    # mirror vds ~ i_b r_x less the cascode's body shift
    r_x = (vds_n + 0.025) / (i_b * SS_COLD * 1.1)
    line("RX estimate", f"{r_x/1e3:.0f} kohm", "IREF - an = VDS target + cascode body shift (25 mV) at ss_cold, wcs rppd")
    line("RX chosen", f"{rppd_r(0.5, 140)/1e3:.1f} kohm: rppd w=0.5 l=140 um", "simulated: nMOS mirrors 127..130 mV above VDsat at ss_cold")

    print("\nnMOS outputs (gate an, cascode gate IREF)")
    line("VBLP sink", f"{I_OUT/N_UNIT:.0f} fingers", f"{I_OUT*1e6:g} uA")
    line("pMOS reference feed", "4 fingers", "8 uA into ap")
    line("pMOS cascode-bias feed", "2 fingers, no cascode", "4 uA; only sets a voltage")

    print("\npMOS side")
    line("reference MP0/MPC0", f"{8e-6/P_UNIT:.0f} fingers", "wide-swing: MP0 gate at its cascode's drain ap")
    i_pb = 2 * N_UNIT
    r_p = (vds_p + 0.04) / (i_pb * SS_COLD * 1.1)
    line("MPB (5 cascode fingers)", f"{i_pb*1e6:.0f} uA", "VSG tracks the cascodes' VSG")
    line("RP estimate", f"{r_p/1e3:.0f} kohm", "pp = VDD - VSG(MPB) - I RP; mirror VSD = I RP - body shift (40 mV)")
    line("RP chosen", f"{rppd_r(0.5, 135)/1e3:.1f} kohm: rppd w=0.5 l=135 um", "the feed runs 4 % high (no cascode); simulated pMOS mirrors 103..106 mV above VDsat")
    for name, units in OUTPUT_UNITS.items():
        line(name, f"{units * I_OUT / P_UNIT:.0f} fingers", f"{units * I_OUT * 1e6:g} uA sourced")
    line("VBMIX fixed", f"{N0*I_U/P_UNIT:.0f} fingers", f"N0 = {N0} units of {I_U*1e6:g} uA")
    for b in range(4):
        n = (1 << b) * I_U / P_UNIT
        line(f"TRIM{b}", f"{n:.0f} fingers", f"{(1 << b)*I_U*1e6:.1f} uA; cascode gate to pp (1/0.13 um nMOS) or VDD (1/0.13 um pMOS)")
    steps = [20 * math.log10((N0 + c + 1) / (N0 + c)) for c in range(15)]
    line("code steps", f"{max(steps):.3f} .. {min(steps):.3f} dB", "<= 0.6 dB (DR-6)")

    print("\nCurrent budget (tt, 27 C)")
    total = IREF + 8e-6 + 4e-6 + sum(OUTPUT_UNITS.values()) * I_OUT + I_OUT + I_U * (N0 + 15)
    line("IREF + internal + outputs", f"{total*1e6:.0f} uA at code 15",
         "the plan's 300 uA, before the lna's replicas grew for the untrimmed spread (R-13: +360 uA, ~0.43 mW);"
         " VBLP's 20 uA included")


if __name__ == "__main__":
    main()
