"""Worst-case picks of the measurement code and the model, each with unequal values in both orders.

A slip that picks the best for the worst, reads a duty from the low time, or pairs a transconductor's
a2 with the other switch's duty gives another figure here.
"""

import math

import numpy as np
import pytest

from murfrontend import measure, model

F_LO = 2442.5e6
PERIOD = 1 / F_LO
VDD = 1.2


def wave(t, rise_at, fall_at, edge, low=0.0, high=VDD, period=PERIOD):
    """A trapezoidal wave that crosses mid-swing upward at rise_at and downward at fall_at, each period.

    Each ramp takes `edge` from low to high (its 10-90 % time is 0.8 edge).
    """
    corners = []
    for k in range(int(t[-1] / period) + 3):
        for cross, rising in ((rise_at + (k - 1) * period, True), (fall_at + (k - 1) * period, False)):
            corners += [(cross - edge / 2, low if rising else high), (cross + edge / 2, high if rising else low)]
    corners.sort()
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


T = np.arange(0, 12e-9, 0.25e-12)


def figures(p, n):
    return measure.square_wave(T, p, n, VDD, F_LO, 2e-9)


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_is_the_high_time_not_the_low_time(duty):
    # 47 % and 53 % lie as far from 50 %: only a high-time reading tells them apart. LON is a clean
    # 50 % wave, so LOP's duty is the worst
    p = wave(T, 0.0, duty * PERIOD, 20e-12)
    n = wave(T, 0.5 * PERIOD, 0.0, 20e-12)
    assert figures(p, n)["duty_pct"] == pytest.approx(100 * duty, abs=0.1)
    # and LON's own, when it is the worst
    assert figures(n, p)["duty_pct"] == pytest.approx(100 * duty, abs=0.1)


@pytest.mark.parametrize("order", ["p", "n"])
def test_swing_worst_is_the_smallest_in_both_orders(order):
    full = wave(T, 0.0, 0.5 * PERIOD, 20e-12)
    short = wave(T, 0.5 * PERIOD, 0.0, 20e-12, low=0.06, high=1.14)   # 90 % of VDD
    p, n = (full, short) if order == "p" else (1.2 - short, 1.2 - full)
    assert figures(p, n)["swing_pct"] == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("order", ["p", "n"])
def test_skew_worst_is_the_largest_in_both_orders(order):
    # LOP rises at 0 and falls at T/2; LON falls 3 ps after LOP's rise and rises 8 ps after LOP's fall
    p = wave(T, 0.0, 0.5 * PERIOD, 20e-12)
    n = wave(T, 0.5 * PERIOD + 8e-12, 3e-12, 20e-12)
    if order == "n":
        # mirrored: the 8 ps pair is now LOP's rise against LON's fall
        p, n = 1.2 - n, 1.2 - p
    assert figures(p, n)["skew_ps"] == pytest.approx(8.0, abs=0.3)


@pytest.mark.parametrize("order", ["p", "n"])
def test_edge_worst_is_the_slowest_in_both_orders(order):
    fast = wave(T, 0.0, 0.5 * PERIOD, 25e-12)
    slow = wave(T, 0.5 * PERIOD, 0.0, 50e-12)
    p, n = (fast, slow) if order == "p" else (slow, fast)
    # 10-90 % of a 0-100 % ramp of 50 ps
    assert figures(p, n)["edge_ps"] == pytest.approx(40.0, abs=0.5)


# ---- the model's IIP2: each transconductor's a2 against its own switch's duty ----

def iip2_figures(a2p, a2n, dp, dn):
    return model.BlockFigures(
        a_lna={"hg": 10.0, "lg": 2.0}, a_lna_iip2=10.0, h_gate=0.5,
        a_static={code: 4.0 for code in range(16)}, k_lo=0.8,
        mixer_poly={"P": (1e-3, a2p, 0.0), "N": (1e-3, a2n, 0.0)},
        lna_poly=(0.02, 0.0, 0.0), h_gs_lna=1.0, if_ratio_iip2=1.0, duty={"P": dp, "N": dn})


@pytest.mark.parametrize("a2p, a2n, dp, dn", [(2.1e-3, 1.9e-3, 0.51, 0.49), (1.9e-3, 2.1e-3, 0.49, 0.51)])
def test_iip2_pairs_each_a2_with_its_own_switch(a2p, a2n, dp, dn):
    # |a2,P D_P - a2,N D_N| = 0.140e-3; paired with the other duty it would be 0.060e-3 (+7.4 dB)
    im2 = abs(a2p * dp - a2n * dn)
    assert im2 == pytest.approx(0.140e-3)
    gate = (2 / math.pi) * 0.8 * 1e-3 / im2
    assert model.iip2_dbm(iip2_figures(a2p, a2n, dp, dn)) == pytest.approx(model.amplitude_dbm(gate / (0.5 * 10.0)))
