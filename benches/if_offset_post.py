"""Post-script of bench if_offset: the IF's differential DC offset, averaged over whole LO periods."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from murfrontend import measure  # noqa: E402

F_LO = 2442.5e6
PERIODS = 48  # 19.65 ns of lo: each period's ripple drops out


def offset(path, frequency=F_LO, periods=PERIODS):
    """(last, earlier) averages of v(ifp) - v(ifn) in volts over `periods` whole LO periods each."""
    table = measure.read_table(path, ["v(ifp)", "v(ifn)"])
    t = table["time"]
    difference = table["v(ifp)"] - table["v(ifn)"]
    span = periods / frequency
    last = measure.average(t, difference, t[-1] - span, t[-1])
    earlier = measure.average(t, difference, t[-1] - 2 * span, t[-1] - span)
    return last, earlier


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        last, earlier = offset(folder / "if_offset.txt")
    except measure.MeasureError as error:
        sys.exit(f"if_offset: {error}")
    # the row holds the magnitude
    print(f"offset_mv = {abs(last) * 1e3:.4f}")
    # for the record: the sign, and how far the if had still to settle
    print(f"offset_signed_mv = {last * 1e3:.4f}")
    print(f"drift_mv = {(earlier - last) * 1e3:.4f}")


if __name__ == "__main__":
    main()
