"""Cascade model of murfrontend: conversion gain, IIP3, IIP2 and DSB noise figure from block figures
that one ngspice session of the whole macro takes in place, so model and transient simulate one die (DR-8).

    CG(mode, code) = A_lna(mode) x h_gate x (2/pi) x k_LO x Gm(code) R_side(code)
    1/A3^2 = 1/A3,lna^2 + G_lna^2 / A3,mix^2          (amplitudes at RFIN, low gain)
    A2 = (2/pi) k_LO a1 / |a2,P D_P - a2,N D_N|        (at the transconductor gate)
    F_dsb = F_lna + v_n,mix^2 / (2 G_lna^2 k T0 R_s)
"""

import math
from dataclasses import dataclass, field

import numpy as np

from murfrontend import measure

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
TWO_OVER_PI = 2.0 / math.pi


class ModelError(measure.MeasureError):
    """A block figure is missing, non-finite or out of its physical range."""


@dataclass
class BlockFigures:
    # a short transient at a probe tone, moved to the tone and to low gain by the static-lo .ac ratios
    a_lna: dict            # mode 'hg'/'lg' -> |v_pin / A_avail| at the tone, LO running
    a_lna_iip2: float      # the same in high gain at the IIP2 tones (fLO + 11.25 MHz)
    h_gate: float          # |v_gate / v_pin| at RF: Cc against the transconductors' input
    # the if load moves with the current (DR-13)
    a_static: dict         # code -> |v_if / v_gate| at 2.5 MHz, LO held: Gm(code) R_side(code)
    # the same transient, if at flo/100, over (2/pi) times the static gain there: finite edges, the
    # source nodes' settling and both switches' overlap
    k_lo: float            # switched over ideal (2/pi) conversion
    # quasi-static: .dc sweeps with the if held
    mixer_poly: dict       # 'P' (M3, on LOP), 'N' (M4, on LON) -> (a1, a2, a3), A/V^n at the gate
    lna_poly: tuple        # (a1, a2, a3) of the LNA's input device, A/V^n at its gate-source
    h_gs_lna: float        # |v_gs1 / A_avail| at the tone, low gain
    if_ratio_iip2: float   # |Z_IF(11.25 MHz)| / |Z_IF(2.5 MHz)|: the IIP2 tones' IF against the IM2's
    duty: dict = field(default_factory=dict)   # 'P', 'N' -> duty cycle (0..1) of LOP, LON, same transient
    # .noise with the lo held: the clocked mixer's noise is an estimate
    f_lna: float = math.nan                     # LNA noise factor (linear), high gain
    v_n_mix_out: float = math.nan               # IF noise density of the mixer's signal path, V/rtHz

    def check(self, every_code=True, polynomials=True):
        """Raise ModelError unless every figure that the model uses is finite and in its range."""
        positive = {"a_lna hg": self.a_lna.get("hg"), "a_lna lg": self.a_lna.get("lg"),
                    "a_lna_iip2": self.a_lna_iip2, "h_gate": self.h_gate, "k_lo": self.k_lo,
                    "h_gs_lna": self.h_gs_lna, "if_ratio_iip2": self.if_ratio_iip2}
        positive.update({f"a_static code {code}": value for code, value in self.a_static.items()})
        for name, value in positive.items():
            if value is None or not math.isfinite(value) or value <= 0:
                raise ModelError(f"block figure {name} = {value!r}: not a positive number")
        if not 0.3 < self.k_lo < 1.2:
            raise ModelError(f"k_LO = {self.k_lo:.3f}: a switched mixer lies between 0.3 and 1.2 of its ideal")
        if every_code and sorted(self.a_static) != list(range(16)):
            raise ModelError(f"the static gain is known at codes {sorted(self.a_static)}, not 0..15")
        if polynomials and sorted(self.mixer_poly) != ["N", "P"]:
            raise ModelError(f"transconductor polynomials for {sorted(self.mixer_poly)}, not N and P")
        for name, poly in ({**self.mixer_poly, "lna": self.lna_poly} if polynomials else {}).items():
            if len(poly) != 3 or not all(math.isfinite(a) for a in poly) or poly[0] <= 0:
                raise ModelError(f"polynomial {name} = {poly!r}: needs a positive a1 and finite a2, a3")
        return self


def amplitude_dbm(amplitude, resistance=R_SOURCE):
    """Available power in dBm of a peak amplitude across a matched load (inverse of available_amplitude)."""
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise ModelError(f"amplitude {amplitude!r} has no power in dBm")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def taylor(x, y, span, order=5):
    """(a1, a2, a3) of y(x) about x = 0, from a polynomial fit over |x| <= span.

    The fit's higher orders absorb the curvature beyond the cubic, so a1..a3 are the derivatives
    at the operating point (a_n = y^(n)(0) / n!).
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    inside = np.abs(x) <= span
    if inside.sum() < order + 3:
        raise ModelError(f"only {inside.sum()} sweep points within +/-{span:g}: too few for order {order}")
    if not (x[inside].min() < -0.8 * span and x[inside].max() > 0.8 * span):
        raise ModelError("the sweep does not reach both sides of the operating point")
    coefficients = np.polynomial.polynomial.polyfit(x[inside], y[inside], order)
    return tuple(float(a) for a in coefficients[1:4])


# conversion gain

def cg_db(fig, mode="hg", code=8):
    """CG = A_lna(mode) h_gate (2/pi) k_LO Gm(code) R_side(code), in dB over the source's available amplitude."""
    return 20.0 * math.log10(fig.a_lna[mode] * fig.h_gate * TWO_OVER_PI * fig.k_lo * fig.a_static[code])


def if_amplitude(fig, code, tone_dbm=-45.0, mode="hg"):
    """The differential IF peak that the model gives for a tone of tone_dbm: the trim's reading."""
    return measure.available_amplitude(tone_dbm) * 10.0 ** (cg_db(fig, mode, code) / 20.0)


# linearity

def iip3_amplitude(a1, a3):
    """Input IIP3 peak amplitude of i = a1 v + a3 v^3: sqrt(4/3 |a1/a3|)."""
    if a3 == 0:
        return math.inf
    return math.sqrt(4.0 / 3.0 * abs(a1 / a3))


def iip3_dbm(fig, mode="lg", code=8):
    """Chain IIP3 in dBm at RFIN: 1/A3^2 = 1/A3,lna^2 + G_lna^2 / A3,mix^2 (mixer at the pin).

    The mixer's IIP3 is that of its RF transconductor (the switch multiplies by +/-1), the worse of
    M3 and M4, at the gate, moved to the pin by h_gate; the LNA's is that of its input device at its
    gate-source voltage, moved to RFIN by h_gs_lna. The LNA's series feedback through Ls is left out,
    which reads its IIP3 low. The code's degeneration enters through the polynomials only at code 8.
    """
    if code != 8:
        raise ModelError("the transconductors' polynomials are swept at code 8 only")
    a3_mix_gate = min(iip3_amplitude(p[0], p[2]) for p in fig.mixer_poly.values())
    a3_mix_pin = a3_mix_gate / fig.h_gate
    a3_lna = iip3_amplitude(fig.lna_poly[0], fig.lna_poly[2]) / fig.h_gs_lna
    gain = fig.a_lna[mode]
    inverse = 1.0 / a3_lna ** 2 + gain ** 2 / a3_mix_pin ** 2
    return amplitude_dbm(1.0 / math.sqrt(inverse))


def iip2_dbm(fig):
    """IIP2 in dBm at RFIN, high gain, tones at fLO + 10 and fLO + 12.5 MHz (IM2 at 2.5 MHz).

    Each transconductor's a2 v^2 reaches the IF through the DC part of its own switch's drive: the
    differential IM2 current is A^2 (a2,P D_P - a2,N D_N), against the converted tone (2/pi) k_LO a1 A
    at the tones' IF; the IF load's ratio between the tones' IF and 2.5 MHz enters the fundamental.
    """
    (a1p, a2p, _), (a1n, a2n, _) = fig.mixer_poly["P"], fig.mixer_poly["N"]
    im2 = abs(a2p * fig.duty["P"] - a2n * fig.duty["N"])
    a1 = 0.5 * (a1p + a1n)
    if im2 == 0:
        return math.inf
    a2_gate = TWO_OVER_PI * fig.k_lo * a1 * fig.if_ratio_iip2 / im2
    return amplitude_dbm(a2_gate / (fig.h_gate * fig.a_lna_iip2))


# noise

def nf_dsb_db(fig):
    """DSB noise figure (estimate): F = F_lna + v_n,mix^2 / (2 G_lna^2 k T0 R_s), high gain, code 8.

    v_n,mix is the mixer's IF noise referred to its RF pin by the conversion gain h_gate (2/pi) k_LO Gm R_side;
    the 2 counts the source's noise in both sidebands.
    """
    if not (math.isfinite(fig.f_lna) and fig.f_lna >= 1.0):
        raise ModelError(f"LNA noise factor {fig.f_lna!r}: missing or below 1")
    if not (math.isfinite(fig.v_n_mix_out) and fig.v_n_mix_out > 0):
        raise ModelError(f"mixer IF noise {fig.v_n_mix_out!r}: missing or not positive")
    conversion = fig.h_gate * TWO_OVER_PI * fig.k_lo * fig.a_static[8]
    v_n_mix = fig.v_n_mix_out / conversion
    source = BOLTZMANN * T0 * R_SOURCE
    return 10.0 * math.log10(fig.f_lna + v_n_mix ** 2 / (2.0 * fig.a_lna["hg"] ** 2 * source))


def mixer_noise_nv(fig):
    """The mixer's input-referred DSB noise density at its RF pin, nV/rtHz."""
    return 1e9 * fig.v_n_mix_out / (fig.h_gate * TWO_OVER_PI * fig.k_lo * fig.a_static[8])
