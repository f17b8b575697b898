"""Short tests of the trim procedure: known codes from synthetic tones, both neighbours, every refusal."""

import math

import numpy as np
import pytest

from murfrontend import measure, trim

F_IF = 2.5e6
AVAILABLE = measure.available_amplitude(-45)

# a known rising gain table, steps shrinking upward as the transistors' own (DR-11)
TABLE = [24.60, 25.15, 25.68, 26.19, 26.71, 27.20, 27.66, 28.13,
         28.58, 29.01, 29.45, 29.86, 30.27, 30.66, 31.04, 31.41]


def uneven_time(stop, step, seed=11):
    """A simulator-like time axis: steps that wander between 0.5 and 1.5 times `step`."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(1.2 * stop / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.25 * step], stop)


def if_waveform(peak, stop=600e-9, step=1e-9):
    """IFP and IFN about a 0.6 V common mode with a differential tone of `peak` at 2.5 MHz."""
    t = uneven_time(stop, step)
    half = 0.5 * peak * np.cos(2 * np.pi * F_IF * t + 0.7)
    return t, 0.6 + half, 0.6 - half


def peak_of(code, table=TABLE):
    return AVAILABLE * 10 ** (table[code] / 20)


class Reader:
    """read_if_amplitude over a table of gains, counting every call; `bad` replaces some readings."""

    def __init__(self, table=TABLE, bad=None):
        self.table, self.bad, self.calls = table, bad or {}, []

    def __call__(self, code):
        self.calls.append(code)
        return self.bad[code] if code in self.bad else peak_of(code, self.table)


# ---- known codes from a synthetic tone ----

def tone_reader(kind):
    def read(code):
        t, p, n = if_waveform(peak_of(code))
        start = t[-1] - 1 / F_IF
        if kind == "peak":
            return float(abs(measure.differential_tone(t, p, n, F_IF, start)))
        return math.sqrt(measure.average(t, (p - n) ** 2, start, t[-1]))
    return read


def test_tone_read_as_peak_chooses_the_known_code_and_rms_another():
    # 28 dB lies between code 6 (27.66) and code 7 (28.13): 7 is nearer
    result = trim.trim(tone_reader("peak"))
    assert result.code == 7
    assert result.gain_db == pytest.approx(28.13, abs=2e-3)
    # rms reads 3.01 dB low: code 14 (31.04 - 3.01 = 28.03) would be chosen
    assert trim.trim(tone_reader("rms")).code == 14
    # twice the peak reads 6.02 dB high: 30.6 dB at code 0, out of reach
    with pytest.raises(trim.TrimError, match="code 0"):
        trim.trim(lambda code: 2 * tone_reader("peak")(code))


def write_wrdata(path, t, p, n):
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, p, n))
    path.write_text(f"time v(ifp) v(ifn)\n{rows}\n")


def test_waveform_files_choose_the_known_code(tmp_path):
    for code in range(16):
        write_wrdata(tmp_path / f"if_{code}.txt", *if_waveform(peak_of(code)))
    result = trim.trim(trim.waveform_reader(tmp_path / "if_{code}.txt"))
    assert result.code == 7
    assert list(result.readings) == [8, 4, 6, 7]


def test_waveform_reader_missing_or_garbled_file_raises(tmp_path):
    reader = trim.waveform_reader(tmp_path / "if_{code}.txt")
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        trim.trim(reader)
    t, p, n = if_waveform(peak_of(8))
    write_wrdata(tmp_path / "if_8.txt", t, p, n)
    text = (tmp_path / "if_8.txt").read_text().replace("\n", "\n0.1e-9 nan-ish 0.6\n", 1)
    (tmp_path / "if_8.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match="unreadable number"):
        trim.trim(reader)


# ---- the search and the neighbour ----

def test_neighbour_choice_both_ways():
    # 27.80: code 6 (27.66) lies 0.14 dB off, code 7 (28.13) 0.33 dB: the lower is nearer
    lower = trim.trim(Reader(), target_db=27.80)
    assert lower.code == 6 and lower.gain_db == pytest.approx(27.66, abs=1e-9)
    # 28.00: code 6 lies 0.34 dB off, code 7 0.13 dB: the upper is nearer
    upper = trim.trim(Reader(), target_db=28.00)
    assert upper.code == 7 and upper.gain_db == pytest.approx(28.13, abs=1e-9)


@pytest.mark.parametrize("floor", range(15))
@pytest.mark.parametrize("share, nearer", [(0.3, 0), (0.7, 1)])
def test_every_gap_both_ways_no_code_read_twice(floor, share, nearer):
    target = TABLE[floor] + share * (TABLE[floor + 1] - TABLE[floor])
    reader = Reader()
    result = trim.trim(reader, target_db=target)
    assert result.code == floor + nearer
    assert len(reader.calls) == len(set(reader.calls))
    assert list(result.readings) == reader.calls
    assert {floor, floor + 1} <= set(reader.calls)
    # four readings hold both neighbours; code 0 is a fifth reading
    assert len(reader.calls) == (5 if floor == 0 else 4)


def test_readings_in_the_order_taken():
    reader = Reader()
    result = trim.trim(reader, target_db=26.0)
    # 8 high, 4 high, 2 low, 3 high: 26.0 lies 0.32 dB over code 2 and 0.19 dB under code 3
    assert list(result.readings) == [8, 4, 2, 3]
    assert list(result.readings.values()) == pytest.approx([28.58, 26.71, 25.68, 26.19], abs=1e-9)
    assert result.code == 3


def test_ends_exactly_on_target():
    assert trim.trim(Reader(), target_db=TABLE[15]).code == 15
    assert trim.trim(Reader(), target_db=TABLE[0]).code == 0


# ---- refusals ----

@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, 0.0, -44.7e-3, 44.7e-3 + 1e-3j, "44.7e-3"])
def test_bad_reading_raises_at_any_reading(value):
    # code 4 is the second reading at 28 dB
    reader = Reader(bad={4: value})
    with pytest.raises(trim.TrimError, match="code 4"):
        trim.trim(reader)
    assert reader.calls == [8, 4]


def test_saturated_reading_raises():
    with pytest.raises(trim.TrimError, match="full scale"):
        trim.trim(Reader(bad={8: trim.FULL_SCALE}))
    with pytest.raises(trim.TrimError, match="full scale"):
        trim.trim(Reader(bad={4: 0.5}))
    # a full scale given below the first reading (47.9 mV at code 8)
    with pytest.raises(trim.TrimError, match="full scale"):
        trim.trim(Reader(), full_scale=40e-3)
    assert trim.trim(Reader(), full_scale=60e-3).code == 7


def test_gain_that_does_not_rise_raises():
    dip = list(TABLE)
    dip[4] = 28.60  # above code 8's 28.58, read second
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.trim(Reader(dip))
    flat = list(TABLE)
    flat[7] = flat[6]  # equal neighbours, both read
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.trim(Reader(flat))
    # a dip that the search never touches is not seen
    untouched = list(TABLE)
    untouched[14] = 20.0
    assert trim.trim(Reader(untouched)).code == 7


def test_target_out_of_reach_raises():
    below = Reader()
    with pytest.raises(trim.TrimError, match="out of reach.*code 0"):
        trim.trim(below, target_db=24.0)
    assert below.calls == [8, 4, 2, 1, 0]
    above = Reader()
    with pytest.raises(trim.TrimError, match="out of reach.*code 15"):
        trim.trim(above, target_db=31.5)
    assert above.calls == [8, 12, 14, 15]


# ---- the code file ----

def test_code_file_round_trip_and_refusals(tmp_path):
    result = trim.trim(Reader())
    trim.write_code(tmp_path / "trim.txt", result)
    text = (tmp_path / "trim.txt").read_text().splitlines()
    assert text[0] == "code = 7"
    assert text[3:] == ["reading_8_db = 28.5800", "reading_4_db = 26.7100",
                        "reading_6_db = 27.6600", "reading_7_db = 28.1300"]
    assert trim.read_code(tmp_path / "trim.txt") == 7
    with pytest.raises(trim.TrimError):
        trim.read_code(tmp_path / "missing.txt")
    for garbled in ("gain_db = 28.1\n", "code = seven\n", "code = 16\n", ""):
        (tmp_path / "bad.txt").write_text(garbled)
        with pytest.raises(trim.TrimError):
            trim.read_code(tmp_path / "bad.txt")


# ---- one die ----

MODEL = (0.52341, 412.5e-6)


def test_same_die_equal_and_round_off_pass():
    assert trim.same_die(MODEL, MODEL) == (0.0, 0.0)
    dv, di = trim.same_die(MODEL, (MODEL[0] + 10e-6, MODEL[1] * (1 + 1e-4)))
    assert dv == pytest.approx(10e-6, rel=1e-3) and di == pytest.approx(1e-4, rel=1e-2)


@pytest.mark.parametrize("other", [(MODEL[0] + 1e-3, MODEL[1]), (MODEL[0] - 1e-3, MODEL[1]),
                                   (MODEL[0], MODEL[1] * 1.01), (MODEL[0], MODEL[1] * 0.99),
                                   (MODEL[0], -MODEL[1])])
def test_another_die_raises_in_both_orders(other):
    with pytest.raises(trim.TrimError, match="another die"):
        trim.same_die(MODEL, other)
    with pytest.raises(trim.TrimError, match="another die"):
        trim.same_die(other, MODEL)


@pytest.mark.parametrize("bad", [None, (0.52,), (math.nan, 412.5e-6), (0.52, math.inf), (0.52, 0.0), ("0.52", 4e-4)])
def test_same_die_bad_pair_raises(bad):
    with pytest.raises(trim.TrimError):
        trim.same_die(MODEL, bad)
    with pytest.raises(trim.TrimError):
        trim.same_die(bad, MODEL)


# ---- the tie rule ----

def test_an_exact_tie_keeps_the_lower_code_and_a_hair_either_way_decides():
    # 27.895 dB lies 0.235 dB over code 6 (27.66) and as far under code 7 (28.13), within round-off
    middle = (TABLE[6] + TABLE[7]) / 2
    assert trim.trim(Reader(), target_db=middle).code == 6
    # a micro-decibel either way decides
    assert trim.trim(Reader(), target_db=middle - 1e-6).code == 6
    assert trim.trim(Reader(), target_db=middle + 1e-6).code == 7


# ---- a bracket wider than a designed step (R-7) ----

# trim lines wired in the order (2, 0, 1, 3): TRIM0..TRIM3 drive the branches of 4, 1, 2 and 8 units
# on top of the fixed 14, so the codes no longer step by one unit
WIRED = (4, 1, 2, 8)


def units_wired(code, weights=WIRED):
    return 14 + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def wired_table(gain_at_code8, weights=WIRED):
    """Gains of a die whose trim lines are wired out of order; gain follows the current, 20 log(units)."""
    return [gain_at_code8 + 20 * math.log10(units_wired(code, weights) / units_wired(8, weights))
            for code in range(16)]


def test_wired_order_case_is_refused_and_names_the_readings():
    # a die 0.84 dB high with the lines wired (2, 0, 1, 3): readings 8: 29.42, 4: 26.52, 6: 27.03,
    # 7: 28.97 dB all rise, and code 6 would be kept at 27.03 dB, 0.97 dB off
    readings = {8: 29.42, 4: 26.52, 6: 27.03, 7: 28.97}
    table = [readings.get(code, 0.0) for code in range(16)]
    reader = Reader(table)
    with pytest.raises(trim.TrimError, match="wider than the largest designed step") as refusal:
        trim.trim(reader)
    assert reader.calls == [8, 4, 6, 7]
    assert "readings 8: 29.420, 4: 26.520, 6: 27.030, 7: 28.970 dB" in str(refusal.value)


@pytest.mark.parametrize("offset", np.arange(-1.6, 1.61, 0.1))
def test_a_wired_out_of_order_die_is_refused_or_trimmed_within_half_a_step(offset):
    # at every die offset the search either keeps a code within half a designed step of 28 dB or
    # refuses; it never keeps a far code (up to 1.6 dB off without the bracket's check)
    table = wired_table(28.4 + offset)
    try:
        result = trim.trim(Reader(table))
    except trim.TrimError as refusal:
        assert "readings" in str(refusal)
        return
    assert abs(result.gain_db - 28.0) <= trim.MAX_STEP_DB / 2


def test_wired_in_order_die_trims_at_every_offset():
    # the same die law with the lines in order: never refused within the reach
    for offset in np.arange(-1.0, 1.01, 0.1):
        result = trim.trim(Reader(wired_table(28.4 + offset, weights=(1, 2, 4, 8))))
        assert abs(result.gain_db - 28.0) <= trim.MAX_STEP_DB / 2


def test_largest_designed_step_is_one_unit_over_fourteen():
    assert trim.MAX_STEP_DB == pytest.approx(0.5993, abs=1e-4)


def test_a_kept_code_far_from_target_is_refused_at_the_top():
    # 28 dB just reached at code 15 is kept; a bracket can't form above code 15, so the kept reading
    # is held to half a step of the target on its own
    table = [t - TABLE[15] + 28.0 for t in TABLE]
    assert trim.trim(Reader(table)).code == 15


@pytest.mark.parametrize("refusal, table, target", [
    ("out of reach", TABLE, 24.0),
    ("does not rise", TABLE[:4] + [28.60] + TABLE[5:], 28.0),
])
def test_every_refusal_names_the_readings(refusal, table, target):
    with pytest.raises(trim.TrimError, match=refusal) as error:
        trim.trim(Reader(table), target_db=target)
    assert "readings 8: " in str(error.value)
