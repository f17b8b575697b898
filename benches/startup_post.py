"""Post-script of bench startup: settle_us, from the end of the supply ramp until the macro has settled."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from murfrontend import measure  # noqa: E402

F_LO = 2442.5e6
BIAS = ["v(xdut.vb1)", "v(xdut.vcas)", "v(xdut.vbmix)", "v(xdut.vbln)", "v(xdut.vblp)"]
STEP = 5e-12


def swing_settled(t, v, vdd):
    """The end of the last LO period in which v swings less than 95 % of VDD."""
    period = 1.0 / F_LO
    grid = np.arange(t[0], t[-1], STEP)
    values = np.interp(grid, t, v)
    per = int(round(period / STEP))
    count = len(values) // per
    blocks = values[: count * per].reshape(count, per)
    short = np.nonzero(blocks.max(axis=1) - blocks.min(axis=1) < 0.95 * vdd)[0]
    if len(short) == 0:
        return float(grid[0])
    if short[-1] >= count - 40:
        raise measure.MeasureError(f"the LO still swings short within 40 periods of the record's end")
    return float(grid[(short[-1] + 1) * per])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "startup.txt", ["v(vdd)", "i(vvdd)", "v(ifp)", "v(ifn)", "v(xdut.lop)", "v(xdut.lon)", *BIAS])
    t, vdd_wave = table["time"], table["v(vdd)"]
    vdd = vdd_wave[-1]
    # the ramp ends where v(vdd) first reaches 99.9 % of its final value
    ramp_end = t[np.nonzero(vdd_wave >= 0.999 * vdd)[0][0]]
    signals = {name: table[name] for name in BIAS}
    signals["if_cm"] = (table["v(ifp)"] + table["v(ifn)"]) / 2.0
    signals["i_vdd"] = -table["i(vvdd)"]
    # bias lines, if cm and supply current over 10 lo periods: within 2 % of final (the last 100 ns)
    settled = {}
    for name, v in signals.items():
        grid, smooth = measure.moving_average(t, v, 10.0 / F_LO, 1.0 / F_LO)
        keep = grid >= ramp_end
        settled[name] = measure.settle_time(grid[keep], smooth[keep])
    # lop and lon swing >= 95 % of vdd in every lo period
    for name in ("v(xdut.lop)", "v(xdut.lon)"):
        settled[name] = swing_settled(t, table[name], vdd)
    # the latest of them, from the end of the ramp
    last = max(settled, key=settled.get)
    for name, when in settled.items():
        print(f"settled {name} at {when * 1e6:.4f} us")
    print(f"latest: {last}")
    print(f"settle_us = {(settled[last] - ramp_end) * 1e6:.4f}")


if __name__ == "__main__":
    main()
