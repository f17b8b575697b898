"""Tests of the two-tone IIP3 measurement and of the LNA's stability arithmetic."""

import math
from pathlib import Path

import numpy as np
import pytest

from murfrontend import measure
import loader  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_LO, F1, F2 = 2442.5e6, 2.2e6, 2.8e6


load = loader.load


def uneven_time(stop, step, seed=5):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(1.2 * stop / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.25 * step], stop)


def cubic_if(t, p_in_dbm, iip3_dbm, gain_db=10.0, extra_low=0.0, extra_high=0.0):
    """IF of a chain with a known cubic: G (x + c3 x^3), x the two tones' available amplitudes.

    A_IP3^2 = 4 / (3 |c3|), so IIP3 is iip3_dbm at the available power. extra_low/high add a tone
    at one IM3 frequency only (volts), to make the two sides unequal.
    """
    a = measure.available_amplitude(p_in_dbm)
    c3 = -4.0 / (3.0 * measure.available_amplitude(iip3_dbm) ** 2)
    x = a * (np.cos(2 * np.pi * F1 * t + 0.3) + np.cos(2 * np.pi * F2 * t - 1.1))
    v = 10 ** (gain_db / 20) * (x + c3 * x ** 3)
    v += extra_low * np.cos(2 * np.pi * (2 * F1 - F2) * t) + extra_high * np.cos(2 * np.pi * (2 * F2 - F1) * t)
    return v


# ---- two tones ----

def test_known_cubic_gives_its_iip3_within_a_tenth_of_a_db():
    tt = load("iip3_two_tone")
    t = uneven_time(5.5e-6, 0.25e-9)
    v = cubic_if(t, -40.0, -12.0)
    tones = tt.im3_tones(t, v, F1, F2, 0.5e-6, 5e-6)
    # IM3 amplitude (3/4) |c3| A^3 G at each side
    a = measure.available_amplitude(-40.0)
    im3 = 0.75 * 4.0 / (3.0 * measure.available_amplitude(-12.0) ** 2) * a ** 3 * 10 ** 0.5
    assert tones["low"][1] == pytest.approx(im3, rel=1e-3)
    assert tones["high"][1] == pytest.approx(im3, rel=1e-3)
    low, high, worst = tt.sides(-40.0, tones)
    assert low == pytest.approx(-12.0, abs=0.1)
    assert high == pytest.approx(-12.0, abs=0.1)
    assert worst == pytest.approx(-12.0, abs=0.1)


def test_swapped_tone_order_pairs_the_same_sides():
    tt = load("iip3_two_tone")
    t = uneven_time(5.5e-6, 0.25e-9)
    v = cubic_if(t, -36.0, -14.0, extra_low=1.5e-4)
    forward = tt.im3_tones(t, v, F1, F2, 0.5e-6, 5e-6)
    swapped = tt.im3_tones(t, v, F2, F1, 0.5e-6, 5e-6)
    for side in ("low", "high"):
        assert swapped[side] == pytest.approx(forward[side], rel=1e-9)
    assert forward["low"][1] > 1.2 * forward["high"][1]


def test_worse_side_is_picked_in_both_orders():
    tt = load("iip3_two_tone")
    t = uneven_time(5.5e-6, 0.25e-9)
    low_worse = tt.sides(-36.0, tt.im3_tones(t, cubic_if(t, -36.0, -14.0, extra_low=1.5e-4), F1, F2, 0.5e-6, 5e-6))
    high_worse = tt.sides(-36.0, tt.im3_tones(t, cubic_if(t, -36.0, -14.0, extra_high=1.5e-4), F1, F2, 0.5e-6, 5e-6))
    assert low_worse[0] < low_worse[1] - 0.5 and low_worse[2] == low_worse[0]
    assert high_worse[1] < high_worse[0] - 0.5 and high_worse[2] == high_worse[1]


def test_slopes_are_three_and_one_in_either_order_of_levels():
    tt = load("iip3_two_tone")
    t = uneven_time(5.5e-6, 0.25e-9)
    results = []
    for p in (-46.0, -40.0):
        tones = tt.im3_tones(t, cubic_if(t, p, -12.0), F1, F2, 0.5e-6, 5e-6)
        results.append({"p_in_dbm": p, "im3_low_uv": 1e6 * tones["low"][1], "im3_high_uv": 1e6 * tones["high"][1],
                        "fund_low_mv": 1e3 * tones["low"][0], "fund_high_mv": 1e3 * tones["high"][0],
                        "iip3_dbm": tt.sides(p, tones)[2]})
    for ordered in (results, results[::-1]):
        out = tt.across_levels(ordered)
        assert out["slope_im3_low"] == pytest.approx(3.0, abs=0.02)
        assert out["slope_im3_high"] == pytest.approx(3.0, abs=0.02)
        assert out["slope_fund_low"] == pytest.approx(1.0, abs=0.01)
        assert out["iip3_dbm"] == min(r["iip3_dbm"] for r in results)
    with pytest.raises(tt.TwoToneError):
        tt.across_levels(results[:1])


def test_three_levels_give_the_slope_of_each_pair_whatever_their_order():
    tt = load("iip3_two_tone")
    # IM3 rising 3 dB/dB from -42 to -36 and 2.5 dB/dB from -36 to -30; fundamentals 1 dB/dB
    rows = [{"p_in_dbm": p, "im3_low_uv": im3, "im3_high_uv": im3, "fund_low_mv": fund, "fund_high_mv": fund,
             "iip3_dbm": iip3}
            for p, im3, fund, iip3 in ((-42.0, 1.0, 1.0, -9.0), (-36.0, 10 ** (18 / 20), 2.0, -10.0),
                                       (-30.0, 10 ** (33 / 20), 4.0, -8.0))]
    for ordered in (rows, rows[::-1], [rows[1], rows[2], rows[0]]):
        out = tt.across_levels(ordered)
        assert out["slope_im3_low_m42_m36"] == pytest.approx(3.0)
        assert out["slope_im3_high_m36_m30"] == pytest.approx(2.5)
        assert out["slope_im3_low"] == pytest.approx(33 / 12)
        assert out["slope_fund_low_m42_m36"] == pytest.approx(20 * math.log10(2) / 6)
        assert out["iip3_dbm"] == -10.0


def test_iip3_refuses_nonsense_and_windows_that_cut_periods():
    tt = load("iip3_two_tone")
    with pytest.raises(tt.TwoToneError):
        tt.iip3_dbm(-30.0, 1e-3, 0.0)
    with pytest.raises(tt.TwoToneError):
        tt.iip3_dbm(-30.0, 1e-3, 2e-3)
    with pytest.raises(tt.TwoToneError):
        tt.whole_periods(1.3e6, 5e-6)
    assert tt.whole_periods(1.6e6, 5e-6) == 8
    assert tt.level_name(-36.0) == "m36" and tt.level_name(-30.5) == "m30p5"


def write_run(path, p_in_dbm, iip3_dbm, gain_db=10.0, emf_scale=1.0, stop=8.01e-6):
    t = uneven_time(stop, 0.25e-9, seed=11)
    v = cubic_if(t, p_in_dbm, iip3_dbm, gain_db)
    emf = 2 * measure.available_amplitude(p_in_dbm) * emf_scale
    rf = emf * (np.sin(2 * np.pi * (F_LO + F1) * t) + np.sin(2 * np.pi * (F_LO + F2) * t))
    lo_leak = 0.01 * np.sin(2 * np.pi * F_LO * t)
    rows = "\n".join(f"{a:.12e} {b:.10e} {c:.10e} {d:.10e}"
                     for a, b, c, d in zip(t, 0.5 + v / 2 + lo_leak, 0.5 - v / 2 + lo_leak, rf))
    path.write_text(" time v(ifp) v(ifn) v(rfsrc)\n" + rows + "\n")


def test_level_from_a_file_known_gain_and_iip3(tmp_path):
    tt = load("iip3_two_tone")
    write_run(tmp_path / "iip3.txt", -36.0, -13.0, gain_db=10.0)
    figures = tt.measure_level(tmp_path / "iip3.txt", -36.0)
    assert figures["iip3_dbm"] == pytest.approx(-13.0, abs=0.1)
    assert figures["iip3_low_dbm"] == pytest.approx(figures["iip3_high_dbm"], abs=0.02)
    # 10 dB less the two-tone compression (1 - 3 (A / A_IP3)^2 = -0.13 dB)
    assert figures["cg_db"] == pytest.approx(10.0 - 0.13, abs=0.03)
    assert figures["floor_uv"] < 1e-3 * figures["im3_low_uv"]


def test_level_refuses_a_wrong_source_level_a_short_run_and_bad_files(tmp_path):
    tt = load("iip3_two_tone")
    write_run(tmp_path / "doubled.txt", -36.0, -13.0, emf_scale=2.0)
    with pytest.raises(tt.TwoToneError):
        tt.measure_level(tmp_path / "doubled.txt", -36.0)
    # a run that ends before the 3 us settle and the 5 us window do
    write_run(tmp_path / "short.txt", -36.0, -13.0, stop=7.5e-6)
    with pytest.raises(tt.TwoToneError):
        tt.measure_level(tmp_path / "short.txt", -36.0)
    with pytest.raises(measure.MeasureError):
        tt.measure_level(tmp_path / "missing.txt", -36.0)
    text = (tmp_path / "doubled.txt").read_text().split("\n")
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text))
    with pytest.raises(measure.MeasureError):
        tt.measure_level(tmp_path / "garbled.txt", -36.0)
    (tmp_path / "no_rf.txt").write_text(" time v(ifp) v(ifn)\n0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(measure.MeasureError):
        tt.measure_level(tmp_path / "no_rf.txt", -36.0)


def test_im3_split_between_lna_and_mixer():
    tt = load("iip3_two_tone")
    rng = np.random.default_rng(7)
    window, start = 5e-6, 0.02e-6
    t = np.concatenate(([0.0], np.cumsum(24e-12 * (0.7 + 0.6 * rng.random(int(5.1e-6 / 24e-12))))))
    t = t[t <= start + window + 1e-9]
    p_in = -30.0
    a = measure.available_amplitude(p_in)
    # lnaout: the two tones at 10x (20 dB), and the lna's IM3 for an IIP3 of +5 dBm at its input,
    # 180 deg from the tones (a compressive cubic), on top of LO feedthrough
    im3_rf = 10 * 0.75 * a ** 3 * 4.0 / (3.0 * measure.available_amplitude(5.0) ** 2)
    rf = (10 * a * (np.cos(2 * np.pi * (F_LO + F1) * t + 0.2) + np.cos(2 * np.pi * (F_LO + F2) * t - 0.7))
          - im3_rf * np.cos(2 * np.pi * (F_LO + 2 * F1 - F2) * t + 2 * 0.2 + 0.7)
          - im3_rf * np.cos(2 * np.pi * (F_LO + 2 * F2 - F1) * t + 2 * (-0.7) - 0.2)
          + 5e-3 * np.cos(2 * np.pi * F_LO * t))
    # the if: each rf component moved down by fLO, times 3 at -1.1 rad; the mixer's own IM3 on top,
    # 2 uV in phase with the lna's at the lower product, 1 uV against it at the upper
    k, phase = 3.0, -1.1
    v_if = k * 10 * a * (np.cos(2 * np.pi * F1 * t + 0.2 + phase) + np.cos(2 * np.pi * F2 * t - 0.7 + phase))
    lna_low = -k * im3_rf * np.cos(2 * np.pi * (2 * F1 - F2) * t + 1.1 + phase)
    lna_high = -k * im3_rf * np.cos(2 * np.pi * (2 * F2 - F1) * t - 1.6 + phase)
    v_if = v_if + lna_low + lna_high - 2e-6 * np.cos(2 * np.pi * (2 * F1 - F2) * t + 1.1 + phase) \
        + 1e-6 * np.cos(2 * np.pi * (2 * F2 - F1) * t - 1.6 + phase)
    split = tt.lna_split(t, v_if, rf, p_in, start, window)
    for side in ("low", "high"):
        assert split[side]["lna_iip3_dbm"] == pytest.approx(5.0, abs=0.05)
        assert split[side]["im3_lna_part_uv"] == pytest.approx(1e6 * k * im3_rf, rel=1e-2)
    assert split["low"]["im3_mixer_part_uv"] == pytest.approx(2.0, rel=0.05)
    assert split["high"]["im3_mixer_part_uv"] == pytest.approx(1.0, rel=0.05)
    assert split["low"]["lna_mixer_angle_deg"] == pytest.approx(0.0, abs=3.0)
    assert split["high"]["lna_mixer_angle_deg"] == pytest.approx(180.0, abs=3.0)
    with pytest.raises(tt.TwoToneError):
        tt.lna_split(t, v_if, 0 * rf, p_in, start, window)


def test_cases_run_low_gain_at_ss_cold_and_high_gain_at_tt():
    tt = load("iip3_two_tone")
    assert tt.CASES["lg"].corner == "ss_cold" and tt.CASES["lg"].hg == 0
    assert tt.CASES["hg"].corner == "tt" and tt.CASES["hg"].hg == 1
    deck = tt.deck(["* header"], "cells.spice", -45.0, tt.CASES["hg"])
    assert "alterparam hg=1" in deck and "v(xdut.lnaout)" in deck and ", tt" in deck.split("\n")[0]
    assert "alterparam hg=0" in tt.deck(["* header"], "cells.spice", -30.0, tt.CASES["lg"])


HEADER = """* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs
.lib /k/cornerMOSlv.lib mos_ss
.lib /k/cornerRES.lib res_wcs
.lib /k/cornerCAP.lib cap_wcs
.option seed=1 reltol=1e-3
.temp -20
.param vdd=1.08
.include cells.spice
.subckt murfrontend VDD VSS
"""


def test_header_is_taken_up_to_the_cells_and_must_be_the_corner(tmp_path):
    tt = load("iip3_two_tone")
    (tmp_path / "run.sp").write_text(HEADER)
    lines = tt.header_lines(tmp_path / "run.sp", tt.corner_patterns("ss_cold"))
    assert lines[-1] == ".param vdd=1.08" and ".temp -20" in lines
    # the same header is not ss_hot's (85 C) nor tt's
    for corner in ("ss_hot", "tt"):
        with pytest.raises(tt.TwoToneError):
            tt.header_lines(tmp_path / "run.sp", tt.corner_patterns(corner))
    (tmp_path / "tt.sp").write_text(HEADER.replace("mos_ss", "mos_tt").replace("-20", "27").replace("1.08", "1.2")
                                    .replace("res_wcs", "res_typ").replace("cap_wcs", "cap_typ"))
    assert tt.header_lines(tmp_path / "tt.sp", tt.corner_patterns("tt"))[-1] == ".param vdd=1.2"
    with pytest.raises(tt.TwoToneError):
        tt.corner_patterns("nokit_corner")
    (tmp_path / "cut.sp").write_text(HEADER.replace(".include cells.spice\n", ""))
    with pytest.raises(tt.TwoToneError):
        tt.header_lines(tmp_path / "cut.sp", [])


# ---- LNA stability ----

def pi_attenuator_voltages(drive, z0=50.0, shunt=150.48, series=37.35):
    """Port voltages of a 6 dB pi attenuator by nodal analysis, port `drive` fed by 1 V behind z0."""
    g0, gs, gr = 1 / z0, 1 / shunt, 1 / series
    y = np.array([[g0 + gs + gr, -gr], [-gr, g0 + gs + gr]])
    current = np.array([g0, 0.0]) if drive == 1 else np.array([0.0, g0])
    return np.linalg.solve(y, current)


def voltages_of(s11, s21, s12, s22):
    """Port voltages that a two-port of these S-parameters gives: V = (E / 2)(a-side 1 + S)."""
    return (1 + s11) / 2, s21 / 2, s12 / 2, (1 + s22) / 2


def test_attenuator_s_parameters_and_k_above_one():
    post = load("lna_stability")
    v11, v21 = pi_attenuator_voltages(1)
    v12, v22 = pi_attenuator_voltages(2)
    s11, s21, s12, s22 = post.s_parameters(v11, v21, v12, v22)
    assert abs(s11) < 0.01 and abs(s22) < 0.01
    assert abs(s21) == pytest.approx(0.5012, abs=0.002) and abs(s12) == pytest.approx(0.5012, abs=0.002)
    k, delta, mu = post.rollett(s11, s21, s12, s22)
    # K = (1 + |S21|^4) / (2 |S21|^2) = 2.12 for a matched 6 dB pad
    assert float(k) == pytest.approx(2.12, abs=0.02)
    assert float(delta) == pytest.approx(0.2512, abs=0.003)
    assert float(mu) > 1


def test_unilateral_amplifier_with_negative_input_resistance_has_k_below_one():
    post = load("lna_stability")
    s = (1.2 + 0.1j, 3.0, 0.01, 0.3 - 0.2j)
    k, delta, mu = post.rollett(*post.s_parameters(*voltages_of(*s)))
    assert float(k) < 0 and float(mu) < 1
    # the same amplifier with the ports swapped: K is the same, and still below one
    swapped = (s[3], s[2], s[1], s[0])
    k2, delta2, _ = post.rollett(*swapped)
    assert float(k2) == pytest.approx(float(k), rel=1e-12) and float(delta2) == pytest.approx(float(delta))


def test_worst_point_in_either_order_of_the_sweep():
    post = load("lna_stability")
    f = np.array([1e8, 1e9, 1e10])
    k = np.array([0.8, 3.0, 5.0])
    delta = np.array([0.4, 0.2, 0.1])
    mu = np.array([1.5, 0.9, 2.0])
    first = post.worst(f, k, delta, mu)
    last = post.worst(f[::-1], k[::-1], delta[::-1], mu[::-1])
    for out in (first, last):
        assert out["k_min"] == 0.8 and out["f_kmin_ghz"] == pytest.approx(0.1) and out["delta_kmin"] == 0.4
        assert out["mu_min"] == 0.9 and out["f_mumin_ghz"] == pytest.approx(1.0)


def test_stability_refuses_a_zero_loop_and_bad_files(tmp_path):
    post = load("lna_stability")
    with pytest.raises(measure.MeasureError):
        post.rollett(0.1, 2.0, 0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        post.mode_figures(tmp_path, "hg")
    rows = " fr v1r v1i v2r v2i\n" + "\n".join(f"{f:g} 0.5 0 0.25 0" for f in (1e8, 1e9, 1e10)) + "\n"
    (tmp_path / "stab_hg1_p1.txt").write_text(rows)
    (tmp_path / "stab_hg1_p2.txt").write_text(rows.replace("0.25 0\n", "0.25 nan\n", 1))
    with pytest.raises(measure.MeasureError):
        post.mode_figures(tmp_path, "hg")
    (tmp_path / "stab_hg1_p2.txt").write_text(rows.replace("0.5 0 0.25 0", "0.25 0 0.5 0"))
    figures = post.mode_figures(tmp_path, "hg")
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-9)


def test_stability_deck_takes_the_header_and_netlist_in_place_of_its_includes():
    stab = load("lna_stability")
    text = stab.deck("tt", ["* run at tt", ".temp 27"], Path("/built/cells.spice"))
    assert text.startswith("* lna_stability at tt\n* run at tt\n.temp 27\n.include /built/cells.spice\n")
    assert "../cells/murfrontend.spice" not in text and "\n.include fixture.spice" not in text
    assert f".include {ROOT / 'benches' / 'fixture.spice'}" in text
    assert text.count("alterparam hg = $gain") == 1
