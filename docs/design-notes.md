# murfrontend design notes

Each design failure met while building the blocks, with its cause and fix, and the measured times
that the CI budget rests on. Figures name the run that made them; all are from the schematic
(no block is drawn yet).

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

Open against the plan's budgets (not locked rows; listed in signoff/pending):
- The transconductors run in moderate inversion (gm/ID ~14), not weak inversion as the
  specification describes: weak inversion needs about three times the width, which breaks the
  100 fF budget of the mixer's RF input on the LNA's tank.
- Input-referred DSB noise, an estimate from .noise with the switches held and a switching factor
  per source: 12.0 nV/rtHz at tt, 13.5 at ss_hot, against 10 (three recorded attempts: 12.8, 13.9,
  12.0 at tt). The floor is the loads' white noise (gm fixed by the CM window), the
  transconductors' flicker (gate area fixed by the input budget) and Rd.
- Output CM holds 0.4..0.8 V at code 8 (0.421 V ss_hot, 0.792 V ff_cold) but not at the code
  extremes (0.836 V at ff_cold code 0, 0.376 V at ss_hot code 15): CM = VDD - VSG moves 1:1 with
  the supply.
- Trim reach: the mixer gain moves only -0.96 / +0.53 dB over codes 0..15 at tt (DR-6 planned about
  +1.7 dB upward), because the transconductors' output resistance is part of the load and falls as
  the current rises. The same mechanism gives +/-0.43 dB over 1.08..1.32 V. This bears on the trim
  rows of the next step.
- The CMFB loop without C_ff: in the operating LO state (one switch of each side on) the gate
  pole R_cmfb/2 x 2 C_gp (~1.6 MHz) is the dominant pole and the output pole lies far above the
  crossover, so bench cmfb reads 82..89 deg without C_ff (93 deg with) at the four corners. The
  25 degrees of DR-2 does not occur in this sizing; the planted fault cmfb_cff_missing therefore
  is not caught and stays listed. With both LO phases at mid-rail (a stand-in LO buffer in an
  early integration run) the loop gain rose to 40 dB and the same bench read 42 deg without
  C_ff and 88 deg with it: the bench does see the gate pole.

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
