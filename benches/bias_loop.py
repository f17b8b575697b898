"""Bench bias_loop: phase margin of the mixer core's bias replica loop (Mr -> Mpr -> Mpm -> Mx -> Ms -> VBMIX).

Tian's double injection at the gate of Ms, in the whole macro as bench cmfb (LO at 0 V, no RF).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import cmfb  # noqa: E402
from murfrontend import measure  # noqa: E402

# the gate of ms (drain on vbmix) moves from x to x_tian; the probe joins x, the mx diode side, to it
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
