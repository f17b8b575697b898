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

Sign-off run of this step: `.ci/run` on a fresh clone of acb2884 with ../shared beside it and an
empty HOME, 26.8 min in all on 8 cores, 185.6 CPU-minutes of simulation, no job over 3.1 min
(time ledger in doc/design-notes.md, "Sign-off time"; the run of e102090 took 82.9 min and ~560
CPU-minutes): `signoff/mixer_core.toml` SIGNOFF PASS; `signoff/murfrontend.toml` SIGNOFF OPEN with
three open items, all on the pending list: rows lo_edge and cg_untrimmed_sigma, fault
cmfb_cff_missing. The mixer core from its extraction (fingers merged back into the schematic's
instances), the LNA, bias and LO buffer from their schematics ("extracted" below); "model" marks the
cascade model, its parameters from the same run's sessions of the macro, each block excited on its own.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| cg_tt / cg_corners: CG, high gain, code 8 (chain) | 26.5..29.5 / 22..34 dB | 28.37 | 27.61 | 28.04 | 28.31 | extracted |
| gain_step (chain) | 12..18 dB | 16.43 | 16.05 | 16.38 | 16.68 | extracted |
| power (chain) | <= 9.5 mW at tt | 7.14 | | | | extracted |
| s11_hg / s11_lg | <= -10 dB | -20.6 / -21.5 | -14.4 / -18.6 | -14.5 / -16.9 | -19.1 / -14.5 | extracted |
| lna_nf | <= 5 dB | 3.41 | 3.98 | 3.27 | 3.05 | extracted |
| model_agreement: model against the chain transient | <= 1 dB | 0.021 | 0.073 | 0.002 | 0.009 | model, extracted |
| iip3_lg (model, in phase; signed sum at tt +1.45) | >= -13 dBm | -1.33 | -3.21 | -4.36 | +0.06 | model |
| nf_dsb (model, estimate from .noise, each device once) | <= 12 dB | 7.41 | 8.28 | 7.09 | 7.04 | model |
| cg_trimmed: code from the model at 27 C, 1.2 V; CG at 1.08/1.32 V, -20/85 C | 26.5..29.5 dB | 27.10..28.16 | 26.90..27.99 | | 27.09..27.98 | extracted, code from the model |
| cg_trimmed_mismatch, 3 seeds, 4 points each | 26.5..29.5 dB | 26.98..28.42 | 26.95..28.29 | | 27.15..28.39 | extracted, code from the model |
| trim_model_error (project row) | <= 0.5 dB | 0.035..0.127 | 0.024..0.197 | | 0.029..0.138 | model, extracted |
| cg_untrimmed_sigma (project row), 8 seeds at the trim point | <= 0.3 dB | 0.304 | | | | model; missed (pending) |
| trim_monotonic / trim_monotonic_mismatch | >= 0.02 dB | 0.098 / 0.099..0.117 | 0.057 / 0.057..0.073 | 0.091 | 0.132 | extracted |
| lo_duty (-6 / -9 dBm) | 49..51 % | 50.32 | 50.17..50.18 | 49.66..49.70 | 50.53..50.55 | extracted |
| lo_duty_mismatch / lo_skew_mismatch, 3 seeds | 49..51 % / <= 10 ps | | | 49.46..49.70 / 1.37..2.81 | | extracted |
| lo_skew | <= 10 ps | 7.83 | 0.74 | 1.57 | 7.07 | extracted |
| lo_edge | <= 40 ps | 32.5 | 51.5 | 47.5 | 23.7 | extracted; missed (pending) |
| dcc_loop_stability / dcc_cm_loop_stability (one run, staggered steps) | >= 45 deg | 83.0 / 88.0 | 73.3 / 87.8 | 69.1 / 88.3 | 84.7 / 89.8 | extracted |
| startup | <= 5 us | 1.01 | 1.02 | 1.02 | 1.01 | extracted |
| if_offset_mismatch, 3 seeds | <= 20 mV | 6.6..16.8 | | | 4.7..13.4 | extracted |

The untrimmed CG at the trim point (model, code 8) reads 27.72..28.47 dB at tt, 28.06..28.73 at ss and
27.68..28.37 at ff over the nominal die and 3 seeds (stretch row cg_untrimmed, met). The other rows
(CMFB and bias loops, LO swing, trim reach 26.26 / 29.38 dB at codes 0 / 15, mixer inversion) are met
as in the run's report. Stretch rows: nf_dsb_stretch (9 dB) is met everywhere; iip2 reads 22.13 /
11.62 / 31.09 / 22.68 / 10.52 dBm over seeds 1..5 (seeds 2 and 5 miss 14 dBm); power_blocks is met;
the misses are listed in signoff/pending. Planted faults: lna_cex_to_vss (s11_hg) and
lna_steer_fingers (iip3_lg, a model figure) are caught, layout_lo_swapped by LVS; cmfb_cff_missing
stays listed (DR-15). The drawn core: 101.51 x 148.70 um, `make antenna` 0 violations, `make caps`
IFP/IFN 55.98 / 55.66 fF and LOP/LON 13.14 / 13.09 fF. Outside CI, on 8a5776d (the cells before
this step's LO buffer and replica changes; design notes, "Cascade model from its blocks", note 7):
the two-tone transistor IIP3 is -5.53 dBm in low gain at ss_cold and -16.54 dBm in high gain at tt
(`make iip3`); the LNA is unconditionally stable from 0.1 to 10 GHz at the four corners (`make
stability`, on e3a93b8). Datasheet: doc/datasheet.md (its tables and curves from this run);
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
design notes). Also outside CI: `make iip3`, the two-tone transistor transients in low gain at
ss_cold and high gain at tt (four ngspice runs of 8 us, two side by side, about 70 min), and `make stability`, the LNA's stability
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
