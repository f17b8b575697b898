"""Tests of bench dcc_loop's own code: the probe insertion, the loop gain from a step and its tail, the margin."""

import math
from pathlib import Path

import numpy as np
import pytest

from murfrontend import measure
import loader  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_LO = 2442.5e6

CELL = """.subckt lo_buffer VDD VSS LO LOP LON VBLN VBLP
XEB   VC SP ET VSS sg13_lv_nmos w=4u l=2u ng=1
XEMB  VC EA VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XA2S  S2 VC VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XCVC  VC VSS cap_cmim w=18u l=18u
.ends lo_buffer
.subckt other A VC
XO VC A 0 0 sg13_lv_nmos w=1u l=1u ng=1
.ends other
"""


def load():
    return loader.load("dcc_loop")


def test_probe_moves_only_the_drains_on_vc_inside_the_buffer():
    dcc = load()
    text, moved = dcc.insert_probe(CELL, i0=2e-7, t0=5e-7)
    assert moved == 2
    assert "XEB vc_dcc SP ET VSS" in text and "XEMB vc_dcc EA VDD VDD" in text
    assert "XA2S  S2 VC VDD VDD" in text                    # gate on VC: the driven side keeps it
    assert "XCVC  VC VSS cap_cmim" in text                  # the integrating capacitor stays on VC
    assert "XO VC A 0 0" in text                            # another subcircuit: untouched
    probe = text.index("vvc_dcc vc_dcc VC dc 0")
    assert text.index(".subckt lo_buffer") < probe < text.index(".ends lo_buffer")
    assert "ivc_dcc 0 vc_dcc dc 0 pwl(0 0 5e-07 0 5.001e-07 2e-07)" in text


def test_probe_refuses_a_netlist_without_the_loop():
    dcc = load()
    with pytest.raises(measure.MeasureError):
        dcc.insert_probe(".subckt lo_buffer a b\nXR a b 0 rppd w=1u l=1u\n.ends lo_buffer\n")
    with pytest.raises(measure.MeasureError):
        dcc.insert_probe(".subckt mixer_core a b\n.ends mixer_core\n")


def step_record(gain_bandwidth, t0=300e-9, stop=900e-9, i0=2e-7, ripple=5e-8, delay=0.0):
    """Probe current of an integrator loop T = wu/s (optionally with a loop delay) after a step of i0.

    The probe current into the integrator is i0 / (1 + T), i.e. i0 exp(-wu t) for T = wu/s; an LO-rate
    ripple of `ripple` rides on it, as in the simulation. With a delay tau the response is computed by
    stepping the loop: i = i0 - wu * integral of i(t - tau).
    """
    t = np.arange(0.0, stop, 1.0 / F_LO / 40.0)
    wu = 2 * math.pi * gain_bandwidth
    if delay == 0.0:
        response = np.where(t >= t0, i0 * np.exp(-wu * np.clip(t - t0, 0, None)), 0.0)
    else:
        dt = t[1] - t[0]
        lag = int(round(delay / dt))
        response, integral = np.zeros_like(t), np.zeros_like(t)
        for k in range(1, len(t)):
            integral[k] = integral[k - 1] + (response[k - 1 - lag] if k - 1 - lag >= 0 else 0.0) * dt
            response[k] = (i0 if t[k] >= t0 else 0.0) - wu * integral[k]
    return t, response + ripple * np.sin(2 * math.pi * F_LO * t)


def test_loop_gain_of_a_pure_integrator_has_90_degrees():
    dcc = load()
    t, probe = step_record(5e6)
    f = np.logspace(5.5, 8, 60)
    loop = dcc.loop_gain(t, probe, 2e-7, 300e-9, f)
    k = np.argmin(abs(f - 1e6))
    assert abs(loop[k]) == pytest.approx(5.0, rel=0.03)       # wu / w at 1 MHz: catches a factor of 2
    pm, unity = dcc.margin(f, loop)
    assert unity == pytest.approx(5e6, rel=0.03)
    assert pm == pytest.approx(90.0, abs=2.0)


def test_loop_delay_costs_its_phase():
    dcc = load()
    t, probe = step_record(5e6, delay=10e-9)
    f = np.logspace(5.5, 8, 80)
    pm, unity = dcc.margin(f, dcc.loop_gain(t, probe, 2e-7, 300e-9, f))
    assert pm == pytest.approx(90.0 - 360.0 * unity * 10e-9, abs=3.0)   # 72 deg at 5 MHz
    assert unity == pytest.approx(5e6, rel=0.05)


def test_a_reversed_probe_raises():
    dcc = load()
    t, probe = step_record(5e6)
    f = np.logspace(5.5, 8, 60)
    with pytest.raises(measure.MeasureError):
        dcc.margin(f, dcc.loop_gain(t, probe, -2e-7, 300e-9, f))


def test_a_probe_that_saw_no_step_raises():
    dcc = load()
    t, probe = step_record(5e6, i0=0.0)
    with pytest.raises(measure.MeasureError):
        dcc.loop_gain(t, probe, 2e-7, 300e-9, np.logspace(5.5, 8, 30))


def test_a_record_without_room_before_the_step_raises():
    dcc = load()
    t, probe = step_record(5e6, t0=5e-9)
    with pytest.raises(measure.MeasureError):
        dcc.loop_gain(t, probe, 2e-7, 5e-9, np.logspace(5.5, 8, 30))


def test_margin_needs_gain_and_a_crossing():
    dcc = load()
    f = np.logspace(5, 8, 20)
    with pytest.raises(measure.MeasureError):
        dcc.margin(f, 0.5 / (1j * f / 1e5))                  # below 1 everywhere
    with pytest.raises(measure.MeasureError):
        dcc.margin(f, 1e4 / (1j * f / 1e6))                  # never falls to 1


def test_probe_on_vcm_moves_the_common_loop_amplifier_drains():
    dcc = load()
    cell = (".subckt lo_buffer VDD VSS VCM SC CA CT Q3P\n"
            "XCB   VCM SC CT VSS sg13_lv_nmos w=4u l=2u ng=1\n"
            "XCMB  VCM CA VDD VDD sg13_lv_pmos w=4u l=4u ng=1\n"
            "XCVCM VCM VSS cap_cmim w=13u l=13u\n"
            "XP3S  Q3P VCM VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4\n"
            ".ends lo_buffer\n")
    text, moved = dcc.insert_probe(cell, net="VCM", probe="vcm_dcc")
    assert moved == 2
    assert "XCB vcm_dcc SC CT VSS" in text and "XCMB vcm_dcc CA VDD VDD" in text
    assert "XCVCM VCM VSS cap_cmim" in text and "XP3S  Q3P VCM VSS VSS" in text
    assert "vvcm_dcc vcm_dcc VCM dc 0" in text


def test_both_probes_in_one_netlist_keep_their_own_sources_and_steps():
    dcc = load()
    cell = CELL.replace(".ends lo_buffer", "XCB   VCM SC CT VSS sg13_lv_nmos w=4u l=2u ng=1\n"
                        "XCMB  VCM CA VDD VDD sg13_lv_pmos w=4u l=4u ng=1\n.ends lo_buffer")
    text, moved_vc = dcc.insert_probe(cell, t0=150e-9, net="VC", probe="vc_dcc")
    text, moved_vcm = dcc.insert_probe(text, t0=300e-9, net="VCM", probe="vcm_dcc")
    assert (moved_vc, moved_vcm) == (2, 2)
    assert "ivc_dcc 0 vc_dcc dc 0 pwl(0 0 1.5e-07 0 1.501e-07 4e-07)" in text
    assert "ivcm_dcc 0 vcm_dcc dc 0 pwl(0 0 3e-07 0 3.001e-07 4e-07)" in text
    assert "XCB vcm_dcc SC CT VSS" in text and "XEB vc_dcc SP ET VSS" in text


# ---- a record cut short: the tail beyond it ----

def test_a_short_record_with_its_tail_reads_as_a_long_one():
    dcc = load()
    f = np.logspace(5.5, 8, 80)
    # unity 1.8 MHz (tau 88 ns, the common loop at tt): 150 ns holds under two time constants
    t, probe = step_record(1.8e6, t0=300e-9, stop=1500e-9)
    pm_long, unity_long = dcc.margin(f, dcc.loop_gain(t, probe, 2e-7, 300e-9, f))
    loop = dcc.loop_gain(t, probe, 2e-7, 300e-9, f, stop=450e-9)
    pm, unity = dcc.margin(f, loop)
    assert pm == pytest.approx(pm_long, abs=1.0) and pm == pytest.approx(90.0, abs=2.0)
    assert unity == pytest.approx(1.8e6, rel=0.03)
    k = np.argmin(abs(f - 1e6))
    assert abs(loop[k]) == pytest.approx(1.8, rel=0.05)
    # the record's own end serves as the stop
    kept = t <= 450e-9
    assert dcc.margin(f, dcc.loop_gain(t[kept], probe[kept], 2e-7, 300e-9, f))[0] == pytest.approx(pm, abs=0.1)
    # without its tail the same record reads the margin several degrees off
    dcc.tail = lambda *args: 0.0
    assert abs(dcc.margin(f, dcc.loop_gain(t, probe, 2e-7, 300e-9, f, stop=450e-9))[0] - 90.0) > 4.0


def test_the_tail_beyond_a_stop_ignores_what_follows_it():
    dcc = load()
    f = np.logspace(5.5, 8, 60)
    t, probe = step_record(5e6, t0=300e-9, stop=900e-9)
    later = np.where(t >= 450e-9, 3e-7, 0.0)                      # another loop's step after the stop
    pm, unity = dcc.margin(f, dcc.loop_gain(t, probe + later, 2e-7, 300e-9, f, stop=440e-9))
    assert pm == pytest.approx(90.0, abs=2.0) and unity == pytest.approx(5e6, rel=0.03)
    with pytest.raises(measure.MeasureError):                      # a stop too soon after the step
        dcc.loop_gain(t, probe, 2e-7, 300e-9, f, stop=320e-9)


def test_a_delayed_loop_cut_short_keeps_its_phase():
    dcc = load()
    t, probe = step_record(5e6, delay=10e-9, stop=900e-9)
    f = np.logspace(5.5, 8, 80)
    pm, unity = dcc.margin(f, dcc.loop_gain(t, probe, 2e-7, 300e-9, f, stop=420e-9))
    assert pm == pytest.approx(90.0 - 360.0 * unity * 10e-9, abs=3.0)
    assert unity == pytest.approx(5e6, rel=0.05)


def test_a_response_that_has_not_decayed_raises():
    dcc = load()
    f = np.logspace(5.5, 8, 40)
    t = np.arange(0.0, 600e-9, 1.0 / F_LO / 40.0)
    rising = np.where(t >= 300e-9, 2e-7 * (1 + (t - 300e-9) / 100e-9), 0.0)   # grows: no tail to add
    with pytest.raises(measure.MeasureError):
        dcc.loop_gain(t, rising, 2e-7, 300e-9, f, stop=450e-9)
    ringing = np.where(t >= 300e-9, 2e-7 * np.cos(2 * math.pi * 20e6 * (t - 300e-9)), 0.0)  # never decays
    with pytest.raises(measure.MeasureError):
        dcc.loop_gain(t, ringing, 2e-7, 300e-9, f, stop=450e-9)


def test_a_decaying_drift_before_the_step_is_carried_on_as_the_baseline():
    dcc = load()
    f = np.logspace(5.5, 8, 80)
    t, probe = step_record(1.8e6, t0=300e-9, stop=600e-9)
    drift = 0.1 * 2e-7 * np.exp(-t / 100e-9) * math.exp(2.0)        # 10 % of i0 at 200 ns, decaying
    loop = dcc.loop_gain(t, probe + drift, 2e-7, 300e-9, f, stop=450e-9, before=60e-9)
    pm, unity = dcc.margin(f, loop)
    assert pm == pytest.approx(90.0, abs=2.0) and unity == pytest.approx(1.8e6, rel=0.04)
    dcc.STILL = 1e9                                                   # the mean before the step as the baseline
    pm_mean, _ = dcc.margin(f, dcc.loop_gain(t, probe + drift, 2e-7, 300e-9, f, stop=450e-9, before=60e-9))
    assert abs(pm_mean - 90.0) > 3.0


def test_a_baseline_that_neither_holds_still_nor_decays_raises():
    dcc = load()
    f = np.logspace(5.5, 8, 40)
    t, probe = step_record(5e6, t0=300e-9, stop=600e-9)
    wobble = 0.05 * 2e-7 * np.sin(2 * math.pi * 30e6 * t)            # 5 % of i0, changing sign
    with pytest.raises(measure.MeasureError):
        dcc.loop_gain(t, probe + wobble, 2e-7, 300e-9, f, stop=450e-9, before=60e-9)


def test_a_baseline_that_settles_late_is_carried_on_from_its_last_half():
    dcc = load()
    f = np.logspace(5.5, 8, 80)
    t, probe = step_record(1.8e6, t0=300e-9, stop=600e-9)
    # before the step: a swing that grows for 25 ns and then decays (8 % of i0 at its peak), as the
    # common loop's probe current at ff_cold; the last half of the 60 ns stretch decays alone
    hump = -0.08 * 2e-7 * np.exp(-np.clip(t - 265e-9, 0.0, None) / 100e-9) * np.clip((t - 240e-9) / 25e-9, 0.0, 1.0)
    pm, unity = dcc.margin(f, dcc.loop_gain(t, probe + hump, 2e-7, 300e-9, f, stop=450e-9, before=60e-9))
    assert pm == pytest.approx(90.0, abs=2.0) and unity == pytest.approx(1.8e6, rel=0.04)


def test_a_baseline_whose_last_half_grows_raises():
    dcc = load()
    f = np.logspace(5.5, 8, 40)
    t, probe = step_record(1.8e6, t0=300e-9, stop=600e-9)
    # decays for the first half of the stretch, then grows towards the step
    late = -0.05 * 2e-7 * np.where(t < 270e-9, np.exp(-(t - 240e-9) / 20e-9), math.exp(-1.5) * np.exp((t - 270e-9) / 20e-9))
    with pytest.raises(measure.MeasureError):
        dcc.loop_gain(t, probe + late, 2e-7, 300e-9, f, stop=450e-9, before=60e-9)
