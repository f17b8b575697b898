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
