"""Post-script of bench lo_buffer: LOP/LON swing, duty, crossing skew and edges at -9 and -6 dBm."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from murfrontend import measure  # noqa: E402

F_LO = 2442.5e6
SPAN = 10e-9  # the worst over the whole lo periods of each level's last 10 ns
# lo_buffer.sp: -9 dBm until 611 lo periods, then -6 dBm until the record's end
END_M9 = 611 / F_LO
COLUMNS = ["v(vdd)", "v(xdut.lop)", "v(xdut.lon)"]


def levels(table, end_m9=END_M9, span=SPAN, frequency=F_LO):
    """{level: figures} of the two stretches in one record: -9 dBm ending at end_m9, -6 dBm at its end.

    Raises when the record does not hold both stretches whole.
    """
    t = table["time"]
    ends = {"m9": end_m9, "m6": t[-1]}
    if t[0] > end_m9 - span or t[-1] < end_m9 + span:
        raise measure.MeasureError(f"the record ({t[0] * 1e9:.1f}..{t[-1] * 1e9:.1f} ns) does not hold both "
                                   f"levels' {span * 1e9:g} ns, the first ending at {end_m9 * 1e9:.2f} ns")
    found = {}
    for level, end in ends.items():
        keep = t <= end
        vdd = measure.average(t, table["v(vdd)"], end - span, end)
        found[level] = measure.square_wave(t[keep], table["v(xdut.lop)"][keep], table["v(xdut.lon)"][keep], vdd,
                                           frequency, end - span)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = levels(measure.read_table(folder / "lo.txt", COLUMNS))
    except measure.MeasureError as error:
        sys.exit(f"lo_buffer: {error}")
    # once per level, so each is held to the rows
    for level in ("m6", "m9"):
        for name, value in found[level].items():
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
