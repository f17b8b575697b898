# murfrontend

murfrontend is a hard macro for IHP SG13G2: the 2.4 GHz receive front end of an IEEE 802.15.4
radio for a wearable patient monitor. It converts the RF input at 2400..2483.5 MHz to a
differential 2.5 MHz IF with a production-trimmed conversion gain of 28 dB, from one 1.08..1.32 V
supply at -20..85 C. Four blocks at transistor level (sg13_lv MOS, rppd, rsil and cap_cmim; lumped
Q = 10 inductors outside the drawn core): a cascode common-source LNA with a current-steering gain
step, a PTAT bias generator with a 4-bit trim of the mixer current, a regenerative LO buffer and a
switched-transconductor mixer whose transconductors run in weak inversion. The mixer core is
drawn (layout/mixer_core.py), DRC-clean, LVS-matched and antenna-clean, and every bench simulates
its extraction (with its MOS fingers merged back into the schematic's instances, every parasitic
capacitor kept: layout/merge_fingers.py).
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

Sign-off run of this step: `.ci/run` on a fresh clone of 320ff7d with ../shared beside it, 85 min on
8 cores (aim of 30 min not met; the LO benches' 450 ns and 1.1 us transients at a 5 ps step and the
trim's 48 runs lead): `signoff/mixer_core.toml` SIGNOFF PASS; `signoff/murfrontend.toml` SIGNOFF
OPEN with two open items, both on the pending list: row lo_edge and fault cmfb_cff_missing. The
mixer core from its extraction, the LNA, bias and LO buffer from their schematics ("extracted"
below); "model" marks the cascade model (its parameters from the same run's sessions of the macro).

| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| cg_tt / cg_corners: CG, high gain, code 8 (chain) | 26.5..29.5 / 22..34 dB | 28.31 | 27.52 | 27.95 | 28.24 | extracted |
| gain_step (chain) | 12..18 dB | 16.51 | 16.01 | 16.37 | 17.03 | extracted |
| power (chain) | <= 9.5 mW at tt | 6.56 | | | | extracted |
| s11_hg / s11_lg | <= -10 dB | -20.6 / -21.5 | -14.4 / -18.6 | -14.5 / -16.8 | -19.2 / -14.5 | extracted |
| lna_nf | <= 5 dB | 3.40 | 3.98 | 3.27 | 3.05 | extracted |
| model_agreement: model against the chain transient | <= 1 dB | 0.004 | 0.054 | 0.007 | 0.036 | model, extracted |
| iip3_lg (model) | >= -13 dBm | -8.73 | -8.88 | -9.02 | -8.20 | model |
| nf_dsb (model, estimate from .noise) | <= 12 dB | 9.19 | 10.13 | 8.85 | 8.89 | model |
| cg_trimmed: code from the model at 27 C, 1.2 V; CG at 1.08/1.32 V, -20/85 C | 26.5..29.5 dB | 27.01..28.07 | 27.02..28.20 | | 27.19..28.18 | extracted, code from the model |
| cg_trimmed_mismatch, 3 seeds, 4 points each | 26.5..29.5 dB | 27.03..28.22 | 26.82..28.34 | | 27.01..28.28 | extracted, code from the model |
| trim_model_error (project row) | <= 0.5 dB | 0.014..0.152 | 0.049..0.151 | | 0.036..0.106 | model, extracted |
| trim_monotonic / trim_monotonic_mismatch | >= 0.02 dB | 0.097 / 0.098..0.104 | 0.056 / 0.058..0.062 | 0.091 | 0.131 | extracted |
| lo_duty (-6 / -9 dBm) | 49..51 % | 50.35..50.39 | 49.89..49.93 | 49.72 | 50.60..50.61 | extracted |
| lo_duty_mismatch / lo_skew_mismatch, 3 seeds | 49..51 % / <= 10 ps | | | 49.43..49.85 / 0.51..5.78 | | extracted |
| lo_skew | <= 10 ps | 8.54 | 1.07 | 4.24 | 7.81 | extracted |
| lo_edge | <= 40 ps | 32.8 | 54.0 | 50.8 | 24.1 | extracted; missed (pending) |
| dcc_loop_stability / dcc_cm_loop_stability | >= 45 deg | 84.8 / 89.7 | 67.2 / 87.3 | 55.6 / 89.3 | 89.6 / 91.4 | extracted |
| startup | <= 5 us | 1.03 | 1.26 | 1.23 | 1.02 | extracted |
| if_offset_mismatch, 3 seeds | <= 20 mV | 2.9..15.2 | | | 7.2..13.6 | extracted |

Trimmed codes (nominal): 6 at tt, 5 at ss, 7 at ff; untrimmed CG at the trim point (model, code 8)
28.34 / 28.61 / 28.28 dB. The other rows (CMFB and bias loops, LO swing, trim reach, mixer
inversion) are met as in the run's report. Stretch rows: nf_dsb_stretch misses at tt and ss_hot
(10.13 dB worst), iip2 reads 9.69 / 28.04 / 21.48 / 12.81 / 66.55 dBm over seeds 1..5 (seeds 1 and 4
miss 14 dBm), cg_untrimmed and power_blocks are met; all listed in signoff/pending. Planted faults:
lna_cex_to_vss (s11_hg) and lna_steer_fingers (iip3_lg, a model figure) are caught, layout_lo_swapped
by LVS; cmfb_cff_missing stays listed (DR-15). Outside CI, on e3a93b8 (the cells of this run
less the LO buffer's common duty loop): the two-tone transistor IIP3 at ss_cold in low gain is -5.55 dBm against
the model's -9.02 dBm (`make iip3`), and the LNA is unconditionally stable from 0.1 to 10 GHz at the
four corners (`make stability`). Datasheet: doc/datasheet.md (its tables and curves from this run);
design notes: doc/design-notes.md; review table: doc/design_review.rst; open items: signoff/pending,
printed by CI.

## Set-up

Tools the project needs on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's
Python with the kit's PCells as `$PYTHON_EXE`, Magic and netgen (for signoff's DRC, LVS and
extraction), make, Python 3.11 or later with its venv module, and `signoff`, the sign-off command.
The Python packages (numpy, pytest, gdstk, matplotlib) come from `requirements.txt`: every make
target that needs them first makes the project's venv in `build/venv` when it is missing (or older
than `requirements.txt`) and then uses it, also for the benches' own scripts. The last line of
`signoff run` decides: only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that all that failed
is on the pending list).

The main job, the whole chain at the typical corner, printing the conversion gain, the gain step
and the power (it draws the mixer core's GDS into build/gds/ and extracts it into build/extracted/
first, since every bench simulates that extraction):

    make chain

The tests, as CI runs them (pytest of the measurement code, the mixer core's layout into
build/gds/, the kit's antenna rules on it (`make antenna`), its extracted IFP/IFN and LOP/LON
capacitances each pair within 2 % (`make caps`), then `signoff run` whole on each configuration in
`signoff/`):

    make test

`.ci/run` installs what a package manager must (make, python3, python3-venv), checks the tools
that are not packages here, and calls `make test`. `make pytest` runs the tests alone; `make bench
BENCH=lna_ac CORNER=ss_cold` runs one bench at one corner; `make ledger RUN=build/signoff/murfrontend`
prints each bench's jobs, CPU-minutes and longest job in one signoff output folder; `make sizes`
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
| `layout/` | `mixer_core.py` (gdstk: the core placed and wired by hand-written coordinates), `pcell.py` (the kit's PCells, one at a time, in KLayout's Python), `plot.py` (the layout picture), `antenna.py` (the kit's antenna deck on the core, which the sign-off does not run), `caps.py` (the extracted pairs' capacitances), `merge_fingers.py` (the extraction that the macro's benches simulate: Magic's MOS fingers merged back into the schematic's instances) |
| `benches/` | plain ngspice decks of the whole macro and their post-scripts (`chain`, `trim_ends`, `trim_steps`, `lna_ac`, `lna_noise`, `startup`, `lo_buffer`, `if_offset`, `mixer_inversion`), `lo_start.spice` (the LO buffer's start near its settled state, from the design's own bias), the loop benches (`cmfb.py`, `bias_loop.py`, `dcc_loop.py` with both duty loops in one run, `core_cmfb.py`), the cascade model's and the trim's command benches (`model_session.py`, the model's one ngspice session of the macro; `model.py`, `model_iip2.py`, `trim.py`, `untrimmed.py`, `chain_transient.py`), `power.py` (power per block), `crossings.py`, and outside CI `iip3_two_tone.py` and `lna_stability.py` |
| `murfrontend/` | the Python package: `measure.py` (tones, S11, NF, loop gain, LO edges, settling), `model.py` (the cascade model: CG, IIP3, IIP2, DSB NF from block figures), `trim.py` (the trim procedure of test engineering, and the die-identity check) |
| `sizing/` | `gmid_sweep.sp` and `gmid.py` (gm/ID tables into `build/gmid/`), one `size_<block>.py` a block |
| `signoff/` | the locked limits (`murfrontend.limits.toml`, `mixer_core.limits.toml`, copies of the project's lock), `murfrontend.toml` (kind models: every row, the core simulated from its extraction), `mixer_core.toml` (kind analog: DRC, LVS, extraction of the drawn core), `pending` |
| `doc/` | `datasheet.md` (the reference manual; its figures tables generated by `datasheet_figures.py`), `plots.py` and the PNG curves it makes, `design-notes.md` (every design failure, cause and fix, with its run, and the sign-off's time ledger), `design_review.rst` (the review table), `ledger.py` (the time ledger of a signoff output folder), `mixer_core_layout.png` |
| `tests/` | pytest cases; `faults/` holds the planted faults (patches applied to a copy) |
