"""Bench cmfb: loop gain and phase margin of the mixer core's resistive common-mode feedback loop.

Tian's double injection at the pMOS load gates in a copy of the cells' netlist; the whole macro, LO at
0 V, no RF.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from murfrontend import measure  # noqa: E402

# load gates move from cmfb (x, the cmfb midpoint side) to cmfb_tian (y, the gate side)
CELL, NET, PROBE_NET, LOAD = "mixer_core", "cmfb", "cmfb_tian", "sg13_lv_pmos"


def split_at_gates(netlist, cell=CELL, net=NET, probe=PROBE_NET, model=LOAD, drain=None):
    """The netlist with the gates of `model` devices inside `cell` moved from `net` to `probe`, and the probe added.

    With `drain` given, only devices with that net on a channel terminal move (one side of a mirror):
    drain or source, since an extraction may name a finger's terminals either way round.
    """
    lines = netlist.replace("\n+", " ").split("\n")
    inside, moved, out = False, 0, []
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell
        elif inside and first.startswith(".ends"):
            if moved == 0:
                raise measure.MeasureError(f"no {model} in {cell} has its gate on the net {net}")
            # series v from x to y, shunt i into x: both sides keep their loads, so the pole of
            # r_cmfb with c_gp stays in the loop (a broken wire driving the gates would lose it)
            out += [f"vtian {net} {probe} dc 0 ac {{tian_v}}", f"itian 0 {net} dc 0 ac {{tian_i}}"]
            inside = False
        elif (inside and first[:1] in ("x", "m") and len(words) > 5 and words[5].lower() == model
              and words[2].lower() == net.lower()
              and (drain is None or drain.lower() in (words[1].lower(), words[3].lower()))):
            words[2] = probe
            line = " ".join(words)
            moved += 1
        out.append(line)
    if moved == 0:
        raise measure.MeasureError(f"the netlist has no .subckt {cell} with {model} gates on {net}")
    return "\n".join(out), moved


# whole macro, lo at 0 V, no rf; the buffer held with lop low and lon high by 0.01 ohm, as in
# trim_steps.sp (at rest its latch has two states, DR-9)
MACRO = """.include {root}/cells/murfrontend.spice
.include {root}/benches/fixture.spice
vvdd vdd 0 {{vdd}}
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
vlo losrc 0 dc 0
rlo losrc lo 50
rlopr xdut.lop 0 0.01
vlonh lonh 0 {{vdd}}
rlonr xdut.lon lonh 0.01
"""

DECK = """* Tian's double injection at {net} in {cell}
.include {header}
.include cells_tian.spice
{circuit}
.param tian_v=1 tian_i=0
.control
set wr_vecnames
set wr_singlescale
ac dec 40 1e5 1e11
let xr = real(v({path}.{net}))
let xi = imag(v({path}.{net}))
let yr = real(v({path}.{probe}))
let yi = imag(v({path}.{probe}))
let fr = real(frequency)
wrdata tian_voltage.txt fr xr xi yr yi
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 40 1e5 1e11
let ir = real(i(v.{path}.vtian))
let ii = imag(i(v.{path}.vtian))
let fr = real(frequency)
wrdata tian_current.txt fr ir ii
.endc
.end
"""


def loop_gain(folder, netlist, header, circuit, path, net=NET, probe=PROBE_NET, model=LOAD, drain=None, cell=CELL):
    """Loop gain by Tian's double injection at `net` in `cell`, in a copy of the netlist.

    `circuit` is the deck's body around the cells (sources, loads, the instance), `path` the instance
    path of `cell` in it. Returns (frequency, loop gain, number of gates moved); raises on a failed run.
    """
    folder = Path(folder)
    text, moved = split_at_gates(netlist, cell, net, probe, model, drain)
    (folder / "cells_tian.spice").write_text(text)
    deck = DECK.format(header=header, circuit=circuit, path=path, net=net, probe=probe, cell=cell)
    (folder / "tian.sp").write_text(deck)
    for name in ("tian_voltage.txt", "tian_current.txt"):
        (folder / name).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "tian.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "tian_ngspice.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).split("\n") if re.match(r"\s*(Error|ERROR|error:)", line)]
    if done.returncode or errors:
        raise measure.MeasureError(f"ngspice failed (exit {done.returncode}): {errors[:2]}; see {folder / 'tian_ngspice.log'}")
    volts = measure.read_table(folder / "tian_voltage.txt", ["fr", "xr", "xi", "yr", "yi"])
    amps = measure.read_table(folder / "tian_current.txt", ["fr", "ir", "ii"])
    frequency = volts["fr"]
    if len(frequency) != len(amps["fr"]) or np.any(np.abs(frequency - amps["fr"]) > 1e-6 * frequency):
        raise measure.MeasureError("the two injection runs have different frequency points")
    loop = measure.tian_loop_gain(volts["xr"] + 1j * volts["xi"], volts["yr"] + 1j * volts["yi"], amps["ir"] + 1j * amps["ii"])
    return frequency, loop, moved


def report(frequency, loop, moved, net, probe):
    """Print the loop's figures as the bench's output."""
    margin, unity = measure.phase_margin(frequency, loop)
    print(f"probe moved {moved} gates from {net} to {probe}")
    print(f"dc_loop_gain_db = {20 * np.log10(abs(loop[0])):.3f}")
    print(f"unity_mhz = {unity / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.3f}")


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        frequency, loop, moved = loop_gain(os.environ["SIGNOFF_DIR"], netlist, os.environ["SIGNOFF_HEADER"],
                                           MACRO.format(root=ROOT), "xdut.xmix")
        report(frequency, loop, moved, NET, PROBE_NET)
    except measure.MeasureError as error:
        sys.exit(f"cmfb: {error}")


if __name__ == "__main__":
    main()
