"""Bench dcc_loop: loop gain and phase margin of the LO buffer's two duty-cycle loops, by Middlebrook's
current injection: a current step I0 into an error amplifier's output in a transient, T(f) = I0 / (j w P(f)) - 1.

    python3 benches/dcc_loop.py

One transient at -9 dBm holds both probes, with staggered steps: the common loop's (LOP and LON against
0.508 VDD, integrator VCM) first, then the differential loop's (LOP against LON, integrator VC), each
read over its own record. The loops start near their settled state (benches/lo_start.spice).

An .ac can't see the loops: at the operating point the LO is at rest and the chain latched, so VC and
VCM have no effect there (the loops are open at the operating point by design).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from murfrontend import measure  # noqa: E402

F_LO = 2442.5e6
# each amplifier's output current integrates on its capacitor (VC 0.49 pF, VCM 0.25 pF): VC moves a2's
# rising edge (LOP against LON), VCM both predrivers' fall. one injection will do: the outputs' megohms
# drive the cmim's ~30..60 kohm at 10 MHz, a few per cent of error at the crossover
CELL = "lo_buffer"
# (integrator net, figure prefix, step time, stretch before the step whose trend is the baseline,
# record): the loops start near their settled state (lo_start.spice). The VCM step comes first, once
# VCM has settled to a few mV (~250 ns at tt, from 0.85 V); the VC step last, since a step held on VC
# offsets the differential amplifier by ~16 mV, which moved the common loop's gain read after it by up
# to 1.6 dB at ss_cold. Each response is read over its record with the exponential tail beyond it
# added; what still settles when a step comes (the common loop's answer to the VCM step, ~100 ns at tt,
# seen on VC) is the baseline, the trend of the stretch before the step carried on (loop_gain)
PROBES = (("VCM", "cm_", 250e-9, 60e-9, 150e-9), ("VC", "", 400e-9, 60e-9, 120e-9))
T_STOP = PROBES[-1][2] + PROBES[-1][4]
I0 = 0.4e-6             # step: ~16 mV of amplifier offset, ~0.7 % of duty; far above the residual drift
# the loops' gain reads the same at a 10 ps maximum step as at 5 ps; at 20 ps the probe current is
# too rough (design notes, "Sign-off time")
TMAX = "10p"
# the least level the buffer squares; the loops act on a2 and the predrivers, already rail to rail, so
# the corner moves their gain far more than the level (-6 dBm not run)
PLO_DBM = -9
# baseline and tail: a stretch within 1 % of I0, or within 5 % and changing sign (a ringing loop that
# has decayed), holds still: its mean is the baseline, and a response so has no tail; else it is fitted
# by a decaying exponential. The tail is fitted over the record's last 40 %, the baseline's decay over
# the stretch's last half: what still settles when the step comes (at ff_cold the common loop's probe
# current before its step swung from -7 to -17 nA and then decayed to -13 nA, 3 % of I0: design notes)
TAIL_SHARE, TREND_SHARE, STILL, RINGING = 0.4, 0.5, 0.01, 0.05


def insert_probe(netlist, i0=I0, t0=150e-9, cell=CELL, net="VC", probe="vc_dcc"):
    """The netlist with the drains on `net` of MOS devices inside `cell` moved to `probe`, and the probe added.

    Adds a 0 V source v<probe> from `probe` to `net` (its current is the current into `net`) and a
    current source i<probe> into `probe` with the step at t0. Raises when the cell or a drain on `net`
    is missing.
    """
    lines = netlist.replace("\n+", " ").split("\n")
    inside, found, moved, out = False, False, 0, []
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell
            found = found or inside
        elif inside and first.startswith(".ends"):
            if moved == 0:
                raise measure.MeasureError(f"no MOS in {cell} has its drain on {net}")
            out += [f"v{probe} {probe} {net} dc 0", f"i{probe} 0 {probe} dc 0 pwl(0 0 {t0:.6g} 0 {t0 + 0.1e-9:.6g} {i0:.6g})"]
            inside = False
        elif (inside and first[:1] in ("x", "m") and len(words) > 5 and words[5].lower().startswith("sg13_lv_")
              and words[1].lower() == net.lower()):
            words[1] = probe
            line = " ".join(words)
            moved += 1
        out.append(line)
    if not found:
        raise measure.MeasureError(f"the netlist has no .subckt {cell}")
    return "\n".join(out), moved


DECK = """* dcc_loop: current steps into the duty loops' integrators, LO at {plo} dBm
.include {header}
.include cells_dcc.spice
.include {root}/cells/murfrontend.spice
.include {root}/benches/fixture.spice
.include {root}/benches/lo_start.spice
.param plo_dbm={plo} flo=2442.5meg
vvdd vdd 0 {{vdd}}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {{2*sqrt(0.1*pwr(10, plo_dbm/10))}} {{flo}})
rlo losrc lo 50
.control
set wr_vecnames
set wr_singlescale
save {saves}
tran 5p {stop:.6g} {start:.6g} {tmax}
{lets}
wrdata dcc.txt {columns}
.endc
.end
"""


def loop_gain(t, i_probe, i0, t0, frequency, stop=None, before=20 / F_LO, f_lo=F_LO):
    """Loop gain T(f) = i0 / (j w P(f)) - 1 from the probe current after a step of i0 at t0.

    i_probe is averaged over one LO period. The baseline is the stretch `before` the step carried on:
    its mean where it holds still (within 1 % of i0, or 5 % and changing sign), else the decaying
    exponential fitted to it (what was still settling, or answering an earlier step). P(f) is the transform of the response less the
    baseline from t0 to `stop` (the record's end when None), plus the tail beyond: over the record's
    last 40 % the response is fitted by a exp(-(t - T)/tau), whose transform from T on,
    a tau exp(-j w T) / (1 + j w tau), is added; a response that already holds still has no tail.
    Raises on a record that does not hold the step with room on both sides, a probe current that
    did not follow the step, or a baseline or response that neither holds still nor decays.
    """
    t, i_probe = np.asarray(t, float), np.asarray(i_probe, float)
    period = 1.0 / f_lo
    stop = t[-1] if stop is None else stop
    if t[0] > t0 - before - period or stop < t0 + 100 * period or t[-1] < stop - period:
        raise measure.MeasureError("the record must hold the stretch before the step and 100 LO periods after")
    # one lo period's exact average takes off the lo-rate ripple and leaves the loop's slow response
    grid, smooth = measure.moving_average(t, i_probe, period, period / 8.0)
    # the average ending at g covers g - period .. g: shift to the window's centre
    centre = grid - period / 2.0
    ahead = (centre > t0 - before) & (centre < t0 - period)
    if ahead.sum() < 10:
        raise measure.MeasureError("too few averaged points before the step")
    after = (centre >= t0) & (centre <= stop)
    tc = centre[after]
    rc = smooth[after] - trend(centre[ahead], smooth[ahead], i0, tc, "the probe current before the step")
    if abs(rc[: max(3, len(rc) // 100)]).max() < 0.3 * abs(i0):
        raise measure.MeasureError("the probe current did not follow the step: the probe is not in the loop")
    # kcl at the probe: i_inj + i_amp = i_probe, so T = -i_amp / i_probe = i_inj / i_probe - 1,
    # the step's transform being i0 / (j w)
    f = np.asarray(frequency, float)
    kernel = np.exp(-2j * np.pi * np.outer(f, tc - t0))
    p = np.trapezoid(rc[None, :] * kernel, tc, axis=1)
    return i0 / (2j * np.pi * f * (p + tail(tc, rc, i0, t0, f))) - 1.0


def still(y, i0):
    """True where a stretch holds still: within 1 % of i0, or within 5 % and changing sign."""
    size = abs(y).max()
    return size <= STILL * abs(i0) or (size <= RINGING * abs(i0) and not (np.all(y > 0) or np.all(y < 0)))


def decay(t, y, i0, what):
    """(a, tau) of y = a exp(-(t - t[-1]) / tau) fitted to a stretch; raises when it does not decay."""
    if not (np.all(y > 0) or np.all(y < 0)):
        raise measure.MeasureError(f"{what} neither holds still nor decays: it changes sign")
    slope, intercept = np.polyfit(t - t[-1], np.log(abs(y)), 1)
    if slope >= 0:
        raise measure.MeasureError(f"{what} neither holds still nor decays")
    return math.copysign(math.exp(intercept), y[-1]), -1.0 / slope


def trend(t, y, i0, later, what):
    """The stretch (t, y) carried on to the times `later`: its mean, or the decaying exponential of its last half."""
    if still(y, i0):
        return np.full_like(later, y.mean())
    near = t >= t[-1] - TREND_SHARE * (t[-1] - t[0])
    a, tau = decay(t[near], y[near], i0, what)
    return a * np.exp(-(later - t[-1]) / tau)


def tail(tc, rc, i0, t0, frequency):
    """Transform of the response beyond the record (tc, rc), from the exponential fitted to its last 40 %."""
    span = tc >= tc[-1] - TAIL_SHARE * (tc[-1] - t0)
    if still(rc[span], i0):
        return 0.0
    a, tau = decay(tc[span], rc[span], i0, "the response at the record's end")
    w = 2 * np.pi * np.asarray(frequency, float)
    return a * tau * np.exp(-1j * w * (tc[-1] - t0)) / (1 + 1j * w * tau)


def margin(frequency, loop):
    """(phase margin in degrees, unity-gain frequency) where |T| first falls through 1.

    measure.phase_margin with the start window of an integrating loop: the phase at the lowest
    frequency must lie within -180..0 deg (+0.05 rad of numerical slack); outside it (positive
    feedback or a reversed probe), or with no gain there, it raises.
    """
    return measure.phase_margin(frequency, loop, start_deg=(-180.0, math.degrees(0.05)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        moved = {}
        for net, _, t0, _, _ in PROBES:
            text, moved[net] = insert_probe(text, t0=t0, net=net, probe=f"{net.lower()}_dcc")
        (folder / "cells_dcc.spice").write_text(text)
        names = [f"i(v.xdut.xlo.v{net.lower()}_dcc)" for net, _, _, _, _ in PROBES]
        deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], root=ROOT, plo=PLO_DBM, stop=T_STOP,
                           start=PROBES[0][2] - PROBES[0][3] - 5e-9, tmax=TMAX, saves=" ".join(names),
                           lets="\n".join(f"let i_{net.lower()} = {name}" for (net, _, _, _, _), name in zip(PROBES, names)),
                           columns=" ".join(f"i_{net.lower()}" for net, _, _, _, _ in PROBES))
        (folder / "dcc.sp").write_text(deck)
        (folder / "dcc.txt").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "dcc.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "dcc_ngspice.log").write_text(log)
        errors = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|error:)", line)]
        if done.returncode or errors:
            raise measure.MeasureError(f"ngspice failed (exit {done.returncode}): {errors[:2]}")
        table = measure.read_table(folder / "dcc.txt", [f"i_{net.lower()}" for net, _, _, _, _ in PROBES])
        frequency = np.logspace(math.log10(0.2e6), math.log10(200e6), 121)
        lines = [f"i0_na = {I0 * 1e9:.1f}"]
        for net, prefix, t0, before, record in PROBES:
            loop = loop_gain(table["time"], table[f"i_{net.lower()}"], I0, t0, frequency, stop=t0 + record,
                             before=before)
            pm, unity = margin(frequency, loop)
            lines += [f"probe moved {moved[net]} drains from {net} to {net.lower()}_dcc",
                      f"{prefix}loop_gain_1mhz_db = {20 * math.log10(abs(np.interp(1e6, frequency, np.abs(loop)))):.3f}",
                      f"{prefix}unity_mhz = {unity / 1e6:.3f}",
                      f"{prefix}phase_margin_deg = {pm:.3f}"]
        print("\n".join(lines))
    except measure.MeasureError as error:
        sys.exit(f"dcc_loop: {error}")


if __name__ == "__main__":
    main()
