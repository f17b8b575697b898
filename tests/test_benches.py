"""Tests of the benches' own scripts: the cmfb probe insertion and the chain's conversion gain."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from murfrontend import measure
import loader  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


load = loader.load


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
    # an extraction that names Ms's fingers the other way round: each finger still moves
    fingers = netlist.replace("xms VBMIX x VSS VSS sg13_lv_nmos w=5u l=1u ng=1\n",
                              "X1 VBMIX x VSS VSS sg13_lv_nmos w=5u l=1u\nX2 VSS x VBMIX VSS sg13_lv_nmos w=5u l=1u\n")
    text, moved = cmfb.split_at_gates(fingers, net="x", probe="x_tian", model="sg13_lv_nmos", drain="VBMIX")
    assert moved == 2
    assert re.search(r"^X2 VSS x_tian VBMIX VSS", text, re.M)
    assert re.search(r"^xmx x x VSS VSS", text, re.M)


# ---- trim_steps: the mixer's gain at each trim code ----

def write_code(path, output, drive, frequencies=(2.5e6, 3.75e6, 5e6)):
    """One code's .ac file: the same complex IF output and RF-pin voltage at each frequency."""
    rows = [f"{f:.10e} {f:.10e} {output.real:.10e} {output.imag:.10e} {drive.real:.10e} {drive.imag:.10e}"
            for f in frequencies]
    path.write_text(" frequency fr ifr ifi rfr rfi\n" + "\n".join(rows) + "\n")


def test_trim_gain_is_if_magnitude_over_pin_magnitude(tmp_path):
    trim = load("trim_steps_post")
    write_code(tmp_path / "c.txt", complex(30.0, 40.0), complex(0.0, 5.0))   # |50| / |5|
    assert trim.gain_at(tmp_path / "c.txt") == pytest.approx(20.0, abs=1e-6)
    write_code(tmp_path / "d.txt", complex(-3.0, 0.0), complex(6.0, 0.0))    # a sign flip keeps the size
    assert trim.gain_at(tmp_path / "d.txt") == pytest.approx(-6.0206, abs=1e-4)


def test_trim_gain_refuses_bad_files(tmp_path):
    trim = load("trim_steps_post")
    with pytest.raises(measure.MeasureError):
        trim.gain_at(tmp_path / "absent.txt")
    write_code(tmp_path / "f.txt", complex(1, 0), complex(1, 0), frequencies=(2e6, 3e6, 4e6))
    with pytest.raises(measure.MeasureError):                                # no 2.5 MHz point
        trim.gain_at(tmp_path / "f.txt")
    (tmp_path / "g.txt").write_text(" frequency fr ifr ifi rfr rfi\n2.5e6 2.5e6 1 x 1 0\n5e6 5e6 1 0 1 0\n")
    with pytest.raises(measure.MeasureError):
        trim.gain_at(tmp_path / "g.txt")
    write_code(tmp_path / "z.txt", complex(0, 0), complex(1, 0))
    with pytest.raises(measure.MeasureError):                                # nothing reached the IF
        trim.gain_at(tmp_path / "z.txt")


def test_trim_steps_known_answer():
    trim = load("trim_steps_post")
    gains = {code: 10.0 + 0.1 * code for code in range(16)}
    gains[15] = gains[14] + 0.04
    figures = trim.steps(gains)
    assert figures["min_step_db"] == pytest.approx(0.04)
    assert figures["max_step_db"] == pytest.approx(0.1)
    assert figures["reach_up_db"] == pytest.approx(0.64)                    # code 15 less code 8
    assert figures["reach_down_db"] == pytest.approx(-0.8)                  # code 0 less code 8


def test_trim_steps_find_the_worst_step_at_either_end_and_keep_its_sign():
    trim = load("trim_steps_post")
    low = {code: 0.2 * code for code in range(16)}
    low[2] = low[1] - 0.05                                                  # a falling step near code 0
    high = {code: 0.2 * code for code in range(16)}
    high[14] = high[13] + 0.01                                              # a small step near code 15
    assert trim.steps(low)["min_step_db"] == pytest.approx(-0.05)
    assert trim.steps(high)["min_step_db"] == pytest.approx(0.01)
    assert trim.steps(low)["max_step_db"] == pytest.approx(0.45)


def test_trim_steps_refuse_missing_or_non_finite_codes():
    trim = load("trim_steps_post")
    gains = {code: float(code) for code in range(15)}
    with pytest.raises(measure.MeasureError):
        trim.steps(gains)
    gains[15] = float("nan")
    with pytest.raises(measure.MeasureError):
        trim.steps(gains)


# ---- if_offset: the IF differential DC offset ----

def write_if(path, last_mv, earlier_mv, stop=80e-9, step=10e-12, seed=5):
    """A run's IF pair: a differential DC of earlier_mv, then last_mv over the final 48 LO periods,
    with 100 mV of LO ripple in opposite phase on each side and a common mode of 0.6 V."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(np.concatenate(([30e-9], step * (0.5 + rng.random(int(1.2 * (stop - 30e-9) / step))))))
    t = np.append(t[t < stop], stop)
    switch = stop - 48 / 2442.5e6
    dc = np.where(t >= switch, last_mv, earlier_mv) * 1e-3
    ripple = 0.05 * np.sin(2 * np.pi * 2442.5e6 * t)
    ifp, ifn = 0.6 + dc / 2 + ripple, 0.6 - dc / 2 - ripple
    rows = "\n".join(f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(t, ifp, ifn))
    path.write_text(" time v(ifp) v(ifn)\n" + rows + "\n")


def test_if_offset_known_answer_and_sign(tmp_path):
    offset = load("if_offset_post")
    write_if(tmp_path / "a.txt", 3.0, 5.0)
    last, earlier = offset.offset(tmp_path / "a.txt")
    assert last * 1e3 == pytest.approx(3.0, abs=0.02)                       # the ripple averages out
    assert earlier * 1e3 == pytest.approx(5.0, abs=0.02)
    write_if(tmp_path / "b.txt", -3.0, 1.0)
    last, earlier = offset.offset(tmp_path / "b.txt")
    assert last * 1e3 == pytest.approx(-3.0, abs=0.02)
    assert earlier * 1e3 == pytest.approx(1.0, abs=0.02)


def test_if_offset_refuses_bad_files(tmp_path):
    offset = load("if_offset_post")
    with pytest.raises(measure.MeasureError):
        offset.offset(tmp_path / "absent.txt")
    write_if(tmp_path / "a.txt", 3.0, 3.0)
    lines = (tmp_path / "a.txt").read_text().split("\n")
    (tmp_path / "short.txt").write_text("\n".join(lines[:1] + lines[-40:]) + "\n")
    with pytest.raises(measure.MeasureError):                               # shorter than two windows
        offset.offset(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:5] + ["1e-8 0.6 nan"] + lines[5:]) + "\n")
    with pytest.raises(measure.MeasureError):
        offset.offset(tmp_path / "garbled.txt")


# ---- crossings: the kit's passive sections and the benches' printed figures ----

HEADER = """* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs_mismatch
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.temp -20
"""


def test_crossing_rewrites_only_the_passive_sections():
    crossings = load("crossings")
    text = crossings.with_passives(HEADER, "bcs")
    assert ".lib /kit/models/cornerRES.lib res_bcs\n" in text
    assert ".lib /kit/models/cornerCAP.lib cap_bcs_mismatch\n" in text      # a mismatch draw stays one
    assert ".lib /kit/models/cornerHBT.lib hbt_bcs\n" in text
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in text              # transistors untouched
    assert "dio_ss" in text and not [line for line in text.split("\n") if line.startswith(".lib") and "wcs" in line]


def test_crossing_refuses_a_header_without_a_section_or_an_unknown_corner():
    crossings = load("crossings")
    with pytest.raises(crossings.CrossingError):
        crossings.with_passives(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_wcs_mismatch\n", ""), "bcs")
    with pytest.raises(crossings.CrossingError):
        crossings.with_passives(HEADER, "nokit")


def test_crossing_reads_figures_in_order_and_refuses_none():
    crossings = load("crossings")
    log = "No. of Data Rows : 85\ns11_hg_db = -1.432e+01\nnoise = abc\n  duty_pct = 48.5\nduty_pct = 51.2\n"
    assert crossings.figures(log) == [("s11_hg_db", -14.32), ("duty_pct", 48.5), ("duty_pct", 51.2)]
    with pytest.raises(crossings.CrossingError):
        crossings.figures("Error: no such vector\n")


# ---- lo_buffer: two levels in one record ----

def lo_record(duty_m9, duty_m6, skew_m6=0.0, start=235e-9, stop=450e-9, vdd=1.08):
    """lo.txt's columns: -9 dBm until 611 LO periods with duty_m9, then -6 dBm with duty_m6 (LON shifted by skew_m6)."""
    from test_measure import square
    period, switch = 1 / 2442.5e6, 611 / 2442.5e6
    t = np.arange(start, stop, 0.5e-12)
    first = t < switch
    lop = np.where(first, square(t, vdd, period, duty_m9, 30e-12), square(t, vdd, period, duty_m6, 30e-12))
    lon = np.where(first, square(t, vdd, period, 1 - duty_m9, 30e-12, delay=duty_m9 * period),
                   square(t, vdd, period, 1 - duty_m6, 30e-12, delay=duty_m6 * period + skew_m6))
    return {"time": t, "v(vdd)": np.full_like(t, vdd), "v(xdut.lop)": lop, "v(xdut.lon)": lon}


def test_lo_buffer_reads_each_level_from_its_own_stretch():
    post = load("lo_buffer_post")
    for m9, m6 in ((0.47, 0.53), (0.53, 0.47)):                              # unequal, both orders
        found = post.levels(lo_record(m9, m6, skew_m6=5e-12))
        assert found["m9"]["duty_pct"] == pytest.approx(100 * m9, abs=0.2)
        assert found["m6"]["duty_pct"] == pytest.approx(100 * m6, abs=0.2)
        assert found["m9"]["skew_ps"] == pytest.approx(0.0, abs=0.5)           # the -6 stretch's skew stays out
        assert found["m6"]["skew_ps"] == pytest.approx(5.0, abs=0.5)
        assert found["m6"]["edge_ps"] == pytest.approx(24.0, abs=1.0)         # 10-90 % of a 30 ps ramp


def test_lo_buffer_refuses_a_record_without_both_stretches():
    post = load("lo_buffer_post")
    with pytest.raises(measure.MeasureError):
        post.levels(lo_record(0.5, 0.5, start=245e-9))                       # -9 dBm stretch cut
    with pytest.raises(measure.MeasureError):
        post.levels(lo_record(0.5, 0.5, stop=255e-9))                        # no -6 dBm stretch
