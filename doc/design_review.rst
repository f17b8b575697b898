Design review table
===================

Every failing case found in review, with its severity, the fix (or the reason for none) and the test
or run that covers it. DR-1 to DR-16 are the plan's review (two rounds), S-1 to S-4 the second
review's cases, R-1 to R-3 the review of the first whole chain, M-1 to M-7 the cases met while
building the cascade model and the trim, R-4 to R-13 the review of the built specification. Figures are from the run named in
the README's table of results unless a line names another; each says schematic or extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR-1
     - LO stage 1 self-biased at ss, -20 C, 1.08 V sits at Vtn + abs(Vtp) ~ VDD and does not amplify;
       LOP/LON stop and CG collapses
     - serious
     - stage 1 current-defined: n and p gates AC-coupled apart and biased from IREF replicas (VBLN,
       VBLP), sized at ss_cold and -9 dBm
     - bench lo_buffer (rows lo_swing, lo_duty, lo_skew, lo_edge) at -6 and -9 dBm, every corner;
       bench chain at ss_cold
   * - DR-2
     - resistive CMFB with two poles (output, load gates) near 25 deg
     - serious
     - cmim C_ff >= C_gp across each CMFB resistor
     - bench cmfb (row cmfb_stability) every corner; bench core_cmfb on the extracted core alone
       (row cmfb_core); fault cmfb_cff_missing (listed: the patch reaches no bench once the core is drawn, DR-15; on the schematic 66.5 deg without C_ff, not caught either)
   * - DR-3
     - cascode and steering gates not RF grounds: the gain step collapses
     - serious
     - cmim bypass >= 10 Cgs at each cascode gate on the LNA side of any switch; steering gate pulled
       to VSS in high gain; VBMIX bypassed in the core
     - bench chain (row gain_step) and lna_ac (rows s11_hg, s11_lg) every corner
   * - DR-4
     - input match rule Qs <= 5 fails at ff_cold with 0.9x capacitors (S11 -9.2 dB at 2400 MHz)
     - serious
     - Qs = 3.1 <= 3.5, resonance near band centre at tt
     - bench lna_ac every corner; the passives-against-transistors crossings (make crossings)
   * - DR-5
     - a source-switched exponential has IIP3 ~80 mV at the gate; a shared switch does not
       degenerate the difference
     - serious
     - own rppd Rd per transconductor, k = gm (Rd + Ron) = 0.39 at code 8, near the third-order null
       at k = 0.5 (quasi-static IIP3 283 mV at -20 C; 158 mV at code 0, under the 200 mV budget)
     - sizing/size_mixer.py; row iip3_lg (bench model, every corner); `make iip3` (two-tone transistor
       transient at ss_cold, low gain, design notes); fault lna_steer_fingers
   * - DR-6
     - trim range lopsided about code 8
     - serious
     - code 8 designed to 28.0..28.6 dB at tt with reach both ways (see DR-11)
     - rows trim_centre, trim_reach_down, trim_reach_up (benches chain, trim_ends) at tt
   * - DR-7
     - post-trim budget omits the search step, the model error and the supply-driven drift
     - moderate
     - transconductor replica at the core's VDS (its drain at a replica of the output CM); the trim
       search compares the two codes that bracket 28 dB (four readings suffice: the code above the
       search's result is always one of them, M-6); the trim's own model error has a row
     - tests/test_trim.py; rows cg_trimmed, cg_trimmed_mismatch, trim_model_error (bench trim at the
       supply and temperature extremes)
   * - DR-8
     - one session is not one die: a block-only netlist draws other mismatch
     - moderate
     - every bench simulates the one whole-macro netlist (cells/murfrontend.spice through
       benches/fixture.spice)
     - every bench; benches model and trim print VBMIX and the bias current into it from both
       sessions at code 8, 27 C, 1.2 V and fail when they differ (murfrontend.trim.same_die, tested)
   * - DR-9
     - start-up never tests a late LO: a latched regenerative pair may not release
     - serious
     - bench startup brings the LO 1 us after the supply ramp
     - bench startup (row startup) every corner
   * - DR-10
     - CI time rests on one unmeasured transient
     - minor
     - trapezoidal integration at reltol 1e-3, 20 ps maximum step, saved nodes only
     - design notes: one ss_cold chain transient timed on one thread; CI time of this run
   * - DR-11
     - trim reach upward under 1 dB once the transconductors' gds, which follows the current, is
       counted
     - serious
     - weak inversion at 70 uA (gds a smaller share of the ~320 uS IF side), degeneration k = 0.39
       at code 8: reach -2.16 / +0.99 dB at tt about 28.11 dB (extracted)
     - rows trim_centre, trim_reach_down, trim_reach_up; trim_monotonic (every step rising)
   * - DR-12
     - the extracted core moves the LO duty out of 48..52 %; the duty error also sets IIP2
     - serious
     - a duty-cycle correction loop: LOP and LON low-passed into an nMOS error amplifier that
       integrates on 0.49 pF and steers a pull-up branch of the second inverter (the rise of A2);
       the project's row lo_duty tightened to 49..51 %; a second loop holds the part common to both
       outputs: their average against 0.508 VDD, integrated on 0.25 pF, steers a pull-down branch
       of each predriver (both rises alike)
     - row lo_duty (49..51 %) on the extracted core every corner; rows dcc_loop_stability and
       dcc_cm_loop_stability (bench dcc_loop: one run, staggered current steps at VCM then VC); lo_duty_mismatch and
       lo_skew_mismatch at ss_cold with three seeds
   * - DR-13
     - a model with a fixed IF load mis-trims
     - minor
     - the model takes Gm R_side at each code from the same session (static-LO .ac per code)
     - benches model (row model_agreement, code 8) and trim (row trim_model_error, chosen code)
   * - DR-14
     - PTAT current does not hold gm flat at a fixed inversion level (+0.35 dB of CG drift)
     - minor
     - the drift is taken from the simulated supply and temperature points, not the equation
     - rows cg_trimmed, cg_trimmed_mismatch (bench trim at 1.08 / 1.32 V and -20 / 85 C)
   * - DR-15
     - faults planted in a drawn block's schematic reach no bench
     - minor
     - later circuit faults go into blocks simulated from their schematics or into the layout script
     - fault layout_* (row lvs of mixer_core); cmfb_cff_missing stays listed
   * - DR-16
     - CI time with the trim rows
     - minor
     - the model's parameters from op, .ac, .dc and a 141 ns transient (about a quarter of a chain
       transient); a trim run is two model sessions and one chain transient
     - CI time recorded in the design notes and the README
   * - S-1
     - the CMFB loop measured with its gate pole removed would pass without C_ff
     - serious
     - Tian's double injection at the load gates in a copy of the netlist, both sides loaded
     - benches cmfb, core_cmfb, bias_loop; tests/test_benches.py, tests/test_measure.py
   * - S-2
     - once drawn, rows on the schematic core would lose all wiring capacitance
     - moderate
     - answered differently from the first reply: the core's layout key in the models
       configuration makes every bench that holds the core simulate its extraction, so no row runs
       on the schematic core and the estimated wire loads left its schematic (which LVS compares)
     - signoff/murfrontend.toml (layout key); chain on the extraction against --schematic (design
       notes)
   * - S-3
     - two references for the RF amplitude (pin voltage against available amplitude)
     - serious
     - CG is defined once, against the available amplitude of the 50 ohm source read at the source
       node
     - murfrontend/measure.py; test_available_amplitude_of_minus_45_dbm
   * - S-4
     - the LO buffer had no bias pin for its current-defined stage 1
     - serious
     - VBLN (sourced) and VBLP (sunk) from the bias block; the replicas sit in the LO buffer
     - bench lo_buffer, startup
   * - R-1
     - mixer transconductors in moderate inversion (gm/ID 14.5 at tt), not the weak inversion the
       specification describes
     - serious
     - 128/0.13 um at 70 uA (bias unit halved, replica 1/4); the LNA tank absorbs the 0.28 pF input
       in place of its Cd
     - row mixer_inversion (>= 75 % of the device's own plateau, codes 8 and 15), every corner
   * - R-2
     - the bias replica loop's stability only claimed in a comment
     - moderate
     - shown by Tian's double injection at the gate of Ms
     - row bias_loop_stability (bench bias_loop), every corner
   * - R-3
     - benches on the schematic core while the core is drawn
     - serious
     - the core's layout key: every bench that holds the core simulates its extraction
     - every bench of signoff/murfrontend.toml; signoff/mixer_core.toml (DRC, LVS, extraction)
   * - M-1
     - the chain read its CG while the mixer gate was still settling from the LO's start-up kick
       (Rb 100 kohm with Cc: 0.42 us against the chain's 100 ns): 0.25 dB low at tt
     - moderate
     - Rb 10 kohm (43 ns), its tank loading bought back by the LNA's load resistor (655 ohm)
     - a 1.3 us chain transient at tt (design notes); rows cg_tt, trim_centre, trim_reach_up
   * - M-2
     - the duty loop winds up with the LO at rest (VC at VDD) and, slewing back, stalls LOP for
       ~150 ns at ss_cold: the slow corners' CG fell 1.8 dB in the chain's window
     - serious
     - the LO-running benches start the integrator at 0.5 V (within its settled 0.39..0.65 V); bench
       startup starts from rest and must still settle within its row
     - rows cg_corners, gain_step at ss_hot and ss_cold; row startup
   * - M-3
     - a cascade model from static-LO .ac and an ideal 2/pi switch reads 1.5 dB high
     - serious
     - k_LO from a short transient at a probe tone (fLO x 101/100): the switched conversion over
       (2/pi) Gm R_side
     - row model_agreement (bench model, every corner); row trim_model_error
   * - M-4
     - the static gain driven at the transconductors' gate reads low: the test current reaches
       VBMIX through Rb and M6 works against M4
     - moderate
     - the gain is taken over v(rfg) - v(vbmix), in the model's session and in bench trim_steps
     - tests/test_model.py (deck); rows trim_monotonic, model_agreement
   * - M-5
     - operating points lost at some codes of tt seed 1 when each code re-parses the deck (reset)
     - moderate
     - cause: with the LO at rest the LO buffer has no unique dc state (a chain of inverters at
       their trip points, a latch, a saturated amplifier); every op of the model session, the
       conversion decks, if_offset and trim_steps holds LOP low and LON high, released within the
       transient's first 10 ps (design notes, "Operating points under mismatch")
     - rows trim_monotonic_mismatch, if_offset_mismatch, cg_trimmed_mismatch at tt seed 1;
       tests/test_model.py (the hold in the deck, the session's early stop on a lost op)
   * - M-6
     - DR-7's search was counted as five readings; the successive approximation's result and the
       code above it are both read within its four
     - minor
     - four readings, five only when the search ends at code 0
     - tests/test_trim.py (every gap from both sides)
   * - M-7
     - from the trim point to 1.08 V and 85 C a die loses ~1 dB (Gm R_side -0.6, k_LO -0.2, LNA
       -0.2 dB at ss in the model), over DR-7's 0.8 dB drift budget
     - moderate
     - none yet in the circuit; the trimmed CG still holds 26.5 dB at that point (~0.35 dB margin)
     - rows cg_trimmed, cg_trimmed_mismatch at 1.08 V, 85 C
   * - R-4
     - the model counts the mixer's noise twice: a one-frequency .noise prints each device's total and
       each of its parts, and every line of a signal device was summed (nf_dsb ~2 dB high)
     - serious
     - each device's total counted once, never its parts; the session fails unless the devices' totals
       add up in power to the printed output total; nf_dsb, the mixer-noise budget and nf_dsb_stretch
       restated
     - tests/test_model.py (ngspice's real names: a total line and its parts); bench model at every
       corner (rows nf_dsb, nf_dsb_stretch); pending row mixer-noise-budget while missed
   * - R-5
     - the model's agreement row can hardly fail: k_LO came from the session's own transient with the
       tone at the RF pin, so the cascade's CG equalled the transient it was judged against
     - serious
     - each block excited on its own in the one whole-macro session: the mixer by a test current at its
       gate with the RF source quiet and the LO running (k_LO), the LNA from RFIN with the test current
       off; the chain transient with the tone at RFIN stays the reference and feeds nothing
     - row model_agreement (bench model, every corner); row trim_model_error (bench trim);
       murfrontend/model.py's docstring names each parameter's source
   * - R-6
     - the low-gain IIP3 used the LNA's polynomial swept in high gain; the model's pessimism against
       the two-tone transient was named, not shown
     - moderate
     - the LNA swept in low gain for iip3_lg; the model prints the in-phase and the signed sum of the
       two stages' third-order terms and the high-gain IIP3; `make iip3` gains the high-gain case at tt
       and splits the two-tone record into the LNA's and the mixer's terms
     - row iip3_lg (bench model, every corner); `make iip3` (outside CI; design notes, "Cascade model
       from its blocks", note 7)
   * - R-7
     - the trim keeps a code from a final bracket of any width: with the TRIM lines wired in the order
       (2, 0, 1, 3) and a die 0.84 dB high the readings 8: 29.42, 4: 26.52, 6: 27.03, 7: 28.97 dB all
       rise and code 6 is kept at 27.03 dB, 0.97 dB off (up to 1.6 dB at other targets)
     - serious
     - murfrontend/trim.py refuses a final bracket wider than the largest designed step (20 log(15/14)
       = 0.60 dB, the mixer current's step) and a kept code more than half that step from 28 dB;
       every refusal names the readings taken
     - tests/test_trim.py (the wired-order readings refused; the same die law at die offsets -1.6 to
       +1.6 dB refused or kept within 0.30 dB; wired in order, never refused within the reach)
   * - R-8
     - slips that no test caught: the duty read from the low time (47 % and 53 % alike), skew's worst
       taken as the least, swing's worst as the largest, IIP2's a2 paired with the other switch's
       duty, the trim's tie rule
     - moderate
     - tests with unequal values in both orders wherever a worst is picked, and a duty of 47 % told
       from 53 %; a tie within 1e-9 dB (a reading's round-off) keeps the lower code
     - tests/test_picks.py (duty 47 / 53 %, smallest swing, largest skew, slowest edge, IIP2 pairing,
       each in both orders); tests/test_trim.py (the exact tie and a micro-decibel either way); each
       slip, made in a scratch copy, fails them
   * - R-9
     - the core's supplies on minimum Metal3 with single via cuts; the RF pair's ground through one via
       on one tap row and ~47 um of Metal1 on the other: common degeneration and a systematic gm
       difference that a capacitance-only extraction cannot show
     - serious
     - supply straps and via arrays sized by the kit's current rules (process specification 2.15:
       Metal2..5 2 mA/um, Metal1 1 mA/um, Via1..4 0.4 mA a cut) for at least twice each strap's DC
       current; VSS reaches both tap rows through a network mirrored about both axes of the quad
     - signoff/mixer_core.toml (DRC, LVS); the straps' table in the design notes ("Mixer core layout:
       supplies, IF symmetry, antenna"); the resistances are hand figures (no extraction holds them)
   * - R-10
     - IFP and IFN routed unalike (53.2 against 56.0 fF), C_IF's bottom plate on IFN
     - minor
     - IF routes mirrored about the core's axis; C_IF split into two cross-connected halves; LO risers
       twisted at mid-height
     - `make caps` inside `make test` (layout/caps.py: extracted IFP/IFN and LOP/LON each within 2 %;
       tests/test_layout_checks.py)
   * - R-11
     - no antenna check: the sign-off runs no antenna rules, and rfg carries Cc's Metal5 plate
     - moderate
     - the kit's antenna deck run on the core as the project's own check; zero violations (rfg is
       protected by Ms's drain diffusion through Rb; without that path its ratio is 84.6 against 200)
     - `make antenna` inside `make test` (layout/antenna.py, a run that can't start or be read fails;
       tests/test_layout_checks.py); pending row mixer_core-antenna ('tool:')
   * - R-12
     - CI took 85 min on 8 cores, ~560 CPU-min of simulation: nothing left for a smaller machine or the
       quadrature pair
     - serious
     - a time ledger per bench (doc/ledger.py); the LO benches start near their settled state from the
       design's own bias (benches/lo_start.spice); both duty loops' margins from one run with staggered
       steps; startup at a larger step where no LO runs; power from a short run; the model sessions run
       only the analyses their figures read; the core's extraction simulated with its fingers merged
       back into the schematic's instances (layout/merge_fingers.py: one model evaluation a device);
       the conversion transients and the model's at ngspice's trtol 14 (figures within the 20 ps
       step's own spread of a 10 ps run, design notes "Sign-off time", note 18)
     - the time ledger of the final sign-off run in the design notes ("Sign-off time"); doc/ledger.py
       and tests/test_ledger.py; tests/test_merge_fingers.py
   * - R-13
     - the untrimmed spread outran the trim's reach: M1's bias replica was one finger of 94, the
       mixer's 1/4 of M3, one draw each
     - serious
     - M1's replica as 16 of its fingers (each its own instance), four VCAS diodes, the bias block's
       nMOS mirror at four times the area, the mixer's replica at M3's size in four instances (drawn)
     - project row cg_untrimmed_sigma (bench untrimmed, 8 seeds at tt, sigma <= 0.3 dB), missed by a
       few hundredths of a dB and listed in signoff/pending with its figure and attempts; rows
       cg_trimmed, cg_trimmed_mismatch, trim_centre, trim_reach_down, trim_reach_up, power

