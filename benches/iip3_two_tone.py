"""IIP3 of the whole macro by a two-tone transistor transient (DR-5), outside CI: two cases, low gain at
ss_cold (the row iip3_lg's worst corner) and high gain at tt (the datasheet's figure).

The netlist is the one signoff assembles for bench lna_ac at the case's corner (its run folder's
model, option, temperature and supply lines and its cells.spice, so the mixer core is its
extraction); the deck around it is written here and run by ngspice -b, one run per case and input
level, two side by side. Besides the IF, the run keeps LNAOUT, so each IM3 product is split into what
the LNA hands the mixer (its RF IM3, carried to the IF by the tone's own conversion) and the rest,
the mixer's.

    python3 benches/iip3_two_tone.py                     make iip3: both cases, two levels each
    python3 benches/iip3_two_tone.py --case=lg           one case
    python3 benches/iip3_two_tone.py --case=hg --levels=-48,-42    other levels (two or more)
    python3 benches/iip3_two_tone.py --post              the figures again from the last runs' files
    python3 benches/iip3_two_tone.py --reltol=1e-4       the same at a tighter tolerance (own folders)

Prints "name = number" lines per case and level (prefix lg_ or hg_, suffix _m30 for -30 dBm) and
across levels, and exits non-zero when a run or a measurement fails.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from murfrontend import measure  # noqa: E402

CONFIG = "signoff/murfrontend.toml"
LIMITS = ROOT / "signoff" / "murfrontend.limits.toml"
OUT = ROOT / "build" / "iip3"

F_LO = 2442.5e6
# IF offsets of the two tones: IM3 at 2 f1 - f2 = 1.6 MHz and 2 f2 - f1 = 3.4 MHz
F_IF1, F_IF2 = 2.2e6, 2.8e6
# 5 us holds 11, 14, 8 and 17 periods of 2.2, 2.8, 1.6 and 3.4 MHz
WINDOW = 5e-6
# the LO's start kicks the mixer's RF gate, which returns through Rb (Cc + Cgg) with ~0.42 us: after
# 1 us the gain still drifted ~0.2 % across the window and spread the tones into the IM3 bins, so 3 us
SETTLE = 3.0e-6
# ngspice saves from its first step after the settle, so the run goes on a little past the window
MARGIN = 10e-9
# an empty bin for the numerical floor: no odd product f1 + k (f2 - f1) and no even one k (f2 - f1)
F_FLOOR = 1.4e6
PLO_DBM = -6.0
WAVES = ["v(ifp)", "v(ifn)", "v(rfsrc)"]
LNA_WAVE = "v(xdut.lnaout)"


@dataclass(frozen=True)
class Case:
    corner: str
    hg: int          # CTRLG: 1 high gain, 0 low gain
    levels: tuple    # available power of each tone, dBm


# low gain at ss_cold (e3a93b8: -5.55 dBm at -30 dBm, IM3 slope 2.67 up to -24 dBm); high gain at tt,
# where the model reads about -17 dBm: -45 and -39 dBm keep the IF under 0.2 V and IM3 40 dB down
CASES = {"lg": Case("ss_cold", 0, (-30.0, -24.0)), "hg": Case("tt", 1, (-45.0, -39.0))}


class TwoToneError(RuntimeError):
    """A run or a measurement of the two-tone bench could not give its figure."""


def whole_periods(frequency, window):
    """The number of periods of `frequency` in `window`; raises unless it is a whole number."""
    periods = frequency * window
    if frequency <= 0 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise TwoToneError(f"{window * 1e6:.4g} us does not hold whole periods of {frequency / 1e6:.6g} MHz")
    return int(round(periods))


def im3_tones(t, v, f_a, f_b, start, window):
    """Peak amplitudes of the two tones and their IM3 products in v over [start, start + window].

    Returns {'low': (fundamental at the lower tone, IM3 at 2 f_low - f_high), 'high': (fundamental at
    the upper tone, IM3 at 2 f_high - f_low)}, whichever order the tones are given in.
    """
    low, high = sorted((f_a, f_b))
    if low == high or 2 * low - high <= 0:
        raise TwoToneError(f"tones at {f_a:.6g} and {f_b:.6g} Hz give no lower IM3 above DC")
    amplitude = {}
    for f in (low, high, 2 * low - high, 2 * high - low):
        amplitude[f] = abs(measure.tone(t, v, f, start, whole_periods(f, window)))
    return {"low": (amplitude[low], amplitude[2 * low - high]),
            "high": (amplitude[high], amplitude[2 * high - low])}


def iip3_dbm(p_in_dbm, fundamental, im3):
    """Input-referred IP3 of one side: P_in + (P_fund - P_im3) / 2, powers as 20 log of amplitudes."""
    if not (fundamental > 0 and im3 > 0 and math.isfinite(fundamental) and math.isfinite(im3)):
        raise TwoToneError(f"an IP3 needs positive tones, not fundamental {fundamental!r} and IM3 {im3!r}")
    if im3 >= fundamental:
        raise TwoToneError("the IM3 product is as large as the fundamental: the chain is far in compression")
    return p_in_dbm + 10.0 * math.log10(fundamental / im3)


def sides(p_in_dbm, tones):
    """IIP3 of each side and the worse (lower) one."""
    low = iip3_dbm(p_in_dbm, *tones["low"])
    high = iip3_dbm(p_in_dbm, *tones["high"])
    return low, high, min(low, high)


def slope(p_a, amplitude_a, p_b, amplitude_b):
    """Rise of 20 log(amplitude) per dB of input between two levels (3 for IM3, 1 for a fundamental)."""
    if p_a == p_b:
        raise TwoToneError("a slope needs two different input levels")
    if min(amplitude_a, amplitude_b) <= 0:
        raise TwoToneError("a slope needs positive amplitudes")
    return 20.0 * math.log10(amplitude_b / amplitude_a) / (p_b - p_a)


def source_emfs(t, v, f_a, f_b, start):
    """EMF peak amplitudes of the two RF tones in v(rfsrc) from `start` on, by least squares.

    The two tones do not both fit a 5 us window, so they are fitted together (cos and sin of each
    and a constant) on the simulator's own time points.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    keep = t >= start
    if keep.sum() < 100:
        raise TwoToneError("too few samples of the RF source after the settle")
    tk, vk = t[keep], v[keep]
    basis = [np.ones_like(tk)]
    for f in (f_a, f_b):
        basis += [np.cos(2 * np.pi * f * tk), np.sin(2 * np.pi * f * tk)]
    coefficients, *_ = np.linalg.lstsq(np.array(basis).T, vk, rcond=None)
    residual = vk - np.array(basis).T @ coefficients
    emfs = (math.hypot(coefficients[1], coefficients[2]), math.hypot(coefficients[3], coefficients[4]))
    if np.sqrt(np.mean(residual ** 2)) > 1e-3 * max(emfs):
        raise TwoToneError("v(rfsrc) is not the sum of the two tones")
    return emfs


def level_name(p_dbm):
    """Suffix of a level's figures: -36 dBm -> m36, -30.5 dBm -> m30p5."""
    text = f"{abs(p_dbm):g}".replace(".", "p")
    return ("m" if p_dbm < 0 else "p") + text


def rf_amplitudes(t, v, frequencies, start, window):
    """Complex peak amplitudes (A e^(j theta) of A cos(2 pi f t + theta)) of v at each RF frequency,
    fitted together by least squares over [start, start + window] on the simulator's points.

    At LNAOUT the tones, their IM3 products, the LO's feedthrough and the switching's images lie
    0.2 MHz apart around fLO, where 5 us holds whole periods of the offsets but not of fLO itself:
    a DFT would leak the tones (70 dB above the IM3) into the IM3 bins, a joint fit does not.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    keep = (t >= start) & (t <= start + window)
    if keep.sum() < 16 * F_LO * window:
        raise TwoToneError(f"{keep.sum()} samples in the window: too few for RF at {F_LO / 1e9:g} GHz")
    tk = t[keep]
    basis = [np.ones_like(tk)]
    for f in frequencies:
        basis += [np.cos(2 * np.pi * f * tk), np.sin(2 * np.pi * f * tk)]
    coefficients, *_ = np.linalg.lstsq(np.array(basis).T, v[keep], rcond=None)
    return [complex(coefficients[1 + 2 * i], -coefficients[2 + 2 * i]) for i in range(len(frequencies))]


def lna_split(t, v_if, v_rf, p_in_dbm, start, window):
    """Each IM3 product split between the LNA and the mixer, and the LNA's own IIP3 at LNAOUT.

    The LNA's IM3 at LNAOUT (at fLO + 2 f_IF1 - f_IF2 and fLO + 2 f_IF2 - f_IF1) reaches the IF as
    the nearby tone does: times the tone's complex conversion IF / LNAOUT. What is left of the IF's
    IM3 is the mixer's own. Returns per side: the LNA's IIP3 from LNAOUT, the two parts' amplitudes
    at the IF and the angle between them (0 deg: they add; 180 deg: they cancel).
    """
    # the tones, their third- and second-order products and the images about fLO
    offsets = [F_IF1, F_IF2, 2 * F_IF1 - F_IF2, 2 * F_IF2 - F_IF1, F_IF2 - F_IF1, F_IF1 + F_IF2, 2 * F_IF1, 2 * F_IF2]
    frequencies = [F_LO] + [F_LO + sign * f for f in offsets for sign in (1, -1)]
    amplitude = dict(zip(frequencies, rf_amplitudes(t, v_rf, frequencies, start, window)))
    out = {}
    for side, (tone, im3) in {"low": (F_IF1, 2 * F_IF1 - F_IF2), "high": (F_IF2, 2 * F_IF2 - F_IF1)}.items():
        rf_tone, rf_im3 = amplitude[F_LO + tone], amplitude[F_LO + im3]
        if_tone = measure.tone(t, v_if, tone, start, whole_periods(tone, window))
        if_im3 = measure.tone(t, v_if, im3, start, whole_periods(im3, window))
        if abs(rf_tone) == 0 or abs(if_tone) == 0:
            raise TwoToneError("no tone at LNAOUT or at the IF: nothing to split")
        lna_part = rf_im3 * if_tone / rf_tone
        mixer_part = if_im3 - lna_part
        angle = math.degrees(abs(np.angle(lna_part / mixer_part))) if abs(mixer_part) > 0 else 0.0
        out[side] = {"lna_iip3_dbm": iip3_dbm(p_in_dbm, abs(rf_tone), abs(rf_im3)),
                     "im3_lna_part_uv": 1e6 * abs(lna_part), "im3_mixer_part_uv": 1e6 * abs(mixer_part),
                     "lna_mixer_angle_deg": angle}
    return out


def measure_level(path, p_in_dbm, settle=None, window=None, split=False):
    """Figures of one level's run from its waveform file (a dict of name: value).

    split: the file holds LNAOUT too, and each IM3 product is split between the LNA and the mixer.
    """
    settle = SETTLE if settle is None else settle
    window = WINDOW if window is None else window
    table = measure.read_table(path, WAVES + ([LNA_WAVE] if split else []))
    t = table["time"]
    if t[-1] < settle + window - 1e-12:
        raise TwoToneError(f"{path}: the run ends at {t[-1] * 1e6:.4g} us, before the window does")
    start = t[-1] - window
    if start < settle - 1e-12 or start < t[0]:
        raise TwoToneError(f"{path}: the window starts before the settle")
    emfs = source_emfs(t, table["v(rfsrc)"], F_LO + F_IF1, F_LO + F_IF2, start)
    wanted = 2.0 * measure.available_amplitude(p_in_dbm)
    for emf in emfs:
        if abs(20.0 * math.log10(emf / wanted)) > 0.01:
            raise TwoToneError(f"{path}: a source's EMF is {emf * 1e3:.4g} mV, not {wanted * 1e3:.4g} mV")
    v_if = table["v(ifp)"] - table["v(ifn)"]
    tones = im3_tones(t, v_if, F_IF1, F_IF2, start, window)
    low, high, worst = sides(p_in_dbm, tones)
    floor = abs(measure.tone(t, v_if, F_FLOOR, start, whole_periods(F_FLOOR, window)))
    available = measure.available_amplitude(p_in_dbm)
    figures = {
        "p_in_dbm": p_in_dbm,
        "fund_low_mv": 1e3 * tones["low"][0],
        "fund_high_mv": 1e3 * tones["high"][0],
        "im3_low_uv": 1e6 * tones["low"][1],
        "im3_high_uv": 1e6 * tones["high"][1],
        "floor_uv": 1e6 * floor,
        "cg_db": measure.gain_db(tones["low"][0], available),
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "iip3_dbm": worst,
    }
    if split:
        for side, parts in lna_split(t, v_if, table[LNA_WAVE], p_in_dbm, start, window).items():
            figures.update({f"{name.replace('_uv', '')}_{side}_uv" if name.endswith("_uv") else f"{name}_{side}": value
                            for name, value in parts.items()})
        figures["lna_iip3_dbm"] = min(figures["lna_iip3_dbm_low"], figures["lna_iip3_dbm_high"])
    return figures


def across_levels(results):
    """Slopes between the lowest and highest level (and, with more levels, between neighbours), and
    the worst IIP3 over every level and side."""
    ordered = sorted(results, key=lambda r: r["p_in_dbm"])
    if len(ordered) < 2:
        raise TwoToneError("the 3:1 slope needs two input levels")
    pairs = [("", ordered[0], ordered[-1])]
    if len(ordered) > 2:
        pairs += [(f"_{level_name(a['p_in_dbm'])}_{level_name(b['p_in_dbm'])}", a, b)
                  for a, b in zip(ordered[:-1], ordered[1:])]
    out = {}
    for suffix, a, b in pairs:
        for side in ("low", "high"):
            out[f"slope_im3_{side}{suffix}"] = slope(a["p_in_dbm"], a[f"im3_{side}_uv"], b["p_in_dbm"], b[f"im3_{side}_uv"])
            out[f"slope_fund_{side}{suffix}"] = slope(a["p_in_dbm"], a[f"fund_{side}_mv"], b["p_in_dbm"], b[f"fund_{side}_mv"])
    out["iip3_dbm"] = min(r["iip3_dbm"] for r in results)
    return out


def corner_patterns(corner):
    """Lines that the header of a locked corner must hold: MOS section, temperature, supply, passives."""
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if corner not in corners:
        raise TwoToneError(f"no locked corner {corner!r}")
    c = corners[corner]
    temp, vdd = re.escape(f"{c['temp']:g}"), re.escape(f"{c['vdd']:g}")
    return [rf"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_{c['process']}\s*$",
            rf"^\.temp\s+{temp}\s*$",
            rf"^\.param\s+vdd={vdd}\s*$",
            rf"^\.lib\s+\S*cornerRES\.lib\s+res_{c.get('res', 'typ')}\s*$",
            rf"^\.lib\s+\S*cornerCAP\.lib\s+cap_{c.get('cap', 'typ')}\s*$"]


def header_lines(run_sp, patterns):
    """The model, option, temperature and supply lines at the top of a signoff run.sp.

    Raises unless every pattern (corner_patterns) matches one of them.
    """
    lines = []
    for line in Path(run_sp).read_text().split("\n"):
        if re.match(r"^\.include\s+cells\.spice\s*$", line, re.I):
            break
        if line.startswith(("*", ".lib", ".include", ".option", ".temp", ".param")):
            lines.append(line)
        elif line.strip():
            raise TwoToneError(f"{run_sp}: unexpected line before the cells: {line!r}")
    else:
        raise TwoToneError(f"{run_sp}: no '.include cells.spice' line")
    for pattern in patterns:
        if not any(re.match(pattern, line, re.I) for line in lines):
            raise TwoToneError(f"{run_sp}: the header is not the corner's (no line like {pattern})")
    return lines


def deck(header, cells, p_dbm, case, settle=None, window=None, reltol=None):
    settle = SETTLE if settle is None else settle
    window = WINDOW if window is None else window
    stop = settle + window + MARGIN
    emf = "2*sqrt(0.1*pwr(10, p_dbm/10))"
    return "\n".join([
        f"* iip3 two-tone: {p_dbm:g} dBm per tone at fLO + {F_IF1 / 1e6:g} and fLO + {F_IF2 / 1e6:g} MHz,"
        f" {'high' if case.hg else 'low'} gain, code 8, {case.corner}",
        *header,
        *([f".option reltol={reltol:g}"] if reltol else []),
        f".include {cells}",
        f".include {ROOT / 'cells' / 'murfrontend.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        f".param p_dbm={p_dbm:g} plo_dbm={PLO_DBM:g} flo={F_LO:.6g} f1={F_LO + F_IF1:.8g} f2={F_LO + F_IF2:.8g}",
        "vvdd vdd 0 {vdd}",
        "* two tones in series behind one 50 ohm: each EMF twice its available amplitude",
        f"vrf1 rfsrc rfmid dc 0 sin(0 {{{emf}}} {{f1}})",
        f"vrf2 rfmid 0 dc 0 sin(0 {{{emf}}} {{f2}})",
        "rrf rfsrc rfin 50",
        "vlo losrc 0 dc 0 sin(0 {2*sqrt(0.1*pwr(10, plo_dbm/10))} {flo})",
        "rlo losrc lo 50",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"alterparam hg={case.hg}",
        "reset",
        "save " + " ".join(WAVES + [LNA_WAVE]),
        f"tran 10p {stop * 1e9:g}n {settle * 1e9:g}n 20p",
        "wrdata iip3.txt " + " ".join(WAVES + [LNA_WAVE]),
        ".endc",
        "",
    ])


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def signoff_netlist(corner, out):
    """Run lna_ac at `corner` once, for its header and its cells.spice (the drawn core's extraction)."""
    command = ["signoff", "sim", CONFIG, "lna_ac", "--corner", corner, "-j", "1", "--samples", "0",
               "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.signoff.txt").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise TwoToneError(f"signoff sim lna_ac exited with {done.returncode}; see {out.parent / f'{out.name}.signoff.txt'}")
    folder = out / "spec" / "lna_ac" / corner
    if not (folder / "run.sp").is_file() or not (folder / "cells.spice").is_file():
        raise TwoToneError(f"no run.sp and cells.spice in {folder}")
    if "mixer_core" not in (folder / "cells.spice").read_text():
        raise TwoToneError(f"{folder / 'cells.spice'} holds no mixer_core")
    return header_lines(folder / "run.sp", corner_patterns(corner)), folder / "cells.spice"


def check_log(log):
    text = log.read_text(errors="replace")
    if errors := [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR)\b", line)]:
        raise TwoToneError(f"{log}: {errors[0]}")
    if re.search(r"transient op", text, re.I):
        raise TwoToneError(f"{log}: the operating point was not found (transient op)")


def tag(reltol):
    """Suffix of the folders and figures of a run at a tighter reltol ('' at the configuration's)."""
    return f"_reltol{reltol:.0e}" if reltol else ""


def folder_of(name, p_dbm, reltol=None):
    """A case's level's run folder: build/iip3/lg/m30, or build/iip3/lg/m30_reltol1e-04 for a tighter run."""
    return OUT / name / (level_name(p_dbm) + tag(reltol))


def simulate(runs, reltol=None):
    """Run each (case name, level) of `runs`, two ngspice runs at a time."""
    pending = []
    for name in dict.fromkeys(name for name, _ in runs):
        case = CASES[name]
        header, cells = signoff_netlist(case.corner, OUT / name / "base")
        for p_dbm in [p for n, p in runs if n == name]:
            folder = folder_of(name, p_dbm, reltol)
            folder.mkdir(parents=True, exist_ok=True)
            for old in ("iip3.txt", "run.log", "minutes.txt"):
                (folder / old).unlink(missing_ok=True)
            spiceinit(folder)
            (folder / "run.sp").write_text(deck(header, cells, p_dbm, case, reltol=reltol))
            pending.append((name, p_dbm, folder))
    active, failed = {}, []
    # two ngspice runs at a time, one thread each; os.wait returns whichever ends first
    while pending or active:
        while pending and len(active) < 2:
            name, p_dbm, folder = pending.pop(0)
            log = open(folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            active[process.pid] = (name, p_dbm, folder, process, log, time.monotonic())
        pid, status = os.wait()
        if pid not in active:
            continue
        name, p_dbm, folder, process, log, began = active.pop(pid)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        log.close()
        minutes = (time.monotonic() - began) / 60.0
        (folder / "minutes.txt").write_text(f"{minutes:.2f}\n")
        print(f"ngspice, case {name}, {p_dbm:g} dBm, ended after {minutes:.1f} min", flush=True)
        if code:
            failed.append(f"ngspice, case {name}, {p_dbm:g} dBm, exited with {code}")
    if failed:
        raise TwoToneError("; ".join(failed))
    for name, p_dbm in runs:
        check_log(folder_of(name, p_dbm, reltol) / "run.log")


def post(runs, reltol=None):
    lines = []
    for name in dict.fromkeys(name for name, _ in runs):
        results = []
        for p_dbm in [p for n, p in runs if n == name]:
            folder = folder_of(name, p_dbm, reltol)
            check_log(folder / "run.log")
            figures = measure_level(folder / "iip3.txt", p_dbm, split=True)
            results.append(figures)
            lines += [f"{name}_{key}_{level_name(p_dbm)} = {value:.4f}" for key, value in figures.items()]
            lines.append(f"{name}_run_minutes_{level_name(p_dbm)} = {float((folder / 'minutes.txt').read_text()):.2f}")
        lines += [f"{name}_{key} = {value:.4f}" for key, value in across_levels(results).items()]
    print("\n".join(lines))
    (OUT / f"figures{tag(reltol)}.txt").write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="two-tone transient IIP3 of the macro: low gain at ss_cold, high gain at tt")
    parser.add_argument("--case", choices=["both", *CASES], default="both", help="which case (both by default)")
    parser.add_argument("--levels", help="available power of each tone in dBm, commas between (two or more; "
                        "one case only); the case's own levels by default")
    parser.add_argument("--post", action="store_true", help="measure the last runs' files again")
    parser.add_argument("--reltol", type=float, help="a tighter ngspice reltol than the configuration's 1e-3, "
                        "to see the numerical floor move (run folders get a suffix)")
    args = parser.parse_args(argv)
    names = list(CASES) if args.case == "both" else [args.case]
    if args.levels:
        if len(names) != 1:
            parser.error("--levels needs one --case")
        levels = [float(word) for word in args.levels.split(",")]
        if len(levels) < 2 or len(set(levels)) != len(levels):
            parser.error("give two or more different levels")
        runs = [(names[0], p) for p in levels]
    else:
        runs = [(name, p) for name in names for p in CASES[name].levels]
    try:
        if not args.post:
            simulate(runs, args.reltol)
        post(runs, args.reltol)
    except (TwoToneError, measure.MeasureError) as error:
        print(f"iip3_two_tone failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
