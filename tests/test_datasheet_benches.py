"""Tests of the datasheet's bench figures: the LO leakage at RFIN (chain) and the power per block (power)."""

import math
from pathlib import Path

import numpy as np
import pytest

from murfrontend import measure
import loader  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_LO, F_IF = 2442.5e6, 2.5e6


load = loader.load


def write_rfin(path, leak_dbm, seed=5):
    """A chain file whose v(rfin) holds an LO tone of leak_dbm into 50 ohm, the RF tone and a DC level."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(np.concatenate(([90e-9], 10e-12 * (0.5 + rng.random(45000)))))
    t = np.append(t[t < 500e-9], 500e-9)
    leak = math.sqrt(2 * 50 * 1e-3 * 10 ** (leak_dbm / 10))
    rf = measure.available_amplitude(-45)
    rfin = 0.3 + leak * np.cos(2 * np.pi * F_LO * t + 0.7) + rf * np.sin(2 * np.pi * (F_LO + F_IF) * t)
    rows = "\n".join(f"{a:.12e} {b:.12e}" for a, b in zip(t, rfin))
    path.write_text(" time v(rfin)\n" + rows + "\n")


def test_power_dbm_arithmetic():
    chain = load("chain_post")
    assert chain.power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)            # 1 V peak: 10 mW into 50 ohm
    assert chain.power_dbm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert chain.power_dbm(complex(0, -0.1)) == pytest.approx(-10.0, abs=1e-9)
    assert chain.power_dbm(0.2) - chain.power_dbm(0.1) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        chain.power_dbm(0.0)
    with pytest.raises(measure.MeasureError):
        chain.power_dbm(float("nan"))


def test_lo_leak_reads_a_known_tone_beside_the_rf_tone(tmp_path):
    chain = load("chain_post")
    write_rfin(tmp_path / "a.txt", -80.0)
    assert chain.lo_leak(tmp_path / "a.txt") == pytest.approx(-80.0, abs=0.05)  # rms or no 1/2: 3 dB off
    write_rfin(tmp_path / "b.txt", -100.0)
    assert chain.lo_leak(tmp_path / "b.txt") == pytest.approx(-100.0, abs=0.1)  # the -45 dBm tone stays out


def test_lo_leak_refuses_missing_or_garbled_files(tmp_path):
    chain = load("chain_post")
    with pytest.raises(measure.MeasureError):
        chain.lo_leak(tmp_path / "absent.txt")
    write_rfin(tmp_path / "a.txt", -80.0)
    text = (tmp_path / "a.txt").read_text()
    (tmp_path / "nocol.txt").write_text(text.replace("v(rfin)", "v(rfsrc)", 1))
    with pytest.raises(measure.MeasureError):
        chain.lo_leak(tmp_path / "nocol.txt")
    lines = text.split("\n")
    lines[100] = lines[100].split()[0] + " garbage"
    (tmp_path / "bad.txt").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        chain.lo_leak(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("\n".join(lines[:2000]) + "\n")      # less than one IF period
    with pytest.raises(measure.MeasureError):
        chain.lo_leak(tmp_path / "short.txt")


# ---- power per block ----

def test_split_supplies_gives_each_block_its_own_vdd():
    power = load("power")
    text = power.split_supplies((ROOT / "cells" / "murfrontend.spice").read_text())
    lines = [line.split() for line in text.split("\n") if line.strip() and not line.startswith("*")]
    instances = {words[-1]: words for words in lines if words[0].lower().startswith("x")}
    for cell, label in power.BLOCKS.items():
        assert instances[cell][1] == f"vdd_{label}"
        assert [f"vp_{label}", "VDD", f"vdd_{label}", "dc", "0"] in lines
    assert instances["mixer_core"][2:] == ["VSS", "lnaout", "vbmix", "lop", "lon", "IFP", "IFN", "mixer_core"]
    assert lines[0][:3] == [".subckt", "murfrontend", "VDD"]                # ports untouched
    assert sum(1 for words in lines if "VDD" in words[1:] and words[0] != ".subckt") == 4


def test_split_supplies_refuses_a_top_level_it_cannot_account_for():
    power = load("power")
    good = (".subckt murfrontend VDD VSS A\nxlna VDD VSS A lna\nxbias VDD VSS bias\n"
            "xlo VDD VSS lo_buffer\nxmix VDD VSS mixer_core\n.ends murfrontend\n")
    power.split_supplies(good)
    with pytest.raises(measure.MeasureError):                               # a block left out
        power.split_supplies(good.replace("xlo VDD VSS lo_buffer\n", ""))
    with pytest.raises(measure.MeasureError):                               # a device on VDD outside the blocks
        power.split_supplies(good.replace(".ends", "xc VDD VSS cparasitic c=1f\n.ends"))
    with pytest.raises(measure.MeasureError):                               # pins swapped
        power.split_supplies(good.replace("xmix VDD VSS", "xmix VSS VDD"))
    with pytest.raises(measure.MeasureError):                               # a block twice
        power.split_supplies(good.replace(".ends", "xmix2 VDD VSS mixer_core\n.ends"))
    with pytest.raises(measure.MeasureError):
        power.split_supplies(good.replace("murfrontend", "other"))


def power_table(currents, vdd=1.2, iref=10e-6, seed=2):
    """A power.txt table: each block's current with LO-rate ripple; the supply gives their sum plus iref."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(np.concatenate(([90e-9], 10e-12 * (0.5 + rng.random(45000)))))
    t = np.append(t[t < 500e-9], 500e-9)
    table = {"time": t, "v(vdd)": np.full_like(t, vdd)}
    total = np.full_like(t, iref)
    for k, (label, current) in enumerate(currents.items()):
        wave = current * (1 + 0.5 * np.sin(2 * np.pi * F_LO * t + k))
        table[f"i_{label}"] = wave
        total = total + wave
    table["i(vvdd)"] = -total
    return table


def test_block_powers_known_answer_in_either_order():
    power = load("power")
    currents = {"lna": 1.9e-3, "bias": 0.09e-3, "lo": 3.2e-3, "mix": 0.22e-3}
    powers = power.block_powers(power_table(currents))
    for label, current in currents.items():
        assert powers[label] == pytest.approx(1.2 * current, rel=2e-3)      # ripple averaged over whole periods
    assert powers["iref"] == pytest.approx(12e-6, rel=0.05)
    assert powers["total"] == pytest.approx(1.2 * (sum(currents.values()) + 10e-6), rel=2e-3)
    swapped = dict(zip(currents, reversed(list(currents.values()))))
    powers = power.block_powers(power_table(swapped))
    assert powers["lna"] == pytest.approx(1.2 * 0.22e-3, rel=2e-3)
    assert powers["mix"] == pytest.approx(1.2 * 1.9e-3, rel=2e-3)


def test_block_powers_refuse_a_reversed_source_or_a_missing_column(tmp_path):
    power = load("power")
    table = power_table({"lna": 1.9e-3, "bias": 0.09e-3, "lo": 3.2e-3, "mix": 0.22e-3})
    table["i_lo"] = -table["i_lo"]
    with pytest.raises(measure.MeasureError):
        power.block_powers(table)
    del table["i_lo"]
    with pytest.raises(measure.MeasureError):
        power.block_powers(table)
    (tmp_path / "power.txt").write_text(" time v(vdd) i(vvdd) i_lna\n0 1.2 -1e-3 1e-3\n1e-9 1.2 -1e-3 1e-3\n2e-9 1.2 x 1e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "power.txt", ["v(vdd)", "i(vvdd)", "i_lna", "i_bias"])
