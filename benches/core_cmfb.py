"""Bench core_cmfb: phase margin of the mixer core's common-mode feedback loop, the core alone.

Tian's double injection at the pMOS load gates (as bench cmfb) on the netlist that signoff gives for
mixer_core, its extraction in signoff/mixer_core.toml, with the core's surroundings as in the macro.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import cmfb  # noqa: E402
from murfrontend import measure  # noqa: E402

# the bias block's output at code 8: I_u (14 + 8) = 22 x 0.8 uA at 27 C, ptat
I_MIX_300K = 17.6e-6

CORE = """vvdd vdd 0 {{vdd}}
* bias current of the mixer branch at code 8, PTAT, fed from vdd
ibias vdd vbmix dc {ibias:.6e}
* lo held: lop low, lon high
vlop lop 0 dc 0
vlon lon 0 dc {{vdd}}
* rf pin at vdd through the lna's load, here a bench inductor
lrf vdd rf 4n
* if load as in the macro
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rifl ifp ifn 10k
xdut vdd 0 rf vbmix lop lon ifp ifn mixer_core
"""


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    circuit = CORE.format(ibias=I_MIX_300K * kelvin / 300.15)
    try:
        frequency, loop, moved = cmfb.loop_gain(os.environ["SIGNOFF_DIR"], netlist, os.environ["SIGNOFF_HEADER"],
                                                circuit, "xdut")
        cmfb.report(frequency, loop, moved, cmfb.NET, cmfb.PROBE_NET)
    except measure.MeasureError as error:
        sys.exit(f"core_cmfb: {error}")


if __name__ == "__main__":
    main()
