# murfrontend: 2.4 GHz IEEE 802.15.4 receive front end, IHP SG13G2

Reference manual of the hard macro murfrontend: the receive front end of a 2.4 GHz IEEE 802.15.4
radio, from the 50 ohm RF pin to a differential 2.5 MHz IF, with a production-trimmed conversion
gain of 28 dB. Process: IHP SG13G2, sg13_lv MOS with rppd, rsil and cap_cmim passives; the
inductors are lumped models with a Q of 10, outside the drawn core. One supply of 1.08 to 1.32 V,
-20 to 85 C.

Every figure in this manual names the run that made it and says whether it comes from the cascade
model, the schematic or the extracted layout. The figures tables are generated (see "Figures");
the rest follows the cells, the configuration and the design notes.

## Block diagram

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

- LNA (cells/lna.spice): inductively source-degenerated cascode common-source stage with a
  gate-source capacitor Cex across the input device, a tuned load Ld || Cd, and a steering device
  M2s beside the cascode that, with CTRLG low, takes part of the cascode current to VDD (the
  low-gain step). The input device's bias is the same in both modes, so the input match holds.
- Bias (cells/bias.spice): cascoded mirrors of the PTAT reference IREF. It sends bias currents to
  the other blocks, each of which holds the replica that turns its current into a bias voltage.
  TRIM3..TRIM0 set the mixer's current I_u (14 + code) through binary-weighted branches.
- LO buffer (cells/lo_buffer.spice): 50 ohm rppd termination, a current-defined CMOS first stage
  whose nMOS and pMOS gates are AC-coupled separately, a split second stage with a cross-coupled
  regenerative pair, and two duty-cycle correction loops on LOP and LON: one on
  their difference, one on their common part against 0.508 VDD.
- Mixer core (cells/mixer_core.spice, drawn by layout/mixer_core.py): differential
  switched-transconductor mixer; transconductors M3..M6 in weak inversion, each with its own rppd
  source resistor, LO switches in their sources, pMOS loads with resistive common-mode feedback
  (C_ff across each CMFB resistor) and C_IF across IFP and IFN, split into two cross-connected
  halves. It is the only drawn block: 101.51 x 148.70 um (15095 um2, `make gds`), DRC-clean and
  LVS-matched in `signoff run signoff/mixer_core.toml`, antenna-clean by the kit's deck (`make
  antenna`), IFP/IFN and LOP/LON each matched within 2 % in extracted capacitance (`make caps`), all
  in the sign-off run that the figures below name; every bench of the macro simulates its
  extraction, with Magic's MOS fingers merged back into the schematic's instances
  (layout/merge_fingers.py).

## Pins

Subcircuit `murfrontend` (cells/murfrontend.spice), ports in this order:
`VDD VSS RFIN LO IREF CTRLG TRIM3 TRIM2 TRIM1 TRIM0 IFP IFN`.

| pin | kind | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V; one supply for every block |
| VSS | ground | |
| RFIN | RF input | 50 ohm matched over 2400 to 2483.5 MHz; DC-blocked on chip. The benches add 100 fF of pad, ESD and routing at the pin |
| LO | RF input | single-ended sine at 2442.5 MHz, -6 dBm available from 50 ohm (158 mV peak on the on-chip 50 ohm rppd termination to VSS) |
| IREF | current input | PTAT reference current sunk by the macro: 10 uA x T / 300.15 K, from a source fed by VDD |
| CTRLG | static CMOS input | 1 (VDD) = high gain; 0 (VSS) = low gain, steering on |
| TRIM3..TRIM0 | static CMOS inputs | binary trim code of the mixer current, TRIM3 the MSB; centre code 8 (1000) |
| IFP, IFN | IF output | differential 2.5 MHz IF; common mode near VDD/2, set inside by resistive CMFB |

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V | |
| temperature | -20 | 27 | 85 | C | |
| IREF | | 10 x T / 300.15 K | | uA | PTAT, sunk by the macro; 8.43 uA at -20 C, 11.93 uA at 85 C |
| RF band | 2400 | | 2483.5 | MHz | |
| LO frequency | | 2442.5 | | MHz | the conversion benches' fLO; test tone at fLO + 2.5 MHz |
| LO level, available from 50 ohm | -9 | -6 | | dBm | the buffer still squares at -9 dBm (bench lo_buffer, rows lo_swing, lo_duty) |
| CTRLG, TRIM levels | VSS | | VDD | | static CMOS levels from the host's register file |
| IF load, per side to VSS | | 0.5 | | pF | the next stage's input |
| IF load, differential | | 10 | | kohm | |

Corners of the runs: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, passives wcs), ss_cold (1.08 V,
-20 C, passives wcs), ff_cold (1.32 V, -20 C, passives bcs), from the locked
signoff/murfrontend.limits.toml. Mismatch runs use fixed seeds.

## Modes and trim

- Gain: CTRLG = 1 is high gain, CTRLG = 0 low gain; the step (row gain_step) is 12 to 18 dB at
  every corner. S11 is held in both modes.
- Trim: TRIM3..TRIM0 set the mixer current I_u (14 + code). A die is trimmed at 27 C and 1.2 V
  towards 28 dB of high-gain CG, reading only the IF amplitude of a -45 dBm tone; the code is then
  static. The gain at each code is in the curve trim_gain.png and the rows trim_centre,
  trim_reach_down, trim_reach_up and trim_monotonic; the trimmed rows are cg_trimmed and
  cg_trimmed_mismatch.
- Conversion gain (CG) is the differential IF amplitude at 2.5 MHz over the available amplitude of
  the 50 ohm source (1.778 mV at -45 dBm), by a DFT over one whole IF period.

## Logic

The macro has no synthesised logic. CTRLG and TRIM3..TRIM0 are static levels from the host's
register file and switch transistors directly (one inverter each where a complement is needed),
hence no logic flow, no timing sign-off and no logic fault.

## Figures

The tables and curves between the marker lines are generated from one signoff output folder:
`make datasheet RUN=build/signoff/murfrontend RUN_LABEL="..."` (doc/datasheet_figures.py) and
`make plots RUN=build/signoff/murfrontend` (doc/plots.py). The run they name is the one that made
them, until a sign-off run's output replaces it.

<!-- figures: begin; generated by doc/datasheet_figures.py, edit the generator, not this part -->

Generated by doc/datasheet_figures.py from the run folder `/tmp/ci2/x/main/build/signoff/murfrontend`.

Run: the sign-off run of commit acb2884 (.ci/run on a fresh clone with ../shared beside it, 26.8 min on 8 cores, 185.6 CPU-minutes; build/signoff/murfrontend is that clone's folder).

Each row is held at every corner and seed it lists; min and max are over them, typ is the
plain tt corner (two values where the bench prints one a case, such as the LO at -6 and
-9 dBm). Source: what was simulated ('core extracted': the drawn mixer core from its
extraction, the LNA, bias and LO buffer from their schematics; 'model': the cascade model,
its parameters from the same run).

### Specification and project rows

| row | figure | limit | min | typ (tt) | max | unit | where | source | status |
|---|---|---|---|---|---|---|---|---|---|
| cg_tt | Conversion gain, high gain, centre trim code, typical (whole-chain transient) (chain.cg_db) | 26.5..29.5 | 28.37 | 28.37 | 28.37 | dB | tt | transistors, core extracted | met |
| cg_corners | Conversion gain, high gain, centre trim code, before trim: the untrimmed spread (whole-chain transient) (chain.cg_db) | 22..34 | 27.61 | 28.37 | 28.37 | dB | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| gain_step | Low-gain step: high-gain CG less low-gain CG (whole-chain transients) (chain.gain_step_db) | 12..18 | 16.05 | 16.43 | 16.68 | dB | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| power | Supply power, high gain, LO running, reference current included (transient average) (chain.power_mw) | <= 9.5 | 7.139 | 7.139 | 7.139 | mW | tt | transistors, core extracted | met |
| cg_trimmed | Conversion gain, high gain, after trim at 27 C and 1.2 V (code from the model, confirmed by a transistor transient) (trim.cg_db) | 26.5..29.5 | 26.9 |  | 28.16 | dB | tt, ss_hot, ff_cold; 4 supply/temperature points | transistors, code from the model | met |
| cg_trimmed_mismatch | Conversion gain after trim, each process corner and mismatch seed (trim.cg_db) | 26.5..29.5 | 26.95 |  | 28.42 | dB | tt, ss_hot, ff_cold; 36 seeded runs; 4 supply/temperature points | transistors, code from the model | met |
| cg_untrimmed | Untrimmed spread: the trim search's first reading, centre code at 27 C and 1.2 V (model) (trim.cg_untrimmed_db) | 26.5..29.5 (stretch) | 27.68 |  | 28.73 | dB | tt, ss_hot, ff_cold; 36 seeded runs; 4 supply/temperature points | model | met (stretch) |
| s11_hg | S11 at RFIN, worst over 2400 to 2483.5 MHz, high gain (lna_ac.s11_hg_db) | <= -10 | -20.59 | -20.59 | -14.44 | dB | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| s11_lg | S11 at RFIN, worst over 2400 to 2483.5 MHz, low gain (lna_ac.s11_lg_db) | <= -10 | -21.47 | -21.47 | -14.51 | dB | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| lna_nf | LNA noise figure, high gain, 2.44 GHz, .noise with the source at 290 K, loaded by the mixer (lna_noise.nf_db) | <= 5 | 3.051 | 3.406 | 3.979 | dB | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| cmfb_stability | Phase margin of the mixer's resistive common-mode feedback loop (cmfb.phase_margin_deg) | >= 45 | 106.4 | 108.8 | 112.6 | deg | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| startup | Start-up: from the end of a 1 us supply ramp, with the LO arriving 1 us later, until bias currents and IF common mode are within 2 % of final and LOP/LON swing rail to rail (startup.settle_us) | <= 5 | 1.005 | 1.005 | 1.02 | us | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| model_agreement | Model CG against one whole-chain transistor transient, high gain, centre code (model.cg_error_db) | <= 1 | 0.0017 | 0.0206 | 0.073 | dB | tt, ss_hot, ss_cold, ff_cold | model against transistors | met |
| iip3_lg | Low-gain IIP3, tones at fLO + 2.2 and fLO + 2.8 MHz (model) (model.iip3_lg_dbm) | >= -13 | -4.355 | -1.331 | 0.059 | dBm | tt, ss_hot, ss_cold, ff_cold | model | met |
| nf_dsb | DSB noise figure at 2.5 MHz, high gain (model; an estimate from .noise, as the mixer is clocked) (model.nf_dsb_db) | <= 12 | 7.041 | 7.407 | 8.28 | dB | tt, ss_hot, ss_cold, ff_cold | model (estimate from .noise) | met |
| nf_dsb_stretch | DSB noise figure at 2.5 MHz, stretch (model; estimate from .noise) (model.nf_dsb_db) | <= 9 (stretch) | 7.041 | 7.407 | 8.28 | dB | tt, ss_hot, ss_cold, ff_cold | model (estimate from .noise) | met (stretch) |
| iip2 | IIP2, high gain, tones at fLO + 10 and fLO + 12.5 MHz, worst seed (model) (model_iip2.iip2_dbm) | >= 14 (stretch) | 10.52 |  | 31.09 | dBm | tt; 5 seeded runs | model | missed (stretch) |
| lo_swing | LOP/LON peak-to-peak swing as a share of VDD, LO at -6 and at -9 dBm (lo_buffer.swing_pct) | >= 95 | 105.1 | 106.1 / 106.1 | 110.9 | % | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| lo_duty | LOP/LON duty cycle (time above VDD/2), LO at -6 and at -9 dBm, duty loop settled (DR-12: 50 +/- 1 %) (lo_buffer.duty_pct) | 49..51 | 49.66 | 50.32 / 50.32 | 50.55 | % | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| lo_skew | LOP/LON crossing skew at VDD/2, worst of both edges, LO at -6 and at -9 dBm (lo_buffer.skew_ps) | <= 10 | 0.6321 | 7.829 / 7.777 | 7.829 | ps | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| lo_edge | LOP/LON 10-90 % rise and fall time, slowest, LO at -6 and at -9 dBm (lo_buffer.edge_ps) | <= 40 | 23.67 | 32.47 / 32.47 | 51.48 | ps | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | missed |
| dcc_loop_stability | Phase margin of the LO buffer's differential duty loop (LOP against LON), LO at -9 dBm: loop gain by a current step injected at the error amplifier's output (VC) in a transient (bench docstring) (dcc_loop.phase_margin_deg) | >= 45 | 69.1 | 83.04 | 84.7 | deg | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| dcc_cm_loop_stability | Phase margin of the LO buffer's common duty loop (LOP and LON against 0.508 VDD), LO at -9 dBm: the same current step at its amplifier's output (VCM), later in the same transient (dcc_loop.cm_phase_margin_deg) | >= 45 | 87.83 | 88 | 89.83 | deg | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| trim_centre | Conversion gain at the centre code 8, high gain: a typical die trims near the middle of the codes (DR-6, DR-11) (chain.cg_db) | 28..28.6 | 28.37 | 28.37 | 28.37 | dB | tt | transistors, core extracted | met |
| trim_reach_down | Conversion gain at code 0, high gain: at least 1 dB of reach below 28 dB (trim_ends.cg_code0_db) | <= 27 | 26.26 | 26.26 | 26.26 | dB | tt | transistors, core extracted | met |
| trim_reach_up | Conversion gain at code 15, high gain: at least 1 dB of reach above 28 dB (trim_ends.cg_code15_db) | >= 29 | 29.38 | 29.38 | 29.38 | dB | tt | transistors, core extracted | met |
| mixer_inversion | gm/ID of the conducting mixer transconductors as a share of the same device's weak-inversion plateau (1/100 of the current density), codes 8 and 15 (mixer_inversion.inversion_pct) | >= 75 | 78.4 | 84.69 / 81.82 | 86 | % | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| bias_loop_stability | Phase margin of the mixer's bias replica loop (Mr, Mpr, Mpm, Mx, Ms on VBMIX), Tian's double injection at the gate of Ms (bias_loop.phase_margin_deg) | >= 45 | 103.1 | 103.6 | 104.2 | deg | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| trim_monotonic | Smallest rise of the mixer's gain from one trim code to the next, codes 0..15 (static-LO .ac from the transconductors' gate, over v(rfg) - v(vbmix), to the IF) (trim_steps.min_step_db) | >= 0.02 | 0.0568 | 0.0981 | 0.1319 | dB | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted | met |
| trim_monotonic_mismatch | Smallest rise of the mixer's gain from one trim code to the next, each mismatch seed (trim_steps.min_step_db) | >= 0.02 | 0.0572 |  | 0.1173 | dB | tt, ss_hot; 6 seeded runs | transistors, core extracted | met |
| lo_duty_mismatch | LOP/LON duty cycle at -6 and -9 dBm, each mismatch seed (limits of the tightened lo_duty) (lo_buffer.duty_pct) | 49..51 | 49.45 |  | 49.7 | % | ss_cold; 3 seeded runs | transistors, core extracted | met |
| lo_skew_mismatch | LOP/LON crossing skew at -6 and -9 dBm, each mismatch seed (lo_buffer.skew_ps) | <= 10 | 1.369 |  | 2.814 | ps | ss_cold; 3 seeded runs | transistors, core extracted | met |
| if_offset_mismatch | IF differential DC offset, magnitude, LO at -6 dBm, no RF, high gain, code 8, each mismatch seed (if_offset.offset_mv) | <= 20 | 4.732 |  | 16.83 | mV | tt, ff_cold; 6 seeded runs | transistors, core extracted | met |
| cg_untrimmed_sigma | Spread (1 sigma over mismatch seeds) of the model's CG at code 8 at the trim point: the trim's first reading (R-13) (untrimmed.cg_untrimmed_db) | <= 0.3 | 0.3041 |  | 0.3041 | dB | tt, | transistors, core extracted | missed |
| trim_model_error | The model's CG at the trimmed code against the confirming transient, at the point's supply and temperature (trim.trim_model_error_db) | <= 0.5 | 0.0237 |  | 0.1974 | dB | tt, ss_hot, ff_cold; 4 supply/temperature points | model against transistors | met |
| power_blocks | Supply power, high gain, summed over the blocks' own VDD pins plus the reference current (datasheet's power per block) (power.p_total_mw) | <= 9.5 (stretch) | 7.138 | 7.138 | 7.138 | mW | tt | transistors, core extracted | met (stretch) |

### Datasheet figures beyond the rows

| figure | what | min | typ (tt) | max | unit | where | source |
|---|---|---|---|---|---|---|---|
| chain.cg_lg_db | Conversion gain, low gain, code 8 | 11.56 | 11.95 | 11.95 | dB | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted |
| chain.if_cm_v | IF common mode, high gain (mean of v(IFP), v(IFN) over the last IF period) | 0.4046 | 0.5852 | 0.7701 | V | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted |
| chain.lo_leak_dbm | LO leakage at RFIN, high gain (fLO tone into the 50 ohm source) | -116 | -91.88 | -91.88 | dBm | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted |
| chain.lo_leak_lg_dbm | LO leakage at RFIN, low gain | -135.5 | -109.9 | -109.9 | dBm | tt, ss_hot, ss_cold, ff_cold | transistors, core extracted |
| power.p_lna_mw | Supply power of the LNA (its VDD pin), high gain | 2.257 | 2.257 | 2.257 | mW | tt | transistors, core extracted |
| power.p_bias_mw | Supply power of the bias block (currents into the other blocks' replicas included) | 0.5435 | 0.5435 | 0.5435 | mW | tt | transistors, core extracted |
| power.p_lo_mw | Supply power of the LO buffer, LO at -6 dBm | 3.996 | 3.996 | 3.996 | mW | tt | transistors, core extracted |
| power.p_mix_mw | Supply power of the mixer core | 0.3295 | 0.3295 | 0.3295 | mW | tt | transistors, core extracted |
| power.p_iref_mw | Reference current IREF times VDD (the bench's PTAT source) | 0.012 | 0.012 | 0.012 | mW | tt | transistors, core extracted |
| power.p_total_mw | Sum of the above: the supply power in the chain's conditions | 7.138 | 7.138 | 7.138 | mW | tt | transistors, core extracted |

Trim code chosen, untrimmed CG (model) and trimmed CG (transistors) (bench trim):

| where | code | cg_untrimmed_db | cg_db |
|---|---|---|---|
| tt temp=-20 vdd=1.08 | 6 | 28.39 | 27.29 |
| tt temp=-20 vdd=1.08 sample 1 | 10 | 27.72 | 27.38 |
| tt temp=-20 vdd=1.08 sample 2 | 5 | 28.47 | 27.05 |
| tt temp=-20 vdd=1.08 sample 3 | 7 | 28.29 | 27.41 |
| tt temp=-20 vdd=1.32 | 6 | 28.39 | 28.16 |
| tt temp=-20 vdd=1.32 sample 1 | 10 | 27.72 | 28.27 |
| tt temp=-20 vdd=1.32 sample 2 | 5 | 28.47 | 27.75 |
| tt temp=-20 vdd=1.32 sample 3 | 7 | 28.29 | 28.23 |
| tt temp=85 vdd=1.08 | 6 | 28.39 | 27.1 |
| tt temp=85 vdd=1.08 sample 1 | 10 | 27.72 | 27.35 |
| tt temp=85 vdd=1.08 sample 2 | 5 | 28.47 | 26.98 |
| tt temp=85 vdd=1.08 sample 3 | 7 | 28.29 | 27.29 |
| tt temp=85 vdd=1.32 | 6 | 28.39 | 28.08 |
| tt temp=85 vdd=1.32 sample 1 | 10 | 27.72 | 28.42 |
| tt temp=85 vdd=1.32 sample 2 | 5 | 28.47 | 27.88 |
| tt temp=85 vdd=1.32 sample 3 | 7 | 28.29 | 28.31 |
| ss_hot temp=-20 vdd=1.08 | 4 | 28.7 | 27.22 |
| ss_hot temp=-20 vdd=1.08 sample 1 | 8 | 28.06 | 27.35 |
| ss_hot temp=-20 vdd=1.08 sample 2 | 4 | 28.73 | 27.16 |
| ss_hot temp=-20 vdd=1.08 sample 3 | 5 | 28.6 | 27.36 |
| ss_hot temp=-20 vdd=1.32 | 4 | 28.7 | 27.99 |
| ss_hot temp=-20 vdd=1.32 sample 1 | 8 | 28.06 | 28.19 |
| ss_hot temp=-20 vdd=1.32 sample 2 | 4 | 28.73 | 28.01 |
| ss_hot temp=-20 vdd=1.32 sample 3 | 5 | 28.6 | 28.16 |
| ss_hot temp=85 vdd=1.08 | 4 | 28.7 | 26.9 |
| ss_hot temp=85 vdd=1.08 sample 1 | 8 | 28.06 | 27.19 |
| ss_hot temp=85 vdd=1.08 sample 2 | 4 | 28.73 | 26.95 |
| ss_hot temp=85 vdd=1.08 sample 3 | 5 | 28.6 | 27.1 |
| ss_hot temp=85 vdd=1.32 | 4 | 28.7 | 27.93 |
| ss_hot temp=85 vdd=1.32 sample 1 | 8 | 28.06 | 28.29 |
| ss_hot temp=85 vdd=1.32 sample 2 | 4 | 28.73 | 27.97 |
| ss_hot temp=85 vdd=1.32 sample 3 | 5 | 28.6 | 28.18 |
| ff_cold temp=-20 vdd=1.08 | 6 | 28.32 | 27.21 |
| ff_cold temp=-20 vdd=1.08 sample 1 | 10 | 27.68 | 27.3 |
| ff_cold temp=-20 vdd=1.08 sample 2 | 6 | 28.37 | 27.19 |
| ff_cold temp=-20 vdd=1.08 sample 3 | 7 | 28.22 | 27.33 |
| ff_cold temp=-20 vdd=1.32 | 6 | 28.32 | 27.84 |
| ff_cold temp=-20 vdd=1.32 sample 1 | 10 | 27.68 | 28.13 |
| ff_cold temp=-20 vdd=1.32 sample 2 | 6 | 28.37 | 27.8 |
| ff_cold temp=-20 vdd=1.32 sample 3 | 7 | 28.22 | 28.08 |
| ff_cold temp=85 vdd=1.08 | 6 | 28.32 | 27.09 |
| ff_cold temp=85 vdd=1.08 sample 1 | 10 | 27.68 | 27.38 |
| ff_cold temp=85 vdd=1.08 sample 2 | 6 | 28.37 | 27.15 |
| ff_cold temp=85 vdd=1.08 sample 3 | 7 | 28.22 | 27.31 |
| ff_cold temp=85 vdd=1.32 | 6 | 28.32 | 27.98 |
| ff_cold temp=85 vdd=1.32 sample 1 | 10 | 27.68 | 28.39 |
| ff_cold temp=85 vdd=1.32 sample 2 | 6 | 28.37 | 28 |
| ff_cold temp=85 vdd=1.32 sample 3 | 7 | 28.22 | 28.28 |

IIP2, high gain, tones at fLO + 10 and fLO + 12.5 MHz (model) (bench model_iip2):

| where | iip2_dbm |
|---|---|
| tt sample 1 | 22.13 |
| tt sample 2 | 11.62 |
| tt sample 3 | 31.09 |
| tt sample 4 | 22.68 |
| tt sample 5 | 10.52 |

### Curves

![cg_trimmed](cg_trimmed.png)

cg_trimmed.png: Trimmed CG over supply and temperature (bench trim, core extracted). Made by `make plots` from the run folder `build/signoff/murfrontend`.

![if_output](if_output.png)

if_output.png: v(IFP) - v(IFN) over the last IF period at tt, high gain, code 8, -45 dBm at fLO + 2.5 MHz (bench chain, transient, core extracted). Made by `make plots` from the run folder `build/signoff/murfrontend`.

![lo_waveforms](lo_waveforms.png)

lo_waveforms.png: LOP and LON over the last 4 LO periods at ss_cold, LO at -6 dBm (bench lo_buffer, transient, core extracted). Made by `make plots` from the run folder `build/signoff/murfrontend`.

![s11](s11.png)

s11.png: S11 at RFIN over 1.9..3.0 GHz, high gain (solid) and low gain (dashed), corners tt, ss_hot, ss_cold, ff_cold (bench lna_ac, .ac, core extracted). Made by `make plots` from the run folder `build/signoff/murfrontend`.

![trim_gain](trim_gain.png)

trim_gain.png: Mixer gain from the transconductors' gate to the IF at 2.5 MHz over trim code, static-LO .ac (bench trim_steps, core extracted), runs tt, ss_hot, ss_cold, ff_cold, ss_hot_sample_1, ss_hot_sample_2, ss_hot_sample_3, tt_sample_1, tt_sample_2, tt_sample_3; the conversion gain moves with it (2/pi of it for ideal switches). Made by `make plots` from the run folder `build/signoff/murfrontend`.

<!-- figures: end -->

LNA stability in the macro (`make stability STAB_CORNERS="tt ss_cold"`, then `"ss_hot ff_cold"`, on
commit e3a93b8: benches/lna_stability.py, S-parameters by .ac from RFIN to the LNA's output with the
mixer on it, LO at rest, LNA schematic, mixer core extracted). Rollett's K and Edwards-Sinsky mu,
minimum over 0.1 to 10 GHz, with the frequency of the minimum; |Delta| at K's minimum:

| corner | mode | K min | at GHz | abs(Delta) | mu min | at GHz |
|---|---|---|---|---|---|---|
| tt | high gain | 36.9 | 1.45 | 0.595 | 1.122 | 10.0 |
| tt | low gain | 2263 | 1.58 | 0.577 | 1.102 | 10.0 |
| ss_cold | high gain | 41.7 | 1.38 | 0.603 | 1.108 | 10.0 |
| ss_cold | low gain | 2653 | 1.51 | 0.586 | 1.089 | 10.0 |
| ss_hot | high gain | 35.8 | 1.51 | 0.569 | 1.108 | 10.0 |
| ss_hot | low gain | 1972 | 1.58 | 0.559 | 1.088 | 10.0 |
| ff_cold | high gain | 38.5 | 1.38 | 0.612 | 1.137 | 10.0 |
| ff_cold | low gain | 2540 | 1.51 | 0.604 | 1.117 | 10.0 |

mu stays above 1 at every frequency of the sweep (its minimum is above 1), which alone makes the LNA
unconditionally stable from 0.1 to 10 GHz in both modes at the four corners; K stays above 1 as well.
mu's minimum lies at the sweep's top, 10 GHz, so the sweep does not show where mu is least.

## Linearity and comparison

High-gain IIP3: -16.54 dBm from the two-tone transistor transient at tt, -39 dBm per tone (`make iip3`
on 8a5776d, mixer core extracted; the cells before this run's LO buffer and replica changes, design
notes "Cascade model from its blocks", note 7), the mixer's share the larger; the model of the run
named above reads -17.17 dBm (in phase). Low-gain IIP3: -5.53 dBm from the same command at ss_cold,
the model -4.36 dBm at ss_cold (row iip3_lg, at least -13 dBm).

Figure of merit of "2.4-GHz Single-ended Input Low-Power Low-Voltage Active Front-end for ZigBee
Applications in 90 nm CMOS" (Section IV, Table II), FOM = G IIP3 f / ((F - 1) P), G the voltage
gain in V/V, IIP3 in mW, f in MHz, F the noise factor and P in mW. High gain at tt: G from CG 28.37 dB
(chain, core extracted), IIP3 -16.54 dBm (two-tone, transistors, 8a5776d), F from nf_dsb 7.41 dB
(model, an estimate from .noise), P 7.14 mW (chain), f 2442.5 MHz: FOM 44.2 MHz, against the
85.7 MHz that paper's Table II gives its measured front end in high gain (CG 30 dB, NF 7.5 dB, IIP3
-16.2 dBm, 4.68 mW). The difference is mostly power: this macro's LO buffer alone takes 3.9 mW.

## Layout

![mixer core layout](mixer_core_layout.png)

mixer_core_layout.png: the drawn mixer core (layout/mixer_core.py, picture by `make layout-plot`),
101.51 x 148.70 um. Transconductors interdigitated common-centroid with dummies, switches and pMOS
loads mirrored, CMFB resistors interdigitated with dummy ends, the IF passives (C_ff, the two C_IF
halves) in a band mirrored about the core's vertical axis, Cc as cmim, guard rings; VDD and VSS
straps and via arrays sized by the kit's current rules for at least twice their DC current, VSS
reaching both tap rows (design notes, "Mixer core layout: supplies, IF symmetry, antenna").

## Open items

Every row not met and every part not built yet stands in signoff/pending with its reason and best
figure; the status column of the figures table shows each row's state in the run it names.
