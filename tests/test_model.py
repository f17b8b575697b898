"""Tests of the cascade model (murfrontend/model.py) and its session's readers (benches/model_session.py)."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_session  # noqa: E402
from murfrontend import measure, model  # noqa: E402


def figures(**changes):
    fig = model.BlockFigures(
        a_lna={"hg": 10.0, "lg": 2.0}, a_lna_iip2=10.0, h_gate=0.5,
        a_static={code: 4.0 + 0.1 * code for code in range(16)}, k_lo=0.8,
        mixer_poly={"P": (1e-3, 2e-3, -4e-3), "N": (1e-3, 2e-3, -4e-3)},
        lna_poly={"lg": (0.02, 0.0, -1e-9), "hg": (0.02, 0.0, -1e-9)}, h_gs_lna={"lg": 1.0, "hg": 1.0},
        if_ratio_iip2=1.0,
        duty={"P": 0.5, "N": 0.5}, f_lna=2.0, v_n_mix_out=1e-8)
    for name, value in changes.items():
        setattr(fig, name, value)
    return fig


# ---- conversion gain ----

def test_cg_is_the_product_of_the_block_gains():
    fig = figures()
    expected = 20 * math.log10(10.0 * 0.5 * (2 / math.pi) * 0.8 * 4.8)
    assert model.cg_db(fig, "hg", 8) == pytest.approx(expected, abs=1e-9)
    # a 4/pi switching factor in place of 2/pi would read 6.02 dB high
    assert abs(model.cg_db(fig, "hg", 8) - (expected + 6.0206)) > 6.0


def test_cg_follows_mode_and_code():
    fig = figures()
    assert model.cg_db(fig, "hg", 8) - model.cg_db(fig, "lg", 8) == pytest.approx(20 * math.log10(5.0))
    assert model.cg_db(fig, "hg", 15) > model.cg_db(fig, "hg", 8) > model.cg_db(fig, "hg", 0)


def test_if_amplitude_is_a_peak_over_the_available_amplitude():
    fig = figures()
    amplitude = model.if_amplitude(fig, 8)
    assert measure.gain_db(amplitude, measure.available_amplitude(-45)) == pytest.approx(model.cg_db(fig, "hg", 8))
    assert amplitude == pytest.approx(1.7783e-3 * 10 ** (model.cg_db(fig, "hg", 8) / 20), rel=1e-4)


# ---- polynomials and linearity ----

def test_taylor_recovers_a_known_polynomial():
    x = np.linspace(-0.1, 0.1, 81)
    y = 2e-3 * x + 3e-3 * x ** 2 - 5e-3 * x ** 3 + 1e-3 * x ** 5
    a1, a2, a3 = model.taylor(x, y, 0.06)
    assert (a1, a2, a3) == pytest.approx((2e-3, 3e-3, -5e-3), rel=1e-6)


def test_taylor_refuses_a_short_or_one_sided_sweep():
    with pytest.raises(model.ModelError):
        model.taylor(np.linspace(-0.01, 0.01, 5), np.zeros(5), 0.06)
    x = np.linspace(0.0, 0.1, 41)
    with pytest.raises(model.ModelError):
        model.taylor(x, x, 0.06)


def two_tone_iip3(a1, a3):
    """IIP3 amplitude of i = a1 v + a3 v^3 from a sampled two-tone test (DFT of IM3 and fundamental)."""
    t = np.linspace(0.0, 1.0, 4001)
    amplitude = 0.01
    v = amplitude * (np.cos(2 * np.pi * 20 * t) + np.cos(2 * np.pi * 23 * t))
    i = a1 * v + a3 * v ** 3
    fundamental = abs(measure.tone(t, i, 20.0, 0.0, 20))
    im3 = abs(measure.tone(t, i, 17.0, 0.0, 17))
    return amplitude * math.sqrt(fundamental / im3)


def test_iip3_amplitude_matches_a_two_tone_test():
    assert model.iip3_amplitude(1e-3, -0.75e-3) == pytest.approx(4.0 / 3.0)
    assert model.iip3_amplitude(1e-3, -0.75e-3) == pytest.approx(two_tone_iip3(1e-3, -0.75e-3), rel=1e-3)


def test_amplitude_dbm():
    assert model.amplitude_dbm(1.0) == pytest.approx(10.0)
    assert model.amplitude_dbm(measure.available_amplitude(-45)) == pytest.approx(-45.0)
    with pytest.raises(model.ModelError):
        model.amplitude_dbm(0.0)


def test_iip3_of_the_chain_with_the_mixer_alone():
    fig = figures(lna_poly={"lg": (0.02, 0.0, 0.0)})
    gate = model.iip3_amplitude(1e-3, -4e-3)
    expected = model.amplitude_dbm(gate / 0.5 / 2.0)
    assert model.iip3_dbm(fig, "lg") == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order", [("P", "N"), ("N", "P")])
def test_iip3_takes_the_worse_transconductor_in_both_orders(order):
    weak, strong = order
    fig = figures(lna_poly={"lg": (0.02, 0.0, 0.0)}, mixer_poly={weak: (1e-3, 0.0, -16e-3), strong: (1e-3, 0.0, -1e-3)})
    expected = model.amplitude_dbm(model.iip3_amplitude(1e-3, -16e-3) / 0.5 / 2.0)
    assert model.iip3_dbm(fig, "lg") == pytest.approx(expected)


def test_iip3_adds_the_lna_as_the_cascade_rule_says():
    mixer_only = model.iip3_dbm(figures(lna_poly={"lg": (0.02, 0.0, 0.0)}), "lg")
    # an lna whose own IIP3 at RFIN equals the mixer's referred there: 3.01 dB worse
    a3_mix_rf = model.iip3_amplitude(1e-3, -4e-3) / 0.5 / 2.0
    a3 = 0.02 * 4.0 / 3.0 / a3_mix_rf ** 2
    both = model.iip3_dbm(figures(lna_poly={"lg": (0.02, 0.0, -a3)}), "lg")
    assert mixer_only - both == pytest.approx(10 * math.log10(2), abs=1e-6)
    # the signed sum: a compressive lna beside a compressive mixer adds as in phase
    assert model.iip3_signed_dbm(figures(lna_poly={"lg": (0.02, 0.0, -a3)}), "lg") == pytest.approx(both)
    # an expansive lna of the same size cancels the mixer's term: no third order left
    assert model.iip3_signed_dbm(figures(lna_poly={"lg": (0.02, 0.0, a3)}), "lg") == math.inf
    # half the size, expansive: 1/A^2 = 1/A_mix^2 - 1/(2 A_mix^2), 3.01 dB better than the mixer alone,
    # where the in-phase sum reads 1.76 dB worse
    half = figures(lna_poly={"lg": (0.02, 0.0, a3 / 2)})
    assert model.iip3_signed_dbm(half, "lg") - mixer_only == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert mixer_only - model.iip3_dbm(half, "lg") == pytest.approx(10 * math.log10(1.5), abs=1e-6)


def test_iip3_takes_the_mode_s_own_lna_polynomial_and_gain():
    # low gain and high gain differ in the lna's polynomial, its gate-source ratio and its gain
    fig = figures(lna_poly={"lg": (0.02, 0.0, 0.0), "hg": (0.02, 0.0, -1e-3)},
                  h_gs_lna={"lg": 1.0, "hg": 3.0}, a_lna={"hg": 10.0, "lg": 2.0})
    gate = model.iip3_amplitude(1e-3, -4e-3) / 0.5
    assert model.iip3_dbm(fig, "lg") == pytest.approx(model.amplitude_dbm(gate / 2.0))
    lna_hg = model.iip3_amplitude(0.02, -1e-3) / 3.0
    expected = 1.0 / math.sqrt(1.0 / lna_hg ** 2 + 1.0 / (gate / 10.0) ** 2)
    assert model.iip3_dbm(fig, "hg") == pytest.approx(model.amplitude_dbm(expected))
    terms = model.iip3_terms(fig, "hg")
    assert terms[0] == pytest.approx(lna_hg) and terms[1] == pytest.approx(gate / 10.0)
    assert terms[2:] == (-1.0, -1.0)
    with pytest.raises(model.ModelError):
        model.iip3_dbm(figures(lna_poly={"hg": (0.02, 0.0, 0.0)}), "lg")


def test_iip2_from_duty_and_mismatch():
    # a2 equal, duty 51/49 %: IM2 = a2 (0.51 - 0.49) A^2
    fig = figures(mixer_poly={"P": (1e-3, 2e-3, 0.0), "N": (1e-3, 2e-3, 0.0)}, duty={"P": 0.51, "N": 0.49})
    gate = (2 / math.pi) * 0.8 * 1e-3 / (2e-3 * 0.02)
    assert model.iip2_dbm(fig) == pytest.approx(model.amplitude_dbm(gate / (0.5 * 10.0)))
    # the same imbalance the other way round reads the same
    swapped = figures(mixer_poly=fig.mixer_poly, duty={"P": 0.49, "N": 0.51})
    assert model.iip2_dbm(swapped) == pytest.approx(model.iip2_dbm(fig))
    # a2 mismatch at an exact 50 % duty
    mismatch = figures(mixer_poly={"P": (1e-3, 2.1e-3, 0.0), "N": (1e-3, 1.9e-3, 0.0)})
    assert model.iip2_dbm(mismatch) == pytest.approx(model.amplitude_dbm((2 / math.pi) * 0.8 * 1e-3 / 1e-4 / 5.0))


def test_nf_dsb():
    source = model.BOLTZMANN * model.T0 * model.R_SOURCE
    conversion = 0.5 * (2 / math.pi) * 0.8 * 4.8
    # mixer term equal to one: F = F_lna + 1 = 3
    v_n_out = math.sqrt(2 * 10.0 ** 2 * source) * conversion
    fig = figures(v_n_mix_out=v_n_out)
    assert model.nf_dsb_db(fig) == pytest.approx(10 * math.log10(3.0))
    assert model.mixer_noise_nv(fig) == pytest.approx(1e9 * v_n_out / conversion)
    with pytest.raises(model.ModelError):
        model.nf_dsb_db(figures(f_lna=0.5))
    with pytest.raises(model.ModelError):
        model.nf_dsb_db(figures(v_n_mix_out=math.nan))


def test_check_refuses_gaps():
    figures().check()
    with pytest.raises(model.ModelError):
        figures(k_lo=math.nan).check()
    with pytest.raises(model.ModelError):
        figures(k_lo=2.0).check()
    with pytest.raises(model.ModelError):
        figures(a_static={8: 4.0}).check()
    figures(a_static={8: 4.0}).check(every_code=False)
    with pytest.raises(model.ModelError):
        figures(mixer_poly={"N": (1e-3, 0.0, 0.0)}).check()
    figures(mixer_poly={}).check(mixer=False)
    with pytest.raises(model.ModelError):
        figures(lna_poly={"hg": (0.02, 0.0, 0.0)}).check()
    figures(lna_poly={}, h_gs_lna={}).check(lna=())
    with pytest.raises(model.ModelError):
        figures(h_gate=2.0).check()


# ---- the session's readers ----

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-3
.temp 85
.param vdd=1.08
"""


def test_header_at_moves_temperature_and_supply():
    moved = model_session.header_at(HEADER, 27, 1.2)
    assert ".temp 27\n" in moved and ".param vdd=1.2\n" in moved
    assert ".temp 85" not in moved and "vdd=1.08" not in moved
    assert ".option seed=1" in moved
    with pytest.raises(model_session.SessionError):
        model_session.header_at("* no temperature\n.param vdd=1.2\n", 27, 1.2)


@pytest.mark.parametrize("share", [0.45, 0.55])
def test_duty_of_a_known_square_wave(share):
    f = 2442.5e6
    t = np.linspace(0.0, 40 / f, 40001)
    v = np.where((t * f) % 1.0 < share, 1.2, 0.0)
    assert model_session.duty(t, v, 0.6, f) == pytest.approx(share, abs=2e-3)


CORE = """.subckt mixer_core VDD VSS RF VBMIX LOP LON IFP IFN
X1 IFP rfg s3 VSS sg13_lv_nmos w=8u l=0.13u
X2 s3 d3 VSS rppd l=2.63u w=4u b=0
X3 d3 LOP VSS VSS sg13_lv_nmos w=5u l=0.13u
X4 IFP cmfb VDD VDD sg13_lv_pmos w=4u l=1u
X5 IFP n1 VSS rppd l=24u w=0.5u b=0
X6 n1 cmfb VSS rppd l=24u w=0.5u b=0
X7 VBMIX rfg VSS rppd l=2.4u w=0.5u b=0
X8 rd VBMIX rs VSS sg13_lv_nmos w=8u l=0.13u
X9 rd rd VDD VDD sg13_lv_pmos w=2u l=1u
.ends mixer_core
"""


def test_mixer_signal_devices_leave_the_bias_path_out():
    signal = model_session.mixer_signal_devices(CORE)
    assert signal == {"x1", "x2", "x3", "x4", "x5", "x6"}
    with pytest.raises(model_session.SessionError):
        model_session.mixer_signal_devices(".subckt other A B\nX1 A B VSS rppd l=1u w=1u\n.ends\n")


# a one-frequency .noise's `print all` as ngspice 45 writes it: each device's total, then its parts
# under the total's name and a suffix (a resistor's parts have spaces in their names; a MOS part can
# repeat, as _flicker does)
NOISE_PRINT = """inoise_spectrum = 2.3884244896e-12
onoise_n.xdut.xmix.x1.nsg13_lv_nmos = 5.0000000000e-09
onoise_n.xdut.xmix.x1.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_n.xdut.xmix.x1.nsg13_lv_nmos_flicker = 3.0000000000e-09
onoise_n.xdut.xmix.x1.nsg13_lv_nmos_idid = 4.0000000000e-09
onoise_n.xdut.xmix.x1.nsg13_lv_nmos_igig = 0.0000000000e+00
onoise_n.xdut.xmix.x2.nr1 = 1.3000000000e-08
onoise_n.xdut.xmix.x2.nr1_body 1/f noise = 0.0000000000e+00
onoise_n.xdut.xmix.x2.nr1_body thermal noise = 1.2000000000e-08
onoise_n.xdut.xmix.x2.nr1_end 1 resistance thermal noise = 5.0000000000e-09
onoise_n.xdut.xmix.x8.nsg13_lv_nmos = 2.0000000000e-08
onoise_n.xdut.xmix.x8.nsg13_lv_nmos_idid = 2.0000000000e-08
onoise_n.xdut.xbias.xmn0.nsg13_lv_nmos = 1.6000000000e-08
onoise_n.xdut.xbias.xmn0.nsg13_lv_nmos_idid = 1.6000000000e-08
onoise_rifl = 8.0000000000e-09
onoise_spectrum = {total}
"""
# the totals' squares: 25 + 169 + 400 + 256 + 64 = 914 (1e-18 V^2/Hz)
NOISE_TOTAL = math.sqrt(914e-18)


def test_noise_print_reads_names_with_spaces():
    values = model_session.noise_print(NOISE_PRINT.format(total=f"{NOISE_TOTAL:.10e}"))
    assert values["onoise_n.xdut.xmix.x2.nr1_body thermal noise"] == pytest.approx(12e-9)
    assert values["onoise_n.xdut.xmix.x1.nsg13_lv_nmos_flicker"] == pytest.approx(3e-9)
    assert "inoise_spectrum" not in values


def test_noise_totals_take_each_device_once():
    values = model_session.noise_print(NOISE_PRINT.format(total=f"{NOISE_TOTAL:.10e}"))
    totals = model_session.noise_totals(values)
    assert sorted(totals) == ["onoise_n.xdut.xbias.xmn0.nsg13_lv_nmos", "onoise_n.xdut.xmix.x1.nsg13_lv_nmos",
                              "onoise_n.xdut.xmix.x2.nr1", "onoise_n.xdut.xmix.x8.nsg13_lv_nmos", "onoise_rifl"]


def test_mixer_if_noise_sums_each_signal_device_s_total_once():
    values = model_session.noise_print(NOISE_PRINT.format(total=f"{NOISE_TOTAL:.10e}"))
    # x1 and x2: 5 and 13 nV; their parts as well would read sqrt(2) high
    assert model_session.mixer_if_noise(values, {"x1", "x2"}) == pytest.approx(math.sqrt(25e-18 + 169e-18))
    assert model_session.mixer_if_noise(values, {"x8"}) == pytest.approx(20e-9)
    with pytest.raises(model_session.SessionError):
        model_session.mixer_if_noise(values, {"x99"})


def test_noise_totals_must_add_up_to_the_printed_output():
    # the output total twice in power, as if every device were counted with its parts
    doubled = model_session.noise_print(NOISE_PRINT.format(total=f"{NOISE_TOTAL * math.sqrt(2):.10e}"))
    with pytest.raises(model_session.SessionError, match="counted twice or left out"):
        model_session.noise_totals(doubled)
    # a device's lines lost from the print
    values = model_session.noise_print(NOISE_PRINT.format(total=f"{NOISE_TOTAL:.10e}"))
    del values["onoise_n.xdut.xmix.x8.nsg13_lv_nmos"], values["onoise_n.xdut.xmix.x8.nsg13_lv_nmos_idid"]
    with pytest.raises(model_session.SessionError):
        model_session.noise_totals(values)
    # no output total, or no device
    with pytest.raises(model_session.SessionError):
        model_session.noise_totals({"onoise_rifl": 1e-9})
    with pytest.raises(model_session.SessionError):
        model_session.noise_totals({"onoise_spectrum": 1e-9})


def test_figures_refuse_a_missing_or_garbled_session(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_session.figures(tmp_path, {})
    (tmp_path / "tran.txt").write_text(" time v(rfsrc)\n 0 x\n 1 y\n")
    with pytest.raises(measure.MeasureError):
        model_session.figures(tmp_path, {})


def test_die_pair_needs_both_values():
    assert model_session.die_pair({"die_vbmix": 0.36, "die_branch": 1.7e-5}) == (0.36, 1.7e-5)
    with pytest.raises(model_session.SessionError):
        model_session.die_pair({"die_vbmix": 0.36})


def test_deck_holds_the_probes_and_the_trim_point_codes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = model_session.deck(header, "n.spice", codes=[3, 8])
    assert "iinj 0 xdut.xmix.rfg" in text and "a_static_3 =" in text and "a_static_5 =" not in text
    assert "dc iqm" not in text and "dc iql" not in text and "noise " not in text and "a_static_iip2" not in text
    assert "tran 10p" in text
    # the header's point is not the trim point: the die pair comes after a reset to 27 C, 1.2 V
    assert text.index("reset") > text.index("tran 10p") and "option temp=27" in text
    header.write_text(model_session.header_at(HEADER, 27, 1.2))
    assert "reset" not in model_session.deck(header, "n.spice", codes=[8])
    # code 3 at 1.08 V: TRIM0 and TRIM1 high
    assert "alter vtrim0 dc = 1.08\nalter vtrim1 dc = 1.08\nalter vtrim2 dc = 0\nalter vtrim3 dc = 0\n" in text
    assert "alter vctrlg dc = 0\n" in text


def test_levels_refuse_a_code_outside_the_range():
    assert model_session.levels(1.2, hg=0) == "alter vctrlg dc = 0\n"
    with pytest.raises(model_session.SessionError):
        model_session.levels(1.2, code=16)
    with pytest.raises(model_session.SessionError):
        model_session.header_vdd("* no supply\n")


def test_deck_forces_each_lo_state_before_its_sweep(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = model_session.deck(header, "n.spice", codes=[8], mixer_sweeps=True, lna_sweeps=True)
    # lon high for m4's sweep (the hold's rest state), lop high for m3's, and back to rest before the
    # transient: a die's own rest state may be either
    assert text.index("vfn fn 0 dc {vdd}") < text.index("dc_mix_n.txt") < text.index("alter vfp dc = 1.08")
    assert text.index("alter vfp dc = 1.08") < text.index("dc_mix_p.txt") < text.index("alter vfp dc = 0")
    assert text.index("alter vfp dc = 0") < text.index("tran 10p")
    # the hold conducts at every operating point and lets go in the transient's first 10 ps
    assert "vgh gh 0 dc 100 pwl(0 100 10p 0)" in text
    # the lna swept in both modes, back to high gain before the transient
    assert text.index("dc_lna_hg.txt") < text.index("alter vctrlg dc = 0\ndc iql") < text.index("dc_lna_lg.txt")
    assert text.index("dc_lna_lg.txt") < text.rindex("alter vctrlg dc = 1.08") < text.index("tran 10p")


def test_transient_excites_one_block_at_a_time(tmp_path):
    s = model_session
    p = s.PERIOD
    # the mixer's window starts at 100 ns, as bench chain's, and ends before its test current stops at
    # a whole number of the current's periods; the rf tone starts after that, the lna's window after it
    assert s.MIX_START * p == pytest.approx(100e-9, abs=0.5e-9)
    assert s.MIX_END * p <= s.GATE_OFF < s.RF_ON * p < s.LNA_START * p
    assert s.GATE_OFF * s.F_GATE == pytest.approx(round(s.GATE_OFF * s.F_GATE), abs=1e-9)
    # each window holds whole periods of its tone and of the lo
    for tone, periods in ((s.F_GATE, s.N_MIX), (s.F_LNA, s.N_LNA)):
        assert tone * periods * p == pytest.approx(periods + 1, abs=1e-9)
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = s.deck(header, "n.spice", codes=[8])
    # the test current's amplitude is set just before the transient, from the .ac's gate level, and
    # the second source cancels the first
    assert text.index("set igate") < text.index("alter @iinj[sin] = [ 0 $igate") < text.index("tran 10p")
    assert f"alter @iinjx[sin] = [ 0 -$igate {s.F_GATE} {1e9 * s.GATE_OFF:.6f}n ]" in text
    assert f"{{flna}} {1e9 * s.RF_ON * p:.6f}n) ac 1" in text
    stop = float(re.search(r"tran 10p ([0-9.]+)n 0 20p", text).group(1)) * 1e-9
    assert s.LNA_END * p < stop < (s.LNA_END + 1) * p
    longer = s.deck(header, "n.spice", codes=[8], duty_settle=450e-9)
    stop = float(re.search(r"tran 10p ([0-9.]+)n 0 20p", longer).group(1)) * 1e-9
    assert stop > 450e-9 + s.N_DUTY * p


def test_failures_pick_the_lines_that_void_a_session():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Transient op started\nerror_amp = 3\nError: no such vector fr\n")
    assert model_session.failures(log) == ["Note: Transient op started", "Error: no such vector fr"]
    assert model_session.failures("Note: Dynamic gmin stepping completed\nWarning: singular matrix\n") == []


def test_echoed_reads_figures_and_leaves_the_rest():
    values = model_session.echoed("a_static_8 = 4.38769\nalna_hg_tone = \nx = 1 2\nDIE_VBMIX = -3.5e-1\n")
    assert values == {"a_static_8": 4.38769, "die_vbmix": -0.35}


def _fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


def test_run_stops_at_a_lost_operating_point(tmp_path, monkeypatch):
    # a stand-in ngspice that loses its op and would run on for 60 s
    _fake_ngspice(tmp_path, "echo 'a_static_8 = 1.0'\necho 'Note: Transient op started' >&2\nsleep 60\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(model_session.SessionError, match="Transient op"):
        model_session.run(tmp_path, "* deck\n", polls=20)
    assert "Transient op started" in (tmp_path / "model_session.log").read_text()


def test_run_reads_stdout_and_refuses_a_failed_exit(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, "echo 'k_lo = 0.5'\necho 'Note: a note' >&2\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    assert model_session.run(tmp_path, "* deck\n", polls=20) == {"k_lo": 0.5}
    _fake_ngspice(tmp_path, "echo 'k_lo = 0.5'\nexit 1\n")
    with pytest.raises(model_session.SessionError, match="exit 1"):
        model_session.run(tmp_path, "* deck\n", polls=20)
    _fake_ngspice(tmp_path, "sleep 60\n")
    with pytest.raises(model_session.SessionError, match="polls"):
        model_session.run(tmp_path, "* deck\n", polls=2)


def _session_record(path, quiet_rf=True, a_if=None):
    """A transient record of the session with known block gains: lna 12 (pin over available), gate 0.9
    of the pin, mixer if 0.8 (2/pi) 3.5 of its gate; LO feedthrough and square LOP/LON on top."""
    s = model_session
    p = s.PERIOD
    rng = np.random.default_rng(3)
    steps = 20e-12 * (0.6 + 0.8 * rng.random(20000))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < (s.LNA_END + 0.5) * p]
    emf = 2 * measure.available_amplitude(-45)
    rf_on = (t >= s.RF_ON * p) | (not quiet_rf)
    rfsrc = np.where(rf_on, emf * np.sin(2 * np.pi * s.F_LNA * (t - s.RF_ON * p)), 0.0)
    feed = 4e-3 * np.cos(2 * np.pi * s.F_LO * t)
    pin = np.where(rf_on, 12 * emf / 2 * np.cos(2 * np.pi * s.F_LNA * t + 0.4), 0.0)
    v_gate = 21e-3
    gate_on = t < s.GATE_OFF
    gate = np.where(gate_on, v_gate * np.sin(2 * np.pi * s.F_GATE * t), 0.0) + 0.9 * pin
    a_if = 0.8 * (2 / np.pi) * 3.5 * v_gate if a_if is None else a_if
    v_if = np.where(gate_on, a_if * np.cos(2 * np.pi * s.F_IF_PROBE * t - 1.0), 0.0)
    square = np.where((t * s.F_LO) % 1.0 < 0.5, 1.2, 0.0)
    columns = {"v(rfsrc)": rfsrc, "v(xdut.lnaout)": pin + feed, "v(xdut.xmix.rfg)": 0.367 + gate,
               "v(xdut.vbmix)": np.full_like(t, 0.367), "v(ifp)": 0.6 + v_if / 2, "v(ifn)": 0.6 - v_if / 2,
               "v(xdut.lop)": square, "v(xdut.lon)": 1.2 - square, "v(vdd)": np.full_like(t, 1.2)}
    names = ["time"] + s.TRAN_NODES
    data = np.column_stack([t] + [columns[name] for name in s.TRAN_NODES])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in data) + "\n")


SESSION_VALUES = {"alna_hg_tone": 12.5, "alna_hg_lna": 12.0, "hgate_hg_tone": 0.93, "hgate_hg_lna": 0.9,
                  "alna_lg_tone": 2.5, "hgs_hg_tone": 2.6, "hgs_lg_tone": 2.7, "a_static_8": 4.4, "a_static_probe": 3.5}


def test_session_figures_from_known_block_gains(tmp_path):
    _session_record(tmp_path / "tran.txt")
    fig = model_session.figures(tmp_path, dict(SESSION_VALUES))
    # the transient's lna (12) and gate ratio (0.9) moved to the tone by the .ac ratios
    assert fig.a_lna["hg"] == pytest.approx(12 * 12.5 / 12.0, rel=2e-3)
    assert fig.a_lna["lg"] == pytest.approx(12 * 12.5 / 12.0 * 2.5 / 12.5, rel=2e-3)
    assert fig.h_gate == pytest.approx(0.9 * 0.93 / 0.9, rel=2e-3)
    # the mixer from its own gate: a peak amplitude of the differential if, not rms, not one side
    assert fig.k_lo == pytest.approx(0.8, rel=2e-3)
    assert model.cg_db(fig, "hg", 8) == pytest.approx(20 * math.log10(12.5 * 0.93 * (2 / math.pi) * 0.8 * 4.4), abs=0.02)
    assert fig.duty == {}


def test_session_figures_refuse_an_rf_source_live_in_the_mixer_window(tmp_path):
    _session_record(tmp_path / "tran.txt", quiet_rf=False)
    with pytest.raises(model_session.SessionError, match="not quiet"):
        model_session.figures(tmp_path, dict(SESSION_VALUES))


def test_session_figures_need_every_ac_ratio(tmp_path):
    _session_record(tmp_path / "tran.txt")
    values = dict(SESSION_VALUES)
    del values["alna_hg_lna"]
    with pytest.raises(model_session.SessionError, match="alna_hg_lna"):
        model_session.figures(tmp_path, values)
