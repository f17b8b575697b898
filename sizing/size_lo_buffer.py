"""Sizes of cells/lo_buffer.spice from the gm/ID tables, each with its reason.

Stage 1 from the ss_cold tables at -9 dBm of lo (DR-1); stage 2 from the 165 fF load and the tt
current budget, its ratios then balanced on a bench: the starting rule is printed beside the width.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

F_LO = 2.4425e9
W_LO = 2 * math.pi * F_LO
VDD = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32}
TEMP = {"tt": 27.0, "ss_cold": -20.0, "ss_hot": 85.0, "ff_cold": -20.0}
I_UNIT_27C = 20e-6            # vbln, vblp: 20 uA ptat each
C_LOAD = 165e-15              # an output: <= 150 fF of switch gates + 15 fF wire
L = 0.13                      # um, every mos: speed; only the replicas need matching
RSH_RPPD = 260.0              # ohm/sq
RHEAD_RPPD = 35e-6            # ohm m a contact head (rzspec)
C_CMIM = 1.5e-15              # F/um^2

# widths the cell carries (um): nmos; pmos = ratio x nmos
CELL = {
    "wrn": 1.0, "wrp": 2.0, "nst": 10,
    "wcc": 20.0, "lrb": 30.0, "lrf": 120.0, "wcy": 16.0, "lry": 40.0, "wtn": 2.0, "wcvm": 10.0,
    "rr": 1.54, "ra1": 2.2, "rd": 56.4 / 32.0, "r3": 21.5 / 13.0,
    "wa1": 2.6, "wa2": 2.2, "wpa": 2.75, "wp2": 4.23, "wn2": 2.7, "wx": 1.0,
    "w3": 13.0, "wy": 1.1, "wd": 32.0,
    # duty-cycle loop
    "lrs": 30.0, "wcs": 8.0, "wet": 0.3, "let": 4.0, "wea": 4.0, "lea": 2.0, "wem": 1.0, "lem": 4.0,
    "wcvc": 18.0, "wa2f": 2.8, "wa2c": 3.0, "wa2s": 6.0,
}
# bench dcc_loop, lo -9 dBm, schematic: |T(1 MHz)| gives k_loop = |T| w C / Gm
DCC_SIM = {"tt": {"t1mhz_db": 8.44, "unity_mhz": 2.65}, "ss_cold": {"t1mhz_db": 23.84, "unity_mhz": 12.81}}


def i_unit(corner):
    return I_UNIT_27C * (TEMP[corner] + 273.15) / 300.15


def table(kind, corner, vds=0.6):
    return gmid.table(kind, L, vds=vds, corner=corner)


def vgs_at(kind, corner, width_um, current, vds=0.6):
    """VGS (|VGS| for pMOS) at which a device of this width carries this current."""
    t = table(kind, corner, vds)
    i = t.id * width_um / 10.0
    return float(np.interp(current, i, t.vgs))


def row_at(kind, corner, width_um, current, vds=0.6):
    t = table(kind, corner, vds)
    return t.at_vgs(vgs_at(kind, corner, width_um, current, vds))


def rppd_length(r_target, w_um):
    """rppd body length for r_target at width w, two heads."""
    w = w_um * 1e-6
    return (r_target - 2 * RHEAD_RPPD / w) / RSH_RPPD * w_um


def rppd_value(l_um, w_um):
    return RSH_RPPD * l_um / w_um + 2 * RHEAD_RPPD / (w_um * 1e-6)


def say(name, value, reason):
    print(f"  {name:<28s} {value:<22s} {reason}")


def main():
    c = CELL
    print("LO buffer sizing (gm/ID tables of build/gmid, L = 0.13 um everywhere)\n")

    print("Termination")
    lt = rppd_length(50.0, 10.0)
    say("XRT rppd", f"w=10u l={lt:.2f}u", f"50 ohm: {RSH_RPPD:.0f} ohm/sq body + 2 heads of {RHEAD_RPPD / 10e-6:.1f} ohm"
        f" (typ {rppd_value(1.65, 10):.1f} ohm at l=1.65u; +/-8 % over res corners)")

    print("\nStage 1: current-defined inverter, sized at ss_cold, 1.08 V, -9 dBm (112 mV peak at the pin)")
    iu = i_unit("ss_cold")
    for kind, w in (("nmos", c["wrn"]), ("pmos", c["wrp"])):
        r = row_at(kind, "ss_cold", w, iu)
        target = table(kind, "ss_cold").at_gmid(12)["id_per_um"]
        say(f"replica {kind}", f"w={w:g}u l=0.13u",
            f"{iu * 1e6:.1f} uA at -20 C: gm/ID {r['gm'] / r['id']:.1f} (target 12 needs {iu / target:.2f} um);"
            f" |VGS| {r['vgs']:.3f} V")
    print("  pin voltages (replica |VGS| at the PTAT unit current of each corner; compliance at ss_cold:"
          " VBLN <= VDD-0.3, VBLP >= 0.3):")
    for corner in VDD:
        vn = vgs_at("nmos", corner, c["wrn"], i_unit(corner))
        vp = VDD[corner] - vgs_at("pmos", corner, c["wrp"], i_unit(corner))
        print(f"    {corner:8s} VBLN = {vn:.3f} V (limit {VDD[corner] - 0.3:.2f}), VBLP = {vp:.3f} V (limit 0.30),"
              f" stage-1 DC near (VBLN+VBLP)/2 = {(vn + vp) / 2:.3f} V")

    n = c["nst"]
    rn = row_at("nmos", "ss_cold", c["wrn"], iu)
    rp = row_at("pmos", "ss_cold", c["wrp"], iu)
    # table rows per 10 um
    gm1 = n * (rn["gm"] * c["wrn"] + rp["gm"] * c["wrp"]) / 10.0
    cgd1 = n * (rn["cgd"] * c["wrn"] + rp["cgd"] * c["wrp"]) / 10.0
    cgg1n = n * rn["cgg"] * c["wrn"] / 10.0
    cgg1p = n * rp["cgg"] * c["wrp"] / 10.0
    cdb1 = 0.6e-15 * n * (c["wrn"] + c["wrp"])                 # drain junction, ~0.6 fF/um
    c_ia1 = 1.45e-15 * c["wa1"] * (1 + c["ra1"])               # ia1 gate, ~1.45 fF/um (table)
    cy = C_CMIM * c["wcy"] ** 2
    c_x = cgd1 + cdb1 + cy * c_ia1 / (cy + c_ia1) + 10e-15     # + 10 fF wire
    gain = gm1 / (W_LO * c_x)
    say("stage-1 multiplicity N", f"{n} (M1N w={n * c['wrn']:g}u ng={n}, M1P w={n * c['wrp']:g}u ng={n})",
        f"gm {gm1 * 1e3:.2f} mS into C_X ~{c_x * 1e15:.0f} fF: |A| ~ {gain:.1f} at 2.44 GHz -> X ~ {0.112 * gain:.2f} V peak"
        f" at -9 dBm, {0.089 * gain:.2f} V at -11 dBm (Y must swing well past the IA1 trip point);"
        f" DC {n * I_UNIT_27C * 1e6:.0f} uA at tt")

    c_gate_n = cgg1n + cgd1 * gain * c["wrn"] / (c["wrn"] + c["wrp"])
    c_gate_p = cgg1p + cgd1 * gain * c["wrp"] / (c["wrn"] + c["wrp"])
    cc = C_CMIM * c["wcc"] ** 2
    say("XCN, XCP cap_cmim", f"w=l={c['wcc']:g}u ({cc * 1e15:.0f} fF)",
        f">= 5x the Miller-loaded gate ({c_gate_n * 1e15:.0f} fF n, {c_gate_p * 1e15:.0f} fF p): LO loss"
        f" {20 * math.log10(cc / (cc + c_gate_p)):.1f} dB on the p side; bottom plate on LO (low-impedance side)")
    rb, rf = rppd_value(c["lrb"], 0.5), rppd_value(c["lrf"], 0.5)
    alpha = rb / (rb + rf)
    tau = (rb * rf / (rb + rf)) * (cc + c_gate_p)
    say("XRBN, XRBP rppd", f"w=0.5u l={c['lrb']:g}u ({rb / 1e3:.1f} k)",
        f"replica -> gate: >> 1/(w Cc) = {1 / (W_LO * cc):.0f} ohm, so the LO is not shunted")
    say("XRFN, XRFP rppd", f"w=0.5u l={c['lrf']:g}u ({rf / 1e3:.1f} k)",
        f"X -> each gate: alpha = Rb/(Rb+Rfb) = {alpha:.2f} of the output DC reaches both gates, so X settles where"
        f" the n and p pulls balance, near (VBLN+VBLP)/2, instead of two current sources fighting;"
        f" replica current diverted <= {0.12 / (rb + rf) * 1e6:.1f} uA of 20 (0.12 V at ss_cold);"
        f" gate settling tau {tau * 1e9:.1f} ns")

    print("\nStage-2 input: AC coupling and trip-point bias")
    say("XCY cap_cmim", f"w=l={c['wcy']:g}u ({cy * 1e15:.0f} fF)",
        f">= 10x IA1's gate ({c_ia1 * 1e15:.0f} fF + Miller): X reaches Y at {cy / (cy + 2 * c_ia1):.2f};"
        " bottom plate on X")
    ry = rppd_value(c["lry"], 0.5)
    say("XRY rppd", f"w=0.5u l={c['lry']:g}u ({ry / 1e3:.1f} k)",
        f"VM -> Y: centres Y on IA1's trip point; tau {ry * cy * 1e9:.1f} ns, >> 1/(w Cy)")
    say("XMTN / XMTP (trip reference)", f"w={c['wtn']:g}u / {c['wtn'] * c['ra1']:g}u",
        "shorted copy of IA1 at the same p/n ratio: its output is IA1's switching point at every corner;"
        " four times the smallest width, with IA1 at twice its first width: the offset between VM and IA1's"
        " trip point saturated the duty loop at -9 dBm, ss_cold on one seed (design notes; static crowbar)")
    say("XCVM cap_cmim", f"w=l={c['wcvm']:g}u ({C_CMIM * c['wcvm'] ** 2 * 1e15:.0f} fF)",
        "holds VM still against the LO current that Ry carries back")

    print("\nStage 2: inverter chain, split, cross-coupled pairs, output drivers")
    say("p/n ratio (all but IA1)", f"{c['rr']:g}",
        "started at 2.0, where an FO-2.5 chain has equal rise and fall delays at ss;"
        " lowered in the bench: it trims duty and saves gate charge")
    say("IA1 ratio", f"{c['ra1']:g}", "a little stronger pMOS than the chain: IA1 sees the slow sine at Y")
    for corner in ("ss_cold", "tt"):
        tn, tp = table("nmos", corner).at_vgs(VDD[corner]), table("pmos", corner).at_vgs(VDD[corner])
        print(f"    on-current at |VGS| = VDD ({corner}): n {tn['id_per_um'] * 1e6:.0f} uA/um,"
              f" p {tp['id_per_um'] * 1e6:.0f} uA/um (ratio {tn['id_per_um'] / tp['id_per_um']:.2f});"
              f" gate {tn['cgg'] / 10 * 1e15:.2f} / {tp['cgg'] / 10 * 1e15:.2f} fF/um")
    cin = lambda w, r: 1.45e-15 * w * (1 + r)                # noqa: E731  gate capacitance of an inverter
    wd, w3 = c["wd"], c["w3"]
    ion = table("nmos", "ss_cold").at_vgs(VDD["ss_cold"])["id_per_um"] * wd
    c_out = C_LOAD + 0.6e-15 * wd * (1 + c["rd"])
    t_edge = 0.8 * VDD["ss_cold"] * c_out / (0.8 * ion)
    say("drivers XDPN/XDPP, XDNN/XDNP", f"n {wd:g}u, p {wd * c['rd']:.1f}u",
        f"165 fF + own drain ~{c_out * 1e15:.0f} fF; ideal-step 10-90 % at ss_cold ~{t_edge * 1e12:.0f} ps"
        f" ({ion * 1e3:.1f} mA on-current); p/n {c['rd']:.2f}, above the chain's: the rise is the slow edge, and"
        " this ratio centres the common duty of both outputs (the duty loop sets only LOP - LON);"
        " wider drivers fed by these predrivers were slower (design notes): simulated 10-90 % ~49 ps at ss_cold, ~51 ps at ss_hot")
    say("P3/N3 predrivers", f"n {w3:g}u, p {w3 * c['r3']:.1f}u", f"FO {cin(wd, c['rd']) / cin(w3, c['r3']):.1f} into the driver;"
        f" p/n {c['r3']:.2f}: in the macro with the inner wire loads p 20u gave a duty of 53.3 % at ss_cold, 24u 46.4 %,"
        " 21.5u 48.4..52.0 % (bench lo_buffer, -6 and -9 dBm)")
    say("P2 (2-inverter path)", f"n {c['wp2']:g}u", f"FO {cin(w3, c['rr']) / cin(c['wp2'], c['rr']):.1f} into P3")
    say("PA", f"n {c['wpa']:g}u", f"FO {cin(c['wp2'], c['rr']) / cin(c['wpa'], c['rr']):.1f}: fast, so PA+P2 ~ N2")
    say("N2 (1-inverter path)", f"n {c['wn2']:g}u",
        f"FO {cin(w3, c['rr']) / cin(c['wn2'], c['rr']):.1f}: one slow inverter with the delay of PA+P2"
        " (p + F = 2p + f1 + f2, so F ~ p + f1 + f2), balanced in the bench")
    say("A2 = IA2", f"n {c['wa2']:g}u, p {c['wa2f']:g}u + loop branch {c['wa2c']:g}u", f"FO {(cin(c['wpa'], c['rr']) + cin(c['wn2'], c['rr'])) / cin(c['wa2'], c['rr']):.1f}"
        " into PA + N2")
    say("A1 = IA1", f"n {c['wa1']:g}u", f"FO {cin(c['wa2'], c['rr']) / cin(c['wa1'], c['ra1']):.1f}; twice its first width for"
        " its trip point's offset (see XMTN); still a light load on Y, which squares at -11 dBm")
    say("pair XA at P2/N2", f"n {c['wx']:g}u",
        f"{c['wx'] / min(c['wp2'], c['wn2']):.2f} of the weaker inverter it must overturn (N2): aligns the split,"
        " cannot hold against its drivers, so it neither latches nor sticks (ff_cold checked)")
    say("pair XB at P3/N3", f"n {c['wy']:g}u", f"{c['wy'] / w3:.2f} of P3/N3: trims the residual skew at the predrivers")

    duty_loop(c)

    # switched capacitance at tt: stage 2's gates and drains and the loads, once a period
    widths = [c["wa1"] * (1 + c["ra1"])] + [w * (1 + c["rr"]) for w in (c["wa2"], c["wpa"], c["wp2"], c["wn2"],
                                                                         2 * c["wx"], 2 * w3, 2 * c["wy"])] + [2 * wd * (1 + c["rd"])]
    c_sw = 2 * C_LOAD + sum(widths) * (1.45e-15 + 0.6e-15)
    i_dyn = c_sw * VDD["tt"] * F_LO
    i_static = n * I_UNIT_27C + I_UNIT_27C
    print(f"\n  current estimate at tt: switched {c_sw * 1e15:.0f} fF x 1.2 V x 2.44 GHz = {i_dyn * 1e3:.2f} mA"
          f" + stage 1 and pMOS replica {i_static * 1e3:.2f} mA + crowbar (~10 %) -> ~{(1.1 * i_dyn + i_static) * 1e3:.2f} mA"
          " (budget 3.5 mA; simulated figure in the report)")


def duty_loop(c):
    """Duty-cycle loop (DR-12)."""
    print("\nDuty-cycle correction loop (DR-12): LOP - LON averaged trims the rise of A2")
    rs = rppd_value(c["lrs"], 0.5)
    cs = C_CMIM * c["wcs"] ** 2 + 40e-15                     # + the pair's gate, ~40 fF
    pole = 1 / (2 * math.pi * rs * cs)
    ripple = (2 / math.pi) * VDD["tt"] * pole / F_LO
    say("XRSP/XRSN rppd, XCSP/XCSN cmim", f"w=0.5u l={c['lrs']:g}u ({rs / 1e3:.1f} k), w=l={c['wcs']:g}u",
        f"sense low-pass at {pole / 1e6:.0f} MHz (with ~40 fF of pair gate): SP - SN = (2D - 1) VDD,"
        f" so 1 % of duty is {2 * VDD['tt'] * 10:.0f} mV at tt; LO ripple ~{ripple * 1e3:.0f} mV on each input")
    say("XET tail nMOS", f"w={c['wet']:g}u l={c['let']:g}u", "on the VBLN replica: 1.3..1.6 uA PTAT (DC deck at the corners);"
        " long, so its VDS of ~0.2 V at ss_cold 1.08 V (input CM VDD/2) keeps it a current source")
    for corner in ("tt", "ss_cold"):
        ut = 8.617e-5 * (TEMP[corner] + 273.15)
        gm = 0.5 * 1.4e-6 * (TEMP[corner] + 273.15) / 300.15 / (1.35 * ut)
        sim = DCC_SIM[corner]
        k_loop = 10 ** (sim["t1mhz_db"] / 20) * 2 * math.pi * 1e6 * C_CMIM * c["wcvc"] ** 2 / gm
        print(f"    {corner:8s} pair gm ~ I/(n U_T) = {gm * 1e6:.0f} uS (flat: PTAT current over U_T);"
              f" simulated |T(1 MHz)| {sim['t1mhz_db']:.1f} dB -> k_loop = d(SP - SN)/dVC = {k_loop:.1f} V/V,"
              f" unity {sim['unity_mhz']:.1f} MHz")
    say("XEA/XEB pair nMOS", f"w={c['wea']:g}u l={c['lea']:g}u", "weak inversion (VGS ~0.33 V at ss_cold), 8 um2 of gate for"
        " a low random offset; long against DIBL: the two sides sit at different VDS (systematic offset)")
    say("XEMA/XEMB mirror pMOS", f"w={c['wem']:g}u l={c['lem']:g}u", "VSG ~0.65 V: EA near VC (0.39..0.65 V), both sides at one VDS; w=2u l=2u left EA 0.15 V above VC at"
        " ss_cold and LOP - LON at +0.6 % (design notes)")
    cvc = C_CMIM * c["wcvc"] ** 2
    say("XCVC cmim", f"w=l={c['wcvc']:g}u ({cvc * 1e12:.2f} pF)",
        "integrator: crossover k_loop Gm / (2 pi C) between 2.7 MHz (tt) and 12.8 MHz (ss_cold, the steepest"
        " duty against VC), below the sense pole; slew I_tail / C ~3 V/us from the wound-up operating point")
    say("XA2P fixed pull-up of IA2", f"w={c['wa2f']:g}u", "p/n 1.27: A2 still toggles with the loop's branch off (VC at VDD)")
    say("XA2C/XA2S loop branch", f"w={c['wa2c']:g}u / {c['wa2s']:g}u",
        "in parallel with XA2P; XA2S's gate is VC: VC low -> A2 rises sooner -> LOP duty shorter. It trims edge"
        " timing only, so the static state does not depend on VC and the loop is open at the operating point")


if __name__ == "__main__":
    main()
