# murfrontend

murfrontend is a hard macro for IHP SG13G2: the 2.4 GHz receive front end of an IEEE 802.15.4
radio for a wearable patient monitor. It converts the RF input at 2400..2483.5 MHz to a
differential 2.5 MHz IF with a production-trimmed conversion gain of 28 dB, from one 1.08..1.32 V
supply at -20..85 C. Four blocks at transistor level (sg13_lv MOS, rppd, rsil and cap_cmim; lumped
Q = 10 inductors outside the drawn core): a cascode common-source LNA with a current-steering gain
step, a PTAT bias generator with a 4-bit trim of the mixer current, a regenerative LO buffer and a
switched-transconductor mixer whose transconductors run in weak inversion. The mixer core is
drawn (layout/mixer_core.py), DRC-clean and LVS-matched, and every bench simulates its extraction.
The topology follows "2.4-GHz Single-ended Input Low-Power
Low-Voltage Active Front-end for ZigBee Applications in 90 nm CMOS" (Fiorelli et al.), Section II.

```
        Lg      +-------------------+  LNAOUT   +------------------------+ IFP
RFIN --(Q10)----|  lna: cascode CS  |--------->|  mixer_core: Cc, M3..M6|----> IF, differential
  (C_dc inside) |  Ls, Cex, Ld||Cd, |          |  own rppd Rd each, LO  |----> IFN (0.5 pF/side
                |  steering M2s     |          |  switches in sources,  |      + 10 kohm load)
                +-------------------+          |  pMOS loads, R-CMFB    |
                  ^ VB1   ^ VCAS   ^ CTRLG     |  with C_ff, C_IF; drawn|
                  |       |            VBMIX ->+------------------------+
  IREF ------> bias: cascoded PTAT mirrors           ^ LOP        ^ LON
  TRIM3..0 --> (currents out: VB1, VCAS,       +------------------------+
               VBMIX = I_u (14 + code),  LO -->| lo_buffer: 50 ohm rppd,|
               VBLN in, VBLP out) ------------>| stage 1 current-defined|
                                               | (VBLN/VBLP replicas),  |
                                               | split + regenerative,  |
                                               | duty-cycle loop        |
                                               +------------------------+
```

Bias is distributed as PTAT currents; each block holds the replica device that turns its current
into a bias voltage, beside the device it biases. CTRLG and TRIM3..TRIM0 are static CMOS levels
that switch transistors directly; the macro has no synthesised logic, hence no logic flow and no
logic fault.

## Results

Every figure below is from `.ci/run` (`make test`) on commit fb29757, in a fresh clone, while
other simulations shared the machine: the mixer core from its extraction (drawn, DRC-clean,
LVS-matched), the LNA, bias and LO buffer from their schematics. Corners tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C). Conversion gain is the
differential IF amplitude at 2.5 MHz over the available amplitude of the 50 ohm source (1.778 mV
at -45 dBm), by a DFT over one whole IF period. That run ended SIGNOFF FAIL on the items marked
"no value" below (two time limits, since raised, and one seed's operating point); every other
failing item is on the pending list. The runs that timed out were rerun alone afterwards with
`signoff sim` (figures in brackets).

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| cg_tt: conversion gain, high gain, code 8 (chain) | 26.5..29.5 dB at tt | 28.11 | | | | met |
| cg_corners: the same, untrimmed, every corner | 22..34 dB | 28.11 | 26.21 | 26.26 | 27.92 | met |
| gain_step: high-gain CG less low-gain CG (chain) | 12..18 dB | 16.19 | 17.58 | 15.79 | 16.65 | met |
| power: supply power, high gain (chain) | <= 9.5 mW at tt | 6.44 | | | | met |
| s11_hg: S11 worst over the band, high gain (lna_ac) | <= -10 dB | -20.6 | -14.4 | -14.5 | -19.1 | met |
| s11_lg: the same, low gain | <= -10 dB | -21.5 | -18.6 | -16.8 | -14.5 | met |
| lna_nf: LNA noise figure at 2.44 GHz (lna_noise) | <= 5 dB | 3.40 | 3.98 | 3.27 | 3.05 | met |
| cmfb_stability: CMFB phase margin, Tian (cmfb) | >= 45 deg | 108.9 | 112.8 | 107.8 | 106.6 | met |
| startup: settling, LO 1 us late (startup) | <= 5 us | 1.34 | 1.60 | 1.51 | no value (1.12 rerun alone) | ff_cold passed its time limit (15 min) under load; raised to 30 min |
| trim_centre: CG at code 8 (chain), project row | 28.0..28.6 dB at tt | 28.11 | | | | met |
| trim_reach_down: CG at code 0 (trim_ends), project row | <= 27.0 dB at tt | 25.95 | | | | met |
| trim_reach_up: CG at code 15 (trim_ends), project row | >= 29.0 dB at tt | 29.10 | | | | met |
| trim_monotonic: smallest step over codes (trim_steps), project row | >= 0.02 dB | 0.102 | 0.061 | 0.096 | 0.137 | met |
| trim_monotonic_mismatch: the same, 3 seeds, tt and ss_hot | >= 0.02 dB | no value (seed 1) | | | | pending: no operating point at tt seed 1 |
| mixer_inversion: gm/ID over the plateau, codes 8 / 15, project row | >= 75 % | 84.6 / 81.7 | 82.4 / 79.1 | 82.0 / 78.6 | 85.9 / 83.3 | met |
| bias_loop_stability: replica loop phase margin, project row | >= 45 deg | 88.0 | 88.6 | 88.2 | 87.3 | met |
| lo_swing, -6 / -9 dBm (lo_buffer), project row | >= 95 % | 106.5 / 106.6 | 107.7 / 107.5 | 111.7 / 111.4 | 105.3 / 105.3 | met |
| lo_duty, -6 / -9 dBm, project row | 49..51 % | 49.94 / 50.07 | 49.64 / 49.56 | 49.23 / 49.21 | 50.26 / 50.28 | met |
| lo_skew, -6 / -9 dBm, project row | <= 10 ps | 6.8 / 6.9 | 2.4 / 3.2 | 4.9 / 6.7 | 5.8 / 6.0 | met |
| lo_edge, -6 / -9 dBm, project row | <= 40 ps | 31.5 / 31.5 | 50.2 / 50.9 | 46.6 / 47.9 | 23.2 / 23.2 | pending: missed at ss, four attempts |
| dcc_loop_stability: duty loop phase margin, project row | >= 45 deg | no value (85.1 rerun alone) | 69.9 | no value (58.4 rerun alone) | 90.4 | tt and ss_cold passed their time limit (20 min) under load; raised to 30 min |
| lo_duty_mismatch, 3 seeds at ss_cold, project row | 49..51 % | | | 48.69..49.51 | | pending: seed 2 |
| lo_skew_mismatch, 3 seeds at ss_cold, project row | <= 10 ps | | | 1.7..12.0 | | pending: seed 2 |
| if_offset_mismatch, 3 seeds at tt and ff_cold, project row | <= 20 mV | no value (seed 1) | | | | pending: no operating point at tt seed 1 |
| cg_trimmed, cg_trimmed_mismatch, model_agreement, iip3_lg, nf_dsb | specification | | | | | not built yet (pending) |

Mixer core alone (`signoff run signoff/mixer_core.toml`, same run): SIGNOFF PASS; DRC 0 errors,
LVS match, 128.7 x 148.8 um (19137 um2), 385.5 fF of wiring; cmfb_core (the CM loop on the
extracted core alone) 106.6..112.8 deg at the four corners; the layout fault layout_lo_swapped is
caught by LVS. Picture: doc/mixer_core_layout.png.

Other figures of the same chain runs: low-gain CG 11.92 / 8.63 / 10.47 / 11.27 dB at tt / ss_hot /
ss_cold / ff_cold. Earlier single-bench runs on the extracted core, before the duty loop, gave the
chain CG 28.36 dB at tt and 27.43 dB at ss_hot (doc/design-notes.md, "Mixer core layout"); with
the loop in, the slow corners read 1.2 dB lower, a cause not isolated yet (pending cg-ss-untrimmed).
The trim reach at tt on the extraction: -2.16 / +0.99 dB about code 8. Planted faults:
`lna_cex_to_vss` is caught by s11_hg; `cmfb_cff_missing` patches the core's schematic, which no
bench simulates once the core is drawn, and stays listed; `layout_lo_swapped` is caught by LVS.
Open items, each with its reason, are in `signoff/pending`; CI prints them. The trim procedure,
the cascade model and their rows, and the datasheet come in the next step. Design notes:
`doc/design-notes.md`; review table: `doc/design_review.rst`.

## Set-up

Tools the project needs: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python with
the kit's PCells as `$PYTHON_EXE`, Magic and netgen (for signoff's DRC, LVS and extraction),
Python 3.11 with numpy and gdstk (pytest for the tests), make, and `signoff`, the sign-off command.
The last line of `signoff run` decides: only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means
that all that failed is on the pending list).

The main job, the whole chain at the typical corner, printing the conversion gain, the gain step
and the power:

    make chain

The tests, as CI runs them (pytest of the measurement code, the mixer core's layout into
build/gds/, then `signoff run` whole on each configuration in `signoff/`):

    make test

`.ci/run` installs what the tests use (a Python venv with numpy, pytest and gdstk) and calls
`make test`. `make bench BENCH=lna_ac CORNER=ss_cold` runs one bench at one corner; `make sizes`
prints every block's sizes with their reasons from the gm/ID tables (`make gmid`); `make gds`
draws the mixer core; `make layout-plot` redraws doc/mixer_core_layout.png; `make crossings`
runs each block's shortest bench at the crossings of the ranges (outside CI; results in the
design notes).

## Layout of the repository

| path | what |
|---|---|
| `cells/` | one block a file (`lna`, `bias`, `lo_buffer`, `mixer_core`, `ind_q10`) and the top `murfrontend.spice`, which only wires them and carries the estimated wire loads between them |
| `layout/` | `mixer_core.py` (gdstk: the core placed and wired by hand-written coordinates), `pcell.py` (the kit's PCells, one at a time, in KLayout's Python), `plot.py` (the layout picture) |
| `benches/` | plain ngspice decks of the whole macro and their post-scripts (`chain`, `trim_ends`, `trim_steps`, `lna_ac`, `lna_noise`, `startup`, `lo_buffer`, `if_offset`, `mixer_inversion`), the loop benches (`cmfb.py`, `bias_loop.py`, `dcc_loop.py`, `core_cmfb.py`), the cascade model's and the trim's command benches (`model_session.py`, the model's one ngspice session of the macro; `model.py`, `model_iip2.py`, `trim.py`, `chain_transient.py`), `power.py` (power per block), `crossings.py`, and outside CI `iip3_two_tone.py` and `lna_stability.py` |
| `murfrontend/` | the Python package: `measure.py` (tones, S11, NF, loop gain, LO edges, settling), `model.py` (the cascade model: CG, IIP3, IIP2, DSB NF from block figures), `trim.py` (the trim procedure of test engineering, and the die-identity check) |
| `sizing/` | `gmid_sweep.sp` and `gmid.py` (gm/ID tables into `build/gmid/`), one `size_<block>.py` a block |
| `signoff/` | the locked limits (`murfrontend.limits.toml`, `mixer_core.limits.toml`, copies of the project's lock), `murfrontend.toml` (kind models: every row, the core simulated from its extraction), `mixer_core.toml` (kind analog: DRC, LVS, extraction of the drawn core), `pending` |
| `doc/` | `datasheet.md` (the reference manual; its figures tables generated by `datasheet_figures.py`), `plots.py` and the PNG curves it makes, `design-notes.md` (every design failure, cause and fix, with its run), `design_review.rst` (the review table), `mixer_core_layout.png` |
| `tests/` | pytest cases; `faults/` holds the planted faults (patches applied to a copy) |
