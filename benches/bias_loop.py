"""Bench bias_loop: phase margin of the mixer core's bias replica loop (Mr -> Mpr -> Mpm -> Mx -> Ms -> VBMIX).

Tian's double injection at the gate of Ms: in a copy of the cells' netlist the gate of Ms (the
sg13_lv_nmos inside mixer_core with its gate on x and its drain on VBMIX) moves to x_tian, and the
probe joins x (the Mx diode side, which keeps its own gate) to x_tian. The whole macro is simulated
as in bench cmfb: LO source at 0 V (one switch of each side on), no RF.

A signoff command bench: prints phase_margin_deg (with unity_mhz and dc_loop_gain_db) and exits
non-zero when a simulation or a measurement fails.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import cmfb  # noqa: E402
from murfrontend import measure  # noqa: E402

NET, PROBE_NET, MODEL, DRAIN = "x", "x_tian", "sg13_lv_nmos", "VBMIX"


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        frequency, loop, moved = cmfb.loop_gain(os.environ["SIGNOFF_DIR"], netlist, os.environ["SIGNOFF_HEADER"],
                                                cmfb.MACRO.format(root=cmfb.ROOT), "xdut.xmix",
                                                net=NET, probe=PROBE_NET, model=MODEL, drain=DRAIN)
        cmfb.report(frequency, loop, moved, NET, PROBE_NET)
    except measure.MeasureError as error:
        sys.exit(f"bias_loop: {error}")


if __name__ == "__main__":
    main()
