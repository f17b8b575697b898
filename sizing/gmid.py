"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos (sizing/gmid_sweep.sp), per 10 um of width."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "gmid"
W_SWEPT = 10e-6
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1, 2)  # um, as in gmid_sweep.sp
VDS = (0.15, 0.3, 0.6)                 # V, as in gmid_sweep.sp
# corner: (model section, temperature)
CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -20), "ss_hot": ("mos_ss", 85), "ff_cold": ("mos_ff", -20)}
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "cgd", "vth", "vdsat")


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the sweep needs the kit's ngspice models")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def sweep(corner):
    """gmid_sweep.sp at one corner into build/gmid/CORNER/."""
    section, temp = CORNERS[corner]
    kit = kit_models()
    folder = BUILD / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(f".lib {kit}/models/cornerMOSlv.lib {section}\n.temp {temp}\n")
    osdi = "\n".join(f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n{osdi}\n")
    done = subprocess.run(["ngspice", "-b", str(ROOT / "sizing" / "gmid_sweep.sp")], cwd=folder,
                          capture_output=True, text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    missing = [name for name in expected(corner) if not (folder / name).is_file()]
    if done.returncode or "Error" in done.stdout + done.stderr or missing:
        raise RuntimeError(f"gm/ID sweep at {corner} failed (exit {done.returncode}, missing {missing[:3]}):\n"
                           + (done.stdout + done.stderr)[-2000:])


def expected(corner):
    return [f"{kind}_L{length:g}_V{vds:g}.txt" for kind in ("nmos", "pmos") for length in LENGTHS for vds in VDS]


class Table:
    """One device, length and VDS at one corner, per 10 um of width."""

    def __init__(self, path):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: run `python3 sizing/gmid.py` first")
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != 1 + len(COLUMNS):
            raise ValueError(f"{path}: expected {1 + len(COLUMNS)} columns")
        self.path = path
        for index, name in enumerate(COLUMNS):
            setattr(self, name, data[:, 1 + index])
        self.gm_id = self.gm / self.id
        self.ft = self.gm / (2 * np.pi * self.cgg)

    def at_gmid(self, gm_id):
        """Every column at this gm/ID, on the above-threshold branch."""
        falling = np.where(np.diff(self.gm_id) < 0)[0]
        start = falling[0] if len(falling) else 0
        x = self.gm_id[start:][::-1]
        if not x[0] <= gm_id <= x[-1]:
            raise ValueError(f"gm/ID {gm_id} is outside {x[0]:.3g}..{x[-1]:.3g} in {self.path.name}")
        row = {name: float(np.interp(gm_id, x, getattr(self, name)[start:][::-1])) for name in (*COLUMNS, "ft")}
        row["id_per_um"] = row["id"] / (W_SWEPT * 1e6)
        return row

    def at_vgs(self, vgs):
        row = {name: float(np.interp(vgs, self.vgs, getattr(self, name))) for name in (*COLUMNS, "ft", "gm_id")}
        row["id_per_um"] = row["id"] / (W_SWEPT * 1e6)
        return row


def table(kind, length, vds=0.6, corner="tt"):
    return Table(BUILD / corner / f"{kind}_L{length:g}_V{vds:g}.txt")


def main():
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")
    for corner in CORNERS:
        if all((BUILD / corner / name).is_file() for name in expected(corner)):
            continue
        sweep(corner)
        print(f"gm/ID tables at {corner}: {BUILD / corner}")
    for corner in CORNERS:
        n, p = table("nmos", 0.13, corner=corner), table("pmos", 0.13, corner=corner)
        print(f"{corner:8s} L=0.13u VDS=0.6: vth n {n.at_vgs(0.6)['vth']:.3f} V, p {p.at_vgs(0.6)['vth']:.3f} V;"
              f" fT at gm/ID 10: n {n.at_gmid(10)['ft'] / 1e9:.1f} GHz, p {p.at_gmid(10)['ft'] / 1e9:.1f} GHz")


if __name__ == "__main__":
    main()
