"""Measurements of murfrontend's benches: tone amplitudes, S11, noise figure, loop gain, LO edges, settling.

Every amplitude is a peak amplitude, and a missing, empty or garbled input raises: no function returns a
zero or a NaN in place of a figure.
"""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0  # K, the noise-figure reference temperature


class MeasureError(RuntimeError):
    """The input can't give the figure: missing, garbled, too short, or the circuit never did it."""


# waveform files

def read_table(path, names, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by vector name.

    Returns {name: array} for 'time' (or 'frequency') and each requested name. Raises MeasureError on a
    missing or empty file, fewer than min_rows rows, a missing column, a non-numeric or non-finite
    value, or a ragged row.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").strip().split("\n")
    if len(lines) < 1 + max(1, min_rows):
        raise MeasureError(f"{path}: holds {len(lines)} lines, fewer than {min_rows} rows under the header")
    header = lines[0].split()
    lowered = [name.lower() for name in header]
    wanted = [name.lower() for name in names]
    if missing := [name for name in wanted if name not in lowered]:
        raise MeasureError(f"{path}: no column {missing}; the header is {header}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: an unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not all have the header's {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a non-finite value")
    table = {name: data[:, lowered.index(name)] for name in wanted}
    table[lowered[0]] = data[:, 0]
    return table


# tones

# cg's rf reference is the 50 ohm source's available amplitude, 1.778 mV at -45 dBm: a die on the
# tester is trimmed against it; the pin voltage differs from it by the input mismatch
def available_amplitude(dbm, resistance=50.0):
    """Peak amplitude across a matched load for an available power in dBm: sqrt(2 R P)."""
    return math.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (dbm / 10.0))


def _window(t, v, start, stop):
    """The samples within [start, stop], with the ends interpolated in, for exact-window integrals."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value arrays must be one-dimensional and of equal length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return tw, vw


def tone(t, v, frequency, start, periods=1):
    """Complex peak amplitude of the tone at `frequency` by a DFT over whole periods from `start`.

    The integral (2/T) * int v(t) exp(-j 2 pi f t) dt runs over exactly `periods` periods of the
    tone on the simulator's own time points (trapezoids), so other tones whose periods fit the
    window a whole number of times drop out. |result| is the peak amplitude of a*cos(2 pi f t + phi).
    """
    if frequency <= 0 or periods < 1:
        raise MeasureError("a tone needs a positive frequency and at least one period")
    stop = start + periods / frequency
    tw, vw = _window(t, v, start, stop)
    if len(tw) < 16 * periods:
        raise MeasureError(f"only {len(tw)} samples in the window: too few for a DFT")
    kernel = vw * np.exp(-2j * np.pi * frequency * tw)
    return 2.0 / (stop - start) * np.trapezoid(kernel, tw)


def differential_tone(t, positive, negative, frequency, start, periods=1):
    """Complex peak amplitude of v(positive) - v(negative) at `frequency`."""
    return tone(t, np.asarray(positive, float) - np.asarray(negative, float), frequency, start, periods)


def gain_db(output_amplitude, input_amplitude):
    output_amplitude, input_amplitude = abs(output_amplitude), abs(input_amplitude)
    if not (math.isfinite(output_amplitude) and math.isfinite(input_amplitude)) or input_amplitude <= 0:
        raise MeasureError("a gain needs a finite output and a positive input amplitude")
    if output_amplitude <= 0:
        raise MeasureError("the output tone is exactly zero: nothing was converted")
    return 20.0 * math.log10(output_amplitude / input_amplitude)


def average(t, v, start, stop):
    """Time average over [start, stop] on the simulator's points (trapezoids)."""
    tw, vw = _window(t, v, start, stop)
    return float(np.trapezoid(vw, tw) / (stop - start))


# ports and noise

def s11_db(v_port, v_emf=1.0):
    """S11 in dB at a port fed by a 50 ohm source of EMF v_emf: Gamma = 2 v_port / v_emf - 1."""
    gamma = 2.0 * np.asarray(v_port, complex) / v_emf - 1.0
    if np.any(gamma == 0):
        raise MeasureError("a perfect match gives S11 of minus infinity dB")
    return 20.0 * np.log10(np.abs(gamma))


def noise_figure_db(input_noise_density, source_resistance=50.0):
    """NF from the input-referred noise density (V/rtHz at the source's EMF), against 4 k T0 R."""
    density = np.asarray(input_noise_density, float)
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("the input-referred noise must be finite and positive")
    factor = density ** 2 / (4.0 * BOLTZMANN * T0 * source_resistance)
    if np.any(factor < 1.0 - 1e-9):
        raise MeasureError("input noise below the source's own: the source resistor makes no noise")
    return 10.0 * np.log10(factor)


# loop gain, tian's double injection

def tian_loop_gain(vx_voltage_run, vy_voltage_run, probe_current_current_run):
    """Loop gain T from Tian's double injection at a break from x (driving side) to y (driven side).

    Run 1: a probe voltage source from x to y with AC 1, no current injected: Tv = -v(x)/v(y).
    Run 2: probe at AC 0, AC 1 A injected into x: Ti = (1 - i)/i, with i the probe's current from x to y.
    T = (Tv Ti - 1) / (Tv + Ti + 2): both sides keep their loads, so a pole set by the driven side's
    capacitance through the driving side's resistance stays in the loop.
    """
    vx = np.asarray(vx_voltage_run, complex)
    vy = np.asarray(vy_voltage_run, complex)
    current = np.asarray(probe_current_current_run, complex)
    if np.any(vy == 0) or np.any(current == 0):
        raise MeasureError("the probe saw no signal: the break is not in the loop")
    tv = -vx / vy
    ti = (1.0 - current) / current
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, loop_gain, start_deg=(-90.0, 90.0)):
    """(phase margin in degrees, unity-gain frequency) of a loop gain T(f) that falls through 1.

    The margin is 180 + angle(T) at the first frequency where |T| falls through 1, with the phase
    unwrapped from the lowest frequency, where a negative-feedback loop has T near +|T|: its angle
    there must lie within start_deg (an integrating loop starts near -90 deg and passes a wider window).
    """
    f = np.asarray(frequency, float)
    gain = np.asarray(loop_gain, complex)
    if f.ndim != 1 or f.shape != gain.shape or len(f) < 3 or np.any(np.diff(f) <= 0):
        raise MeasureError("a loop gain needs a rising frequency axis and one value per frequency")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at {f[0]:.3g} Hz: the loop has no gain to lose")
    if not start_deg[0] <= np.angle(gain[0], deg=True) <= start_deg[1]:
        raise MeasureError(f"T starts at {np.angle(gain[0], deg=True):.0f} deg, outside {start_deg}: "
                           "positive feedback, or the probe is reversed")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise MeasureError(f"|T| never falls to 1 below {f[-1]:.3g} Hz: widen the sweep")
    k = below[0]
    phase = np.unwrap(np.angle(gain[: k + 1]))
    # log |T| against log f, between the two points that bracket |T| = 1
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = y0 / (y0 - y1)
    unity = math.exp(x0 + share * (x1 - x0))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(angle), unity


# lo square waves

def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def square_wave(t, positive, negative, vdd, frequency, start):
    """Swing (% of VDD), duty (%), crossing skew (ps) and 10-90 % edge (ps) of LOP/LON after `start`.

    Each is the worst over the whole periods of both outputs within the record after `start`:
    the smallest swing, the duty furthest from 50 %, the largest skew and the slowest edge. The skew
    compares each output's rising crossing of VDD/2 with the other's nearest falling crossing.
    """
    t = np.asarray(t, float)
    keep = t >= start
    if keep.sum() < 50:
        raise MeasureError("too few samples after the start of the measurement")
    t = t[keep]
    period = 1.0 / frequency
    waves = {"p": np.asarray(positive, float)[keep], "n": np.asarray(negative, float)[keep]}
    mid = vdd / 2.0
    rises = {name: crossings(t, v, mid, True) for name, v in waves.items()}
    falls = {name: crossings(t, v, mid, False) for name, v in waves.items()}
    if any(len(times) < 3 for times in (*rises.values(), *falls.values())):
        raise MeasureError("an output does not toggle: fewer than three edges at VDD/2")
    swings, duties, edges, skews = [], [], [], []
    for name, v in waves.items():
        r = rises[name]
        for begin, end in zip(r[:-1], r[1:]):
            if abs((end - begin) - period) > 0.25 * period:
                raise MeasureError(f"LO{name.upper()} has a period of {1e12 * (end - begin):.0f} ps, not {1e12 * period:.0f} ps")
            inside = (t >= begin) & (t <= end)
            swings.append(100.0 * (v[inside].max() - v[inside].min()) / vdd)
            fall = falls[name][(falls[name] > begin) & (falls[name] < end)]
            if len(fall) != 1:
                raise MeasureError(f"LO{name.upper()} crosses VDD/2 {len(fall)} times downward in one period")
            duties.append(100.0 * (fall[0] - begin) / (end - begin))
        low, high = 0.1 * vdd, 0.9 * vdd
        for kind in (True, False):
            first, second = (low, high) if kind else (high, low)
            starts = crossings(t, v, first, kind)
            stops = crossings(t, v, second, kind)
            for when in starts:
                after = stops[stops > when]
                if len(after) and after[0] - when < 0.5 * period:
                    edges.append(1e12 * (after[0] - when))
        other = "n" if name == "p" else "p"
        for when in rises[name]:
            nearest = falls[other][np.argmin(np.abs(falls[other] - when))]
            if abs(nearest - when) < 0.25 * period:
                skews.append(1e12 * abs(nearest - when))
    if not edges or not skews:
        raise MeasureError("no complete 10-90 % edge or no crossing pair was found")
    return {
        "swing_pct": min(swings),
        "duty_pct": max(duties, key=lambda duty: abs(duty - 50.0)),
        "skew_ps": max(skews),
        "edge_ps": max(edges),
    }


# settling

def settle_time(t, v, tolerance=0.02, final_span=100e-9, hold=200e-9):
    """The last time at which v lies outside +/- tolerance x |final| of its final value.

    The final value is the average over the last final_span of the record. Raises when the signal
    is still outside the band within the last `hold` seconds, since then the record can't tell
    whether it has settled.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    final = average(t, v, t[-1] - final_span, t[-1])
    band = tolerance * abs(final)
    if band <= 0:
        raise MeasureError("the final value is zero, so a relative band means nothing")
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return float(t[0])
    last = t[outside[-1]]
    if last > t[-1] - hold:
        raise MeasureError(f"still outside the {100 * tolerance:g} % band at {last * 1e6:.3f} us, "
                           f"within {hold * 1e9:.0f} ns of the record's end")
    return float(last)


def moving_average(t, v, span, step):
    """v averaged over a sliding window of exactly `span` seconds, the window's end stepping by `step`.

    Each average is the exact integral of the simulator's points (trapezoids) over the window, so a
    span of whole LO periods removes LO-rate ripple and spikes however the time points fall.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t[-1] - t[0] <= span:
        raise MeasureError("the averaging span is longer than the record")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2.0)))
    ends = np.arange(t[0] + span, t[-1] + 0.5 * step, step)
    ends = ends[ends <= t[-1]]
    if len(ends) < 2:
        raise MeasureError("the record holds fewer than two averaging windows")
    return ends, (np.interp(ends, t, integral) - np.interp(ends - span, t, integral)) / span
