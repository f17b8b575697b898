"""Tests of the benches' own scripts: the cmfb probe insertion and the chain's conversion gain."""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from murfrontend import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cmfb_probe_moves_only_the_load_gates():
    cmfb = load("cmfb")
    text, moved = cmfb.split_at_gates((CASES / "mixer_core_cmfb.spice").read_text())
    assert moved == 2
    assert re.search(r"^xmp1 IFP cmfb_tian VDD VDD sg13_lv_pmos", text, re.M)
    assert re.search(r"^xmp2 IFN cmfb_tian VDD VDD sg13_lv_pmos", text, re.M)
    assert re.search(r"^xmq cmfb VBMIX VDD VDD", text, re.M)          # drain on cmfb: not a load gate
    assert re.search(r"^xmo a cmfb VDD VDD", text, re.M)              # another subcircuit: untouched
    assert re.search(r"^xrc1 IFP cmfb VSS rppd", text, re.M)          # the midpoint side keeps the resistors
    probe = text.index("vtian cmfb cmfb_tian")
    assert probe < text.index(".ends mixer_core") and probe > text.index(".subckt mixer_core")


def test_cmfb_probe_refuses_a_netlist_without_the_loop():
    cmfb = load("cmfb")
    with pytest.raises(measure.MeasureError):
        cmfb.split_at_gates(".subckt mixer_core a b\nxr a b 0 rppd w=1u l=1u\n.ends mixer_core\n")


def write_chain(path, cg_db, step=10e-12, seed=3):
    """A chain run's file: a -45 dBm source EMF and an IF output cg_db above the available amplitude."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(np.concatenate(([90e-9], step * (0.5 + rng.random(45000)))))
    t = np.append(t[t < 500e-9], 500e-9)
    emf = 2 * measure.available_amplitude(-45)
    out = measure.available_amplitude(-45) * 10 ** (cg_db / 20)
    rf = emf * np.sin(2 * np.pi * (2442.5e6 + 2.5e6) * t)
    ifp = 0.6 + out / 2 * np.cos(2 * np.pi * 2.5e6 * t) + 0.02 * np.sin(2 * np.pi * 2442.5e6 * t)
    ifn = 0.6 - out / 2 * np.cos(2 * np.pi * 2.5e6 * t) + 0.02 * np.sin(2 * np.pi * 2442.5e6 * t)
    vdd = np.full_like(t, 1.2)
    ivdd = np.full_like(t, -6e-3)
    rows = "\n".join(" ".join(f"{x:.10e}" for x in row) for row in zip(t, ifp, ifn, rf, vdd, ivdd))
    path.write_text(" time v(ifp) v(ifn) v(rfsrc) v(vdd) i(vvdd)\n" + rows + "\n")


def test_chain_gain_is_against_the_available_amplitude(tmp_path):
    chain = load("chain_post")
    write_chain(tmp_path / "hg.txt", 28.0)
    cg, power, cm, available, vdd = chain.convert(tmp_path / "hg.txt")
    assert available == pytest.approx(1.7783e-3, rel=2e-3)      # half the EMF, not the EMF
    assert cg == pytest.approx(28.0, abs=0.03)
    assert power == pytest.approx(7.2e-3, rel=1e-6)
    assert cm == pytest.approx(0.6, abs=1e-3)


def test_chain_refuses_a_truncated_file(tmp_path):
    chain = load("chain_post")
    write_chain(tmp_path / "hg.txt", 28.0)
    lines = (tmp_path / "hg.txt").read_text().split("\n")
    (tmp_path / "cut.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError):
        chain.convert(tmp_path / "cut.txt")


def test_bias_loop_probe_moves_only_the_mirror_output_gate():
    cmfb = load("cmfb")
    netlist = (".subckt mixer_core VDD VSS VBMIX\n"
               "xmx x x VSS VSS sg13_lv_nmos w=5u l=1u ng=1\n"
               "xms VBMIX x VSS VSS sg13_lv_nmos w=5u l=1u ng=1\n"
               "xmp x rd VDD VDD sg13_lv_pmos w=8u l=1u ng=2\n"
               ".ends mixer_core\n")
    text, moved = cmfb.split_at_gates(netlist, net="x", probe="x_tian", model="sg13_lv_nmos", drain="VBMIX")
    assert moved == 1
    assert re.search(r"^xms VBMIX x_tian VSS VSS", text, re.M)
    assert re.search(r"^xmx x x VSS VSS", text, re.M)                 # the diode keeps its gate
    assert "vtian x x_tian" in text
    with pytest.raises(measure.MeasureError):
        cmfb.split_at_gates(netlist, net="x", probe="x_tian", model="sg13_lv_nmos", drain="IFP")
