"""Post-script of bench trim_steps: the mixer's gain at each trim code and the steps between codes."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from murfrontend import measure  # noqa: E402

F_IF = 2.5e6
CODES = range(16)
CENTRE = 8


def gain_at(path, frequency=F_IF):
    """Gain in dB from v(rfg) - v(vbmix) to v(ifp) - v(ifn) at `frequency`, from one code's .ac file."""
    table = measure.read_table(path, ["fr", "ifr", "ifi", "rfr", "rfi"])
    row = [i for i, f in enumerate(table["fr"]) if abs(f - frequency) <= 1e-6 * frequency]
    if len(row) != 1:
        raise measure.MeasureError(f"{path}: no single point at {frequency:g} Hz")
    i = row[0]
    output = complex(table["ifr"][i], table["ifi"][i])
    drive = complex(table["rfr"][i], table["rfi"][i])
    return measure.gain_db(output, drive)


def steps(gains):
    """Figures of a code -> gain (dB) mapping that holds every code 0..15.

    Returns min_step_db, max_step_db (gain at code k + 1 less gain at code k, smallest and largest;
    negative where a step falls), reach_up_db (code 15 less code 8) and reach_down_db (code 0 less code 8).
    """
    if sorted(gains) != list(CODES):
        raise measure.MeasureError(f"gains for codes {sorted(gains)}, not every code 0..15")
    values = [gains[code] for code in CODES]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise measure.MeasureError("a gain is not a finite number")
    rises = [b - a for a, b in zip(values[:-1], values[1:])]
    return {
        "min_step_db": min(rises),
        "max_step_db": max(rises),
        "reach_up_db": values[15] - values[CENTRE],
        "reach_down_db": values[0] - values[CENTRE],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        gains = {code: gain_at(folder / f"trim_code_{code}.txt") for code in CODES}
        figures = steps(gains)
    except measure.MeasureError as error:
        sys.exit(f"trim_steps: {error}")
    for code in CODES:
        print(f"code {code:2d}: gain {gains[code]:.4f} dB")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    # for the record
    print(f"gain_code8_db = {gains[CENTRE]:.4f}")


if __name__ == "__main__":
    main()
