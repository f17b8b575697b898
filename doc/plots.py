"""The datasheet's PNG plots in doc/ from the benches' own output files in one signoff output folder."""

import csv
import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from murfrontend import measure  # noqa: E402

# the layout picture, mixer_core_layout.png, comes from make layout-plot
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
F_LO, F_IF = 2442.5e6, 2.5e6
BAND = (2400e6, 2483.5e6)
SIZE, DPI = (6.0, 4.0), 100  # 600 x 400 px


class PlotError(RuntimeError):
    """An input that a plot needs is missing or unreadable: the script stops with the file's name."""


def runs(folder, bench):
    """{where: run folder} of one bench (RUN/spec/BENCH/WHERE): the corners in order, then the seeds."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        return {}
    found = {path.name: path for path in sorted(base.iterdir()) if path.is_dir()}
    order = [name for name in CORNERS if name in found] + [name for name in found if name not in CORNERS]
    return {name: found[name] for name in order}


def need(folder, bench, where=None):
    """The bench's run folders (or the one at `where`); raises PlotError when the run has none."""
    found = runs(folder, bench)
    if where is not None:
        found = {where: found[where]} if where in found else {}
    if not found:
        at = f" at {where}" if where else ""
        raise PlotError(f"{Path(folder) / 'spec' / bench}: no run of bench {bench}{at} in this run folder")
    return found


def netlist(run):
    """'core extracted' or 'schematic': what the run simulated, from the cells file signoff wrote."""
    path = Path(run) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing, so the plot can't say what was simulated")
    head = path.read_text(errors="replace")[:4000].lower()
    return "core extracted" if "mixer_core, extracted" in head else "schematic"


def table(path, names):
    try:
        return measure.read_table(path, names)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def s11_curves(folder):
    """{corner: {mode: (frequency, S11 dB), 'netlist': kind}} from lna_ac's s11_hg.txt and s11_lg.txt, corners only."""
    curves = {}
    for where, path in need(folder, "lna_ac").items():
        if where not in CORNERS:
            continue
        curves[where] = {"netlist": netlist(path)}
        for mode in ("hg", "lg"):
            data = table(path / f"s11_{mode}.txt", ["fr", "gr", "gi"])
            gamma = np.abs(data["gr"] + 1j * data["gi"])
            if np.any(gamma <= 0):
                raise PlotError(f"{path / f's11_{mode}.txt'}: a reflection of exactly zero")
            curves[where][mode] = (data["fr"], 20.0 * np.log10(gamma))
    if not curves:
        raise PlotError(f"{folder}: lna_ac ran at no corner")
    return curves


def trim_gains(folder):
    """({where: [gain dB at codes 0..15]}, netlist) from trim_steps' trim_code_N.txt (static-LO .ac).

    A seed whose files are missing or unreadable is left out with a message (a seed's operating point
    may fail, and the run then says so); a corner's raises.
    """
    spec = importlib.util.spec_from_file_location("trim_steps_post", ROOT / "benches" / "trim_steps_post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    gains, kinds = {}, set()
    for where, path in need(folder, "trim_steps").items():
        kinds.add(netlist(path))
        try:
            gains[where] = [post.gain_at(path / f"trim_code_{code}.txt") for code in range(16)]
        except measure.MeasureError as error:
            if where in CORNERS:
                raise PlotError(str(error)) from None
            print(f"plots: trim_steps {where} left out: {error}")
    return gains, " / ".join(sorted(kinds))


def trimmed_points(folder):
    """([(where, cg dB)], netlist) of the trim bench's cg_trimmed rows from spec/values.csv, or None when not run."""
    trims = runs(folder, "trim")
    if not trims:
        return None
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: the run has a trim bench but no values.csv")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") in ("cg_trimmed", "cg_trimmed_mismatch")]
    if not rows:
        raise PlotError(f"{path}: the trim bench ran, but no cg_trimmed value is recorded")
    try:
        points = [(row["where"], float(row["value"])) for row in rows]
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path}: unreadable cg_trimmed value ({error})") from None
    return points, " / ".join(sorted({netlist(run) for run in trims.values()}))


def if_output(folder):
    """(time ns from the window's start, v(ifp) - v(ifn) mV, netlist) over the last IF period of chain_hg.txt at tt."""
    run = need(folder, "chain", "tt")["tt"]
    path = run / "chain_hg.txt"
    data = table(path, ["v(ifp)", "v(ifn)"])
    t = data["time"]
    start = t[-1] - 1.0 / F_IF
    if start < t[0]:
        raise PlotError(f"{path}: shorter than one IF period")
    keep = t >= start
    return 1e9 * (t[keep] - start), 1e3 * (data["v(ifp)"][keep] - data["v(ifn)"][keep]), netlist(run)


def lo_waves(folder, periods=4):
    """(time ps, LOP V, LON V, VDD V, netlist) over the last `periods` LO periods of lo.txt at ss_cold (LO at -6 dBm)."""
    run = need(folder, "lo_buffer", "ss_cold")["ss_cold"]
    path = run / "lo.txt"
    data = table(path, ["v(vdd)", "v(xdut.lop)", "v(xdut.lon)"])
    t = data["time"]
    start = t[-1] - periods / F_LO
    if start < t[0]:
        raise PlotError(f"{path}: shorter than {periods} LO periods")
    keep = t >= start
    vdd = float(np.mean(data["v(vdd)"][keep]))
    return 1e12 * (t[keep] - start), data["v(xdut.lop)"][keep], data["v(xdut.lon)"][keep], vdd, netlist(run)


def draw(folder, out=DOC):
    """Writes every plot whose inputs the run holds; returns the names written."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, out = Path(folder), Path(out)
    if not (folder / "spec").is_dir():
        raise PlotError(f"{folder}: not a signoff output folder (no spec/)")
    source = f"run folder {folder}"
    written = []

    def save(fig, name, caption):
        fig.tight_layout()
        # the run folder and caption ride in the PNG's text chunks: doc/datasheet_figures.py cites them
        fig.savefig(out / name, dpi=DPI, metadata={"Source": str(folder), "Description": caption})
        plt.close(fig)
        written.append(name)

    # s11.png: lna_ac, both gain modes, every corner present
    curves = s11_curves(folder)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.9", label="2400..2483.5 MHz")
    ax.axhline(-10, color="k", lw=0.8, ls=":", label="limit -10 dB")
    kinds = sorted({modes["netlist"] for modes in curves.values()})
    for where, modes in curves.items():
        for mode, style in (("hg", "-"), ("lg", "--")):
            f, s11 = modes[mode]
            ax.plot(f / 1e6, s11, style, color=COLOURS[where], lw=1.2,
                    label=f"{where} {'high' if mode == 'hg' else 'low'} gain")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("S11 (dB)")
    ax.set_title(f"S11 at RFIN, both gain modes (lna_ac, .ac, {' / '.join(kinds)})", fontsize=9)
    ax.legend(fontsize=6, ncol=2, loc="lower left")
    ax.grid(alpha=0.3)
    save(fig, "s11.png", f"S11 at RFIN over 1.9..3.0 GHz, high gain (solid) and low gain (dashed), "
                         f"corners {', '.join(curves)} (bench lna_ac, .ac, {' / '.join(kinds)})")

    # trim_gain.png: trim_steps, the mixer's gain at each code, every corner present
    gains, kind = trim_gains(folder)
    fig, ax = plt.subplots(figsize=SIZE)
    for where, values in gains.items():
        corner = where.split("_sample_")[0]
        seed = where != corner
        ax.plot(range(16), values, ":" if seed else "-o", color=COLOURS.get(corner, "0.5"), lw=0.8 if seed else 1.2,
                ms=3, label=where.replace("_sample_", " seed "))
    ax.axvline(8, color="k", lw=0.6, ls=":")
    ax.set_xlabel("trim code (TRIM3..TRIM0)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("Mixer gain over trim code: v(IFP-IFN) / v(rfg - VBMIX) at 2.5 MHz,\n"
                 f"static-LO .ac (trim_steps, {kind}); CG follows it", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    save(fig, "trim_gain.png", f"Mixer gain from the transconductors' gate to the IF at 2.5 MHz over trim code, static-LO .ac "
                               f"(bench trim_steps, {kind}), runs {', '.join(gains)}; the conversion gain "
                               "moves with it (2/pi of it for ideal switches)")

    # cg_trimmed.png: the trim bench's trimmed cg over supply and temperature, once the run holds it
    trimmed = trimmed_points(folder)
    if trimmed is None:
        print(f"plots: MISSING cg_trimmed.png: {folder / 'spec' / 'trim'} is not in this run "
              "(the trim bench is not built yet); plot skipped")
    else:
        points, kind = trimmed
        fig, ax = plt.subplots(figsize=SIZE)
        labels = [where for where, _ in points]
        ax.plot(range(len(points)), [cg for _, cg in points], "o", ms=4)
        ax.axhspan(26.5, 29.5, color="0.92", label="limit 26.5..29.5 dB")
        ax.set_xticks(range(len(points)), labels, rotation=90, fontsize=5)
        ax.set_ylabel("CG after trim (dB)")
        ax.set_title("Trimmed CG over supply and temperature (trim bench: code from the model,\n"
                     f"CG from a transistor transient, {kind})", fontsize=9)
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
        save(fig, "cg_trimmed.png", f"Trimmed CG over supply and temperature (bench trim, {kind})")

    # if_output.png: chain at tt, the differential if over the last if period
    t, v, kind = if_output(folder)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(t, v, lw=0.8)
    ax.set_xlabel("time in the last IF period (ns)")
    ax.set_ylabel("v(IFP) - v(IFN) (mV)")
    ax.set_title("IF output at tt, high gain, code 8, -45 dBm at fLO + 2.5 MHz\n"
                 f"(chain, transient, {kind}; 0.5 pF/side + 10 kohm load)", fontsize=9)
    ax.grid(alpha=0.3)
    save(fig, "if_output.png", f"v(IFP) - v(IFN) over the last IF period at tt, high gain, code 8, -45 dBm "
                               f"at fLO + 2.5 MHz (bench chain, transient, {kind})")

    # lo_waveforms.png: lo_buffer at ss_cold, -6 dBm, the last lo periods
    t, lop, lon, vdd, kind = lo_waves(folder)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(t, lop, lw=1.2, label="LOP")
    ax.plot(t, lon, lw=1.2, label="LON")
    ax.axhline(vdd / 2, color="k", lw=0.6, ls=":", label="VDD/2")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("voltage (V)")
    ax.set_title(f"LOP/LON at ss_cold ({vdd:.2f} V, -20 C), LO -6 dBm, duty loop settled\n"
                 f"(lo_buffer, transient, {kind})", fontsize=9)
    ax.legend(fontsize=7, loc="right")
    ax.grid(alpha=0.3)
    save(fig, "lo_waveforms.png", f"LOP and LON over the last 4 LO periods at ss_cold, LO at -6 dBm "
                                   f"(bench lo_buffer, transient, {kind})")

    print(f"plots: wrote {', '.join(written)} into {out} from {source}")
    return written


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 doc/plots.py RUN_FOLDER")
    try:
        draw(argv[1])
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv)
