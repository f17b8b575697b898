"""Cascade model of murfrontend: conversion gain, IIP3, IIP2 and DSB noise figure from block figures
that one ngspice session of the whole macro takes in place, so model and transient simulate one die (DR-8).

    CG(mode, code) = A_lna(mode) x h_gate x (2/pi) x k_LO x Gm(code) R_side(code)
    1/A3^2 = 1/A3,lna^2 + G^2 / A3,mix^2               (amplitudes at RFIN, in phase: the row's figure)
    1/A3^2 = s_lna/A3,lna^2 + s_mix G^2 / A3,mix^2     (the same with each term's sign, for the record)
    A2 = (2/pi) k_LO a1 / |a2,P D_P - a2,N D_N|        (at the transconductor gate)
    F_dsb = F_lna + v_n,mix^2 / (2 G_lna^2 k T0 R_s)

Where each parameter comes from (benches/model_session.py; every block excited on its own):
- A_lna(hg), h_gate: the LNA driven from RFIN by the -45 dBm source with the LO running (the mixer's
  gate current off), read at LNAOUT and at the mixer's gate over 50 LO periods at fLO 51/50, moved to
  the tone by the LO-held .ac ratio between the two frequencies; A_lna(lg) from A_lna(hg) by the
  LO-held .ac ratio of the two modes at the tone.
- k_LO: the mixer driven at its own gate by a test current at fLO 101/100 (the RF source quiet, the
  LO running), IF at fLO/100 over 100 LO periods, over (2/pi) times the LO-held gain at that IF.
- Gm(code) R_side(code): .ac with the LO held, from the same test current, IF over the gate's
  difference from VBMIX, at 2.5 MHz, each code.
- polynomials: .dc sweeps with the LO held and the IF held at its operating point: each RF
  transconductor (its switch on), and the LNA's output current against M1's gate-source voltage in
  each mode; h_gs_lna: the LO-held .ac from RFIN to M1's gate-source.
- noise: .noise with the LO held (each device's total, once); duty: LOP/LON in the session's
  transient after the duty loops settle (bench model_iip2).
The whole-chain transient with the tone at RFIN (benches/chain_transient.py) is the reference that
the model is judged against: none of its figures enter the model.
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
    # the lna from rfin with the lo running, moved to the tone (and to low gain) by lo-held .ac ratios
    a_lna: dict            # mode 'hg'/'lg' -> |v_pin / A_avail| at the tone
    a_lna_iip2: float      # the same in high gain at the IIP2 tones (fLO + 11.25 MHz)
    h_gate: float          # |v_gate / v_pin| at the tone, lo running: Cc against the transconductors' input
    # the if load moves with the current (DR-13)
    a_static: dict         # code -> |v_if / v_gate| at 2.5 MHz, LO held: Gm(code) R_side(code)
    # the mixer from its own gate with the lo running: finite edges, the source nodes' settling and
    # both switches' overlap
    k_lo: float            # switched over ideal (2/pi) conversion
    # quasi-static: .dc sweeps with the if held
    mixer_poly: dict       # 'P' (M3, on LOP), 'N' (M4, on LON) -> (a1, a2, a3), A/V^n at the gate
    lna_poly: dict         # mode -> (a1, a2, a3) of the lna's output current, A/V^n at M1's gate-source
    h_gs_lna: dict         # mode -> |v_gs1 / A_avail| at the tone, lo held
    if_ratio_iip2: float   # |Z_IF(11.25 MHz)| / |Z_IF(2.5 MHz)|: the IIP2 tones' IF against the IM2's
    duty: dict = field(default_factory=dict)   # 'P', 'N' -> duty cycle (0..1) of LOP, LON, lo running
    # .noise with the lo held: the clocked mixer's noise is an estimate
    f_lna: float = math.nan                     # LNA noise factor (linear), high gain
    v_n_mix_out: float = math.nan               # IF noise density of the mixer's signal path, V/rtHz
    record: dict = field(default_factory=dict)  # the session's raw readings, printed for the record

    def check(self, every_code=True, mixer=True, lna=("hg", "lg")):
        """Raise ModelError unless every figure that the model uses is finite and in its range.

        every_code: the static gain at all 16 codes; mixer: both transconductors' polynomials;
        lna: the modes whose lna polynomial must be there.
        """
        positive = {"a_lna hg": self.a_lna.get("hg"), "a_lna lg": self.a_lna.get("lg"),
                    "h_gate": self.h_gate, "k_lo": self.k_lo}
        positive.update({f"h_gs_lna {mode}": self.h_gs_lna.get(mode) for mode in lna})
        positive.update({f"a_static code {code}": value for code, value in self.a_static.items()})
        for name, value in positive.items():
            if value is None or not math.isfinite(value) or value <= 0:
                raise ModelError(f"block figure {name} = {value!r}: not a positive number")
        if not 0.3 < self.k_lo < 1.2:
            raise ModelError(f"k_LO = {self.k_lo:.3f}: a switched mixer lies between 0.3 and 1.2 of its ideal")
        if not 0.3 < self.h_gate < 1.05:
            raise ModelError(f"h_gate = {self.h_gate:.3f}: Cc against the gate lies between 0.3 and 1.05")
        if 8 not in self.a_static:
            raise ModelError("the static gain is not known at code 8")
        if every_code and sorted(self.a_static) != list(range(16)):
            raise ModelError(f"the static gain is known at codes {sorted(self.a_static)}, not 0..15")
        if mixer and sorted(self.mixer_poly) != ["N", "P"]:
            raise ModelError(f"transconductor polynomials for {sorted(self.mixer_poly)}, not N and P")
        polys = {**(self.mixer_poly if mixer else {})}
        for mode in lna:
            if mode not in self.lna_poly:
                raise ModelError(f"no lna polynomial in mode {mode}")
            polys[f"lna {mode}"] = self.lna_poly[mode]
        for name, poly in polys.items():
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


def iip3_terms(fig, mode="lg", code=8):
    """(A3,lna, A3,mix at RFIN, s_lna, s_mix): each stage's IIP3 amplitude referred to RFIN and the
    sign of its a3/a1 (-1 compressive, +1 expansive).

    The mixer's IIP3 is that of its RF transconductor (the switch multiplies by +/-1), the worse of
    M3 and M4, at the gate, moved to the pin by h_gate and to RFIN by the LNA's gain in `mode`; the
    LNA's is that of its output current against M1's gate-source voltage, swept in `mode`, moved to
    RFIN by h_gs_lna. The LNA's series feedback through Ls on its own IM3 is left out, which reads its
    IIP3 low. The code's degeneration enters through the polynomials only at code 8.
    """
    if code != 8:
        raise ModelError("the transconductors' polynomials are swept at code 8 only")
    if mode not in fig.lna_poly:
        raise ModelError(f"no lna polynomial swept in mode {mode}")
    a1_mix, _, a3_mix = min(fig.mixer_poly.values(), key=lambda p: iip3_amplitude(p[0], p[2]))
    a3_mix_rfin = iip3_amplitude(a1_mix, a3_mix) / fig.h_gate / fig.a_lna[mode]
    a1_lna, _, a3_lna = fig.lna_poly[mode]
    a3_lna_rfin = iip3_amplitude(a1_lna, a3_lna) / fig.h_gs_lna[mode]
    return a3_lna_rfin, a3_mix_rfin, math.copysign(1.0, a3_lna / a1_lna), math.copysign(1.0, a3_mix / a1_mix)


def iip3_dbm(fig, mode="lg", code=8):
    """Chain IIP3 in dBm at RFIN, the stages' third-order terms added in phase:
    1/A3^2 = 1/A3,lna^2 + 1/A3,mix^2 (both referred to RFIN, iip3_terms). The row's figure: it
    bounds the chain from below whatever the terms' signs."""
    a3_lna, a3_mix, _, _ = iip3_terms(fig, mode, code)
    return amplitude_dbm(1.0 / math.sqrt(1.0 / a3_lna ** 2 + 1.0 / a3_mix ** 2))


def iip3_signed_dbm(fig, mode="lg", code=8):
    """Chain IIP3 in dBm at RFIN with each stage's term signed: 1/A3^2 = |s_lna/A3,lna^2 + s_mix/A3,mix^2|.

    Terms of opposite sign cancel in part (a compressive mixer behind an expansive LNA); quasi-static
    coefficients, so the stages' phases at RF are taken as equal. Infinite where they cancel exactly.
    """
    a3_lna, a3_mix, s_lna, s_mix = iip3_terms(fig, mode, code)
    inverse = abs(s_lna / a3_lna ** 2 + s_mix / a3_mix ** 2)
    if inverse == 0:
        return math.inf
    return amplitude_dbm(1.0 / math.sqrt(inverse))


def iip2_dbm(fig):
    """IIP2 in dBm at RFIN, high gain, tones at fLO + 10 and fLO + 12.5 MHz (IM2 at 2.5 MHz).

    Each transconductor's a2 v^2 reaches the IF through the DC part of its own switch's drive: the
    differential IM2 current is A^2 (a2,P D_P - a2,N D_N), against the converted tone (2/pi) k_LO a1 A
    at the tones' IF; the IF load's ratio between the tones' IF and 2.5 MHz enters the fundamental.
    """
    for name, value in (("a_lna_iip2", fig.a_lna_iip2), ("if_ratio_iip2", fig.if_ratio_iip2)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"block figure {name} = {value!r}: not a positive number")
    if sorted(fig.duty) != ["N", "P"] or not all(0.0 < d < 1.0 for d in fig.duty.values()):
        raise ModelError(f"duty cycles {fig.duty!r}: need P and N between 0 and 1")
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
