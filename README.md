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

Every figure below is from the schematic (no block is drawn yet), from the run
`signoff run signoff/murfrontend.toml` of this commit (CI, `make test`), with corners tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C).
Conversion gain is the differential IF amplitude at 2.5 MHz over the available amplitude of the
50 ohm source (1.778 mV at -45 dBm), by a DFT over one whole IF period.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| cg_tt: conversion gain, high gain, code 8 (chain) | 26.5..29.5 dB at tt | 28.91 | | | | met |
| cg_corners: the same, untrimmed, every corner | 22..34 dB | 28.91 | 28.25 | 28.83 | 28.94 | met |
| gain_step: high-gain CG less low-gain CG (chain) | 12..18 dB | 16.62 | 16.29 | 16.56 | 16.82 | met |
| power: supply power, high gain, LO on, IREF in (chain) | <= 9.5 mW at tt | 7.20 | | | | met |
| s11_hg: S11 worst over 2400..2483.5 MHz, high gain (lna_ac) | <= -10 dB | -20.9 | -14.5 | -14.5 | -18.6 | met |
| s11_lg: the same, low gain (lna_ac) | <= -10 dB | -21.5 | -18.6 | -16.8 | -14.5 | met |
| lna_nf: LNA noise figure at 2.44 GHz, .noise (lna_noise) | <= 5 dB | 3.59 | 4.17 | 3.44 | 3.23 | met |
| cmfb_stability: CMFB phase margin, Tian's method (cmfb) | >= 45 deg | 92.8 | 93.5 | 91.0 | 92.3 | met |
| startup: settling after the supply ramp, LO 1 us late (startup) | <= 5 us | 1.005 | 1.005 | 1.005 | 1.005 | met |
| lo_swing: LOP/LON swing, -6 / -9 dBm (lo_buffer) | >= 95 % | 106.7 / 106.7 | 107.9 / 107.9 | 111.5 / 111.3 | 105.6 / 105.6 | met (project's row) |
| lo_duty: duty, -6 / -9 dBm (lo_buffer) | 48..52 % | 49.50 / 49.33 | 49.56 / 49.07 | 48.41 / 51.95 | 49.56 / 49.57 | met (project's row) |
| lo_skew: crossing skew, -6 / -9 dBm (lo_buffer) | <= 10 ps | 6.6 / 6.6 | 1.6 / 2.7 | 2.3 / 3.0 | 4.0 / 4.0 | met (project's row) |
| lo_edge: 10-90 % edges, -6 / -9 dBm (lo_buffer) | <= 40 ps | 36.6 / 36.6 | 55.3 / 55.9 | 51.1 / 51.5 | 26.7 / 26.7 | missed at ss (pending, project's row) |
| cg_trimmed, cg_trimmed_mismatch, model_agreement, iip3_lg, nf_dsb | specification | | | | | not built yet (pending) |

Other figures of the same chain runs (printed by the chain bench): low-gain CG 12.30 / 11.96 /
12.28 / 12.12 dB and IF common mode 0.606 / 0.425 / 0.461 / 0.791 V at tt / ss_hot / ss_cold /
ff_cold. The lo_duty margin at ss_cold is thin (48.4 % at -6 dBm, 51.95 % at -9 dBm). Planted
faults: `lna_cex_to_vss` (Cex returned to VSS) is caught by s11_hg; `cmfb_cff_missing` is not
caught, since this sizing keeps 82..89 deg without C_ff (listed in `signoff/pending`; see the
design notes).

Open items, each with its reason, are in `signoff/pending`; CI prints them. The trim procedure,
the cascade model and their rows, the mixer core's layout and the datasheet come in later steps.
Design notes: `docs/design-notes.md`; review tables: `docs/review.md` and `doc/design_review.rst`.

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
| `benches/` | plain ngspice decks of the whole macro and their post-scripts (`chain`, `trim_ends`, `trim_steps`, `lna_ac`, `lna_noise`, `startup`, `lo_buffer`, `if_offset`, `mixer_inversion`), the loop benches (`cmfb.py`, `bias_loop.py`, `dcc_loop.py`, `core_cmfb.py`) and `crossings.py` |
| `murfrontend/` | the Python package: `measure.py` (tones, S11, NF, loop gain, LO edges, settling) |
| `sizing/` | `gmid_sweep.sp` and `gmid.py` (gm/ID tables into `build/gmid/`), one `size_<block>.py` a block |
| `signoff/` | the locked limits (`murfrontend.limits.toml`, `mixer_core.limits.toml`, copies of the project's lock), `murfrontend.toml` (kind models: every row, the core simulated from its extraction), `mixer_core.toml` (kind analog: DRC, LVS, extraction of the drawn core), `pending` |
| `doc/` | `design-notes.md` (every design failure, cause and fix, with its run), `design_review.rst` (the review table), `mixer_core_layout.png` |
| `tests/` | pytest cases; `faults/` holds the planted faults (patches applied to a copy) |
