"""The LNA's stability factor in the whole macro, high and low gain, 0.1 to 10 GHz: a datasheet figure.

Runs the deck benches/lna_stability.sp at each corner asked for, on the netlist that signoff
assembles for bench lna_ac there (so the mixer core is its extraction), outside CI:

    python3 benches/lna_stability.py                 make stability: tt and ss_cold
    python3 benches/lna_stability.py ff_cold         other locked corners

The deck writes stab_hgG_pP.txt (G 1 or 0, P the driven port): the port voltages v1 = v(rfin) and
v2 = v(p2) of an .ac with port 1, then port 2, driven by 1 V behind 50 ohm. Prints per corner and
mode k_min, f_kmin_ghz, delta_kmin (|Delta| at k_min), mu_min and f_mumin_ghz, and writes them to
build/stability/figures.txt. K > 1 with |Delta| < 1, or mu > 1 alone, is unconditional stability
at that frequency. Exits non-zero when a run or a measurement fails.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from murfrontend import measure  # noqa: E402
import iip3_two_tone  # noqa: E402

OUT = ROOT / "build" / "stability"
CORNERS = ("tt", "ss_cold")
# mode name: the fixture's hg
MODES = {"hg": 1, "lg": 0}


def port_voltages(path):
    """(frequency, v1, v2) of one driven port's .ac file."""
    table = measure.read_table(path, ["fr", "v1r", "v1i", "v2r", "v2i"])
    return table["fr"], table["v1r"] + 1j * table["v1i"], table["v2r"] + 1j * table["v2i"]


def s_parameters(v1_drive1, v2_drive1, v1_drive2, v2_drive2, emf=1.0):
    """S11, S21, S12, S22 from the port voltages with port 1 then port 2 driven by `emf` behind Z0.

    A port driven by E behind Z0 has a = E / (2 sqrt Z0) and b = (2 V - E) / (2 sqrt Z0); the other,
    terminated in Z0, has b = V / sqrt Z0.
    """
    v = [np.asarray(x, complex) for x in (v1_drive1, v2_drive1, v1_drive2, v2_drive2)]
    if len({x.shape for x in v}) != 1 or emf == 0:
        raise measure.MeasureError("port voltages of unequal length, or no drive")
    return 2 * v[0] / emf - 1, 2 * v[1] / emf, 2 * v[2] / emf, 2 * v[3] / emf - 1


def rollett(s11, s21, s12, s22):
    """Rollett's K, |Delta| and Edwards-Sinsky mu (from port 1's side) of a two-port."""
    s11, s21, s12, s22 = (np.asarray(x, complex) for x in (s11, s21, s12, s22))
    loop = np.abs(s12 * s21)
    if np.any(loop == 0) or np.any(~np.isfinite(loop)):
        raise measure.MeasureError("S12 S21 is zero or not finite: K is not defined")
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    return k, np.abs(delta), mu


def worst(frequency, k, delta, mu):
    """k_min, its frequency, |Delta| there, mu_min and its frequency, over the sweep."""
    f = np.asarray(frequency, float)
    k, delta, mu = (np.asarray(x, float) for x in (k, delta, mu))
    if f.ndim != 1 or len(f) < 2 or not (f.shape == k.shape == delta.shape == mu.shape):
        raise measure.MeasureError("a sweep needs two or more points and one value of each per point")
    i, j = int(np.argmin(k)), int(np.argmin(mu))
    return {"k_min": float(k[i]), "f_kmin_ghz": float(f[i] / 1e9), "delta_kmin": float(delta[i]),
            "mu_min": float(mu[j]), "f_mumin_ghz": float(f[j] / 1e9)}


def mode_figures(folder, mode):
    f1, v11, v21 = port_voltages(folder / f"stab_hg{MODES[mode]}_p1.txt")
    f2, v12, v22 = port_voltages(folder / f"stab_hg{MODES[mode]}_p2.txt")
    if f1.shape != f2.shape or np.any(np.abs(f1 - f2) > 1e-9 * f1):
        raise measure.MeasureError(f"the two {mode} runs have different frequencies")
    return worst(f1, *rollett(*s_parameters(v11, v21, v12, v22)))


def deck(corner, header, cells):
    """The bench deck with signoff's header and netlist in place of its own includes."""
    text = (ROOT / "benches" / "lna_stability.sp").read_text()
    includes = {".include ../cells/murfrontend.spice": f".include {ROOT / 'cells' / 'murfrontend.spice'}",
                ".include fixture.spice": f".include {ROOT / 'benches' / 'fixture.spice'}"}
    for old, new in includes.items():
        if text.count(old + "\n") != 1:
            raise measure.MeasureError(f"benches/lna_stability.sp does not hold '{old}' once")
        text = text.replace(old + "\n", new + "\n")
    return "\n".join([f"* lna_stability at {corner}", *header, f".include {cells}", text])


def run(corner):
    header, cells = iip3_two_tone.signoff_netlist(corner, OUT / f"base_{corner}")
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("stab_*.txt"):
        old.unlink()
    iip3_two_tone.spiceinit(folder)
    (folder / "run.sp").write_text(deck(corner, header, cells))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise measure.MeasureError(f"ngspice at {corner} exited with {done.returncode}; see {folder / 'run.log'}")
    iip3_two_tone.check_log(folder / "run.log")
    return {mode: mode_figures(folder, mode) for mode in MODES}


def main(argv):
    corners = argv or list(CORNERS)
    lines = []
    try:
        for corner in corners:
            for mode, figures in run(corner).items():
                for name, value in figures.items():
                    lines.append(f"{name}_{mode}_{corner} = {value:.4f}")
                    print(lines[-1], flush=True)
    except (measure.MeasureError, iip3_two_tone.TwoToneError) as error:
        print(f"lna_stability failed: {error}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "figures.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
