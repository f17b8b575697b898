"""Bench dcc_loop: loop gain and phase margin of the LO buffer's duty-cycle loops, by Middlebrook's current
injection: a current step I0 into an error amplifier's output in a transient, T(f) = I0 / (j w P(f)) - 1.

    python3 benches/dcc_loop.py              the differential loop (LOP against LON), integrator VC
    python3 benches/dcc_loop.py --net VCM    the common loop (LOP and LON against 0.508 VDD), VCM

An .ac can't see the loop: at the operating point the LO is at rest and the chain latched, so VC has no
effect there (the loop is open at the operating point by design).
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
# the amplifier's output current integrates on vc, which moves a2's rising edge and so the duty.
# one injection will do: the output's megohms drive the cmim's ~30 kohm at 10 MHz, a few per cent
# of error at the crossover
CELL, NET, PROBE = "lo_buffer", "VC", "vc_dcc"
# the common loop's integrator: 0.25 pF, its amplifier's output likewise megohms
NETS = ("VC", "VCM")
I0 = 0.4e-6             # step: ~16 mV of amplifier offset, ~0.7 % of duty; far above the residual drift
T_STEP = 700e-9         # by then the loop, wound up at the op, has settled at every corner
T_STOP = 1100e-9
# the least level the buffer squares; the loop acts on a2, already rail to rail, so the corner moves
# its gain far more than the level (-6 dBm not run)
PLO_DBM = -9


def insert_probe(netlist, i0=I0, t0=T_STEP, cell=CELL, net=NET, probe=PROBE):
    """The netlist with the drains on `net` of MOS devices inside `cell` moved to `probe`, and the probe added.

    Adds a 0 V source from `probe` to `net` (its current is the current into `net`) and a current
    source into `probe` with the step. Raises when the cell or a drain on `net` is missing.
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
            out += [f"vdcc {probe} {net} dc 0", f"idcc 0 {probe} dc 0 pwl(0 0 {t0:.6g} 0 {t0 + 0.1e-9:.6g} {i0:.6g})"]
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


DECK = """* dcc_loop: current step into the duty loop's integrator, LO at {plo} dBm
.include {header}
.include cells_dcc.spice
.include {root}/cells/murfrontend.spice
.include {root}/benches/fixture.spice
.param plo_dbm={plo} flo=2442.5meg
vvdd vdd 0 {{vdd}}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {{2*sqrt(0.1*pwr(10, plo_dbm/10))}} {{flo}})
rlo losrc lo 50
.control
set wr_vecnames
set wr_singlescale
save i(v.xdut.xlo.vdcc) v(xdut.xlo.{net})
tran 5p {stop} {start} 5p
let iprobe = i(v.xdut.xlo.vdcc)
let vc = v(xdut.xlo.{net})
wrdata dcc.txt iprobe vc
.endc
.end
"""


def loop_gain(t, i_probe, i0, t0, frequency, f_lo=F_LO):
    """Loop gain T(f) = i0 / (j w P(f)) - 1 from the probe current after a step of i0 at t0.

    i_probe is averaged over one LO period; its mean over the 20 LO periods before t0 is taken off,
    and P(f) is its transform from t0 to the record's end. Raises on a record that does not hold
    the step with room on both sides, or a probe current that did not follow the step.
    """
    t, i_probe = np.asarray(t, float), np.asarray(i_probe, float)
    period = 1.0 / f_lo
    if t[0] > t0 - 21 * period or t[-1] < t0 + 100 * period:
        raise measure.MeasureError("the record must hold 21 LO periods before the step and 100 after")
    # one lo period's exact average takes off the lo-rate ripple and leaves the loop's slow response
    grid, smooth = measure.moving_average(t, i_probe, period, period / 8.0)
    # the average ending at g covers g - period .. g: shift to the window's centre
    centre = grid - period / 2.0
    before = (centre > t0 - 20 * period) & (centre < t0 - period)
    if before.sum() < 10:
        raise measure.MeasureError("too few averaged points before the step")
    response = smooth - smooth[before].mean()
    after = centre >= t0
    tc, rc = centre[after], response[after]
    if abs(rc[: max(3, len(rc) // 100)]).max() < 0.3 * abs(i0):
        raise measure.MeasureError("the probe current did not follow the step: the probe is not in the loop")
    # kcl at vc_dcc: i_inj + i_amp = i_probe, so T = -i_amp / i_probe = i_inj / i_probe - 1,
    # the step's transform being i0 / (j w)
    f = np.asarray(frequency, float)
    kernel = np.exp(-2j * np.pi * np.outer(f, tc - t0))
    p = np.trapezoid(rc[None, :] * kernel, tc, axis=1)
    return i0 / (2j * np.pi * f * p) - 1.0


def margin(frequency, loop):
    """(phase margin in degrees, unity-gain frequency) where |T| first falls through 1.

    measure.phase_margin with the start window of an integrating loop: the phase at the lowest
    frequency must lie within -180..0 deg (+0.05 rad of numerical slack); outside it (positive
    feedback or a reversed probe), or with no gain there, it raises.
    """
    return measure.phase_margin(frequency, loop, start_deg=(-180.0, math.degrees(0.05)))


def integrator(argv):
    """The integrator node asked for on the command line: VC (no argument) or `--net VCM`."""
    if not argv:
        return NET
    if len(argv) == 2 and argv[0] == "--net" and argv[1] in NETS:
        return argv[1]
    raise measure.MeasureError(f"arguments {argv}: give nothing or --net with one of {', '.join(NETS)}")


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        net = integrator(sys.argv[1:] if argv is None else argv)
        probe = f"{net.lower()}_dcc"
        text, moved = insert_probe(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), net=net, probe=probe)
        (folder / "cells_dcc.spice").write_text(text)
        deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], root=ROOT, plo=PLO_DBM, stop=T_STOP,
                           start=T_STEP - 30e-9, net=net.lower())
        (folder / "dcc.sp").write_text(deck)
        (folder / "dcc.txt").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "dcc.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "dcc_ngspice.log").write_text(log)
        errors = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|error:)", line)]
        if done.returncode or errors:
            raise measure.MeasureError(f"ngspice failed (exit {done.returncode}): {errors[:2]}")
        table = measure.read_table(folder / "dcc.txt", ["iprobe", "vc"])
        frequency = np.logspace(math.log10(0.2e6), math.log10(200e6), 121)
        loop = loop_gain(table["time"], table["iprobe"], I0, T_STEP, frequency)
        pm, unity = margin(frequency, loop)
        print(f"probe moved {moved} drains from {net} to {probe}")
        print(f"i0_na = {I0 * 1e9:.1f}")
        print(f"loop_gain_1mhz_db = {20 * math.log10(abs(np.interp(1e6, frequency, np.abs(loop)))):.3f}")
        print(f"unity_mhz = {unity / 1e6:.3f}")
        print(f"phase_margin_deg = {pm:.3f}")
    except measure.MeasureError as error:
        sys.exit(f"dcc_loop: {error}")


if __name__ == "__main__":
    main()
