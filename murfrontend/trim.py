"""Trim of one die: the TRIM code whose conversion gain lies nearest 28 dB, read from the IF alone (DR-7).

Each reading is the differential IF peak of the -45 dBm tone at 2.5 MHz, as gain over the source's
available amplitude (1.778 mV).
"""

import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from murfrontend import measure

TARGET_DB = 28.0
TONE_DBM = -45.0
F_IF = 2.5e6
BITS = (8, 4, 2, 1)  # TRIM3..TRIM0
TOP_CODE = 15

FULL_SCALE = 0.2  # V diff peak: 41 dB at -45 dBm, 7 dB over the highest untrimmed row (34 dB)

# the largest designed step: the mixer current is I_u (14 + code), so no code step moves the current by
# more than 20 log(15/14) = 0.60 dB, and the gain, degenerated and loaded by the transconductors' own
# output conductance, by less (DR-6, DR-11). A final bracket wider than this is no neighbouring pair of
# codes (a trim line wired in another order, a broken branch), and its nearer end may lie far from the
# target: the die is refused
MAX_STEP_DB = 20.0 * math.log10(15.0 / 14.0)

# two distances to the target within this are a tie, which keeps the lower code: a reading's round trip
# through a peak amplitude moves its dB value by ~1e-14, so an exact comparison would be chance
TIE_DB = 1e-9

# one netlist and seed in two sessions: round-off only; another mismatch draw: mV and % (DR-8)
VBMIX_TOLERANCE = 20e-6
CURRENT_TOLERANCE = 2e-4


class TrimError(measure.MeasureError):
    """The die can't be trimmed: a bad reading, a gain that does not rise, 28 dB out of reach, a final
    bracket wider than a designed step, or another die."""


@dataclass
class TrimResult:
    code: int
    gain_db: float
    readings: dict  # code -> gain in dB, in the order taken
    target_db: float = TARGET_DB


def readings_text(readings):
    """The readings in the order taken, as `code: gain dB` pairs, for a refusal's message."""
    if not readings:
        return "no reading taken"
    return "readings " + ", ".join(f"{code}: {gain:.3f}" for code, gain in readings.items()) + " dB"


def trim(read_if_amplitude, target_db=TARGET_DB, full_scale=FULL_SCALE, max_step_db=MAX_STEP_DB):
    """Trim one die by read_if_amplitude(code) -> IF peak in V; returns a TrimResult or raises TrimError.

    Every refusal names the readings taken until then.
    """
    reference = measure.available_amplitude(TONE_DBM)
    readings = {}

    def refuse(message):
        return TrimError(f"{message} ({readings_text(readings)})")

    def gain(code):
        if code in readings:
            return readings[code]
        amplitude = read_if_amplitude(code)
        if amplitude is None:
            raise refuse(f"code {code}: no reading")
        if not isinstance(amplitude, numbers.Real) or not math.isfinite(amplitude):
            raise refuse(f"code {code}: reading {amplitude!r} is not a finite peak amplitude")
        if amplitude <= 0:
            raise refuse(f"code {code}: reading {amplitude:g} V is not positive")
        if amplitude >= full_scale:
            raise refuse(f"code {code}: reading {amplitude:g} V is at or above full scale {full_scale:g} V")
        readings[code] = measure.gain_db(float(amplitude), reference)
        # every pair of readings taken, in code order
        ordered = sorted(readings.items())
        for (low, g_low), (high, g_high) in zip(ordered, ordered[1:]):
            if g_high <= g_low:
                raise refuse(f"gain does not rise with code: {g_low:.3f} dB at code {low}, "
                             f"{g_high:.3f} dB at code {high}")
        return readings[code]

    # successive approximation from the msb: keep each bit while the gain is at or below the target,
    # four readings, ending on the highest such code
    code = 0
    for bit in BITS:
        if gain(code | bit) <= target_db:
            code |= bit
    # pinned ends
    if code == TOP_CODE and gain(TOP_CODE) < target_db:
        raise refuse(f"{target_db:g} dB out of reach: {gain(TOP_CODE):.3f} dB at code {TOP_CODE}")
    if code == 0 and gain(0) > target_db:
        raise refuse(f"{target_db:g} dB out of reach: {gain(0):.3f} dB at code 0")
    # the code and the one above bracket the target: the nearer is kept (a tie keeps the lower); the
    # four readings hold both but at the low end, where code 0 is a fifth; no code is read twice
    if code < TOP_CODE:
        width = gain(code + 1) - gain(code)
        if width > max_step_db:
            raise refuse(f"codes {code} and {code + 1} bracket {target_db:g} dB {width:.3f} dB apart, "
                         f"wider than the largest designed step {max_step_db:.3f} dB")
        if abs(gain(code + 1) - target_db) < abs(gain(code) - target_db) - TIE_DB:
            code += 1
    if abs(readings[code] - target_db) > max_step_db / 2.0:
        raise refuse(f"code {code} keeps {readings[code]:.3f} dB, more than half the largest designed "
                     f"step ({max_step_db / 2.0:.3f} dB) from {target_db:g} dB")
    return TrimResult(code, readings[code], dict(readings), target_db)


def write_code(path, result):
    """The chosen code as `code = N`, its gain, the target and every reading in the order taken."""
    lines = [f"code = {result.code}", f"gain_db = {result.gain_db:.4f}", f"target_db = {result.target_db:.4f}"]
    lines += [f"reading_{code}_db = {value:.4f}" for code, value in result.readings.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_code(path):
    """The code of a file that write_code wrote; raises TrimError on a missing, garbled or bad code."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no trim file")
    for line in path.read_text(errors="replace").splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "code":
            try:
                code = int(value.strip())
            except ValueError:
                raise TrimError(f"{path}: code {value.strip()!r} is not an integer") from None
            if not 0 <= code <= TOP_CODE:
                raise TrimError(f"{path}: code {code} outside 0..{TOP_CODE}")
            return code
    raise TrimError(f"{path}: no line `code = N`")


def waveform_reader(pattern, names=("v(ifp)", "v(ifn)")):
    """read_if_amplitude from ngspice wrdata files, one a code (pattern holds {code}).

    Each reading is |v(ifp) - v(ifn)| at 2.5 MHz by a DFT over the last whole IF period of the file.
    """
    def read(code):
        table = measure.read_table(str(pattern).format(code=code), list(names))
        t = table["time"]
        return float(abs(measure.differential_tone(t, table[names[0]], table[names[1]], F_IF, t[-1] - 1.0 / F_IF)))
    return read


def same_die(model_pair, transient_pair, vbmix_tolerance=VBMIX_TOLERANCE, current_tolerance=CURRENT_TOLERANCE):
    """Raise TrimError unless the two sessions simulated one die (DR-8).

    Each pair is (VBMIX in V, mixer branch current in A) as its session printed them at code 8,
    27 C, 1.2 V. Returns (VBMIX difference in V, relative current difference).
    """
    checked = []
    for name, pair in (("model", model_pair), ("transient", transient_pair)):
        if pair is None or len(pair) != 2:
            raise TrimError(f"{name}: needs a pair (VBMIX, branch current), got {pair!r}")
        if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in pair):
            raise TrimError(f"{name}: {pair!r} is not a pair of finite numbers")
        if pair[1] == 0:
            raise TrimError(f"{name}: the mixer branch carries no current")
        checked.append((float(pair[0]), float(pair[1])))
    (v_model, i_model), (v_tran, i_tran) = checked
    dv = abs(v_model - v_tran)
    di = abs(i_model - i_tran) / max(abs(i_model), abs(i_tran))
    if dv > vbmix_tolerance:
        raise TrimError(f"another die: VBMIX {v_model:.6f} V in the model run, {v_tran:.6f} V in the transient")
    if di > current_tolerance:
        raise TrimError(f"another die: branch current {i_model:.6e} A in the model run, {i_tran:.6e} A in the transient")
    return dv, di
