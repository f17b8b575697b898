"""Crossings outside CI: each block's shortest bench once at the crossings of the specification's ranges.

Arguments choose crossings and benches (none: all, `make crossings`). It judges nothing: the figures go
to build/crossings/figures.txt, and the design notes compare them with the rows.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/murfrontend.toml"
OUT = ROOT / "build" / "crossings"

# name: (locked corner of the transistors, vdd, temp, passives or None to keep the corner's);
# the locked corners stay as they are, since a corner added to the configuration runs every row in ci
CROSSINGS = {
    # slow and cold at the high supply: the LO buffer's regeneration and the mixer CM at their top
    "ss-cold-hv": ("ss_cold", 1.32, -20, None),
    # fast and hot at the low supply: the least headroom for fast devices, the LNA's lowest gm
    "ff-hot-lv": ("ff_cold", 1.08, 85, "bcs"),
    # slow transistors with low-value passives at ss_cold's supply and temperature: the LO
    # termination and every rppd bias resistor low where the LO buffer is weakest
    "ss-bcs": ("ss_cold", 1.08, -20, "bcs"),
    # fast transistors with high-value passives at ff_cold's: the largest Rd, R_cmfb and tank C
    # with the fastest devices, where the regenerative pair is most likely to stick
    "ff-wcs": ("ff_cold", 1.32, -20, "wcs"),
}
BENCHES = ["lna_ac", "cmfb", "bias_loop", "lo_buffer", "dcc_loop", "trim_steps"]
# the chain runs once, where the gain is most at risk (design notes, "Crossings")
CHAIN_AT = "ff-wcs"
LOCKED_PASSIVES = {"ss_cold": "wcs", "ff_cold": "bcs"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class CrossingError(RuntimeError):
    """A crossing run could not give its figures."""


def with_passives(text, passives):
    """The header or deck text with the kit's resistor, capacitor and HBT sections set to `passives`."""
    if passives not in ("typ", "bcs", "wcs"):
        raise CrossingError(f"no passive corner {passives!r}")
    out = text
    for lib, prefix in (("cornerRES.lib", "res"), ("cornerCAP.lib", "cap"), ("cornerHBT.lib", "hbt")):
        pattern = re.compile(rf"^(\.lib\s+\S*{re.escape(lib)}\s+){prefix}_([a-z]+)(_mismatch)?\s*$", re.M | re.I)
        found = pattern.findall(out)
        if len(found) != 1:
            raise CrossingError(f"{len(found)} model sections of {lib}, not one")
        out = pattern.sub(lambda m: f"{m.group(1)}{prefix}_{passives}{m.group(3) or ''}", out)
    return f"* crossing: res, cap and hbt sections {passives}\n" + out


def figures(text):
    """Every 'name = number' line of a bench's output, in order, as (name, value) pairs."""
    found = [(m.group(1), float(m.group(2))) for m in map(FIGURE.match, text.split("\n")) if m]
    if not found:
        raise CrossingError("the bench printed no figure")
    return found


def run_folder(out, bench):
    folders = [p for p in (out / "spec" / bench).glob("*") if p.is_dir()]
    if len(folders) != 1:
        raise CrossingError(f"{len(folders)} run folders under {out / 'spec' / bench}, not one")
    return folders[0]


def spiceinit(folder):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {pdk / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def shell(command, folder, env, log):
    done = subprocess.run(command, shell=True, cwd=folder, env=env, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise CrossingError(f"'{command}' exited with {done.returncode}; see {log}")
    errors = [line for line in done.stdout.split("\n") if re.match(r"\s*(Error|ERROR)\b", line)]
    if errors:
        raise CrossingError(f"'{command}': {errors[0]}; see {log}")
    return done.stdout


def run(crossing, bench, benches):
    corner, vdd, temp, passives = CROSSINGS[crossing]
    out = OUT / crossing / bench
    # a locked corner moved to the crossing's supply and temperature
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd}", "--at", f"temp={temp}",
               "-j", "1", "--samples", "0", "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / crossing).mkdir(parents=True, exist_ok=True)
    (OUT / crossing / f"{bench}.signoff.txt").write_text(done.stdout + done.stderr)
    # exit 1 is a row missed at the base point (its figures stand); anything else is a failed run
    if done.returncode not in (0, 1):
        raise CrossingError(f"signoff sim {bench} at {crossing} exited with {done.returncode}")
    folder = run_folder(out, bench)
    spec = benches[bench]
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing, SIGNOFF_VDD=str(vdd),
               SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="1")
    # passives against transistors: rerun in the same folder with the kit's res, cap and hbt sections
    # rewritten, so netlist, options and deck stay the ones signoff assembled (extracted core included);
    # a command takes lna_ac's cells.spice of the same crossing as its netlist
    if passives is not None and passives != LOCKED_PASSIVES[corner]:
        spiceinit(folder)
        for old in folder.glob("*.txt"):
            old.unlink()
        if "deck" in spec:
            deck = folder / "run.sp"
            deck.write_text(with_passives(deck.read_text(), passives))
            shell("ngspice -b run.sp", folder, env, folder / "run.log")
        else:
            header = folder / "header.spice"
            header.write_text(with_passives(header.read_text(), passives))
            netlist = run_folder(OUT / crossing / "lna_ac", "lna_ac") / "cells.spice"
            if not netlist.is_file():
                raise CrossingError(f"no netlist {netlist}: run lna_ac at {crossing} first")
            env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
            shell(spec["command"], ROOT, env, folder / "command.log")
        if "post" in spec:
            shell(spec["post"], ROOT, env, folder / "post.log")
    logs = (["run.log"] + (["post.log"] if "post" in spec else [])) if "deck" in spec else ["command.log"]
    if missing := [name for name in logs if not (folder / name).is_file()]:
        raise CrossingError(f"no {missing} in {folder}")
    text = "\n".join((folder / name).read_text() for name in logs)
    if errors := [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR)\b", line)]:
        raise CrossingError(f"{errors[0]}; see {folder}")
    return figures(text)


def main(argv):
    with open(ROOT / CONFIG, "rb") as handle:
        benches = {entry["name"]: entry for entry in tomllib.load(handle)["bench"]}
    if unknown := [name for name in argv if name not in CROSSINGS and name not in benches]:
        raise SystemExit(f"crossings: no crossing or bench {unknown}")
    crossings = [name for name in argv if name in CROSSINGS] or list(CROSSINGS)
    chosen = [name for name in argv if name in benches]
    lines, failed = [], 0
    for crossing in crossings:
        plan = chosen or BENCHES + (["chain"] if crossing == CHAIN_AT else [])
        if any(benches[b].get("command") for b in plan) and "lna_ac" not in plan:
            plan = ["lna_ac"] + plan
        for bench in plan:
            try:
                for name, value in run(crossing, bench, benches):
                    lines.append(f"{crossing} {bench} {name} = {value:.6g}")
                    print(lines[-1], flush=True)
            except CrossingError as error:
                failed += 1
                lines.append(f"{crossing} {bench} failed: {error}")
                print(lines[-1], flush=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "figures.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
