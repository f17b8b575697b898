"""Post-script of bench chain: conversion gain, gain step, power and LO leakage at high and low gain."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from murfrontend import measure  # noqa: E402

F_LO, F_IF = 2442.5e6, 2.5e6
RF_PERIODS = 978  # RF cycles in one IF period
LO_PERIODS = 977  # LO cycles in one IF period
R_SOURCE = 50.0


def convert(path):
    table = measure.read_table(path, ["v(ifp)", "v(ifn)", "v(rfsrc)", "v(vdd)", "i(vvdd)"])
    t = table["time"]
    # dft over the last whole if period
    start = t[-1] - 1.0 / F_IF
    output = measure.differential_tone(t, table["v(ifp)"], table["v(ifn)"], F_IF, start)
    # cg's reference: the source's available amplitude, half the emf read at the source node
    available = abs(measure.tone(t, table["v(rfsrc)"], F_LO + F_IF, start, RF_PERIODS)) / 2.0
    vdd = measure.average(t, table["v(vdd)"], start, t[-1])
    # the vdd current carries iref too
    power = -measure.average(t, table["i(vvdd)"] * table["v(vdd)"], start, t[-1])
    cm = measure.average(t, (table["v(ifp)"] + table["v(ifn)"]) / 2.0, start, t[-1])
    return measure.gain_db(output, available), power, cm, available, vdd


def power_dbm(amplitude, resistance=R_SOURCE):
    """Power in dBm of a tone of peak amplitude `amplitude` across `resistance`: |V|^2 / (2 R)."""
    amplitude = abs(amplitude)
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise measure.MeasureError("a tone's power needs a finite, non-zero amplitude")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def lo_leak(path):
    """Power in dBm of the fLO tone at RFIN, delivered into the 50 ohm source (last IF period)."""
    table = measure.read_table(path, ["v(rfin)"])
    t = table["time"]
    start = t[-1] - 1.0 / F_IF
    # the pin's DC level taken off first: on unevenly spaced points it would leak into the DFT
    level = measure.average(t, table["v(rfin)"], start, t[-1])
    return power_dbm(measure.tone(t, table["v(rfin)"] - level, F_LO, start, LO_PERIODS))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cg_hg, power_hg, cm_hg, available, _ = convert(folder / "chain_hg.txt")
    cg_lg, _, cm_lg, _, _ = convert(folder / "chain_lg.txt")
    print(f"cg_db = {cg_hg:.4f}")
    print(f"cg_lg_db = {cg_lg:.4f}")
    print(f"gain_step_db = {cg_hg - cg_lg:.4f}")
    print(f"power_mw = {power_hg * 1e3:.4f}")
    # for the record and the datasheet
    print(f"if_cm_v = {cm_hg:.4f}")
    print(f"rf_available_mv = {available * 1e3:.5f}")
    print(f"lo_leak_dbm = {lo_leak(folder / 'chain_hg.txt'):.3f}")
    print(f"lo_leak_lg_dbm = {lo_leak(folder / 'chain_lg.txt'):.3f}")


if __name__ == "__main__":
    main()
