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

Sign-off run of this step: `.ci/run` on a fresh clone of b82a647 with ../shared beside it, 94 min on
8 cores (424 CPU-min; the trim bench's 48 runs take about a quarter): `signoff/mixer_core.toml`
SIGNOFF PASS; `signoff/murfrontend.toml` SIGNOFF OPEN (every failing item on the pending list).
The mixer core from its extraction, the LNA, bias and LO buffer from their schematics; "model"
marks the cascade model (its parameters from the same run's sessions of the whole macro).

| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| cg_tt / cg_corners: CG, high gain, code 8 (chain) | 26.5..29.5 / 22..34 dB | 28.47 | 27.58 | 28.06 | 28.47 | extracted |
| gain_step (chain) | 12..18 dB | 16.47 | 16.01 | 16.36 | 16.68 | extracted |
| power (chain) | <= 9.5 mW at tt | 6.45 | | | | extracted |
| model_agreement: model against the chain transient | <= 1 dB | 0.040 | 0.022 | 0.033 | 0.079 | model, extracted |
| iip3_lg (model) | >= -13 dBm | -8.72 | -8.88 | -9.02 | -8.20 | model |
| nf_dsb (model, estimate from .noise) | <= 12 dB | 9.07 | 10.11 | 8.79 | 8.64 | model |
| cg_trimmed: code from the model at 27 C, 1.2 V; CG at 1.08/1.32 V, -20/85 C | 26.5..29.5 dB | 27.06..28.28 | 26.88..28.19 | | 27.11..28.11 | extracted, code from the model |
| cg_trimmed_mismatch, 3 seeds | 26.5..29.5 dB | 26.85..28.07 | 26.82..28.36 | | 26.98..28.27 | pending: 17 of 36 runs gave no value |
| trim_model_error (project row) | <= 0.5 dB | <= 0.19 | <= 0.14 | | <= 0.25 | model, extracted |

Trimmed codes (nominal): 6 at tt, 4 at ss, 6 at ff; untrimmed CG at the trim point (model) 28.44 /
28.72 / 28.48 dB. The other rows (S11, LNA NF, CMFB, bias and duty loops, start-up 1.03..1.19 us,
LO rows, trim steps and reach) are met as in the run's report, except the listed lo_edge,
lo_duty_mismatch, lo_skew_mismatch and trim_monotonic_mismatch; if_offset_mismatch is now met.
Stretch rows: nf_dsb_stretch misses at ss_hot (10.11 dB), iip2 reads 13.1..49.3 dBm over the seeds
that ran (listed). Planted faults: lna_cex_to_vss (s11_hg) and lna_steer_fingers (iip3_lg, a model
figure) are caught, layout_lo_swapped by LVS; cmfb_cff_missing stays listed (DR-15).
Datasheet: doc/datasheet.md (its generated tables are from a two-corner trial run until regenerated
with `make datasheet` from a sign-off run's folder). Design notes: doc/design-notes.md; review
table: doc/design_review.rst; open items: signoff/pending, printed by CI.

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
design notes). Also outside CI: `make iip3`, the two-tone transistor transient at ss_cold in low
gain (about 35 min, two ngspice runs side by side), and `make stability`, the LNA's stability
factors from 0.1 to 10 GHz; `make plots RUN=...` and `make datasheet RUN=... RUN_LABEL=...` remake
the datasheet's curves and figures tables from one signoff output folder.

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
