"""Post-script of bench lo_buffer: LOP/LON swing, duty, crossing skew and edges at -6 and -9 dBm."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from murfrontend import measure  # noqa: E402

F_LO = 2442.5e6
SPAN = 10e-9  # the worst over the whole lo periods of the run's last 10 ns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # once per level, so each is held to the rows
    for level in ("m6", "m9"):
        table = measure.read_table(folder / f"lo_{level}.txt", ["v(vdd)", "v(xdut.lop)", "v(xdut.lon)"])
        t = table["time"]
        vdd = measure.average(t, table["v(vdd)"], t[-1] - SPAN, t[-1])
        figures = measure.square_wave(t, table["v(xdut.lop)"], table["v(xdut.lon)"], vdd, F_LO, t[-1] - SPAN)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
