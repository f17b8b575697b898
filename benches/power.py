"""Bench power: the supply power of each block of the macro in the chain's high-gain conditions, code 8."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from murfrontend import measure  # noqa: E402

F_LO = 2442.5e6
# the average's window: whole lo periods at the end of the run, so the lo buffer's switching current
# averages out; the if tone's share of the supply current is far below the figures' last digit
PERIODS = 100
TOP = "murfrontend"
# block cell -> figure label
BLOCKS = {"lna": "lna", "bias": "bias", "lo_buffer": "lo", "mixer_core": "mix"}


def split_supplies(text, top=TOP, blocks=BLOCKS):
    """The top level with each block instance's VDD pin on its own net vdd_<label>, fed by vp_<label>.

    Raises when a block has no instance or more than one, when an instance's first node is not VDD,
    or when anything else in the top level touches VDD (its power would then be counted nowhere).
    """
    lines = text.replace("\n+", " ").split("\n")
    inside, found, seen, out = False, False, {}, []
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside = words[1].lower() == top
            found = found or inside
        elif inside and first.startswith(".ends"):
            if missing := [cell for cell in blocks if cell not in seen]:
                raise measure.MeasureError(f"no instance of {missing} in {top}")
            out += [f"vp_{label} VDD vdd_{label} dc 0" for label in blocks.values()]
            inside = False
        elif inside and words and not first.startswith("*"):
            cell = words[-1].lower() if first.startswith("x") else None
            if cell in blocks:
                if cell in seen:
                    raise measure.MeasureError(f"{cell} is instantiated twice in {top}")
                if words[1] != "VDD":
                    raise measure.MeasureError(f"{words[0]}'s first node is {words[1]}, not VDD")
                seen[cell] = words[0]
                words[1] = f"vdd_{blocks[cell]}"
                line = " ".join(words)
            elif "VDD" in [word.split("=")[0] for word in words[1:]]:
                raise measure.MeasureError(f"{words[0]} touches VDD outside the blocks: its power would be lost")
        out.append(line)
    if not found:
        raise measure.MeasureError(f"no .subckt {top}")
    return "\n".join(out)


DECK = """* power: supply power of each block, high gain, code 8, the chain's sources and start
.include {header}
.include {netlist}
.include murfrontend_power.spice
.include {root}/benches/fixture.spice
.include {root}/benches/tone_sources.spice
.control
set wr_vecnames
set wr_singlescale
save v(vdd) i(vvdd) {saves}
* the chain's start; block_powers averages the last 100 lo periods (109..150 ns): their sum reads the
* chain's power_mw (last 400 ns of 500) within 0.15 % at tt (design notes, "Sign-off time")
tran 10p 150n 90n 20p
{lets}
wrdata power.txt v(vdd) i(vvdd) {columns}
.endc
.end
"""


def block_powers(table, labels=tuple(BLOCKS.values()), periods=PERIODS, frequency=F_LO):
    """Average power (W) of each block and of the whole supply over the last `periods` whole LO periods.

    table: read_table of power.txt (time, v(vdd), i(vvdd) and i_<label> for each block). Returns
    {label: power}, 'total' from the supply source and 'iref': the total less the blocks' sum.
    """
    wanted = ["time", "v(vdd)", "i(vvdd)"] + [f"i_{label}" for label in labels]
    if missing := [name for name in wanted if name not in table]:
        raise measure.MeasureError(f"the power record has no {missing}")
    t = table["time"]
    start = t[-1] - periods / frequency
    if start < t[0]:
        raise measure.MeasureError(f"the power record is shorter than {periods} LO periods")
    powers = {label: measure.average(t, table["v(vdd)"] * table[f"i_{label}"], start, t[-1]) for label in labels}
    powers["total"] = -measure.average(t, table["v(vdd)"] * table["i(vvdd)"], start, t[-1])
    powers["iref"] = powers["total"] - sum(powers[label] for label in labels)
    if powers["total"] <= 0 or any(powers[label] <= 0 for label in labels):
        raise measure.MeasureError(f"a block or the supply delivers power: {powers}")
    return powers


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    labels = list(BLOCKS.values())
    try:
        # each block's vdd pin through a 0 V source of its own; the copy keeps the subcircuit's name and
        # ports, so the fixture and the chain's sources drive it as they drive the chain
        top = split_supplies((ROOT / "cells" / f"{TOP}.spice").read_text())
        (folder / "murfrontend_power.spice").write_text(top + "\n")
        deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                           saves=" ".join(f"i(v.xdut.vp_{label})" for label in labels),
                           lets="\n".join(f"let i_{label} = i(v.xdut.vp_{label})" for label in labels),
                           columns=" ".join(f"i_{label}" for label in labels))
        (folder / "power.sp").write_text(deck)
        (folder / "power.txt").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "power.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "power_ngspice.log").write_text(log)
        errors = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|error:)", line)]
        if done.returncode or errors:
            raise measure.MeasureError(f"ngspice failed (exit {done.returncode}): {errors[:2]}")
        if "Transient op" in log or "transient op" in log.lower():
            raise measure.MeasureError("the operating point was not found (ngspice fell back to a transient op)")
        table = measure.read_table(folder / "power.txt", ["v(vdd)", "i(vvdd)"] + [f"i_{label}" for label in labels])
        powers = block_powers(table)
    except measure.MeasureError as error:
        sys.exit(f"power: {error}")
    # iref: the bench's ptat reference, fed from vdd; total: the chain's power_mw in the same conditions
    for label in labels + ["iref", "total"]:
        print(f"p_{label}_mw = {powers[label] * 1e3:.4f}")


if __name__ == "__main__":
    main()
