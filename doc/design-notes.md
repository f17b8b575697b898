# murfrontend design notes

Each design failure met while building the blocks, with its cause and fix, and the measured times
that the CI budget rests on. Figures name the run that made them and say schematic or extracted:
the sections up to "Crossings" were run on the schematic (before the mixer core was drawn); from
"Mixer core layout" on, the core's extraction unless marked schematic. The review cases (DR-n,
S-n, R-n) are in doc/design_review.rst.

## LNA (cells/lna.spice)

Runs: block decks with the LNA alone, loaded by 120 fF || 20 kohm at LNAOUT (a stand-in for the
mixer's RF input), bench-side 20 uA PTAT sources on VB1 and VCAS, at tt, ss_cold, ss_hot, ff_cold.

1. VCAS over its compliance and gain drifting with temperature. Cause: an L = 0.2 um cascode with
   VCAS made by an M2-replica diode on an rppd resistor reached 0.806 V at ss_hot (limit VDD - 0.3 V
   = 0.78 V), and M1's VDS followed temperature (0.15..0.28 V), for +0.7 dB of gain drift and
   1.6 dB of high-gain spread. Fix: cascode at L = 0.3 um (lowest threshold, reverse short-channel
   effect) and VCAS from one L = 0.13 um diode, whose threshold sits ~0.1 V higher: VDS1 stays at
   0.19 V at every corner and VCAS <= 0.742 V.
2. Gain step short of 20 log(1 + k). Cause: with k = 5 the step was 13.7 dB; in low gain M1's drain
   rose 90 mV and DIBL added 10 % to M1's current through a plain diode replica. Fix: the VB1 replica
   is cascoded by one finger of M2 and k fingers of M2s on the same gates, so M1's current holds in
   both modes (1.927 / 1.917 mA at tt); k = 8. Step now 16.3..16.9 dB; the rest of the gap to
   20 log 9 is the cascode node's loss in high gain (~1 dB) and the extra M1 current in low gain.
3. Steering-device parasitics cost gain and noise. Cause: ~0.6 pF of M2s overlap and junction at
   the cascode node took 1.2 dB of high gain and 0.55 dB of NF. Fix: a denser L = 0.3 um cascode,
   so M2 and M2s are narrower; ~1 dB of loss remains.
4. High-gain spread too wide to hold >= 18 dB (HG) and <= 4 dB (LG) together. Cause: rppd and cmim
   corners (+/-10 %) with temperature. Fix: flat VDS1 (note 1) and the output tank tuned a little
   low at tt, so bcs capacitors gain and wcs lose; spread 0.6 dB.
5. IIP3 read 3 dB low in a block deck. Cause: a DFT window one sample short let the DC leak into the
   IM3 bin. Fix: exact windows (the project's measure.tone integrates over exactly whole periods).
6. Qs = 2.5 tried for margin against the capacitor corners. Cause: it cost 0.3 dB of NF and moved the
   input resonance. Fix: Qs = 3.1, which holds S11 <= -13.8 dB at every corner.
7. NF 3.55 dB at tt with 90 fingers, over the 3.5 dB budget. Fix: 94 fingers (1.927 mA): 3.48 dB.

## Mixer core (cells/mixer_core.spice)

Runs: block decks with the mixer core alone, an ideal-edged square LO (20 ps edges) on LOP/LON
through 165 fF, a bench current source (later the bias block) into VBMIX, IF loads as in the
specification, at tt, ss_cold, ss_hot, ff_cold; conversion by a DFT over one whole IF period.

1. Extra current and a low common mode. Cause: the switches' channel charge, dumped into the
   switch drains each LO edge, and the slow turn-off of the source nodes pumped ~37 uA more into
   each transconductor and pulled the CM ~50 mV below the replica's. Fix: half-size dummy switches
   on the opposite LO phase on each switch drain.
2. CM drifting through the DFT window. Cause: a block deck started with both LO phases low, so every
   switch was off at the operating point. Fix: LO sources that start in one LO state (in the macro,
   the LO buffer idles with LOP low and LON high).
3. A false 0.6 dB loss in a slow-LO sanity check. Cause: a window that did not hold a whole number of
   LO cycles. Fix: coherent windows only (as in measure.tone).
4. CM 0.37 V at ss_hot with the first load sizing. Fix: loads re-sized (128/1 um) so that VSG is
   nearly flat in temperature at their PTAT current.
5. Loads at L = 0.5 um added ~7 nV/rtHz of flicker at 2.5 MHz. Fix: L = 1 um.
6. Input capacitance 97 fF with Rb = 330 kohm. Cause: the resistor body's own capacitance. Fix:
   Rb = 100 kohm, input 77 fF || 15.8 kohm at 2.445 GHz.
7. Transconductors at L = 0.2 um tried against supply sensitivity: their output conductance per uA
   was no better (0.78 /V). Reverted to L = 0.13 um.
8. Chain CG 30.4 dB at tt and code 8 with the first cuts (chain bench, schematic), against the
   28.7 dB design point of DR-6 and the 29.5 dB top of cg_tt. Cause: the LNA at 19.4 dB and the
   mixer at 11 dB, each above its budget. Fix: Rd 110 -> 130 ohm here (k = gm Rd 0.52, more
   degeneration: -0.4 dB) and the LNA's load resistor 372 -> 305 ohm (-1.1 dB); a sweep of the two
   in the chain's high-gain transient at tt gave 28.84 dB.

The figures above (notes 1 to 8) are of the first cut: 40/0.13 um transconductors at 270 uA, gm/ID
14.5 (moderate inversion), 32 um switches, loads 128/1 um, Rd 130 ohm, C_ff 1.26 pF. That core
missed four things: weak inversion (the specification's mixer), a centred trim (-0.96 / +0.53 dB
over codes 0..15 at tt, code 8 0.9 dB above 28 dB), a shown stability of the bias replica loop, and
room in the LO duty. It was redesigned as follows (R-1, R-2 in doc/design_review.rst).

9. Weak inversion. Cause of the first cut's moderate inversion: a 100 fF budget on the mixer's RF
   input; the LNA tank absorbs ~0.3 pF in place of its Cd, so that budget was lifted. Fix: the
   bias unit halved (I_u 0.8 uA, one pMOS finger a unit), the replica ratio 1/4, so each conducting
   transconductor carries 70 uA at code 8, tt; 128/0.13 um (16 fingers of 8 um) puts it at 0.55
   uA/um, gm/ID 25. Bench mixer_inversion (schematic, one run per corner): 78.4 % (ss_cold, code 15)
   to 86 % of the device's own plateau at codes 8 and 15, against 75 %. Longer transconductors did
   not pay: gm/gds in weak inversion is set by DIBL and rose only from ~18 to ~25 at L = 0.3 um,
   for 1.5 times the gate capacitance per um (gm/ID tables, make gmid).
10. Degeneration near the third-order null. A source-degenerated exponential has g3 proportional
   to (1 - 2k), k = gm (Rd + Ron): its quasi-static IIP3 at the gate is 2 sqrt2 n U_T
   (1 + k)^1.5 / sqrt|1 - 2k|. Rd 188 ohm gives k = 0.39 at code 8 (283 mV at -20 C), 0.25 at
   code 0 (158 mV, under the 200 mV budget of DR-5; the chain's low-gain IIP3 row is judged on the
   model in the next step) and 0.52 at code 15. Less degeneration buys trim reach upward (DR-11).
11. First weak-inversion cut 2.3 dB short. Run: chain at tt (signoff sim, schematic) with Rd
   220 ohm, LNA load resistor 432 ohm and Cd 88 fF: CG 26.05 dB. Cause: the mixer's static
   Gm R_side was 11.6 dB (a static-LO .ac from an AC source at the mixer's RF pin to the IF at
   2.5 MHz), so 7.7 dB with 2/pi; and the LNA tank, loaded by the larger mixer input (193 fF,
   164 uS by .ac at 2.45 GHz, against 84 fF and 62 uS before), peaked at 2.52 GHz. Fix: Cd 150 fF,
   the LNA's load resistor 553 ohm, Rd 188 ohm: chain CG 28.41 dB at tt, code 8.
12. Trim reach. Bench trim_ends (chain at codes 0 and 15, tt, schematic): 26.42 / 29.34 dB around
   28.41 dB at code 8 (-1.99 / +0.94 dB), against <= 27.0, >= 29.0 and 28.0..28.6. The reach upward
   stays the smaller (DR-11): the transconductors' output conductance, 87 uS at code 8 (op), follows
   the current; degenerated it is ~60 uS of the ~320 uS that load each side.
13. The CMFB loop. With the lighter loads (C_gp 0.27 pF) and C_ff 0.3 pF, bench cmfb reads 105..111
   deg at the four corners (schematic); with C_ff left out (the planted cmfb_cff_missing, applied to
   a copy) 66.5 deg at tt, so that fault is still not caught and stays listed. The bias replica loop
   (bench bias_loop, Tian's double injection at the gate of Ms) reads 87.2..88.5 deg, 28 dB of loop
   gain, unity 10.8..13.6 MHz at the four corners.

Open against the plan's budgets (not locked rows; listed in signoff/pending):
- Input-referred DSB noise, an estimate: 12.1 nV/rtHz at tt against 10 (first cut 12.0). Run: .noise
  of the whole macro at 2.5 MHz, LO held (LO source at 0 V), from an AC source at the mixer's RF pin
  to v(ifp, ifn), divided by (2/pi) x the static gain (11.87 dB). Left out: the bias path (bias
  block, replica loop, Rb), 104 nV/rtHz of the 109 at the output in that held state, because it
  reaches the IF pair as the difference of VBMIX and the RF gates, which the switching multiplies
  by the LO and moves to its harmonics. What remains is led by the pMOS loads (15 nV/rtHz each at
  the output), the conducting transconductors (12) and their Rd (9); the 10 kohm load adds 9.3.
- Output CM, op of the macro with the LO idle (transient CM is ~25 mV lower): 0.626 V at tt code 8;
  0.442 / 0.397 V at ss_hot codes 8 / 15; 0.809 / 0.851 V at ff_cold codes 8 / 0 against 0.4..0.8 V.
  CM = VDD - VSG moves 1:1 with the supply, which takes 0.24 V of the 0.4 V window.

## Bias generator (cells/bias.spice)

Runs: block decks with the output pins held by bench sources at their working voltages, at the four
corners, every trim code.

1. Cascodes of the first reference in triode at tt and ss_hot, ~2 % current errors. Fix: the nMOS
   reference is a diode-connected cascode with a separate level branch (RX/MNS) that sets the
   mirror VDS; the pMOS reference is a wide-swing mirror with its own cascode-bias branch.

Figures of those runs: outputs 20.09 uA at tt (PTAT error -1.8 % at ss_cold, +1.0 % at ss_hot);
VBMIX 22.5 / 35.4 / 46.6 uA at codes 0 / 8 / 15 at tt, steps 0.305..0.599 dB; 118 uA from VDD at tt
plus the 20 uA that VBLP draws through the LO buffer; every mirror device 103..130 mV above
saturation at ss_cold, 1.08 V.

## LO buffer (cells/lo_buffer.spice)

Runs: block decks with 165 fF on each output, bench 20 uA PTAT sources on VBLN/VBLP, 40 ns
transients measured over 20..40 ns, at the four corners and at -6 and -9 dBm (and -11 and -3 dBm
for margin); a power-up deck with the LO off for 1 us (DR-9).

1. A transmission-gate split stuck at ss_cold. Cause: with Vtn + |Vtp| ~ VDD the gate barely
   conducts at mid-rail. Fix: split into two inverters against one.
2. Stage-1 bias resistors of 10 / 40 kohm pulled current from the replicas (VBLN moved 17 mV) and
   settled slowly. Fix: 15.7 / 62.5 kohm, which divert at most 1.5 uA.
3. A large first inverter (3..6 um) after stage 1 loaded Y: Y lost swing and ss_cold -9 dBm stuck.
   Fix: two small inverters before the split.
4. pMOS/nMOS ratio 2.4: duty 53..62 % at ss_cold. Fix: ratio 1.54 in the chain, 2.2 on the first
   inverter (which sees a slow sine), 1.65 on the drivers.
5. A trip reference offset on purpose to trim the duty made the duty move with the LO level
   (53.2 % at ss_hot -9 dBm). Fix: the reference uses the first inverter's own ratio.
6. One finger count changed on one split inverter moved the ss_cold duty by 2.5 %. Fix: the
   simulated finger count restored; the sensitivity stands as a risk for mismatch and layout
   (about 0.27 % of duty per mV of offset at ss_cold; no mismatch run yet).

Open: 10-90 % edges at the slow corners, 51.7 ps at ss_cold and 55.6 ps at ss_hot in those runs,
against the 40 ps of row lo_edge. Three recorded attempts: a three-stage taper at fanout 2.5 with
22 um drivers (65 ps at ss_cold, 2.97 mA at tt); a four-stage chain tuned by a coordinate search
(50..53 ps at 3.34 mA, rejected: it stuck at ss_cold -11 dBm); the present 32 um drivers with
p/n 1.65 (51.7 / 55.6 ps at 3.32 mA; a cross-coupled pair on LOP/LON made it worse, 54..56 ps).
Analysis: 40 ps at ss_cold into 165 fF needs ~30 um drivers fed at fanout <= 1.5, ~2.0 mA per
output at tt, ~4.3 mA with stage 1, against the 3.5 mA budget of the LO buffer.

## Integration and benches

1. The chain's DFT window began before the first saved point. Cause: the transient was saved from
   100 ns and its first stored point fell just after it, while the window is the last 400 ns of a
   500 ns run. Fix: save from 90 ns.
2. The chain transient far over the CI budget (DR-10). Cause: gear at reltol 1e-4 takes ~5.6 ps
   steps through the LO edges: 4.5 min for the high-gain transient at tt (schematic). Study on that
   transient (one thread each): gear 1e-4 30.406 dB in 4.5 min; gear 1e-3 30.32 dB, 2.0 min; gear
   1e-3 with trtol 20 29.85 dB (wrong by 0.56 dB), 1.0 min; trap 1e-4 30.424 dB, 3.3 min; trap 1e-3
   30.425 dB, 1.4 min, and with a 20 ps maximum step 30.435 dB, 1.1 min; KLU changed neither time
   nor result. Fix: trap at reltol 1e-3 (the [spice] options) with a 20 ps maximum step in the
   chain and startup decks. Timed after the change, on the schematic as integrated before the inner
   wire loads were added: one ss_cold high-gain chain transient (.op, transient, wrdata), 54.6 s on
   one thread (ngspice 45, this machine; limit 90 s). A whole signoff run then took 4.9 min on 8
   cores (28.6 min of CPU).
3. Start-up read 1.84 us at tt, set by the supply current. Cause: its 10-period average was taken
   on a resampled grid whose window was not a whole number of LO periods, so the current spikes of
   the LO edges leaked in as ripple that crossed the 2 % band. Fix: exact-window averages
   (measure.moving_average integrates over exactly 10 LO periods); the same run then reads
   1.01 us, set by the IF common mode.
4. The stand-in LO buffer of an early integration run left LOP/LON at mid-rail at the operating
   point (an op of a self-biased inverter chain), which changed the CMFB loop (40 dB of loop gain
   instead of 22 dB). The real LO buffer idles with LOP low and LON high, the state in which the
   cmfb bench now measures.

## LO buffer in the macro

1. Duty 53.3 % at ss_cold in the whole-macro bench lo_buffer (first full sign-off run), against
   48..52 %; 52.1 % with the buffer's inner wire loads left out, and 50.9 % in the block deck with
   ideal 165 fF loads. Cause: the mixer's switch gates and the inner wire loads shift the balance
   of the rising and falling delays of the predriver and driver at ss_cold, where the duty is most
   sensitive. Fix: predriver pMOS 20 -> 21.5 um (p/n 1.65). A sweep of that width in the macro at
   ss_cold: 17u 56.6 %, 20u 53.3 %, 21.5u 48.4..52.0 %, 22u 47.9..48.0 %, 24u 46.4 %. The margin
   at ss_cold stays thin, and the duty moves ~3.5 % between -6 and -9 dBm there.

## Trim steps and mismatch

Runs: `signoff sim signoff/murfrontend.toml BENCH --corner C [--samples 3]` (schematic; seeds 1..3
of signoff's fixed draw), on the cells of commit 66ec5a3 (weak-inversion mixer core).

Bench `trim_steps` measures the mixer's gain at every trim code in one ngspice session of the whole
macro: a static-LO .ac (LO source at 0 V, so M4 drives IFN and M6 sits on IFP) from an AC current
injected at the mixer's RF pin (net lnaout, outside the core) to v(ifp) - v(ifn) at 2.5 MHz, taken
as |v(if)| / |v(lnaout)|. The LNA's tank shorts lnaout to VDD at 2.5 MHz, hence the current drive
and the ratio. It probes nets only, so it reads an extracted core the same way.

1. The static-LO gain stands for the conversion gain's code dependence: the chain transient at tt
   (schematic) gave CG 26.42 dB at code 0 and 29.34 dB at code 15 (`--at code=0,15`), and 28.41 dB
   at code 8: reach -1.98 / +0.94 dB, against -2.06 / +0.92 dB from `trim_steps` at tt. The two
   agree within 0.08 dB at the bottom and 0.02 dB at the top. The same three chain runs meet
   DR-11's reach at tt (code 8 in 28.0..28.6, code 0 <= 27.0, code 15 >= 29.0 dB): 28.41 / 26.42 /
   29.34 dB.
2. Figures (schematic), min_step_db / reach_up_db / reach_down_db: tt 0.102 / +0.92 / -2.06;
   ss_hot 0.060 / +0.59 / -1.57; ss_cold 0.095 / +0.85 / -1.92; ff_cold 0.136 / +1.18 / -2.43.
   The smallest step is always the last (code 14 to 15); the largest (0.29..0.41 dB) the first.
   With 3 seeds: tt 0.093..0.125 dB, ss_hot 0.052..0.079 dB (row trim_monotonic_mismatch, met).
3. Row bound 0.02 dB: the trim search compares neighbouring codes by readings of the chain
   transient, and two readings of one transient under other integration settings differ by up to
   0.02 dB (integration study under Integration and benches, note 2).

Bench `if_offset`: the IF's differential DC offset with the LO at -6 dBm running and no RF, averaged
over 48 whole LO periods at the end of an 80 ns run (drift_mv, the change between the last two
48-period windows, is <= 0.26 mV in every run).

Nominal: 0.04 mV at tt. With 3 seeds: tt 2.69..8.72 mV, ff_cold 0.88..5.48 mV, all negative
(v(ifp) < v(ifn)), against the 20 mV of row if_offset_mismatch (met). The limit comes from the next
stage: about +/-200 mV of differential input range at 1.08 V, less the ~140 mV peak of the largest
high-gain IF before the gain step, leaves ~60 mV, a third of it for the offset.

4. The 80 ns reading is about 7 % low. A 2 us run of seed 1 at tt (the sample's own run.sp with a
   longer transient, rfg and VBMIX saved) read -8.72 mV at 80 ns, -9.20 at 400 ns and -9.3 +/- 0.15
   mV from 0.6 to 2 us. Cause: the LO's start kicks the RF gate rfg ~4.4 mV under VBMIX (the
   transconductors' gate charge differs between the static and the switching LO), and rfg returns
   through Rb (Cc + Cgg) with a 0.42 us time constant; the kick is common to M3 and M4, and about
   0.14 of it reaches the differential output under mismatch. Kept at 80 ns for CI time (a settled
   reading needs ~2 us, 25 times the run); the 20 mV limit holds the ~9.4 mV settled worst (seed 1 at tt) with margin.

LO buffer with 3 seeds at ss_cold (bench `lo_buffer`, schematic), -6 / -9 dBm:
- duty 50.67 / 50.85 %, 46.30 / 56.73 %, 52.19 / 53.36 % for seeds 1, 2, 3 (row lo_duty_mismatch,
  49..51 %, missed by seeds 2 and 3; nominal 48.09 / 47.95 %). The spread (10.4 % between the two
  levels of seed 2) is the offset sensitivity noted under LO buffer note 6 acting on real draws; the
  duty-cycle correction loop is the remedy (DR-12). Listed in signoff/pending.
- skew 3.15 / 3.56, 2.00 / 6.02, 1.06 / 2.85 ps (row lo_skew_mismatch, <= 10 ps, met).
- The nominal run at ss_cold on these cells reads duty 48.09 / 47.95 % and edges 44.2 / 44.6 ps: the
  project's lo_duty row (48..52 %) now misses at -9 dBm. The README's run on the earlier core read
  48.41 / 51.95 %; the likely cause is the new core's lighter switches on LOP/LON, a load the
  21.5 um predriver was not tuned for (not isolated by a run).

## Crossings

Run by `make crossings` (`benches/crossings.py`), outside CI, schematic, on the cells of commit
66ec5a3. Each crossing is a locked corner moved by `signoff sim --at vdd=...,temp=...`; the two
passive crossings then rerun the same deck (or the command bench's header) with the kit's res, cap
and hbt sections rewritten. The crossings and why each supply and temperature:
- ss-cold-hv: ss, -20 C, 1.32 V, wcs passives (slow and cold at the high supply).
- ff-hot-lv: ff, 85 C, 1.08 V, bcs passives (fast and hot at the low supply).
- ss-bcs: ss, -20 C, 1.08 V, bcs passives: low-value termination and bias resistors where the LO
  buffer is weakest (ss_cold's supply and temperature).
- ff-wcs: ff, -20 C, 1.32 V, wcs passives: the largest Rd, R_cmfb and tank capacitance with the
  fastest devices, where the regenerative pair would stick (ff_cold's supply and temperature).

| crossing | s11_hg / s11_lg dB | cmfb deg | bias_loop deg | lo swing % | lo duty % | lo skew ps | lo edge ps | trim min step dB | mixer gain code 8 dB |
|---|---|---|---|---|---|---|---|---|---|
| ss-cold-hv | -14.43 / -16.93 | 103.0 | 87.5 | 108.3 / 108.3 | 49.62 / 49.43 | 7.29 / 7.30 | 29.2 / 29.2 | 0.114 | 12.55 |
| ff-hot-lv | -19.98 / -14.16 | 113.0 | 88.1 | 105.6 / 105.6 | 50.45 / 50.57 | 5.89 / 5.88 | 33.1 / 33.1 | 0.082 | 11.44 |
| ss-bcs | -17.48 / -13.70 | 109.7 | 87.3 | 113.3 / 113.0 | 48.22 / 47.90 | 3.39 / 3.05 | 43.4 / 43.9 | 0.102 | 11.67 |
| ff-wcs | -13.55 / -15.99 | 102.2 | 88.2 | 105.8 / 105.8 | 49.58 / 49.52 | 4.48 / 4.50 | 23.0 / 23.0 | 0.128 | 12.15 |

LO figures are at -6 / -9 dBm. `trim_steps` ran at each crossing beside the shortest benches (its
figures are the mixer's gain from its RF pin, not the chain's CG).

The chain ran once, at ff-wcs, chosen before the run: the supply and temperature crossings are
reached on the gain by cg_trimmed's `at` points at each process, and of the two passive crossings
ff-wcs was expected to lose gain (wcs tank capacitance pulling the LNA's resonance below the band,
the largest Rd degenerating the mixer) while ss-bcs was expected to gain. Chain at ff-wcs
(schematic): CG 28.59 dB, low gain 11.82 dB, step 16.77 dB, power 7.31 mW, IF CM 0.788 V; the
base run of the same script at the locked ff_cold (bcs passives) gave 28.22 / 11.46 / 16.77 dB,
7.21 mW, 0.790 V. The wcs passives raised the gain by 0.37 dB rather than lowering it, a sign that
with the tank retuned for the larger mixer input it resonates above the band at ff, where more
capacitance moves it toward the band (not checked by a sweep). Rows cg_corners (22..34 dB) and
gain_step (12..18 dB) hold; the IF CM sits 12 mV under the 0.8 V top of the mixer's CM budget.

Misses at the crossings (listed in signoff/pending):
- ss-bcs, LO buffer: duty 47.90 % at -9 dBm against 48..52 % (49..51 % once tightened) and edges
  43.4..43.9 ps against 40 ps. The same misses as at the locked ss_cold (47.95 %, 44.6 ps): the
  bcs passives move the duty by +0.13 / -0.05 % and the edges by -0.9 / -0.7 ps (-6 / -9 dBm),
  no new failure mode.
- Everything else holds its row at every crossing; S11 is closest at ff-wcs (-13.55 dB, high gain)
  and ss-bcs (-13.70 dB, low gain), where the tank capacitance and the transistors' Cgs pull the
  input resonance apart (DR-4).

## Mixer core layout (layout/mixer_core.py)

Figures in this section are from the drawn core: DRC, LVS and extraction by `signoff run
signoff/mixer_core.toml` (kind analog: KLayout's kit deck, Magic and netgen, capacitance-only
extraction), benches on the extraction unless marked schematic.

Floor plan (128.7 x 148.8 um, 19137 um2, signoff's mixer_core.area_um2): Cc (51.6 um, RF on
TopMetal1, rfg on the Metal5 plate) top left, the VBMIX bypass Cb (44.7 um) bottom left, Rb (eight
serial rppd segments) between them. In the middle the transconductors as a cross-coupled quad about
the drain channel: M3 (rfg) and M5 (VBMIX) above, M6 (VBMIX) and M4 (rfg) below, so that each pair
sits on a diagonal and the IFP side (M3, M6) and the IFN side (M5, M4) each hold one of each;
a same-finger dummy at each row end; the gates cross in the channel (rfg on Metal2, VBMIX on
Metal1). Outward from each device, mirrored above and below and left and right: its Rd, its switch
and half-size charge dummy, a substrate tie row; a ptap ring closes the cluster. The pMOS loads sit
side by side above with their gates (cmfb) joined between them and a well tie row; the bias replica
(Mr, the Rr serpentine, Msr, Mpr, Mpm, Mx, Ms) below. On the right Rc1 and Rc2 side by side with a
shorted rppd dummy segment at each outer end, C_ff under them, C_IF lower. IFP, IFN, VDD and VSS
pins are on the bottom edge, RF on the top, VBMIX on the left; LOP and LON are pins on their
risers beside the switch rows (no wire to the edge: LO wire costs LO buffer current). Every size is
a named value at the top of layout/mixer_core.py, and the rows' heights follow from the sizes (tried
in a copy with its schematic changed alike: Rd 3.1 um long, Cb 42 um, M3..M6 144 um wide stay DRC
and LVS clean); the kit's PCells are drawn one at a time by
layout/pcell.py in KLayout's Python. Picture: doc/mixer_core_layout.png (layout/plot.py).

Failures met, each with its cause and fix:
1. Off-grid and broken replica resistor (CntB.a, Sal.e, Rppd.c, Offgrid). Cause: the serpentine's
   length was divided by its segment count twice (0.66 um segments). Fix: RR names the total
   length of rr1..rr4 (4 x 2.63 um).
2. A serpentine of 4 um wide rppd segments overlapped itself (seen in the PCell's dump before the
   first DRC run). Cause: the PCell's SegmentSpacing is the segment pitch, not the gap. Fix: pitch
   5.5 um for Rr; 2 um stays right for the 0.5 um segments of Rb, Rc1, Rc2.
3. pSD.b at the ring corners. Cause: the ptap strips of the ring were 0.3 um apart, their pSD
   0.24 um (rule 0.31). Fix: 0.5 um gaps, joined on Metal1.
4. LVS: four nMOS more than the schematic and floating nets. Cause: the end dummies' bars stopped
   0.1 um short of the ring's Metal1. Fix: bars drawn to the ring's middle; the dummies are then
   shorted and dropped by LVS, as are the shorted rppd dummy segments.
5. M1.b notches. Cause: 0.31 um via landing pads on 0.30 um bars and a 0.26 um wire. Fix: no
   Metal1 pad where a via lands on Metal1 that already encloses it.

Results (`signoff run signoff/mixer_core.toml -j 2`, SIGNOFF PASS): DRC 0 errors; LVS match (162
extracted devices, finger by finger); wiring 385.5 fF (mixer_core.wiring_fF; largest nets IFN 56,
IFP 53, rfg 45, VBMIX 40, cmfb 30, LOP and LON 12 fF against the 8 fF that the schematic carried); row cmfb_core (Tian's double injection at the load gates,
the core alone, bench core_cmfb): 109.0 / 112.8 / 107.9 / 106.7 deg at tt / ss_hot / ss_cold /
ff_cold (107.4 deg at tt on the schematic). The layout fault layout_lo_swapped (s3 on LON, q3 on
LOP) is caught by LVS.

The macro's benches with the core's extraction (models configuration, `signoff sim
signoff/murfrontend.toml BENCH --corner tt`, schematic by `--schematic`):

| bench | figure | schematic | extracted |
|---|---|---|---|
| chain | cg_db (high gain, code 8) | 28.379 | 27.689 |
| chain | cg_lg_db | 11.690 | 11.360 |
| chain | gain_step_db | 16.688 | 16.329 |
| chain | power_mw | 6.250 | 6.318 |
| chain | if_cm_v | 0.601 | 0.591 |
| cmfb | phase_margin_deg | 107.3 | 108.9 |
| bias_loop | phase_margin_deg | 87.90 | 87.98 |
| lna_noise | nf_db | 3.422 | 3.429 |
| lna_ac | s11_hg_db / s11_lg_db | -20.35 / -21.46 | -20.67 / -21.47 |
| lo_buffer | edge_ps / duty_pct / skew_ps | | 30.9 / 49.1..49.2 / 8.0 |

At the other corners on the extraction (same command, `--corner`): chain cg_db 26.81 / 27.03 /
27.59 dB at ss_hot / ss_cold / ff_cold (ss_hot on the schematic 27.71), cg_lg_db 10.76 / 10.71 /
10.89, gain_step_db 16.05 / 16.32 / 16.71, power_mw 5.58 / 4.65 / 7.19, if_cm_v 0.408 / 0.450 /
0.780; cmfb 112.8 / 107.8 / 106.6 deg; bias_loop 88.6 / 88.2 / 87.3 deg; lna_noise 4.01 / 3.29 /
3.07 dB; lna_ac s11_hg_db -14.46 / -14.49 / -19.04, s11_lg_db -18.62 / -16.85 / -14.51.

6. The extracted chain reads 0.69 dB less CG than the schematic at tt. The DC operating point
   is the same to 0.1 mV (.op of the macro, LO at rest, both netlists); the supply rises 0.07 mW from
   the LO buffer driving more capacitance. Schematic runs with single parasitics added to the core
   (temporary copies, chain at tt): 35 fF on rfg +0.23 dB (the LNA tank moves toward the band);
   13.5 fF from each transconductor's source to its drain (the Metal1 source and drain strips of a
   16-finger, 8 um device, which the model does not hold) -0.27 dB; 15 fF on each switch drain
   (d3..d6: the switch and charge dummy diffusions and the Rd-to-switch Metal1) -0.37 dB; LO wire
   loads make up the rest. The switch-drain part is partly the extraction's: it gives each charge
   dummy (q3..q6, source on its own drain) 12.35 um2 and 90 um of source diffusion on top of its
   drain's, 15 um2 on each d node from that device, where the GDS holds 5.3 um2 for the whole
   dummy (Activ less GatPoly in the dummy's box, measured with gdstk), so the extracted netlist
   carries about 10 um2 of junction more on each d node than the drawing (open item
   `mixer_core-extraction-sd-dummies`; the GDS measurement stands in). The rest are parasitics
   of the devices as drawn, not of the routing; the chain still meets cg_tt (26.5..29.5 dB), but code 8 sits below the 28.0..28.6 dB design window
   of the trim plan (open item `mixer_core-extracted-cg`).
   An early cut with LOP/LON wired to the bottom edge (44 um more Metal3 each) read 27.70 dB and
   6.378 mW; the LO pins were moved back onto their risers.
7. Fix for note 6: the LNA's load resistor 553 -> 630 ohm (rppd l 4.0 -> 4.6 um), +0.67 dB from the
   pin to the mixer gate. Chain on the extraction at tt (`signoff sim ... chain --corner tt`): CG
   28.36 dB at code 8, gain step 16.29 dB, 6.32 mW; bench trim_ends on the extraction: 26.26 / 29.39
   dB at codes 0 / 15; trim_steps on the extraction: reach +0.92 / -2.06 dB, smallest step 0.10 dB.
   lna_ac on the extraction: S11 at most -14.43 dB (high gain) and -14.51 dB (low gain) at the four
   corners. The open item `mixer_core-extracted-cg` is closed by this.

## LO buffer, duty loop and edges

Runs: the whole macro (schematic), bench lo_buffer (LO at -6 and -9 dBm), bench dcc_loop (the duty
loop's gain), and scratch decks of the whole macro with a changed lo_buffer at one corner and level
(ngspice transients of 150..450 ns from the operating point, 5 ps maximum step). With the lighter
mixer switches (20/0.13 um plus 10/0.13 um dummies) and no loop, bench lo_buffer (30 ns runs, 2 ps
step) read duty 47.95..51.66 % at ss_cold (LOP 51.31 / 51.66 %, LON 48.10 / 47.97 % at -6 / -9 dBm),
49.22..50.02 % at tt, 48.89..49.86 % at ss_hot, 49.53..50.28 % at ff_cold; edges 44.6 ps at
ss_cold, 48.7 ps at ss_hot, 31.5 ps at tt, 22.7 ps at ff_cold. Split into a difference and a common
part: (LOP - LON)/2 was +1.6..+1.8 % at ss_cold and within 0.4 % elsewhere; (LOP + LON)/2 - 50 was
-0.1..-0.4 %. Row lo_duty is now 49..51 % (DR-12).

1. The duty loop acting on VM (the bias of Y), first cut: a pMOS pair behind a 1:2 divider, its
   output at VM ~0.6 V, left the output-side pMOS at 0.15 V of VSD: 13 mV of systematic offset, LOP
   50.7 % and LON 48.5 % at tt (scratch). An nMOS pair on the plain low-pass (input CM VDD/2), tail
   w=0.3u l=4u on VBLN (1.3..1.6 uA) and long pair and mirror devices brought it to a few mV.
2. A threshold actuator closes the loop at DC through the static chain. Cause: with the LO at rest
   the only operating point left is the balanced one (LOP = LON near mid-rail, the pairs XA/XB at
   their metastable point); gmin stepping failed at every corner, source stepping failed at ss_cold
   (scratch .op), so every bench of the macro would have lost its operating point at ss_cold, and
   the cmfb and bias_loop benches would have measured with LOP = LON near mid-rail. Fix: the loop
   trims edge timing instead: VC feeds a pull-up branch of IA2 (XA2S in series with XA2C, beside a
   fixed XA2P), which moves the rise of A2 and so LOP - LON, but not the static state. At the
   operating point the amplifier saturates (VC at VDD) and the chain latches as before (scratch
   .op converged at the four corners: LOP 0 V, LON at VDD). The price: the loop starts wound up and
   slews VC at I_tail / C ~ 3 V/us for ~200 ns; bench lo_buffer now runs 450 ns (5 ps maximum step).
3. The first edge actuator (XA2P's source fed through a starving pMOS, no parallel branch) was too
   weak: LOP stuck high at ss_cold -9 dBm while VC was high, and at tt the range ran out with the
   duty at 59.5 % (scratch). Fix: a fixed pull-up (2.8 um, p/n 1.27) that toggles alone, plus the
   branch 3u / 6u; the loop then settles with VC at 0.39..0.65 V.
4. Loop gain spread. The duty's slope against the actuator is steepest at ss_cold: with the VM
   actuator and 0.94 pF the crossover was 10.4 MHz at ss_cold -9 dBm (41.7 deg and, after a gm
   change, 37 deg) against 7.2 MHz at tt (62 deg). With the edge actuator and 0.49 pF: 14.3 MHz and
   62 deg at ss_cold, 2.8 MHz and 85 deg at tt (bench dcc_loop, LO at -9 dBm, before note 5). The
   sense pole (15.7 k with ~136 fF, ~75 MHz) and XRY's pole are the extra phase.
5. Systematic offset of the amplifier: the mirror diode (EA ~0.55 V) sat above VC (0.40 V) at
   ss_cold, and LOP - LON read +0.6 % at ss_cold and ss_hot, +0.36 % at tt (bench lo_buffer). Fix:
   mirror w=1u l=4u (VSG ~0.65 V), EA next to VC: LOP - LON within 0.2 %.
6. The common duty error is outside the loop (it senses LOP - LON; IIP2 depends on that difference,
   while the row holds each output). Cause: the drivers' rise is slower than their fall (47 / 40 ps
   LOP at ss_cold). Driver pMOS 52.8 -> 64 um with predriver nMOS 13 -> 15 um overshot (52.3..52.6 %
   on both outputs at ss_cold and ss_hot, skew 11 ps; scratch); 55.2 um alone holds the common part
   within -0.6..+0.3 %.

Edges (row lo_edge), fourth attempt, spending current within the power margin and the lighter
switch gates: (a) drivers 44 / 72.6 um with predrivers 17 / 28.1 um read 50.8 ps at ss_hot -6 dBm
(scratch, 5 ps step), slower than the 32 um drivers: the predrivers, fed by the unchanged split at
a higher fanout, slowed the drivers' input edge, and the common duty fell to 48.2..48.8 %; (b) the
64 um driver pMOS of note 6 gave 45.4 ps at ss_cold and 48.9 ps at ss_hot (scratch) with the duty
and skew out of their rows. The row stays missed (best figures in signoff/pending). Analysis: the
slow edge is the rise; the driver's own drain and the predriver's edge take as much as the load, so
a taper that scales the split, the predrivers and the drivers together (fanout <= 2.5 at each step)
is the remaining route, at about +1 mA at tt. In the final runs below the slow edge is LOP's rise
(51.3 ps at ss_hot -9 dBm against 44.5 ps for LON's rise): LOP comes through the single-inverter
path N2, which drives its predriver at fanout ~5, so that path is where the taper must start.

Stability of the duty loop (bench dcc_loop, LO at -9 dBm, schematic): the loop holds a switching
circuit, so its gain comes from a transient: a 0.4 uA current step into the amplifier's output,
after the loop has settled (700 ns), the probe current averaged over whole LO periods, and
T(f) = I0 / (j w P(f)) - 1 (Middlebrook's current injection; the driven side, 0.49 pF, is far below
the amplifier's output resistance). Phase margin 85.1 deg at tt (unity 2.65 MHz), 58.4 deg at ss_cold
(12.8 MHz), 69.9 deg at ss_hot (6.4 MHz), 90.4 deg at ff_cold (2.07 MHz; a read above 90 deg shows
the method's error, about 1 deg). Row dcc_loop_stability holds it to >= 45 deg at every corner. One
run takes 3.5..4 min on one thread.

Final figures of this section (bench lo_buffer, schematic, 450 ns runs, 5 ps maximum step, -6 / -9
dBm; LOP and LON duty separately in brackets):

| corner | swing % | duty % | skew ps | edge ps |
|---|---|---|---|---|
| tt | 106.5 / 106.5 | 50.16 / 50.22 (50.09, 50.15 / 50.10, 50.21) | 7.1 / 7.3 | 32.0 / 32.0 |
| ss_hot | 107.7 / 107.5 | 49.88 / 49.80 (49.89, 49.90 / 49.81, 49.90) | 1.4 / 2.2 | 50.6 / 51.4 |
| ss_cold | 111.7 / 111.3 | 49.46 / 49.44 (49.66, 49.47 / 49.61, 49.45) | 3.9 / 5.6 | 47.1 / 48.5 |
| ff_cold | 105.2 / 105.2 | 50.35 / 50.37 (50.27, 50.34 / 50.29, 50.36) | 6.1 / 6.3 | 23.7 / 23.8 |

LOP - LON stays within 0.2 % at every corner and level, where it was 3.7 % at ss_cold before the
loop; the rest is the common part outside the loop. The regenerative pairs neither stick at
ss_cold -9 dBm nor latch at ff_cold 1.32 V (full swing at both). The 5 ps step reads edges up to
~1 ps slower than a 2 ps step (an estimate from two close sizings of the loop at tt: 31.8 ps at 2 ps,
32.4 ps at 5 ps); a 450 ns run at 2 ps took over 10 minutes a level.

Start-up (bench startup, schematic, LO at -6 dBm arriving 1 us after the ramp): settle_us 1.334 at
tt, 1.504 at ss_cold, 1.591 at ss_hot, 1.097 at ff_cold, each set by the IF common mode. The loop
waits wound up (VC at VDD) until the LO arrives; at ss_cold LOP then swings short of 95 % for
~160 ns while VC unwinds (settled at 2.159 us, LO at 2.0 us), and at the other corners LOP and LON
swing fully from the LO's first periods.

Power (bench chain at tt, schematic, after the changes of this section): power_mw 6.439 (6.31 mW
before: +0.13 mW for the driver pMOS and the loop), cg_db 28.232, gain_step_db 16.247.

## LO buffer under mismatch, with the duty loop and the extracted core

Run: `signoff sim signoff/murfrontend.toml lo_buffer --corner ss_cold --samples 3` (mixer core
extracted, duty loop in place; seeds 1..3 of signoff's fixed draw), -6 / -9 dBm:

| run | duty % | skew ps | edge ps |
|---|---|---|---|
| nominal | 49.23 / 49.21 | 4.92 / 6.72 | 46.6 / 47.9 |
| seed 1 | 49.51 / 49.49 | 1.66 / 2.46 | |
| seed 2 | 48.69 / 48.75 | 10.97 / 11.96 | |
| seed 3 | 49.39 / 49.43 | 3.23 / 5.63 | |

The loop took the seeds' duty spread from 46.30..56.73 % (no loop, schematic core, section "Trim
steps and mismatch") to 48.69..49.51 %. What is left is outside the loop: it senses LOP - LON, so
the part of the duty common to both outputs (-0.8 % at ss_cold nominal on the extracted core,
-0.55 % on the schematic) and its spread over seeds are not corrected, and seed 2 falls 0.31 %
under 49 %. The same seed's crossing skew is 11.96 ps against 10 ps. Both rows stay listed
(lo_duty_mismatch, lo_skew_mismatch). The next remedy is a loop on the common part as well (each
output's average against VDD/2 steering the drivers' rise), not yet tried.

## Crossings with the duty loop and the extracted core

Run: `python3 benches/crossings.py CROSSING` for each crossing (four processes side by side), mixer
core extracted, duty loop in place; the same crossings as above. -6 / -9 dBm for the LO figures.

| crossing | s11_hg / s11_lg dB | cmfb deg | bias_loop deg | dcc_loop deg | lo duty % | lo skew ps | lo edge ps | trim min step dB |
|---|---|---|---|---|---|---|---|---|
| ss-cold-hv | -14.57 / -16.93 | 104.5 | 87.6 | 83.3 | 49.88 / 49.94 | 6.95 / 6.94 | 29.4 / 29.5 | 0.115 |
| ff-hot-lv | -20.19 / -14.16 | 114.6 | 88.2 | 89.2 | 50.59 / 50.65 | 8.39 / 8.57 | 33.2 / 33.2 | 0.083 |
| ss-bcs | -17.55 / -13.70 | 111.4 | 87.4 | 54.9 | 49.26 / 49.23 | 4.72 / 8.30 | 46.0 / 48.6 | 0.103 |
| ff-wcs | -13.68 / -15.99 | 103.6 | 88.2 | 91.2 | 50.28 / 50.33 | 5.90 / 6.18 | 23.5 / 23.5 | 0.128 |

The duty loop brings ss-bcs inside 49..51 % (47.90 % before it). The edges at ss-bcs still miss
40 ps, as at the locked ss_cold. The duty loop's margin is smallest at ss-bcs (54.9 deg), where
the low-value sense resistors and the slow devices give it the most gain. The chain at ff-wcs: CG
28.03 dB at code 8.

## The whole sign-off run of this step

Run: `.ci/run` in a fresh clone (commit fb29757) with ../shared beside it, while the crossings
above ran on the same 8 cores (so 10..14 ngspice processes shared them). `signoff run
signoff/mixer_core.toml`: SIGNOFF PASS (DRC 0, LVS match, core_cmfb 106.6..112.8 deg, the layout
fault caught). `signoff run signoff/murfrontend.toml` took 2777 s for its spec group and ended
SIGNOFF FAIL on three causes:
1. startup at ff_cold and dcc_loop at tt and ss_cold passed their time limits (15 and 20
   minutes) under that load; the other startup runs took 13..14 minutes (settle 1.34 / 1.60 / 1.51 us
   at tt / ss_hot / ss_cold; dcc_loop 69.9 deg at ss_hot, 90.4 at ff_cold). Fix: both limits 30
   minutes. Rerun alone (`signoff sim`, three runs side by side on the otherwise idle machine):
   startup at ff_cold 1.118 us in 11.0 min; dcc_loop 85.1 deg at tt in 18.7 min and 58.4 deg at
   ss_cold in 16.5 min (1.1 us at a 5 ps step on the extracted core).
2. trim_steps and if_offset at tt, seed 1: no operating point (gmin stepping, source stepping and
   the transient op all fail). A nodeset of the LO buffer's rest state (LOP low, LON high) found it
   at 12 of the 16 trim codes (failing 1, 2, 9, 13), with the inner latch nodes added at 11, and
   higher iteration limits (itl1 500, 100 gmin and source steps) at none. Not mended: both rows are
   listed.
3. lo_duty_mismatch and lo_skew_mismatch at ss_cold seed 2 (listed; section above).
Chain on the extracted core in that run: CG 28.11 / 26.21 / 26.26 / 27.92 dB at tt / ss_hot /
ss_cold / ff_cold, low gain 11.92 / 8.63 / 10.47 / 11.27 dB, 6.44 mW at tt. With the duty loop
in, the slow corners lost 1.2 dB of CG against the runs before it (27.43 dB at ss_hot); the
cause is not isolated yet (listed as cg-ss-untrimmed).

## Datasheet benches: LO leakage, power per block, curves

Run: `signoff sim signoff/murfrontend.toml chain lna_ac power trim_steps lo_buffer --corner
tt,ss_cold --samples 0 -j 2` on commit 9c11148 (core extracted), 20.2 min on two cores. The added
v(rfin) column and S11 sweeps leave the printed figures as they were: chain at tt 28.11 / 11.92 dB,
step 16.19 dB, 6.444 mW (as in the sign-off run of fb29757), ss_cold 26.26 / 10.47 dB; lna_ac at tt
-20.58 / -21.47 dB.

- LO leakage at RFIN (chain, DFT of v(rfin) over the 977 LO periods of the last IF period, power
  into the 50 ohm source): -91.3 dBm in high gain and -106.6 dBm in low gain at tt; -100.5 and
  -118.7 dBm at ss_cold.
- Power per block (bench power: each block's VDD pin on its own 0 V source, the chain's high-gain
  transient, average over the last IF period): at tt LNA 2.251, bias 0.109, LO buffer 3.808, mixer
  core 0.266 mW, IREF 0.012 mW, sum 6.447 mW against the chain's 6.444 mW (0.05 % apart, runs of
  their own); at ss_cold 1.658, 0.080, 2.729, 0.193 and 0.009 mW, sum 4.669 mW (chain
  4.669). In currents at tt: LNA 1.88 mA (budget 2.0), bias 0.09 mA (0.3), LO buffer 3.17 mA
  (3.5), mixer core 0.22 mA (1.0).
- The IF at tt over the last IF period (doc/if_output.png): 45.2 mV peak, mean -3.0 mV, and the
  end of the window 4.1 mV below its start, a slow differential drift left in the record; not
  studied here.

1. The LO leakage read 0.16 dB high in its test (a -80 dBm tone on a 0.3 V level with the -45 dBm
   RF tone, uneven time points). Cause: on uneven points the trapezoid residue of the DC level at
   fLO is about 6 uV, against a 32 uV tone. Fix: the window's mean is taken off before the DFT; the
   test holds 0.05 dB.
2. A `signoff sim` of one bench at one corner also ran the rows' mismatch seeds, four ngspice runs
   at once (trim_steps and lo_buffer). Fix: `--samples 0 -j N` while designing.

## Cascade model and trim (murfrontend/model.py, murfrontend/trim.py, benches/model_session.py)

Runs: `signoff sim signoff/murfrontend.toml BENCH --corner C --samples 0` (core extracted), and
hand decks in scratch folders on the run folders' header and cells.spice; figures below name them.

1. The chain read its CG before the mixer gate had settled. Run: the chain's high-gain deck at tt
   for 1.3 us with rfg saved (cells of 909b988): CG 28.11 / 28.23 / 28.30 / 28.32 / 28.37 dB over
   the IF periods from 100 / 300 / 500 / 700 / 900 ns, rfg 0.3640 -> 0.3667 V against VBMIX 0.3673 V.
   Cause: the LO's start changes the transconductors' mean gate charge and kicks rfg ~6 mV down,
   which Rb (100 kohm) with Cc + Cgg returns in 0.42 us; the chain's window (100..500 ns) saw the
   transconductors ~3 mV low. Fix: Rb 10 kohm (43 ns; the layout's serpentine keeps its ends, with
   8 segments of 2.43 um): rfg settles within ~130 ns. Rb loads the LNA tank by ~0.2 dB, bought back
   by the LNA's load resistor (630 -> 655 ohm, l = 4.8 um). Chain at tt: 28.34 dB (trim_centre),
   trim_ends 26.22 / 29.39 dB at codes 0 / 15, gain step 16.56 dB, 6.45 mW.
2. The slow corners' CG loss with the duty loop (cg-ss-untrimmed) was the loop's wind-up. Run: LO
   only, ss, 1.08 V, -20 C, 450 ns with VC saved: the operating point, with the LO at rest, leaves
   the integrator VC at VDD; it slews down at ~3 V/us and settles at 0.39 V after ~200 ns; while VC
   passes 0.95..0.6 V, LOP no longer falls below ~0.43 V and from 100 to 150 ns misses cycles, so the
   chain's window at ss_cold began with a broken LO. Fix (benches): the LO-running decks start the
   integrator at 0.5 V by `.ic` (within its settled 0.39..0.65 V); bench startup keeps the real start
   from rest. Chain at ss_cold: 28.06 dB (26.26 dB before), low gain 11.70 dB.
3. A static-LO model read 1.5 dB high. Run: .ac of the macro at tt (LO held) for the LNA and the
   mixer, times 2/pi: 29.60 dB against the chain's 28.11 dB. Cause: the switched conversion is 1.6 to
   2.3 dB below (2/pi) Gm R_side: the source nodes settle after each switch turns on, and both
   switches overlap at the crossings. Fix: k_LO from a short transient with a probe tone at
   fLO x 101/100 (IF at fLO/100, 100 LO periods a window), against the static gain at that IF.
4. The static gain driven at the gate read 1.2 dB low with Rb at 10 kohm. Cause: the test current
   into rfg also reaches VBMIX through Rb, and M6 on VBMIX works against M4 on the same side pair.
   Fix: the gain is taken over v(rfg) - v(vbmix); bench trim_steps the same (and at the gate, since
   Rb and Cc now make a 3.7 MHz high-pass between the RF pin and the gate).
5. ngspice: `ac lin 2 f1 f2` gave one point, and a string `if $point eq 'tone'` in a control loop
   was never true, so the figures silently came from the op plot (the LNA "gain" read 2.35, the
   DC ratio). Fix: one `ac lin 1 f f` per frequency, loops unrolled by the Python that writes the deck,
   and every figure checked for its range (BlockFigures.check).
6. Operating points lost at some codes of tt seed 1 (trim_steps, if_offset, model_iip2, the trim
   bench's sessions), "trouble with node iref". `alterparam code` with `reset` lost codes 1, 2, 9
   and 13; setting the code by `alter` of the fixture's TRIM sources (no reset), walked outward
   from code 8, loses others (8 to 12 in trim_steps), since each analysis's operating point starts
   again from junction guesses. Behavioural register levels (B sources at v(vdd) times the bits) lost
   code 8 itself; a compliance limit on the IREF source, gmin 1e-10, and a nodeset of the bias and LO
   nodes from the nominal die each left 3 to 4 of the codes 8 to 12 failing. Mended later by
   holding the LO buffer at rest for each op (section "Operating points under mismatch").

Model against the transistors (bench model, nominal; model / transient / error, dB):
tt 28.284 / 28.348 / 0.064 (cells before note 6; iip3_lg -8.73 dBm, nf_dsb 9.23 dB, the mixer's
input-referred DSB noise 19.8 nV/rtHz, k_LO -2.26 dB, LNA 22.0 dB in high gain and 5.5 dB in low
gain). Trim bench, nominal (code; CG at the point; model error): tt at 1.08 V, 85 C: 6, 26.85 dB,
0.004 dB; ss_hot process at 1.08 V, 85 C: 4, 26.88 dB, 0.14 dB; ff_cold process at 1.32 V, -20 C:
6, 27.96 dB, 0.10 dB. The untrimmed CG at the trim point (model, code 8): 28.28 (tt), 28.72 (ss),
28.48 dB (ff). From the trim point to 1.08 V and 85 C the ss die loses 0.96 dB in the model: Gm
R_side -0.60 dB, k_LO -0.18 dB, the LNA -0.19 dB.

## Planted fault lna_steer_fingers

tests/faults/lna_steer_fingers.patch writes M2s with 72 fingers (w=112.032u) instead of 720, a
slip of one digit: in low gain k falls from 8 to 0.8, so 0.8/1.8 of M1's current leaves for VDD
instead of 8/9. Runs: `signoff sim signoff/murfrontend.toml model --corner tt --samples 0 --out
DIR` at commit af38ab1, once in the project and once in a copy with the patch applied (`make gds`
there first); LNA, bias and LO buffer schematic, mixer core extracted; 202 s and 195 s.

| model figure at tt | clean | patched |
|---|---|---|
| iip3_lg_dbm | -8.72 | -14.43 |
| cg_model_lg_db | 12.03 | 24.91 |
| a_lna_lg_db | 5.48 | 18.47 |
| a_lna_hg_db | 21.95 | 23.89 |
| cg_model_db | 28.50 | 30.33 |
| nf_dsb_db | 9.07 | 7.58 |

The low-gain LNA gain rises 13.0 dB (20 log(9/1.8) = 14 dB with ideal steering), but the low-gain
IIP3 falls only 5.7 dB, to 1.4 dB under the -13 dBm of row iip3_lg: caught at tt. The lighter
cascode node lifts high gain by 1.9 dB as well. The other corners were not run for this fault; a
whole sign-off run reruns bench model at each corner for it (about 3.3 min each at tt).

## Sign-off run of b82a647

`.ci/run` on a fresh clone of b82a647: 94 min on 8 cores (424 CPU-min), mixer_core SIGNOFF PASS,
murfrontend SIGNOFF OPEN. Model against the chain (model / transient dB): tt 28.50 / 28.46, ss_hot
27.60 / 27.58, ss_cold 28.03 / 28.06, ff_cold 28.55 / 28.47. Found in that run, fixed afterwards and
not rerun: (1) an ngspice note on stderr, merged into stdout, split a printed figure's line, so
ff_cold seed 1 and ss_hot seed 3 of the trim bench lost a code (figures now read from stdout alone);
(2) seed 2 at tt rested with the LO latched the other way, so the sweep for M4 read M5 and IIP2 read
-30.1 dBm (the sweeps now force the LO each way). ss_hot seed 2 of the trim bench ran past its 25 min
limit with no log; tt seed 1 still finds no operating point. The aim of 30 min for CI is not met: the
trim's 48 runs and dcc_loop's four 1.1 us runs at 5 ps lead the time.

## Two-tone IIP3 and LNA stability (make iip3, make stability)

`make iip3` (benches/iip3_two_tone.py): the whole macro at ss_cold, low gain, code 8, LO at -6 dBm,
two tones at fLO + 2.2 and fLO + 2.8 MHz of equal power, on the netlist signoff assembles for bench
lna_ac there (LNA, bias and LO buffer schematic, mixer core extracted); 3 us settle, then a 5 us
window that holds whole periods of the tones and of the IM3 products at 1.6 and 3.4 MHz; IIP3 =
P_in + (P_fund - P_IM3)/2 at the IF, the worse of the two products; two ngspice runs side by side.

| run | P_in dBm | CG_lg dB | IM3 low / high uV | floor uV | IIP3 dBm |
|---|---|---|---|---|---|
| e3a93b8 (34.5 min each) | -30 | 11.68 | 137.6 / 132.1 | 0.02 | -5.55 |
| e3a93b8 | -24 | 11.53 | 868.1 / 826.5 | 0.17 | -4.62 |

IM3 grows 2.67 dB per dB between the two levels, not 3: the transconductors sit near their
third-order null (DR-5), so fifth-order terms are already comparable at -24 dBm, and the lower
level is the one quoted: -5.55 dBm at ss_cold. The model reads -9.02 dBm at ss_cold (bench model,
the whole run of 51132de, same cells): it is 3.5 dB pessimistic, as its docstring says, since it
adds the LNA's and the transconductors' third-order terms in phase and leaves out the LNA's series
feedback through Ls. Row iip3_lg (>= -13 dBm) is judged on the model and so holds with margin.

Failures on the way (cells of 909b988, before Rb 10 kohm; same bench):
1. A 1 us settle read a floor of 12..24 uV in the empty bin at 1.4 MHz (IIP3 -5.96 dBm): the LO's
   start kicks the mixer's RF gate, which returned through Rb = 100 kohm with ~0.42 us, so the gain
   drifted ~0.2 % across the window and spread the tones into the IM3 bins. Fix: 3 us settle;
   floor 0.7 uV, IIP3 -5.83 dBm (38.7 min a run). With Rb at 10 kohm (e3a93b8) the floor is 0.02 uV.
2. A first short deck (0.5..1.5 us window) stopped before its window's end, since ngspice saves
   from its first step after the settle: the run now goes 10 ns past the window, and the bench
   raises when the record does not cover it.
3. reltol 1e-4 (`--reltol=1e-4`, with the 1 us settle) read -6.02 dBm against -5.96 at 1e-3: the
   tolerance moves IIP3 by less than 0.1 dB.

`make stability` (benches/lna_stability.py, .ac of the LNA in the macro from RFIN to its output
with the mixer on it, LO at rest, core extracted), on e3a93b8 at the four corners: Rollett's K at
least 35.8 (high gain, ss_hot, 1.51 GHz) and about 2000 in low gain; mu at least 1.088 (low gain,
ss_hot), each minimum at the sweep's top, 10 GHz. Unconditionally stable from 0.1 to 10 GHz in both
modes; the datasheet holds the table.

## Operating points under mismatch

Runs: hand decks of the trim bench's session (its header moved to 27 C, 1.2 V, and its cells.spice)
for tt seed 1 and ss_hot seed 2, from the folders of the sign-off run of 51132de, one op or a few
ops each; then `signoff sim signoff/murfrontend.toml BENCH --corner C --samples N -j 2` on this
branch. Mixer core extracted, the other blocks schematic.

1. tt seed 1 lost its operating point at some trim codes ("trouble with node iref"). Runs (tt seed
   1, trim point): an op at code 8, then low gain, high gain and code 9 in one session: code 9 lost
   (dynamic and true gmin stepping, source stepping and the transient op all fail, every node NaN);
   code 9 alone in a fresh session: found (VBMIX 0.369526 V); a reset before each of the 16 codes:
   codes 12 and 13 lost; code 12 alone in a fresh session: lost, 40 s. So the loss is not only
   the history of the session: some draws and codes have no op that gmin stepping reaches from
   zero. The same decks with LOP held low and LON high through 0.01 ohm: codes 8, 9, 12 and 13 all
   found in one dynamic gmin pass, 1.3 to 2 s a deck, with VBMIX 0.366666 / 0.369526 V at codes 8 /
   9 as in the free ops that converged (the same die). Cause: with the LO at rest the LO buffer
   has no unique dc state. Stage 1 is self-biased at mid-rail and stage 2's input sits on ia1's
   trip point (the VM replica), so the trunk is a chain of inverters at their switching points;
   the xa pair latches and the duty loop's amplifier saturates (its own comment). Which way LOP and
   LON rest is set by offsets times the trunk's gain, and Newton's iterates cross the high-gain
   middle, where the matrix is near singular; node iref is only the first node of the list that
   turned NaN. The IREF source's min/max only acts while v(vdd) moves (source stepping, a ramp),
   and earlier remedies on the bias side (compliance, gmin, bias nodesets) could not reach that state.
   Fix (benches): every op of the model session, the conversion decks (benches/tone_sources.spice)
   and bench if_offset holds LOP low and LON high, the nominal die's rest state (M4 on IFN), by a B
   source of v(hold) siemens to the rail; a transient lets go within its first 10 ps, so the LO
   then drives the buffer from the state the op found. trim_steps holds both through 0.01 ohm (a
   static-LO .ac only). A die that rests the other way is held against its latch at the op: in the
   model session's static-LO .ac that fixes which side pair is read (M4 against M6) at every code,
   as trim_steps always assumed. The transient with a 1 to 2 ns hold moved the nominal k_LO at
   100 ns by 0.07 dB (trim bench at tt, commit 8e355de: nominal code 5 where the run of 51132de
   chose 6), since the duty loop is still settling in the model's window; with the 10 ps release
   the nominal ss_hot point reads as before (code 4, 26.88 dB, error 0.14 dB).
   Also tried: the op from a supply ramp (`optran 1 0 0 10n 3u 1u`, ngspice's transient op with a
   1 us ramp) finds a state at ss_hot seed 2 in 31 s, but it is the end of a transient, not an op:
   at tt seed 1 code 8 it read VBMIX 0.366670 against 0.366666 V and LOP at -0.13 mV.
   A circuit change that would give the buffer one rest state (not run): a small deliberate offset
   at stage 2's input, e.g. Y centred a few tens of mV off VM, so that LOP rests low on every draw.
2. ss_hot seed 2: the trim bench's model session at the trim point ran past 25 minutes with no
   log. Run: its deck by hand (ngspice -b, stdout to a file): the first op was already lost (die
   pair empty), and ngspice went on with each of the ~25 analyses through a failed gmin and source
   stepping and a transient op of its own, about 2.5 min each (four analyses in ten minutes). The
   same cause as note 1 (the supply-ramp state below has LOP high for this die). Fixes: the hold of note 1 (the session now
   takes 43 s); benches/model_session.py writes ngspice's stdout and stderr to files as it runs,
   so a stopped run leaves its log, and ends ngspice (its own process, by id) at the first failing
   line (an error, a failed source stepping, a transient op), so a lost op fails the bench at
   once.

Figures after the fix (`signoff sim`, -j 2, this branch):
- trim, tt, `--samples 2`, commit 8e355de (1 to 2 ns release), all 12 runs with values in 1582 s:
  tt seed 1 code 5 at every point, CG 27.170 / 28.022 / 26.782 / 27.956 dB at (-20 C, 1.08 V) /
  (-20 C, 1.32 V) / (85 C, 1.08 V) / (85 C, 1.32 V), model error 0.030..0.143 dB, the die pair of
  model and transient equal (VBMIX 0.366666 V); seed 2 code 9, 27.033 / 27.809 / 27.240 / 28.427 dB;
  cg_trimmed_mismatch 26.782..28.427 dB over 8 values.
- trim, ss_hot, `--samples 2 --at vdd=1.08 --at temp=85`, commit 33c7d1d, 380 s: nominal code 4,
  26.879 dB, error 0.142 dB; seed 1 26.820 dB; seed 2 code 8, 27.216 dB, error 0.007 dB (trim point
  session 43 s, model point 40 s, whole run 3.3 min).
- model_iip2, tt, `--samples 5`, commit 33c7d1d, 413 s: IIP2 10.997 / 18.903 / 22.231 / 31.983 /
  48.506 dBm for seeds 1..5; duty 49.2..50.1 %; a2 of M3 / M4 6.61..6.77 mA/V2, a1 1.18..1.26 mS.
  Seed 1 misses the stretch row's 14 dBm.
- trim_steps and if_offset, tt, `--samples 3`, commit 33c7d1d, 110 s: min_step_db 0.1010 / 0.1083 /
  0.1033 dB for seeds 1..3 (nominal 0.0971 dB), every code found; IF offset -1.504 / -13.045 /
  +6.296 mV (the run of 51132de: -1.717 / -13.800 / +6.305 mV; the op's hold moves the 80 ns reading
  of the dies that rest the other way).
- trim_steps, ss_hot, `--samples 3`, commit 7aaa748, 14 s: min_step_db 0.0587..0.0638 dB over seeds
  1..3 (nominal 0.0558 dB). With the tt run above, row trim_monotonic_mismatch is met (0.0587 dB
  worst against 0.02 dB).
- trim, tt, `--samples 2 --at vdd=1.08 --at temp=85`, commit 33c7d1d, 376 s: nominal code 5,
  26.866 dB, error 0.126 dB; seed 1 code 6, 26.983 dB, error 0.092 dB; seed 2 code 9, 27.241 dB,
  error 0.009 dB.

3. The tt nominal die trims to code 5 on this branch where the run of 51132de chose 6 (readings at
   the trim point 27.944 / 28.151 dB at codes 5 / 6, against 27.866 / 28.074 dB there), and the
   10 ps release did not bring it back. Runs: the nominal session's deck with the hold and without
   (its source at 0), from its own op: the same state at t = 0 (LOP 3e-11 / 6e-8 V, LON 1.2 V, VC
   0.5 V, A1 0.496 V, mid-rail as note 1 says); its transient alone, held / free: IF over the probe
   at the mixer pin 4.520 / 4.548 dB, against 4.470 dB in the session of 51132de and 4.542 dB in
   this branch's session (pin level -33.04..-33.05 dBV in all four). Cause: one 41 ns window
   100 ns into the run scatters by about 0.08 dB with the run's time grid (a breakpoint at 10 ps,
   the analyses run before it); the circuit's start is the same. So the model's k_LO carries
   about +/-0.04 dB of numerical spread, a fifth of a trim step near the code boundary; the model
   error rows (0.5 dB) hold it. Not mended here.
- trim, ss_hot, `--samples 2`, commit 7aaa748, 1232 s: seed 2 code 8 at all four points, CG 27.196 /
  28.135 / 27.216 / 28.371 dB at (-20 C, 1.08 V) / (-20 C, 1.32 V) / (85 C, 1.08 V) / (85 C,
  1.32 V), model error 0.007..0.191 dB; cg_trimmed_mismatch 26.820..28.371 dB over 8 values.
  Row cg_trimmed_mismatch now has a value for every seed and point, all inside 26.5..29.5 dB: tt
  seeds 1 and 2 and ss_hot seed 2 from this branch's runs above, the other 27 from the run of
  51132de (26.82..28.36 dB); its pending line is removed, and the next whole sign-off run reads
  all 36 on one commit.
- model, tt, nominal, commit 7aaa748, 186 s: CG model / transient 28.491 / 28.453 dB (error 0.039
  dB), iip3_lg -8.736 dBm, nf_dsb 9.073 dB, k_LO -2.058 dB, as in the run of b82a647 (28.50 /
  28.46 dB, -8.72 dBm, 9.07 dB); the mixer's input-referred noise 19.35 nV/rtHz (19.8 before), likely
  since the hold shorts the LO buffer's output noise at LOP/LON in the .noise (not isolated by a run).

## LO buffer: common duty loop and mismatch

The duty loop of DR-12 senses LOP - LON, so the part of the duty common to both outputs (the
drivers' rise slower than their fall, -0.8 % at ss_cold on the extracted core) and its spread over
the seeds stayed outside it; with it, seed 2 crossed at 48.69 % and 11.96 ps. Remedy: a second
loop on the common part. SC = (LOP + LON)/2 through two 31 k rppd against VR, a divider at
0.508 VDD; an nMOS pair with a pMOS mirror (tail XCT 4 x the differential loop's) integrates on
0.25 pF (VCM); VCM gates a pull-down branch beside each predriver's nMOS (XP3B/XP3S, XN3B/XN3S,
6 um input device over a 12 um actuator, fixed nMOS 13 -> 10 um), which speeds the predrivers'
fall and so both outputs' rise. The two loops are orthogonal: one moves A2's edge (LOP against
LON), the other both rises alike. At the operating point the chain latches with LOP and LON at
the rails, SC sits at VDD/2 and VCM near the mirror's balance; the branch only adds pull-down
while its input is high, so it does not change the static state.

Attempts (scratch decks: the ss_cold deck that signoff writes, nominal and seed 2, the lo_buffer
swapped, LO at -9 dBm, 300 ns from the operating point with VC's .ic at its settled value (450 ns
without, attempt 1), duty of each output averaged over the last 10 ns; cm = (LOP + LON)/2):

1. Branch 6 / 6 um, fixed nMOS 11 um, tail 1.3..1.6 uA, 0.49 pF. Failed: VCM still rising after
   450 ns (0.77 / 0.68 V), cm 48.47 / 48.21 %, edges 53.3 / 56.2 ps. The stack was too weak to
   make up the 2 um taken from the fixed nMOS, and the integrator too slow.
2. Fixed nMOS back to 13 um, actuator 12 um, 0.25 pF. Failed: VCM still rising at 300 ns
   (0.59 / 0.41 V), cm 49.32 / 49.60 %: the weak-inversion pair gives ~0.2 uA for 7 mV of error,
   0.7 V/us on 0.25 pF.
3. Tail 0.3 -> 1.2 um (4 x), mirror 4 um, fixed nMOS 10 um. Settled, and the seeds alike (cm
   49.14 / 49.17 %, VCM 0.84 / 0.77 V), but 0.85 % short of 50: the loop holds the average of
   LOP and LON at VDD/2, and at ss_cold the average sits above the crossing duty (overshoot, and
   the edges' unequal shapes). Fix: VR at 0.508 VDD (XRR1 118 um, XRR2 122 um).
4. With VR at 0.508 VDD: cm 49.50 % with VCM at 0.90 V, the top of its range at 1.08 V. Fix:
   predriver pMOS 21.5 -> 21 um, +0.3 % common duty without the loop, so VCM settles lower.
5. Predriver pMOS 21 um (the cell as committed): cm 49.80 / 49.90 %, skew 4.2 / 5.8 ps, VCM
   0.86 / 0.79 V. Held.

Sign-off run: `signoff sim signoff/murfrontend.toml lo_buffer --corner ss_cold --samples 3 --out
/tmp/lo/a1_ssc` (mixer core extracted, both loops, seeds 1..3 of the locked draw; 28.6 min on two
cores), -6 / -9 dBm:

| run | duty % | skew ps | edge ps |
|---|---|---|---|
| nominal | 49.72 / 49.72 | 2.47 / 4.24 | 49.3 / 50.8 |
| seed 1 | 49.80 / 49.78 | 1.47 / 0.51 | 48.5 / 49.4 |
| seed 2 | 49.83 / 49.85 | 3.69 / 5.78 | 50.5 / 52.3 |
| seed 3 | 49.43 / 49.46 | 4.02 / 5.74 | 50.0 / 51.5 |

Rows lo_duty_mismatch (49..51 %: 49.43..49.85 %) and lo_skew_mismatch (10 ps: 0.51..5.78 ps) are
met; before, 48.69..49.51 % and 1.66..11.96 ps. Seed 3 is now the lowest; what is left is the
offsets of the two amplifiers (about 0.1 % of duty per mV at SC).

Cost: the edges are 2.7..2.9 ps slower at ss_cold nominal (49.3 / 50.8 against 46.6 / 47.9 ps):
the branch's input devices add 6 um of nMOS gate to P2 and N2 (16 against 13 um) and its drains
load P3 and N3. Row lo_edge stays missed.

Other runs of the cell as committed (`signoff sim signoff/murfrontend.toml BENCH --corner C
--samples 0`, mixer core extracted, both loops):

| bench, corner | figures | before the common loop |
|---|---|---|
| lo_buffer, ff_cold | duty 50.60..50.61 %, skew 7.64..7.81 ps, edge 24.1 ps, swing 105.1 % | 50.35 / 50.37 %, 6.1 / 6.3 ps, 23.7 ps |
| lo_buffer, ss_hot | duty 49.89..49.93 %, skew 0.37..1.07 ps, edge 53.2..54.0 ps, swing 106.7 % | 49.80..49.88 %, 1.4 / 2.2 ps, 50.2..50.9 ps |
| lo_buffer, tt | duty 50.35..50.39 %, skew 8.40..8.54 ps, edge 32.7..32.8 ps, swing 106.0 % | 50.16 / 50.22 %, 7.1 / 7.3 ps, 32.0 ps |
| startup, ss_cold | settle 1.232 us | 1.504 us |
| dcc_loop, ss_cold | phase margin 55.6 deg, unity 15.3 MHz (differential loop) | 58.4 deg, 12.8 MHz |
| chain, tt | CG 28.34 dB, low gain 11.97 dB, step 16.37 dB, 6.559 mW | 6.444 mW |
| chain, ss_cold | CG 27.95 dB, low gain 11.58 dB, step 16.37 dB, 4.782 mW | 28.06 dB, 16.36 dB, 4.729 mW (the sign-off run of b82a647) |

The reference at 0.508 VDD is set at ss_cold; where the edges are faster the average leads the
crossing duty by less, so ff_cold reads 0.25 % and tt 0.2 % higher than before, inside 49..51 %; the skew at tt
(8.5 ps) and ff_cold (7.8 ps) grows with it, inside 10 ps. The chain's
power grows 0.115 mW at tt (the common amplifier's ~6 uA tail, the divider's ~10 uA and the
branches' switching), so the LO buffer draws about 3.27 mA against its 3.5 mA (3.17 mA in the
power bench before; estimated from the chain, power bench not rerun). The chain at code 8 reads
0.11 dB less at ss_cold; row trim_centre holds at tt alone (28.34 dB), and the trim was not rerun.

Stability of the common loop, by the method of bench dcc_loop (a 0.8 uA step into VCM, Middlebrook's
current injection) in a scratch copy of the bench with the probe on VCM, ss_cold, -9 dBm, the step at
300 ns after an .ic of VC and VCM at their settled values (0.40 / 0.86 V) and 400 ns after it:
phase margin 87.0 deg, unity 4.6 MHz, 13.6 dB at 1 MHz. Bench dcc_cm_loop (`python3
benches/dcc_loop.py --net VCM`: the same bench with its probe on VCM, a 0.4 uA step at 700 ns from
the operating point, no .ic) and its row dcc_cm_loop_stability (>= 45 deg) now hold it at every
corner: `signoff sim signoff/murfrontend.toml dcc_cm_loop --corner C` on commit 320ff7d, core
extracted: 89.7 deg at 1.79 MHz (5.2 dB at 1 MHz) at tt, 89.3 deg at 3.96 MHz (12.1 dB at 1 MHz) at
ss_cold; the whole run's four corners are in the README's results.

## Sign-off run of 320ff7d

`.ci/run` on a fresh clone of 320ff7d with ../shared beside it: 85 min on 8 cores; pytest 171
passed; mixer_core SIGNOFF PASS; murfrontend SIGNOFF OPEN, open items row lo_edge (53.99 ps at
ss_hot, 50.82 ps at ss_cold) and fault cmfb_cff_missing, both listed. spec: 30 of 31 items in 4585 s;
faults 479 s. Every trim run gave a value (48 of 48, where b82a647 gave 31 and tt seed 1 none):
cg_trimmed_mismatch 26.82..28.34 dB, trim_model_error at most 0.152 dB, nominal codes 6 / 5 / 7 at
tt / ss / ff (the common duty loop moved ss and ff up a code against the run of b82a647).
Model against the chain (error dB): 0.004 tt, 0.054 ss_hot, 0.007 ss_cold, 0.036 ff_cold. The
common duty loop's cost shows in the chain: CG at code 8 28.31 dB at tt (28.47 before), power 6.56
mW (6.45). IIP2 per seed moved with the LO buffer's change (9.69 / 28.04 / 21.48 / 12.81 / 66.55 dBm;
the branch's run before the merge read 11.0 / 18.9 / 22.2 / 32.0 / 48.5 dBm): the IM2 follows each
die's residual duty and a2 mismatch. The README's table and the datasheet's tables and curves come
from this run.

## Mixer core layout: supplies, IF symmetry, antenna

Review findings R-9 (supplies), R-10 (IF symmetry) and R-11 (antenna) on the drawn core of e102090,
answered by the layout of cb00690. Capacitances are from Magic's extraction (capacitance only:
`signoff extract signoff/mixer_core.toml`, the same netlist as `signoff run`), benches from
`signoff sim signoff/murfrontend.toml BENCH --corner tt` with the core extracted, resistances are
hand figures (the extraction holds none). This floor plan replaces the one described under "Mixer
core layout" above; the quad, switches, Rd, dummies and tap ring are drawn as there.

Floor plan: 101.5 x 148.7 um, 15095 um2 (128.65 x 148.75 um, 19137 um2 before). The IF passives
left the right side for a band over the loads, mirrored about the core's vertical axis (x 78.96):
C_ff1, the two C_IF halves stacked on the axis and C_ff2 in one row, Rc1 and Rc2 with their
shorted end dummies above; IFP rises on a spine on the left, IFN on the right, to pins on the top
edge. The quad, loads and replica moved 9 um right so that this band clears Cc's TopMetal1 by
2.4 um (TM1.b 1.64 um). The bias replica (Mr, Rr, Msr, Mpr, Mpm, Mx, Ms) is unchanged and moved as
one block; the strip under it (y 0..16, x 60..101, crossed only by the VSS pin, the VSS feed and
Cb's tab on Metal5) is kept free so that it can grow when it is resized for matching.

### Supplies (R-9)

The layout rules (SG13G2_os_layout_rules.pdf) hold no current rules; the kit's figures are in its
process specification, SG13G2_os_process_spec.pdf Rev. 1.2, 2.15 "Maximum Current Densities"
(11 years at 105 C): Metal1 1 mA/um (w > 0.36 um; 0.36 mA for 0.16..0.36 um), Metal2..Metal5
2 mA/um (w > 0.3 um; 0.6 mA for 0.2..0.3 um), TopMetal1 15 mA/um; Contact 0.3 mA, Via1..Via4
0.4 mA, TopVia1 1.4 mA a cut. Resistances from its 2.13 and 2.14 (typical): Metal1 110 mohm/sq,
Metal2..Metal5 88 mohm/sq, Via1..Via4 9 ohm a cut (20 max). Both PDFs were read through their
deflate streams with Python's zlib (no PDF tool here).

DC current: 0.227 mA from VDD at tt, code 8 (bench power, p_mix 0.2725 mW at 1.2 V, sign-off run
of 320ff7d). The bias is PTAT with I = I_u (14 + code), so code 15 at 85 C scales it by
(29/22)(358.15/300.15) = 1.57, to 0.36 mA; VSS adds the VBMIX current that Ms sinks (17.6 uA at
code 8, 27 C). Design current 0.4 mA a supply; every strap and array carries at least twice it:

| strap (cb00690) | drawn | capacity by 2.15 | carries at most |
|---|---|---|---|
| VDD trunk, pin to the load tie row | Metal3 2 um, 98 um | 4 mA | 0.4 mA |
| VDD onto the tie row | 4 x 2 cuts of Via1 and of Via2 | 3.2 mA | 0.4 mA |
| load tie row | Metal1 0.94 um and a Metal2 bus 0.86 um (two Via1 rows every 0.96 um) | 0.94 + 1.72 mA | 0.4 mA |
| replica VDD | 2 x 2 cuts a level, Metal1 0.8 um | 1.6 / 0.8 mA | 0.05 mA |
| VSS pin and feed down the axis | Metal3 2 um; 3 x 4 cuts of Via3 and Via4; Metal5 2 um, 62 um | 4 / 4.8 / 4 mA | 0.4 mA |
| bar across the core at yc | 3 x 4 Via4 at its centre, Metal4 2 um | 4.8 / 4 mA | 0.4 / 0.2 mA a half |
| trunks on the ring's two sides | 3 x 4 Via3 at their middles, Metal3 2 um | 4.8 / 4 mA | 0.2 mA |
| ring corners | 2 x 4 cuts of Via1 and of Via2 each | 3.2 mA | 0.2 mA |
| tap rows (upper, lower) | Metal1 0.94 um and a Metal2 bus 0.86 um | 2.66 mA | 0.36 mA (all of the conducting pair's current, half of each LO period) |

Before, VDD and VSS ran on 0.3 um Metal3 (0.6 mA for 0.2..0.3 um, just twice 0.3 mA) with one cut a
level (0.4 mA, under twice 0.36 mA).

Return paths. In each LO half period one device of each column conducts, both on one tap row: M3
and M5 (LOP) on the upper, M4 and M6 (LON) on the lower. An impedance that the two conducting
devices share drops out of the differential current to first order (with both sources on one node
v_s, i3 - i5 = g (v_rf - v_s) + g v_s = g v_rf; hand analysis): it moves the common mode only.
What changes the gain is each device's own part of the path, and what the review's case amounts to
is the LOP half period seeing other paths than the LON half. Before: the pin reached the lower
row's left corner through ~39 um of 0.3 um Metal3 (~11 ohm) and one Via1 and one Via2 (18 ohm,
40 max), the upper row ~4 ohm further through the ring's Metal1 sides, and both rows were fed at
their left ends: the lower row at its corner (M4's switch ~22 um along it), the upper row through
~47 um of the ring's Metal1 side (M3's switch then ~6 um along it). Now the network is mirrored about
both axes of the quad: both ends of each strapped row reach a Metal3 trunk on the ring's side, the
two trunks meet the Metal4 bar at yc, and the bar's centre is fed from the pin by the Metal5 strap
down the axis. M3 and M4 (and M5 and M6) reach the pin through the same cuts and the same lengths;
the two rows are mirror images about yc. Hand figures, typical: pin to the bar's centre 4.9 ohm
(shared by all four, common mode only), bar centre to each row 2.3 ohm (two branches of 4.6 ohm),
and the row between two conducting switches ~0.5 ohm, the devices' own part: g x 0.5 ohm = 0.06 %
of the degenerated gm (0.006 dB), alike in both halves. The replica's Msr still returns into the
lower row (17.6 uA, a few uV).

VDD is still fed at the tie row's left end (now through 8 cuts a level onto the row and its bus):
the two loads' sources differ by ~0.07 mV at tt (0.1 mA over ~14 um of row at 0.055 ohm/um; hand
estimate), about 0.25 mV of IF offset against the 20 mV row if the loads' gm/ID is ~10 (taken,
not simulated). Not mirrored; a centre feed would have to share the axis with the cmfb riser.

### IF symmetry (R-10) and the LO pair

C_IF is two halves of 7.05 x 7.05 um (75.7 fF each by the kit's model, 151.4 fF together; 151.6 fF
for the 10 x 10 um before): cifa (top plate IFP, bottom IFN) over cifb (top IFN, bottom IFP), so
each IF node holds one top and one bottom plate (cells/mixer_core.spice: xcifa, xcifb). They are
stacked on the axis because no wire can cross the mirror axis and be its own mirror image (IFP's
crossing and IFN's would meet on the axis): on the axis, each half's top plate reaches its own
side's C_ff on TopMetal1 and its bottom plate its own side's spine on Metal4, and the crossing is
in the dielectric. The one departure from the mirror is cifa above cifb.

Extracted capacitance a net (sum of every capacitor on it, layout/caps.py; `make caps`):

| net | e102090 | cb00690 |
|---|---|---|
| IFP / IFN | 53.17 / 56.04 fF (5.39 %) | 55.98 / 55.66 fF (0.59 %) |
| LOP / LON | 12.29 / 12.46 fF (1.38 %) | 13.13 / 13.09 fF (0.37 %) |
| rfg, VBMIX, cmfb | 45.09, 39.91, 30.37 fF | 46.51, 42.08, 33.47 fF |
| mixer_core.wiring_fF (all) | 364.2 fF | 372.3 fF |

(The 385.5 fF in the section above is an earlier layout's.) Failures met, each with its fix:
1. M1.b and M2.b at the ring corners: the corner arrays' pads stopped 0.13..0.18 um short of the
   tap rows' Metal1 and Metal2 bus. Fix: the pads drawn into the rows.
2. V1.a, V1.b on the load tie row: the array onto the row and the row bus's own Via1s overlapped.
   Fix: the bus's cuts start past the array.
3. LOP/LON 2.88 % apart once the LO risers moved 2 um out, clear of the VSS trunk: the outer riser
   reads 0.35 fF more (swapping the tracks moved the excess to LOP, 2.64 %). Fix: the risers are
   twisted at yc (LOP over LON on Metal4 for 2 um), so each net runs half on each track and each
   has one line to each track: 0.37 %. Risers at the old 2 and 3 um from the ring with the twist
   read 13.08 / 13.00 fF, only 0.05 fF less, so they stay 3 um clear. The LO nets carry 0.8 fF more
   than before (longer lines, the twist, the VSS feed crossing the lower lines).

### Antenna rules (R-11)

`make antenna` (layout/antenna.py, inside `make test`) runs the kit's deck
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc, rules 7.1) in KLayout's
batch mode on one thread (2 s) and reads the report database. KLayout exits 1 and still leaves a
report with no categories and no items when the deck stops early (seen with a copy of the deck
that could not find its rule values), so the script needs exit 0 and the deck's rule categories
before zero items count as zero violations. Result: 0 violations on the core of e102090 and of
cb00690. For rfg the deck counts poly as a conductor: Rb's body joins rfg to VBMIX, and Ms's drain
diffusion is then a protection diode on it (Ant.e, 20000). Without that path (Rb's poly removed
from a copy of the GDS; copies of the deck with Ant.b lowered to 70, 80 and 85, outside the
project), the deck's own figure for rfg's 32 gate fingers is 84.6 cumulative, 83.9 of it Cc's
Metal5 plate, against Ant.b 200 without a diode: no diode or TopMetal1 jumper was needed, and none
was drawn. The rules also recommend a diode tied in Metal1 to each gate of mismatch-sensitive
analog circuits; not drawn (M3 and M4 share rfg, and its ratio is under half the limit). The
deck's known answer is in the tests: a 0.13 um2 gate under 30.25 um2 of Metal1 (ratio 233) is
flagged, under 20.25 um2 (156) is not. The sign-off runs no antenna rules: pending row
`mixer_core-antenna`.

### Runs

`signoff run signoff/mixer_core.toml -j 2` on cb00690: SIGNOFF PASS in 12 s; DRC 0, LVS match,
fault layout_lo_swapped caught by LVS (its patch regenerated against the new file, the same
change), cmfb_core 108.87 / 112.62 / 107.81 / 106.57 deg at tt / ss_hot / ss_cold / ff_cold
(109.0 / 112.8 / 107.9 / 106.7 in the section above). The macro at tt with the core extracted:

| bench, figure | e102090 | cb00690 |
|---|---|---|
| chain cg_db | 28.313 | 28.344 |
| chain cg_lg_db | 11.806 | 11.923 |
| chain gain_step_db | 16.507 | 16.421 |
| chain power_mw | 6.557 | 6.566 |
| chain if_cm_v | 0.583 | 0.583 |
| chain lo_leak_dbm / lo_leak_lg_dbm (no row) | -91.59 / -108.70 | -92.79 / -104.04 |
| cmfb phase_margin_deg (unity) | 108.91 (47.47 MHz) | 108.80 (47.97 MHz) |

Chain 4.2 and 4.3 min, cmfb 3 and 4 s. The low-gain CG and the LO leakage in low gain moved most
(+0.12 dB, +4.7 dB); rfg's coupling to LON over LOP is 0.012 fF against 0.008 fF before, which
fits the leakage's rise; neither figure has a row, and the cause of the low-gain change was not
isolated (one run each).

### The bias replica at M3's size

Review finding R-13 (the untrimmed conversion gain spread too far over mismatch seeds) resized the
VBMIX replica on the schematic (cells/mixer_core.spice): Mr is four 32/0.13 um instances at M3's
current, its Rd two parallel pairs of rd in series, Msr a whole switch, Mpr a whole load, Mpm a
quarter of it, Mx/Ms 10/2 um. The layout of 8c2db08 draws it; the rest of the core is as above.
Figures: DRC, LVS, extraction and core_cmfb from `signoff run signoff/mixer_core.toml -j 1`,
capacitances from `make caps` (Magic, capacitance only), the macro's benches from `signoff sim
signoff/murfrontend.toml BENCH --corner CORNER` with the core extracted and the LNA, bias and LO
buffer on their schematics as they stand at fa49de3 (these figures are of the old LNA and bias cells
with the new core); resistances and currents are hand figures.

Floor plan: still 101.5 x 148.7 um, 15095 um2. The replica is a column on the core's axis (x 78.96)
under the lower tap row, drawn as the quad's lower half (M6, M4) is: Mr, gate and drain up, its
active 1.7 um under the tap row (16.4 um under M6 and M4); under it the four Rr, 2.13 um from
Mr's active as each rd from its transconductor; Msr 2.0 um under their far pads as a switch under
its rd; a tap row 1.81 um under Msr; ptap side columns 5 um off Mr's active, as the quad's ring
sides, close the ring with the core's lower tap row (0.5 um gaps, joined on Metal1). The strip
under the ring holds the rest: the Mpr/Mpm row under the VDD trunk (x 49.5..66.6 with its well,
over the free ground right of Cb) and the Mx/Ms row centred 8 um east of the axis (x 74.9..99.1).

- Mr: the four instances are parallel on every terminal, so they are drawn as four abutted
  4-finger groups of one diffusion, which is M3's own row: the same PCell (16 fingers of 8 um,
  l 0.13 um), fingers vertical as in the quad, a same-finger dummy (2 x 8 um, every terminal on
  the ring) 1.3 um off each end. LVS merges parallel fingers on both sides (42 devices after
  merging); the extraction lists 16 fingers of 8 um, each with its own mismatch draw.
- Rr: four rppd of rd's PCell (4 x 2.63 um), reflected as in the quad's lower half so that the
  current flows down in all four, two side by side (5.5 um pitch) in each of two rows: rr1 | rr2
  from rs to r1, rr3 | rr4 from r1 to r4; rs, r1 and r4 are Metal1 straps across both pads.
- Msr: the switches' PCell (20/0.13 um, 4 x 5 um), gate on VDD by Metal3 to the trunk.
- Mpr and Mpm: one pMOS row of ten 4/1 um fingers (the loads' finger): Mpm is the middle two,
  on the middle drain strip, and Mpr the four either side (common centroid); both gate pads and
  the two rd bars are joined on Metal2. No end dummies, as the loads have none.
- Mx and Ms: four one-finger 5/2 um devices in their own actives 1.3 um apart, mx ms ms mx
  (common centroid), each a translated copy of the others (drain on the right, source on the left)
  under one poly gate, a same-finger dummy (every terminal on VSS) 1.3 um off each end.

Currents and straps. Mr carries M3's current: 69.2 uA at tt, code 8, 91.8 uA at code 15
(bench mixer_inversion, id of M6), 0.11 mA at code 15 and 85 C (PTAT, x 358/300); Mx and Ms each a
quarter of it. Every path carries at least twice its current by the process spec's 2.15 (section
above):

| path (8c2db08) | drawn | capacity by 2.15 | carries at most |
|---|---|---|---|
| Mr's source and drain bars | Metal1 0.3 um | 0.36 mA | 0.11 mA |
| rs, r1, r4 | Metal1 9.46 um across both resistors' pads | 9.5 mA | 0.11 mA |
| rd, Mr to Mpr | 2 cuts of Via1; Metal2 0.3 um, 52 um; 1 cut of Via1 onto each pMOS bar | 0.8; 0.6; 0.4 mA each | 0.11; 0.11; 0.06 mA |
| Msr source to the tap row | Metal1 2.5 um | 2.5 mA | 0.11 mA |
| ring side columns to the core's lower tap row | Metal1 0.8 um each | 0.8 mA each | 0.16 mA together |
| replica VDD | 2 x 2 cuts of Via1 and of Via2 from the trunk onto the well tie row; Metal1 14.3 um to the source bar | 1.6 / 14.3 mA | 0.14 mA |
| x, VBMIX (Mpm, Mx, Ms) | 1 cut a level, Metal1, Metal2, Metal3 0.3 um | 0.4 / 0.36 / 0.6 mA | 0.03 mA |

The supplies of the section above now carry more: the chain's power at tt rises 0.0615 mW (51 uA
at 1.2 V, Mpr's 52 uA more), so the core draws ~0.28 mA at tt, code 8 (p_mix 0.2725 mW of 320ff7d
plus this), and ~0.44 mA at code 15 and 85 C (x 1.57 as above), over the 0.4 mA design current of
R-9; the smallest supply strap in that table other than the replica's own (2.66 mA, a tap row with
its bus) still carries more than twice it. The replica returns 0.10 mA at tt (0.16 mA at code 15,
85 C) into the core's lower tap row through its two ring columns, which meet the row symmetrically
about the axis (Mx and Ms enter the ring's tap row east of it). Hand figures: the columns are
~1.9 ohm in parallel (~0.2 mV at tt, a systematic offset of Mr's source that every die shares,
against Mr's 1.0 mV threshold sigma); the lower row rises ~0.24 mV over the upper (2.3 ohm from the
bar), the same for M6 (IFP) and M4 (IFN), so it moves the IF common mode at the LO rate only.

Extracted wiring a net (layout/caps.py's sums, fa49de3 -> 8c2db08): rd 8.41 -> 32.15 fF, x 4.10 ->
13.60, rs 5.35 -> 17.34, r4 2.37 -> 4.63, VBMIX 42.08 -> 46.83; IFP/IFN 55.98 / 55.66 fF (0.59 %)
and LOP/LON 13.13 / 13.09 -> 13.14 / 13.09 fF (0.37 -> 0.40 %) are unchanged; mixer_core.wiring_fF
372.3 -> 405.7 fF. rd carries 40 um2 of gate (Mpr, Mpm) and x 40 um2 (Mx, Ms) beside this wiring.

Failure met:
1. bench bias_loop stopped with "|T| = 0.951 at 1e+05 Hz: the loop has no gain to lose" on a first
   drawing with Mx and Ms in one diffusion (x, x | VSS, VBMIX, VSS | x, x: mx ms ms mx under one
   gate, with a dummy finger shorted to x at each end; DRC and LVS clean). Cause: the bench breaks
   the loop by moving the gates of the devices whose drain (first node) is VBMIX, and Magic's
   netlist names each finger's right diffusion its drain (flat.ext lists a finger's left
   terminal first, the SPICE line the other way round), so of Ms's two fingers, which share
   VBMIX between them, one read "VSS x VBMIX": the probe moved 1 of 2 gates and half of Ms still
   closed the loop. Fix: each finger its own active with its drain on the right (above); the
   probe moves 2 gates. The first drawing's chain read 28.254 / 11.803 dB (cg_db / cg_lg_db),
   16.451 dB gain step, 6.6228 mW.

Runs (fa49de3 from a copy of its tree, 8c2db08 in the worktree; one run each, `-j 1`):

| bench, figure | fa49de3 | 8c2db08 |
|---|---|---|
| chain cg_db (tt, code 8) | 28.344 | 28.291 |
| chain cg_lg_db | 11.923 | 11.950 |
| chain gain_step_db | 16.421 | 16.341 |
| chain power_mw | 6.5657 | 6.6272 |
| chain if_cm_v | 0.5832 | 0.5842 |
| chain lo_leak_dbm / lo_leak_lg_dbm (no row) | -92.79 / -104.04 | -91.88 / -108.92 |
| chain on the schematic (`--schematic`): cg_db, power_mw | 28.723, 6.4975 | 28.689, 6.5576 |
| bias_loop phase_margin_deg (row bias_loop_stability, >= 45), tt | 106.36 (unity 9.72 MHz, DC loop gain 28.8 dB) | 103.63 (9.31 MHz, 29.9 dB) |
| bias_loop phase_margin_deg, ss_cold | 105.55 | 103.20 |
| mixer_inversion inversion_pct (row, >= 75 %), codes 8..15, tt | 81.74..84.62 | 81.85..84.71 |
| cmfb phase_margin_deg (row cmfb_stability), tt | 108.80 (unity 47.97 MHz) | 108.73 (47.88 MHz) |
| core_cmfb (the core alone), tt / ss_hot / ss_cold / ff_cold | 108.87 / 112.62 / 107.81 / 106.57 | 108.80 / 112.55 / 107.73 / 106.51 |

The resized replica lowers the typical CG by 0.034 dB on the schematic and 0.053 dB on the
extraction (one run each; two drawings of 8c2db08's replica that differ only in Mx/Ms read 28.254
and 28.291 dB, and 11.803 and 11.950 dB in low gain, so differences of a few hundredths in high
gain and a tenth in low gain are within what a drawing change moves). `signoff run
signoff/mixer_core.toml -j 1` on 8c2db08: SIGNOFF PASS (DRC 0, LVS match, fault layout_lo_swapped
caught by LVS with its hunk on the new line numbers); `make antenna` 0 violations; `make caps`
passes. The untrimmed spread over mismatch seeds that R-13 is about was not run here.

## Sign-off time

The sign-off run of e102090 took 82.9 min on 8 cores, about 560 CPU-minutes of simulation (review
R-12). Aim: the whole sign-off within 240 CPU-minutes and no job over 10 minutes (about 190 and 5 in
practice); the benches below (all but the model's and the trim's) within ~80 CPU-minutes. Every row
keeps its corners, seeds and points, and every check stays.

Runs: `signoff sim signoff/murfrontend.toml BENCH --corner C --samples 0 -j 1` (mixer core extracted;
seeds where named), "before" on e102090 and "after" on this branch, and scratch decks of the whole
macro at one corner built from signoff's header and cells (`tran` and holds as stated). The machine's
8 cores ran 4..9 ngspice processes of other work at the same time, so every time below is a loaded
time (a few % to ~30 % over an idle machine; one pair of seeds read 6.7 min a job against 3.1 min for
the same deck at a lighter load).

### Ledger

`make ledger RUN=build/signoff/murfrontend` (doc/ledger.py) prints, per bench, the jobs, CPU-minutes
and the longest job of a signoff output folder, from its files' times (each job from its first
command line to its newest file; a fault's `signoff run` of its patched copy, which only waits on its
nested jobs, is listed apart and not counted). Before: the sign-off run of e102090 (review R-12): 82.9
min, ~560 CPU-min, longest job 20.4 min (lo_buffer 98, dcc_loop 69, dcc_cm_loop 69, startup 42, trim
217, chain 18, model_iip2 15, model 15 CPU-min). After: the sign-off run of acb2884, `.ci/run` on a
fresh clone with ../shared beside it and an empty HOME, 26.8 min in all on 8 cores (the venv, the
core's GDS, antenna, extraction and caps in under a minute, signoff/mixer_core.toml in seconds,
signoff/murfrontend.toml 22.6 min of spec and 3.4 of faults), 185.6 CPU-minutes, longest job 3.1 min:

| bench | jobs | CPU-min | longest job, min | longest at |
|---|---|---|---|---|
| trim | 48 | 113.7 | 2.6 | ff_cold_temp_-20_vdd_1.32_sample_1 |
| lo_buffer | 7 | 13.7 | 2.2 | ff_cold |
| chain | 4 | 11.0 | 3.1 | ff_cold |
| startup | 4 | 9.3 | 2.9 | ff_cold |
| dcc_loop | 4 | 8.6 | 2.4 | ff_cold |
| model | 4 | 6.9 | 2.0 | ff_cold |
| model (faults/lna_steer_fingers/run) | 4 | 6.3 | 1.8 | ff_cold |
| model_iip2 | 5 | 6.2 | 1.3 | tt_sample_2 |
| untrimmed | 8 | 3.0 | 0.4 | tt_sample_2 |
| if_offset | 6 | 3.0 | 0.5 | ff_cold_sample_3 |
| trim_ends | 1 | 2.3 | 2.3 | tt |
| trim_steps | 10 | 0.6 | 0.1 | ss_cold |
| power | 1 | 0.3 | 0.3 | tt |
| lna_ac | 4 | 0.1 | 0.0 | ss_cold |
| lna_ac (faults/lna_cex_to_vss/run) | 4 | 0.1 | 0.0 | ss_cold |
| mixer_inversion | 4 | 0.1 | 0.0 | ss_cold |
| cmfb | 4 | 0.1 | 0.0 | ss_cold |
| bias_loop | 4 | 0.1 | 0.0 | ss_cold |
| lna_noise | 4 | 0.0 | 0.0 | ff_cold |
| cells/mixer_core | 1 | 0.0 | 0.0 | - |
| faults/lna_steer_fingers/run/cells/mixer_core | 1 | 0.0 | 0.0 | - |
| faults/lna_cex_to_vss/run/cells/mixer_core | 1 | 0.0 | 0.0 | - |
| faults/lna_steer_fingers/run/cells/mixer_core/given | 1 | 0.0 | 0.0 | - |
| cells/mixer_core/given | 1 | 0.0 | 0.0 | - |
| faults/lna_cex_to_vss/run/cells/mixer_core/given | 1 | 0.0 | 0.0 | - |
| faults/cmfb_cff_missing | 1 | 0.0 | 0.0 | - |
| all | 137 | 185.6 | 3.1 | |
not counted: faults/lna_cex_to_vss, 0.1 min waiting on its nested jobs (counted above)
not counted: faults/lna_steer_fingers, 3.4 min waiting on its nested jobs (counted above)

The run of d283371 (before notes 19..21, same step settings) read 170.0 CPU-min in 24.5 min, and that
of 6c7a174 23.4 min; every bench's corners, seeds and points are as before, and every check stays
(dcc_cm_loop's row reads dcc_loop's run).

### What costs what

1. Simulated time at the LO's edges is the cost. At a 5 ps maximum step a whole-macro transient with
   the LO running takes ~0.65 s a simulated ns at tt (scratch, -9 dBm, 300 ns: 198 s; 10 ps 126 s,
   20 ps 88 s, 40 ps 101 s: above ~20 ps the truncation error at the edges sets the step). The old
   LO benches spent most of it letting the duty loops settle: lo_buffer 2 x 450 ns, dcc_loop and
   dcc_cm_loop 1.1 us each at 5 ps, startup 3.2 us at 20 ps.
2. The loops' state does not need a 5 ps step; the LO's waveform figures do. The same 300 ns at tt
   from the same start (-9 dBm) read VC / VCM (10-period averages) 0.6217 / 0.8240 V at 5 ps and
   0.6222 / 0.8227 V at 10 ps, but 0.8170 V at 20 ps and 0.8163 V at 40 ps; two 20 ps runs from
   different starts settled 6.6 mV apart in VCM, and at ff_cold VCM wandered by 20 mV: 20 ps is
   too coarse for the loops. The figures of the last 10 ns at 5 / 10 / 20 / 40 ps: duty 50.436 /
   50.387 / 50.446 / 50.486 %, skew 8.60 / 8.38 / 8.28 / 8.21 ps, edge 32.74 / 34.73 / 43.57 /
   54.40 ps: the edges need ~5 ps where they are measured.
3. ngspice's maximum step is one number a run. In bench lo_buffer it is 10 ps, and in the two
   measured stretches an isolated 35 GHz source on 1 pF (through 1 ohm, gated by a PWL) holds the
   step near 4 ps by its own truncation error (3.8 ps median, 5.7 ps largest; 25 GHz gave 5.3 and 8.1
   ps). Scratch at tt, -9 dBm, the same start, the last 10 ns at 270 ns: 5 ps throughout duty 50.455 %,
   skew 8.674 ps, edge 32.705 ps; 10 ps with the 35 GHz stretch 50.453 %, 8.715 ps, 32.623 ps (a
   finer step reads edges slightly faster, as the 2 ps runs of section "LO buffer, duty loop and
   edges" did). The source touches no node of the macro.

### Start of the LO buffer (benches/lo_start.spice)

At the operating point the LO is at rest, the buffer latches and both integrators sit wound up at a
rail; the old LO benches let them slew and settle for ~350 ns. Every bench that runs the LO from t = 0
(chain, trim_ends, power, if_offset, lo_buffer, dcc_loop; not startup, which shows the real start)
now takes the operating point with the buffer held where the design puts it running, let go in the
first 10 ps: LOP low and LON high (as before), SP and SN at VDD/2 (SP - SN = (2D - 1) VDD is 0 at 50 %
duty), VC at VDD - 0.65 V (the mirror diode XEMA's VSG, which the design puts next to VC) and VCM at
0.85 V (the common actuators' gate, 0.8..0.9 V by design). The old `.ic` of VC at 0.5 V in
tone_sources.spice and if_offset.sp is gone.

4. First attempt: VC and VCM held to their mirror diodes' voltages (EA, CA) at the operating point.
   Failed as a start: at the operating point the differential pair is unbalanced, EA carries the
   whole tail (0.16 V at ss_cold against VC settled at 0.40 V), and CA (0.35..0.70 V) lies far from
   where VCM settles (0.79..0.88 V over the corners); the common loop then took >300 ns at tt. Fix:
   the design's own values above.
5. Settled values, from scratch runs of 900 ns at a 5 ps step from that start, -9 dBm (figures of the
   last 10 ns, flat from ~500 ns): tt duty 50.440 %, skew 8.63 ps, edge 32.73 ps (VC 0.622 V, VCM
   0.8235 V); ff_cold 50.669 %, 7.82 ps, 24.09 ps (0.766, 0.879 V); ss_hot 49.938 %, 0.87 ps, 53.91 ps
   (0.484, 0.786 V). At -6 dBm, tt, 700 ns: 50.399 %, 8.49 ps, 32.66 ps. From the start the duty is
   within 0.02 % of these at 250 ns at tt and ff_cold; at ss_hot, whose VCM lies 65 mV from 0.85 V,
   0.15 % off at 250 ns (the row's margin there is 0.9 %); at ss_cold the bench's 250 ns reading lies
   within 0.002 % of a 300 ns run's. The old bench's 450 ns from the wound-up state read 50.393 % at
   tt and 50.612 % at ff_cold (-9 dBm): 0.05 % short of settled.
6. A second attempt to save the settling: a coarse 20 ps run, its final VC and VCM carried by alter
   into holds of a fine run. Failed: the 20 ps state was up to 12 mV off in VCM (note 2), and after the
   restart the stage-1 coupling networks (XRBN/XRBP with XCN/XCP, ~10..40 ns) settle again: the duty
   still moved 0.06 % in the fine run's 40 ns. Dropped.

### Bench lo_buffer

One transient: -9 dBm from t = 0, raised to -6 dBm at 611 LO periods (250.15 ns) by a second source
in series with a whole number of periods of delay (in phase, no step of phase), stop at 450 ns; each
level measured over its last 10 ns (lo_buffer_post.py, one file lo.txt). At the switch VC moves
~16 mV (0.622 -> 0.605 V at tt) and the duty settles within 0.015 % by 200 ns (scratch, 5 ps).

| corner, level | before (e102090: swing %, duty %, skew ps, edge ps) | after (this branch) | settled (note 5) |
|---|---|---|---|
| tt, -6 dBm | 106.04, 50.353, 8.40, 32.72 | 106.12, 50.385, 8.52, 32.65 | 50.399, 8.49, 32.66 |
| tt, -9 dBm | 106.05, 50.393, 8.54, 32.78 | 106.08, 50.454, 8.71, 32.62 | 50.440, 8.63, 32.73 |
| ff_cold, -6 dBm | 105.06, 50.595, 7.64, 24.08 | 105.17, 50.637, 7.69, 23.73 | |
| ff_cold, -9 dBm | 105.08, 50.612, 7.81, 24.13 | 105.15, 50.688, 7.84, 23.79 | 50.669, 7.82, 24.09 |
| ss_cold, -6 dBm | 110.65, 49.716, 2.47, 49.27 | 110.75, 49.730, 2.49, 49.05 | |
| ss_cold, -9 dBm | 110.27, 49.722, 4.24, 50.82 | 110.30, 49.726, 4.24, 50.66 | 49.728, 4.22, 50.82 (300 ns) |
| ss_hot (both levels) | | 106.75..106.88, 50.02..50.09, 0.26..1.06, 52.93..53.69 | 49.938, 0.87, 53.91 |

The duty nearest its bound, ff_cold -9 dBm, reads 0.076 % higher than before (0.31 % from 51 %): the
old 450 ns run was 0.057 % short of the settled 50.669 %, the new one 0.019 % over it. Edges read
0.1..0.35 ps faster at the finer measured step; lo_edge stays missed (pending). ss_cold seeds 1..3
(-6 / -9 dBm): duty 49.81 / 49.79, 49.82 / 49.83, 49.44 / 49.47 %, skew 1.38 / 0.53, 3.68 / 5.81,
4.00 / 5.85 ps (the sign-off run of 320ff7d: 49.80 / 49.78, 49.83 / 49.85, 49.43 / 49.46 %; 1.47 /
0.51, 3.69 / 5.78, 4.02 / 5.74 ps).

### Bench dcc_loop: both loops in one run, staggered steps

One transient at -9 dBm, 10 ps maximum step, both probes in place: a 0.4 uA step into VCM at 250 ns
(record 150 ns), then into VC at 400 ns (record 120 ns), stop 520 ns. Bench dcc_cm_loop is gone; row
dcc_cm_loop_stability reads dcc_loop.cm_phase_margin_deg (same limit, corners and level).

7. Records cut short read low margins: the common loop at tt (unity 1.8 MHz, closed-loop tau ~90 ns)
   read 89.7 / 88.0 / 82.0 / 77.4 deg from 400 / 300 / 200 / 150 ns records of the old run (the
   differential loop 84.7 / 85.0 / 83.8 / 80.4 deg). Fix: the response beyond the record, fitted
   over its last 40 % by a decaying exponential, is added to the transform (loop_gain's tail): the
   same old records then read 89.39 / 89.38 / 89.54 / 89.67 deg and 84.74 / 84.74 / 84.74 / 84.70
   deg. A ringing response within 5 % of the step (ss_cold, 55 deg) has no tail.
8. At 20 ps the probe current was too rough: the old tt deck at 20 ps read 85.6 deg (84.7 at 5 ps)
   with its tail changing sign, the common loop 90.5..93.6 deg, and the first staggered run at 20 ps
   failed at ss_cold ("the probe current before the step ... changes sign"). At 10 ps: 84.71 deg.
9. A step held on one loop moves what the other reads. VC first (150 ns) then VCM (300 ns): the VC
   step's answer in the common loop (the VCM probe current swings to -0.59 of the step at ss_cold
   and decays with the common loop's ~45..100 ns) rode on the VCM record, and with the mean before
   the step as the baseline the common loop read 93.6 deg at tt; with the VC step held, its
   amplifier offset by ~16 mV moved the common loop's gain at 1 MHz from 12.10 to 10.45 dB at
   ss_cold. Fixes: VCM first (the VCM step's answer on VC is below 1 % of the step), and the baseline
   is the trend of the stretch before each step carried on (its mean when it holds still, else the
   decaying exponential fitted to it: what still settles). VCM's step at 150 ns read |T| at 1 MHz
   0.65 dB low at tt (VCM not yet settled from 0.85 V); at 250 ns it reads as the old bench.
10. A VCM step of 0.2 uA in place of 0.4 uA left the VC reading at ss_cold unchanged (54.93 deg) and
    made the common loop's read noisier (90.3 deg, 3.66 MHz): 0.4 uA kept.

| corner | before: dcc_loop, dcc_cm_loop (deg, MHz, dB at 1 MHz) | after: dcc_loop (VC; VCM) |
|---|---|---|
| tt | 84.75, 2.71, 8.65; 89.69, 1.79, 5.16 | 84.54, 2.71, 8.71; 89.66, 1.80, 5.09 |
| ss_cold | 55.56, 15.26, 25.51; 89.27, 3.96, 12.10 | 54.92, 15.40, 25.64; 89.18, 3.96, 12.11 |
| ss_hot | (67.2; 87.3 in the sign-off run of 320ff7d) | 67.11, 7.63, 18.60; 87.61, 2.16, 6.80 |
| ff_cold | (89.6; 91.4 in the same run) | 88.45, 2.07, 6.28; 91.12, 1.79, 5.00 |

The differential loop at ss_cold, nearest its bound (45 deg), reads 0.64 deg lower than alone at a
5 ps step: ~0.3 deg from the 10 ps step (the first staggered runs, VC at 150 or 300 ns, read 55.25
and 55.17 deg) and the rest from reading it after the common loop's step; the record's length does
not move it (80..120 ns: 54.90..54.92 deg).

### Bench startup

11. The first 2 us hold no LO and, once it runs, the step is set by the edges' truncation error (~20
    ps: 34.6k points in 0.8 us at a 100 ps maximum step). At tt, stop 2.8 us: 20 ps 1.0313 us (439
    s), 50 ps 1.0337 us (296 s), 100 ps 1.0308 us (295 s); stop 2.7 us at 200 ps 1.0308 us (213 s).
    The bench now runs `tran 10p 2.7u 0 200p`: its reach is settle_us up to 1.5 us (the post-script
    needs 200 ns settled before the record's end; a later settling fails the bench, it is never read
    as met). Before / after: tt 1.0313 / 1.0308 us, ss_hot 1.263 / 1.2589 us (the slowest, 0.24 us
    inside the reach); after at ss_cold 1.2396 us, ff_cold 1.0205 us.

### Chain, trim_ends, power, if_offset

12. The chain's `tran` line stays `tran 10p 500n 90n 20p` (high and low gain; trim_ends and the
    trim's confirming transient the same). Its cost is simulated time, and the window is one IF
    period; a shorter settling moves the reading: tt high gain with the window from 60 / 50 ns (stop
    460 / 450 ns) read 28.260 / 28.238 dB against 28.306 dB from 100 ns, and saved 5 % of the time.
    The chain only takes the new start (tone_sources.spice includes lo_start.spice). Before / after
    at tt: cg_db 28.313 / 28.306, cg_lg_db 11.806 / 11.869, gain_step_db 16.507 / 16.437, power_mw
    6.5572 / 6.5565; at ff_cold (gain_step nearest its bound): 28.244 / 28.288, 11.210 / 11.665,
    17.034 / 16.623 dB, 7.5546 / 7.557 mW; ss_hot after: 27.487, 11.461, 16.026 dB, 5.702 mW.
13. The low-gain reading at ff_cold moved 0.45 dB with the start: at 500 ns it is not settled. A
    low-gain-only run of 1.3 us (scratch, both starts) read CG over the IF periods ending at 895 /
    1000 / 1100 / 1200 / 1300 ns: old start 11.727 / 11.614 / 11.579 / 11.528 / 11.552 dB, new
    start 11.515 / 11.529 / 11.526 / 11.558 / 11.575 dB: both settle to ~11.55 dB, where the 500 ns
    reading was 0.34 dB under (old start) and is now 0.11 dB over. A straight line and the tone
    fitted together over the window read as the DFT within 0.14 dB (11.07 / 11.59 dB), so it is not
    the IF's linear drift. gain_step at ff_cold, settled ~16.74 dB, read 17.03 dB before and 16.62 now.
14. Bench power ran its own 500 ns chain transient at tt (2.4 min). It now averages over the last 100
    LO periods of a 150 ns run from the same start (0.6 min): p_lna / p_bias / p_lo / p_mix / p_iref
    / p_total 2.2513 / 0.1085 / 3.9183 / 0.2725 / 0.0120 / 6.5625 mW before, 2.2514 / 0.1085 / 3.9238 /
    0.2710 / 0.0120 / 6.5666 mW after, against the chain's 6.5565 mW (0.15 %). The chain itself can't
    give the blocks' powers: ngspice's `.probe I(X,n)` reaches only top-level instances (tried: it
    ignores xdut.xlna), so they would need a second copy of the top level with split supplies.
15. trim_ends at tt, before / after: cg_code0_db 26.178 / 26.172, cg_code15_db 29.303 / 29.335 dB
    (4.5 / 4.3 min). if_offset at tt, seeds 1..3, before / after: 9.415 / 9.485, 2.944 / 3.068,
    15.211 / 15.251 mV (its 160 ns run unchanged, ~1.2 min a seed).

### The core's netlist: fingers merged back into the schematic's instances

16. Most of a transient's time is the MOS models' load (ngspice's `rusage all` on the chain's deck, 60 ns
    at tt, after the bias replicas grew (R-13): 27.9 s in all, 24.2 s of it matrix load). Magic extracts
    one instance a gate finger, so the drawn core is 152 of the macro's 262 MOS instances, where its
    schematic has 30 (of which the replica's Mr alone, at M3's size, is 16 fingers). The macro's benches
    now simulate the core's extraction with its fingers merged back into the schematic's instances
    (layout/merge_fingers.py, made by `make` from `signoff extract`; signoff/murfrontend.toml's
    `extracted`, which signoff matches against the schematic with netgen before it simulates it): the
    fingers of one model, gate, bulk, length and finger width on the same two nets form a group, and
    the schematic's instances on those nets take them in turn, each as m fingers of one finger's size,
    with its share of the group's diffusion; groups with no schematic instance (the quad's shorted end
    dummies) stay one instance; every parasitic capacitor and resistor line is kept as extracted. Each
    device then draws its mismatch once an instance, as in the schematic the design was sized on (the
    length draw, 2 nm an instance, is then the schematic's; Magic's fingers drew it once a finger).
    Runs at tt on the merged main (LNA, bias and LO buffer schematic): the same 60 ns 18.6 s (-33 %);
    chain at tt, Magic's fingers / merged: cg_db 28.319 / 28.388, cg_lg_db 11.870 / 11.882,
    gain_step_db 16.449 / 16.506, power_mw 7.066 / 7.070, if_cm_v 0.584 / 0.584; 5.3 / 4.2 min under
    the same load. The static gain at 2.5 MHz from the gate (LO held) reads 4.442811 / 4.442812, the
    RF gate's impedance at 2.44 GHz 297.21 / 297.30 ohm and the supply current at the operating point
    2.931489 / 2.931489 mA: the netlists agree to 0.03 %, and the chain's 0.07 dB is the transient's
    numerical spread between two step sequences (the same size as between two drawings of one
    replica, note above in "Mixer core layout").
17. First attempt: each group as one instance of ng fingers (w their sum). Chain at tt: cg_db 27.998
    (-0.32 dB), power 6.932 mW (-0.13 mW), trim_centre missed. Cause: the kit's PSP model takes ng as
    its nf, and with nf > 1 it splits a finger's charge between drain and source otherwise than one
    finger does: at 2.44 GHz one 128/0.13 um device of nf 16 had 24 fF less gate-drain transcapacitance
    than sixteen 8 um fingers, with equal Cgg and equal dc current (a one-device deck). Fix: m fingers
    of one finger (nf 1), which the model evaluates once and multiplies: what the extraction holds.

### Step settings of the conversion transients

18. The chain's transient (bench chain, trim_ends, power, and chain_transient.py in benches model and
    trim) and the model session's transient run with ngspice's truncation-error factor trtol at 14
    (its default is 7), set in benches/tone_sources.spice and benches/model_session.py. At the 20 ps
    step limit most steps are that limit; the rest is the LO edges, where at 7 many steps are
    rejected and redone. Scratch decks of the runs named, the same deck with only the `tran` step
    limit and trtol changed, each a single ngspice process on a shared machine; CG in dB, the 10 ps
    runs as the reference:

    | run | 10 ps, trtol 3 | 10 ps, 7 | 20 ps, 7 (before) | 20 ps, 10 | 20 ps, 14 (now) | 15 ps, 14 |
    |---|---|---|---|---|---|---|
    | bench chain, tt, high gain (cells of 0b16317) | 28.410 | 28.417 | 28.388 | 28.377 | 28.368 | 28.405 |
    | the same, low gain | 11.954 | 11.960 | 11.882 | 11.882 | 11.970 | 11.974 |
    | seconds for both | 282 | 241 | 184 | 165 | 151 | 181 |
    | trim's transient, tt seed 3, -20 C, 1.32 V, code 7 | 28.249 | 28.270 | 28.178 | - | 28.313 | 28.271 |
    | seconds | 156 | 136 | 115 | - | 95 | 97 |
    | model session at the trim point, tt nominal, CG at code 8 | - | 28.478 | 28.437 | - | 28.389 | 28.449 |
    | seconds | - | 54 | 44 | - | 33 | 41 |
    | model_iip2's session, tt seed 5: LOP / LON duty %, IIP2 dBm (5 ps, trtol 7: 49.975 / 50.200, 7.20) | - | 49.941 / 50.144, 7.41 | 49.701 / 49.912, 7.43 | - | 50.008 / 50.160, 7.92 | - |
    | seconds (5 ps: 189) | - | 116 | 84 | - | 71 | - |

    At 20 ps both factors lie within about 0.1 dB of the 10 ps runs, on either side (the
    transient's numerical spread that note 16 names); 14 takes 18..25 % less time. 15 ps at 14
    lies within 0.03 dB at about the old cost. The duty that model_iip2 reads lies nearer the 5 ps
    run's at 14 (0.04 %) than at 7 (0.27 %). Kept: 20 ps and 14, the chain and the model alike,
    so that model_agreement and trim_model_error compare two runs integrated alike. ngspice's KLU
    solver was tried too (`.option klu`): no time saved on these decks (chain at tt 3.2 against 3.1
    min, untrimmed 7.5 against 6.5 CPU-min), figures moved by up to 0.06 dB (trim_ends code 15
    29.400 -> 29.463 dB), and `.noise` does not run with it ("Noise simulation is not (yet)
    supported with 'option KLU'"): not taken. Gear integration (`.option method=gear`) read the
    chain's CG 0.47 dB low (it damps the LO's switching) and ran 46 % longer: not taken.
    Before / after at tt (signoff sim, one corner, the same load): chain cg_db 28.388 / 28.368,
    cg_lg_db 11.882 / 11.970, gain_step_db 16.506 / 16.398, power_mw 7.070 / 7.063, 3.1 / 2.1 min;
    trim_ends 26.259 / 26.253 and 29.400 / 29.373 dB at codes 0 / 15, 3.1 / 2.2 min; power 7.0687 /
    7.0617 mW, 0.8 / 0.4 min; model cg_error_db 0.064 / 0.019, iip3_lg -1.377 / -1.348 dBm, nf_dsb
    7.38 / 7.41 dB; untrimmed sigma 0.304 / 0.318 dB (6.5 CPU-min before, 4.0 with trtol 14 and KLU together under the
    same load); trim at tt, 16 jobs: 46.0
    / 33.5 CPU-min (6.4 / 4.5 min on 8 cores), cg_trimmed 27.087..28.120 / 27.088..28.067 dB over
    the nominal die's four points, cg_trimmed_mismatch down to 26.949 / 27.165 dB, trim_model_error
    up to 0.145 / 0.235 dB. The model's reading at code 8 moves by -0.02..-0.10 dB, so two of
    tt's three seeds take the next code (seed 1: 9 -> 10, seed 2: 5 -> 6): the trimmed figures of
    those dies move by a code's step, which is the trim's quantisation, not an error.

### The first whole run of this step (d283371) and its two failures

`.ci/run` on a fresh clone of d283371 with ../shared beside it, empty HOME: 24.5 min in all,
`signoff/mixer_core.toml` SIGNOFF PASS, `signoff/murfrontend.toml` SIGNOFF FAIL on two rows not on
the pending list (the listed lo_edge, cg_untrimmed_sigma and cmfb_cff_missing aside):

19. dcc_loop at ff_cold: "the probe current before the step neither holds still nor decays". The
    common loop's probe current over the 60 ns before its step (moving averages of one LO period)
    went from -6.9 nA at 190 ns to -16.7 nA at 215 ns and then decayed to -13.3 nA at 245 ns (3 %
    of the 400 nA step): no exponential fits the whole stretch, so the bench stopped. Cause: the
    stretch's first part still carries the start's slower swing. Fix: the baseline is the decaying
    exponential fitted to the stretch's last half (benches/dcc_loop.py, TREND_SHARE); whether the
    stretch holds still is judged on all of it as before, and a last half that does not decay
    still fails (tests/test_lo_dcc.py: a late-settling baseline read as the step alone, and one
    whose last half grows refused). On that run's own records the other corners read as they did
    (tt 89.67 / 84.54 deg, ss_hot 87.64 / 67.12, ss_cold 89.20 / 55.02; common / differential) and
    ff_cold 90.06 / 88.37 deg.
20. lo_duty_mismatch at ss_cold seed 1: 52.25 % at -9 dBm (49.64 % at -6 dBm). A scratch rerun of
    that job to 800 ns with VC and VCM saved: at -9 dBm VC sat at 0.207 V from 150 ns on, its floor
    (XA2S's pull-up branch fully on), with LOP's duty at 52.4 % and SP - SN at 49 mV: the
    differential loop had run out of range; at -6 dBm it came back to VC 0.305 V and 50.2 %. The die
    is new: the instances added to the LNA and bias block for R-13 come before the LO buffer in the
    netlist, so every seed draws the buffer anew (the same seed read 49.78 % before). The error
    grows as the level falls, so it is a threshold offset ahead of the squaring: the trip point of
    IA1 against VM, the output of its shorted replica XMTN/XMTP, on the sine at Y. Attempts on that
    die (scratch copies of the job, sizes only, so every other draw is the same; -6 / -9 dBm duty):
    - XMTN/XMTP at four times their width (2 / 4.4 um): 49.61 / 53.89 %, worse: the replica's draw
      had partly cancelled IA1's.
    - the replica at four times and IA1 at twice its width (XA1N 2.6 um in 2 fingers, XA1P 5.72 um
      in 4): 49.64 / 49.50 %. Kept (cells/lo_buffer.spice, sizing/size_lo_buffer.py).
    Bench lo_buffer on the new cells, every corner with its seeds (signoff sim, -6 / -9 dBm duty %,
    edge ps; before: the run of d283371 where it ran them): tt 50.32 / 50.32, 32.5 (50.39 / 50.45,
    32.6); ss_cold 49.70 / 49.66, 47.5 (49.73 / 49.72, 50.7), seeds 49.50..49.70, edges 46.8..48.9;
    ss_hot 50.17 / 50.18, 51.5 (50.02 / 50.09, 53.9), seeds 49.66..50.38; ff_cold 50.53 / 50.55,
    23.7 (50.63 / 50.69, 23.9), seeds 50.39..50.64. The stronger IA1 drives A2 faster, so the slow
    corners' edges gain 2..3 ps (lo_edge stays missed). dcc_loop at ss_cold on the new cells: 69.10
    deg and 7.78 MHz (55.02 and 15.34 before: VC now sits higher, where XA2S is less on), the
    common loop 88.27 deg; at ff_cold 84.70 / 89.83 deg.

### The second whole run (6c7a174) and its failure

`.ci/run` on a fresh clone of 6c7a174: 23.4 min in all, mixer_core SIGNOFF PASS, murfrontend SIGNOFF
FAIL on one row not listed:

21. mixer_inversion at every corner: -0.23..0.95 % against 75 %, the copies' current 0.37 nA. The
    bench takes its operating point with the LO at 0 V and assumed the buffer idles with LOP low,
    so that M4 and M6 conduct; with IA1 and its replica resized (note 20) the operating point
    found the latch's other state, LOP high, and the copies of M4 and M6 sat on switches that were
    off. Fix: LOP and LON held low and high by 0.01 ohm, as bench trim_steps already does
    (benches/mixer_inversion.sp); bench cmfb, whose comment made the same assumption, holds them
    too. On 6c7a174's cells with the holds (signoff sim, codes 8..15): inversion 81.8..84.7 % at tt,
    79.2..82.5 % ss_hot, 78.4..82.0 % ss_cold, 83.4..86.0 % ff_cold; cmfb 108.75 / 112.56 / 107.59 /
    106.40 deg, as in the run without the holds (108.74 / 112.55 / 107.59 / 106.39: the core is
    symmetric, so either state loads it alike).

### The README's commands on a fresh clone

`make chain` stopped at once on a fresh clone (no build/gds/mixer_core.gds) and `make test` needed
pytest and gdstk from a venv that only .ci/run made. The Makefile now makes build/venv from
requirements.txt when it is missing or older, puts its bin/ first on PATH (the benches' `python3` is
the venv's), draws the core's GDS when it is missing or older than layout/*.py before any bench, and
.ci/run keeps only the apt installs and the tool checks before `make test`.
Checked on a fresh clone of this branch in /tmp with an empty HOME: `make chain` made the venv, drew
the GDS and ran the chain at tt (28.306 dB, 16.437 dB, 6.5565 mW), and `make pytest` passed (183
tests); `make test` whole was not run here (it is the whole sign-off).

## Cascade model from its blocks, and the untrimmed spread

Runs: `signoff sim signoff/murfrontend.toml BENCH --corner C` on this branch (commits named; the
mixer core extracted unless marked schematic), and scratch decks of the model session's circuit on
those runs' headers and cells (not committed). Review cases R-4, R-5, R-6, R-12, R-13.

1. The mixer's noise was counted twice (R-4). Cause: a one-frequency `.noise` prints each device's
   total and each of its parts under the total's name plus a suffix (`..._idid`, `..._flicker`,
   `..._body thermal noise`); the reader summed every line it could parse, so each MOS counted
   twice in power (a resistor's parts have spaces in their names and were not parsed, so only
   the MOS were doubled). Fix: benches/model_session.py reads the whole print (names with spaces
   too), keeps a line only when no other line's name and an underscore begin it (the device's
   total), and fails unless the totals add up in power to `onoise_spectrum` within 0.1 % (on the
   print of e102090 at tt: 8.02778e-8 V/rtHz both). The test feeds ngspice 45's own names, a
   repeated `_flicker` line included. Bench model, tt, nominal: nf_dsb 9.189 dB on e102090, 7.455
   dB on c43f559 (same cells), 7.425 dB on 8a5776d; the mixer's input-referred noise 19.68 ->
   14.43 -> 14.58 nV/rtHz. On 8a5776d: nf_dsb 7.43 / 8.33 / 7.12 / 7.05 dB at tt / ss_hot /
   ss_cold / ff_cold, so the stretch row nf_dsb_stretch (9 dB) is met and its pending line is
   gone; the mixer noise reads 13.3..16.5 nV/rtHz (ss_hot worst) against its 10 nV/rtHz budget
   (pending mixer-noise-budget), the pMOS loads 48 % of it at tt.

2. The model's gain came from the transient it was judged against (R-5). Fix: each block excited on
   its own in the session's one transient with the LO running (`tran 10p` to 165 ns, 20 ps step):
   a test current into the mixer's gate at fLO 101/100 from t = 0, read over 100 LO periods from
   100 ns (IF at fLO/100, the RF source quiet), stopped at its first zero crossing after the
   window by a second source of opposite sign; then the -45 dBm tone at fLO 51/50 from RFIN,
   read at LNAOUT and at the gate over 50 LO periods from 2.5 ns after it starts (the test current
   quiet). k_LO is the gate-to-IF conversion over (2/pi) times the LO-held .ac gain at that IF;
   A_lna and h_gate are moved from fLO 51/50 to the tone by the LO-held .ac ratios. The test
   current's amplitude is set in the session to give the gate what the tone gives it (21.4 mV at
   tt), so both see the same compression. The chain transient is only compared; model.py's
   docstring says where each parameter comes from. Checks on the way (c43f559 cells, tt): the
   gate-driven and the pin-driven conversion over the same window read 4.9489 and 4.9478 dB
   (IF over gate), so the split into blocks holds; the chain transient at ss_cold with the gate
   saved splits into LNA to gate 21.246 dB and gate to IF 6.705 dB, the model 21.363 and 6.745 dB.
   Two shorter transients were tried and dropped:
   - Hold rfg and VBMIX at their operating point for 15 ns (a 10 mohm switch to a source set from
     the session's op) and read the mixer from 40 ns: at tt the conversion settles within 0.04 dB,
     but at ss_cold the duty loops are still moving (LOP/LON duty 47.4 % at 40 ns, 49.5 % at
     100 ns, 49.7 % after 200 ns) and k_LO read -1.43 dB at 40 ns against -1.93 dB settled: the
     model's CG read 0.60 dB over the transient's. The mixer window starts at 100 ns, as the
     chain's does; without the holds the model sees the start the chain sees.
   - Read the LNA during the mixer's settle (10..30 ns): the LO's start leaves a decaying fLO
     component on the gate (3.6 mV at 4 ns, 0.6 mV at 30 ns) that leaks into the 51/50 bin; the
     LNA-to-gate reading swings 20.72..21.11 dB over window starts 4..16 ns at ss_cold, 20.91 dB
     settled. The LNA is read after the mixer, which costs 24 ns.
   The LO-held ratios that move the LNA to the tone are the model's largest error: with the LO
   running the LNA-to-gate gain stands 0.24 dB over the LO-held .ac at the tone at ss_cold
   (chain transient), 0.18 dB at fLO 101/100, 0.10 dB at fLO 103/100 (a five-tone transient),
   so the 51/50 reading lies ~0.1 dB low there. Model against the chain transient on 8a5776d
   (model / transient / error, dB): tt 28.380 / 28.401 / 0.021, ss_hot 27.620 / 27.590 / 0.030,
   ss_cold 27.998 / 28.023 / 0.025, ff_cold 28.316 / 28.307 / 0.008; k_LO -2.16 / -2.32 / -2.04 /
   -2.17 dB. Trim bench on 8a5776d (code; CG; model error): tt at 1.08 V, 85 C: 6, 27.044 dB,
   0.096 dB; ss_hot at 1.08 V, 85 C: 4, 26.888 dB, 0.157 dB. Rows model_agreement (1 dB, design
   target 0.3) and trim_model_error (0.5 dB) are met where run.

3. The low-gain IIP3 took the LNA's high-gain polynomial (R-6). Fix: the session sweeps the LNA in
   each mode, the LNA's output current (into LNAOUT through Ld; Ld's and Rd's dc currents stand in
   a fixed ratio) against M1's gate-source voltage, so the low-gain polynomial holds the steering
   split as well. In low gain M2 carries 1/9 of M1's current and the split's own curvature nearly
   cancels M1's at dc: at tt (cells of e102090) a3/a1 is +0.6 /V^2 (expansive) against -11.8 /V^2
   in high gain, and the LNA's term moves from about -8 dBm to +4.9 dBm at RFIN. Bench model on 8a5776d,
   iip3_lg in phase / signed (LNA term, mixer term, dBm): tt -1.49 / +1.16 (+4.93 expansive,
   -0.36 compressive), ss_hot -3.25 / -3.25 (+4.39 and -2.43, both compressive), ss_cold -4.42 /
   -2.57 (+3.20 expansive, -3.59), ff_cold -0.22 / +0.49 (+0.12, +10.99: the transconductors
   near their third-order null). High gain, for the datasheet: -17.36 / -18.86 / -20.28 / -9.92
   dBm (tt / ss_hot / ss_cold / ff_cold, the mixer's term leading). Before (sign-off run of
   320ff7d): iip3_lg -8.73 / -8.88 / -9.02 / -8.20 dBm. Planted fault lna_steer_fingers (M2s 72
   fingers), bench model at tt on 8a5776d with the patch: iip3_lg -13.70 dBm (LNA term -2.86,
   mixer term -13.32 dBm; the low-gain LNA gain 18.47 dB against 5.53 dB): caught, 0.70 dB under
   the row; the patch is regenerated on the new cells/lna.spice (tests/faults/lna_cex_to_vss.patch
   applies unchanged).

4. The untrimmed spread outran the trim's reach (R-13). New bench untrimmed (benches/untrimmed.py:
   the model session at the trim point, code 8 only) and project row cg_untrimmed_sigma (sigma
   over eight seeds at tt at most 0.3 dB). Baseline, cells of e102090 on c43f559: 0.688 dB
   (26.89..29.21 dB), the LNA's gain alone 0.62 dB. Where it comes from: each kit MOS instance
   draws a threshold (3.9 mV um / sqrt(WL) nMOS, 2.2 pMOS), a length (2 nm) and a width (4 nm) of
   its own, whatever its finger count, so a multi-finger device averages its threshold but not
   its length. Sensitivities, one device at a time (gate offset of 1 mV, l + 2 nm, w + 4 nm, 1 %
   of beta) on the nominal tt die, schematic, of a static proxy of the untrimmed CG (LO-held LNA
   to gate times the mixer's static gain at code 8), times each parameter's sigma, in dB:

   | device (cells of e102090) | sigma of CG, dB | mostly |
   |---|---|---|
   | lna xm1r (one M1 finger) | 0.363 | threshold 0.350 |
   | mixer_core xm4 (M4, read by the LO-held gain; M3 shares it with the LO running) | 0.200 | length 0.187 |
   | mixer_core xmr (the VBMIX replica, 1/4 of M3) | 0.160 | length 0.121, threshold 0.104 |
   | lna xm2c (the VCAS diode, 0.55/0.13 um) | 0.122 | threshold |
   | bias xmn2, xmn0, xmns (the nMOS reference mirror on an) | 0.114, 0.083, 0.062 | threshold |
   | mixer_core xms, xmx (the replica loop's nMOS mirror) | 0.074, 0.070 | threshold |
   | lna xm1 | 0.057 | length, threshold |
   | all, root sum of squares | 0.507 | |

   Attempts, eight seeds at tt (bench untrimmed; every added instance moves the mismatch draws of
   every later device in the netlist, so each variant's seeds are other dies and a single
   sample's sigma scatters by about a quarter; the table above is the guide):
   - M1r 8 fingers in one instance (VB1 160 uA): 0.329 dB (LNA 0.232); 16 fingers: 0.303 dB (LNA
     0.220): the LNA stops falling, since one instance keeps one length draw.
   - M1r as 16 one-finger instances: 0.374 dB (LNA 0.172, the mixer's static gain 0.193 in that
     draw); with the VCAS diode as four instances at 20 uA each and the mixer replica resized
     (below, old replica in the extraction): 0.332 dB, the VBMIX branch current 2.5 % sigma and
     0.68 correlated with the LNA's gain: the bias reference moves both.
   - With the reference mirror on an at four times the area (8a5776d): 0.299 dB on the extraction
     (old mixer replica; LNA 0.136, mixer 0.194, k_LO 0.092, branch 1.4 %), 0.274 dB on the
     schematic (new mixer replica; k_LO 0.126 there). The same sensitivity sum gives about 0.24 dB
     once the core's layout carries the new replica, of which M3/M4's own lengths (about 0.14)
     and the reference mirror (0.08) are left; 8 seeds read that as 0.2..0.3 dB.
   - The replica drawn (8c2db08) and the core simulated with its fingers merged back into the
     schematic's instances (note 16 of "Sign-off time": one length draw an instance, as in the
     schematic, where Magic's 16 fingers of M3 drew sixteen): 0.304 dB (27.81..28.85 dB; LNA 0.134,
     k_LO 0.168, the mixer's static gain 0.207 dB, the VBMIX branch 1.45 %); bench untrimmed at tt,
     eight seeds, on 6126e62. Missed by 0.004 dB: listed.
   - M3..M6 in the schematic as four instances of four fingers each, as Mr is (the layout unchanged,
     LVS merges them): 0.305 dB (28.01..28.88 dB; LNA 0.132, k_LO 0.124, static gain 0.182 dB; other
     dies, as every added instance moves the draws), at 12 more model evaluations a step. Not kept:
     no gain that eight seeds can show, for a tenth more time in every transient.
   The eight-seed sigma scatters by about a quarter (1 / sqrt(2 x 7)) about the true one, which the
   sensitivity sum puts near 0.24 dB: the row reads 0.30 +/- 0.07 on any eight dies. What the row
   stands for holds: 3 sigma of 0.304 dB is 0.91 dB, and the trim's reach at tt is -2.11 / +1.01 dB
   about the untrimmed 28.37 dB (a +3 sigma die needs -1.28 dB, a -3 sigma die +0.54 dB).
   Sizes (cells/lna.spice, cells/bias.spice, cells/mixer_core.spice): M1r 16 instances of one
   1/0.13 um finger at M1's 20 uA a finger, M2r 16 fingers and M2sr 128 (the replica's cascodes at
   M1's vds in both modes); the VCAS diode four instances of 0.55/0.13 um at 20 uA each; the bias
   block's VB1 output 400 fingers (320 uA) and VCAS output 100 fingers (80 uA); the nMOS devices on
   an (mn0, mns, mn1, mn2, mn3) at 4.4/4 um a finger (2.2/2 before, the same w/l). In the mixer
   core's replica loop: Mr four instances of 32/0.13 um (M3's size) at M3's current, four times
   the bias current, its four Rd as two parallel pairs in series (one Rd at M3's current), the
   replica switch 20/0.13 um, Mpr 32/1 um (a whole load), Mpm 8/1 um (a quarter), Mx and Ms
   10/2 um (the 5/1 um pair's w/l at four times the area: 5/1 um at four times the width put Mx's
   vgs 20 mV lower, Mpm's vds up, and VBMIX 4.4 mV low, -0.26 dB of mixer gain). The core is drawn,
   so every macro bench simulates the old replica until layout/mixer_core.py draws these sizes
   (pending mixer_core:lvs:mixer_core); schematic checks of the new replica (8a5776d, bench
   bias_loop --schematic): phase margin 104.8 / 104.1 / 104.3 / 105.5 deg at tt / ss_hot /
   ss_cold / ff_cold, VBMIX 0.36663 V at tt against 0.36728 V with the old replica.
   Cost: chain power at tt 6.56 -> 7.00 mW (8a5776d, bench chain; VB1 300 uA and VCAS 60 uA
   more), and 53 uA (0.06 mW) more in the mixer's replica branch once drawn: 7.06 mW against the
   9.5 mW row and the 8.2 mW design target. The LNA's 2.0 mA and the bias block's 0.3 mA budgets
   (architecture, section 3) are exceeded, counted either way, by the replicas' 0.36 mA more. Other rows
   on 8a5776d at tt: chain CG 28.364 dB (trim_centre 28.0..28.6), gain step 16.41 dB, trim_ends
   26.25 / 29.38 dB at codes 0 / 15, S11 -20.58 / -21.47 dB, LNA NF 3.41 dB; startup at ss_cold
   1.232 us (the 475 more pMOS fingers on ap, 1.232 us before). Reach against the spread: at tt
   the untrimmed reading is 28.37 dB (bench untrimmed, nominal) and the chain's codes 0 / 15 lie
   -2.11 / +1.01 dB from code 8, against 3 sigma = 0.90 dB of seed; the trim bench's untrimmed
   readings are 28.67 dB at ss (-1.57 dB needed at +3 sigma) and 28.30 dB at ff (+0.60 dB at -3
   sigma; trim bench on 8a5776d, nominal), both inside the tt reach (trim_ends runs at tt only).

5. Cost (R-12). Time ledger of the benches of this section, one sign-off run, from the runs above on
   8a5776d (this machine shared by three sets of jobs, so the figures are upper bounds):

   | bench | jobs | measured, a job | CPU-min, whole run | before (R-12) |
   |---|---|---|---|---|
   | trim | 48 (3 corners x 4 points x nominal and 3 seeds) | tt 3.8, ss_hot 3.8, ff_cold 5.1 min (1.08 V 85 C; 1.32 V -20 C for ff) | ~203 | 217 |
   | model | 4, and 4 for fault lna_steer_fingers | 3.1 / 2.6 / 2.8 / 4.2 min (tt / ss_hot / ss_cold / ff_cold); fault at tt 3.1 | ~25 | ~30 |
   | model_iip2 | 5 | 2.1..2.7 min (tt, seeds 1..5) | 11.7 | 15 |
   | untrimmed (new) | 8 | 0.8 min (tt) | 6.3 | - |

   Figures before and after, one corner (bench, corner, run):

   | bench | before | after (8a5776d) |
   |---|---|---|
   | model, tt | e102090: CG model / transient 28.334 / 28.329 dB (error 0.004), iip3_lg -8.73 dBm, nf_dsb 9.19 dB, mixer noise 19.7 nV/rtHz, k_LO -2.20 dB; 174 s | 28.380 / 28.401 dB (0.021), -1.49 dBm (signed +1.16; high gain -17.36), 7.43 dB, 14.6 nV/rtHz, -2.16 dB; 185 s |
   | trim, tt at 1.08 V, 85 C, nominal | sign-off run of 320ff7d: code 6, cg_trimmed 27.01..28.07 dB over tt's 4 points, model error 0.014..0.152 dB | code 6, 27.044 dB, model error 0.096 dB, untrimmed 28.367 dB; 3.8 min |
   | trim, ss_hot at 1.08 V, 85 C, nominal and seeds 1..3 | R-13's eight further draws: untrimmed 27.70..29.25 dB, trimmed down to 26.69 dB | codes 4 / 5 / 5 / 5, 26.89 / 26.91 / 27.04 / 27.09 dB, model error 0.105..0.179 dB, untrimmed 28.43..28.67 dB; 3.9..4.1 min a job |
   | model_iip2, tt, seeds 1..5 | 320ff7d: IIP2 9.69 / 28.04 / 21.48 / 12.81 / 66.55 dBm | 13.88 / 18.56 / 34.48 / 5.71 / 14.63 dBm (other dies: the added instances moved the draws) |
   | untrimmed, tt, 8 seeds | - (new); cells of e102090 on c43f559: sigma 0.688 dB | sigma 0.299 dB, 28.12..29.08 dB |
   | iip3_two_tone, ss_cold low gain | e3a93b8: -5.55 dBm | -5.53 dBm; high gain at tt -16.54 dBm (new) |

   Not met: the budget was trim 110, model 12, model_iip2 8, untrimmed 8 CPU-min. Each trim and
   model job holds one 500 ns chain transient (bench chain's high-gain run, `tran 10p 500n 90n
   20p`, the constant TRAN in benches/chain_transient.py), 134 s at tt: 56 such jobs are about
   125 CPU-min by themselves. A trim job's two model sessions (trim point, then the row's point)
   take 50 + 42 s at tt (16 codes, resp. 1..2, of LO-held .ac, 9 s; the 165 ns transient, ~35 s);
   before, they took 46 + 46 s (the old 141 ns transient and the analyses it no longer needs).
   The session's load and op are 0.7 s, so one ngspice session for the point's model and the
   confirming transient would save nothing worth the chain deck's change. Attempts to shorten the
   model's transient, recorded:
   1. Holds on rfg and VBMIX and the mixer window from 40 ns (note 2): 141 -> 81 ns at tt, but
      k_LO 0.5 dB off at ss_cold while the duty loops settle. Dropped.
   2. The LNA read during the mixer's settle (note 2): 165 -> 141 ns, but the LO's start
      transient moves that reading by up to 0.2 dB. Dropped.
   3. model_iip2's duty window at 250 ns in place of 450 ns (its run 491 -> 291 ns): per seed
      |a2,P D_P - a2,N D_N| between the 100-period windows from 250 and 391 ns moves the IIP2 by
      -0.43 / -0.85 / +0.5 dB (seeds 1, 2, 5) and by 30 dB at seed 3, whose IM2 sits in a null;
      the duty still wanders by +/-0.05 % between windows. Kept at 450 ns.
   4. ngspice's trtol 14 (7 by default) on the model's transient: at ff_cold 10209 -> 8416 points,
      73.5 -> 49.7 s, CG -0.022 dB; at tt and ss_cold no gain (about 8275 points either way, the
      20 ps step limit sets most steps: 165 ns / 20 ps), CG +0.034 / -0.003 dB. Not taken then:
      the model keeps the chain transient's step settings, so both integrate alike.
   The remaining lever was the chain's own transient (chain_transient.py follows bench chain's
   `tran` line in one constant). Both now run at trtol 14 together ("Sign-off time", note 18).

6. Failures met on the way (same runs):
   - A B source with a nonzero amplitude on the gate (the first test current, i = v(amp) v(env)
     sin(...)) put every .dc point of the sweeps into gmin stepping (164 steppings, the sweeps
     85 s instead of 1 s), and B-source holds slowed every op 15 times (each .ac 3 s). Fix: plain
     SIN sources, the test current's second, cancelling source and `alter @iinj[sin]` after the
     .ac and .dc analyses; the only B sources left are the LO buffer's hold, as before.
   - A vector let in one plot is not seen by name from a later plot (the gate level computed at
     the tone's .ac, used after the IF .ac): carried in a control variable (`set`).
   - The transient's stop written to six digits in ns cut the last window by 0.3 ps, and the
     reader refused it: the stop is half an LO period past the last window.
   - The model's LG IIP3 sits above the old figure by 5..9 dB now that the LNA is swept in low
     gain (note 3); at ss_cold it reads -4.42 dBm in phase against -5.55 dBm from the two-tone
     transient: the quasi-static sum is no longer a bound from below there (note 7).

7. Two-tone IIP3 against the model (`make iip3` on 8a5776d: benches/iip3_two_tone.py, both cases,
   the netlist of bench lna_ac at the case's corner, LNA, bias and LO buffer schematic, mixer core
   extracted with the old replica; 3 us settle, 5 us window; each IM3 product split between LNA and
   mixer from LNAOUT: the LNA's RF IM3, fitted with the tones, images and LO feedthrough by least
   squares, carried to the IF by the tone's own complex conversion, the rest the mixer's). Four
   runs, two side by side: 41.4 / 41.4 min (low gain) and 40.7 / 38.3 min (high gain).

   | case, level per tone | CG dB | IM3 low / high uV | floor uV | IIP3 dBm | LNA alone / mixer alone, dBm | angle, deg |
   |---|---|---|---|---|---|---|
   | low gain, ss_cold, -30 dBm | 11.61 | 136.0 / 131.0 | 0.07 | -5.53 | +0.66 / -4.43 | 25 / 17 |
   | low gain, ss_cold, -24 dBm | 11.47 | 851.3 / 815.6 | 0.05 | -4.57 | +0.86 / -3.14 | 14 / 7 |
   | high gain, tt, -45 dBm | 28.34 | 105.3 / 107.3 | 31.2 | -18.64 | -13.15 / -17.95 | 71 / 108 |
   | high gain, tt, -39 dBm | 28.27 | 522.1 / 477.2 | 8.3 | -16.54 | -9.89 / -15.9 | 54 / 53 |

   (LNA alone: its IIP3 from LNAOUT; mixer alone: P_in + half the dB ratio of the IF tone to the
   mixer's part, low side; angle between the two parts at the IF, low / high side.) Low gain at
   ss_cold: -5.53 dBm, as on e3a93b8 (-5.55 dBm), IM3 slope 2.65 between the levels. The two parts
   add nearly in phase (7..25 deg) and the mixer's is the larger (-4.43 dBm alone against the
   LNA's +0.66 dBm). The model at ss_cold (bench model, 8a5776d) reads the mixer's term -3.59 dBm
   (0.8 dB high) and the LNA's +3.20 dBm expansive (2.5 dB high, and of the wrong sign: at RF the
   low-gain LNA's IM3 adds to the mixer's compressive one, where its dc sweep, M1 times the
   steering split, curves the other way), so its in-phase sum (-4.42 dBm) lies 1.1 dB above the
   transistors and its signed sum (-2.57 dBm) 3.0 dB above; the old figure (-9.02 dBm, the LNA's
   high-gain polynomial) lay 3.5 dB below. Row iip3_lg (-13 dBm) holds either way by 7.5 dB or
   more on the transistors. High gain at tt: -16.54 dBm at -39 dBm per tone, where the IF's empty
   bin at 1.4 MHz reads 8.3 uV against 477..522 uV of IM3; at -45 dBm the same bin reads 31.2 uV
   against 105 uV (it is not a product of the tones, and it falls as the tones rise: a numerical or
   settling floor), so that level's -18.64 dBm carries about +/-1 dB, and the IM3 slope 2.2..2.3
   between the two levels is not read as fifth order. The mixer leads at both levels; the model
   at tt reads -17.36 dBm (LNA term -7.74, mixer term -16.85 dBm, both compressive, added in
   phase). The reference front end of "2.4-GHz Single-ended Input Low-Power Low-Voltage Active
   Front-end for ZigBee Applications in 90 nm CMOS" (Fiorelli et al., Table I) quotes -16.2 dBm in
   high gain; the figure of merit in the datasheet takes the transistors' -16.5 dBm (or -18.6 dBm
   at the lower level, with its floor).
