# murfrontend: 2.4 GHz IEEE 802.15.4 receive front end, IHP SG13G2

Reference manual of the hard macro murfrontend: the receive front end of a 2.4 GHz IEEE 802.15.4
radio, from the 50 ohm RF pin to a differential 2.5 MHz IF, with a production-trimmed conversion
gain of 28 dB. Process: IHP SG13G2, sg13_lv MOS with rppd, rsil and cap_cmim passives; the
inductors are lumped models with a Q of 10, outside the drawn core. One supply of 1.08 to 1.32 V,
-20 to 85 C.

Every figure in this manual names the run that made it and says whether it comes from the cascade
model, the schematic or the extracted layout. The figures tables are generated (see "Figures");
the rest is written by hand from the cells, the configuration and the design notes.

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
  regenerative pair, and a duty-cycle correction loop on LOP and LON.
- Mixer core (cells/mixer_core.spice, drawn by layout/mixer_core.py): differential
  switched-transconductor mixer; transconductors M3..M6 in weak inversion, each with its own rppd
  source resistor, LO switches in their sources, pMOS loads with resistive common-mode feedback
  (C_ff across each CMFB resistor) and C_IF across IFP and IFN. It is the only drawn block:
  128.65 x 148.75 um (19137 um2, `make gds`), DRC-clean and LVS-matched in
  `signoff run signoff/mixer_core.toml` (the sign-off run of commit fb29757, README); every bench
  of the macro simulates its extraction.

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

<!-- figures: begin; generated by doc/datasheet_figures.py, edit the generator, not this part -->
<!-- figures: end -->

Not yet from a run:

| figure | value | note |
|---|---|---|
| LNA stability factor K, 0.1 to 10 GHz | see design notes | its bench is not in this run |

## Layout

![mixer core layout](mixer_core_layout.png)

mixer_core_layout.png: the drawn mixer core (layout/mixer_core.py, picture by `make layout-plot`),
128.65 x 148.75 um. Transconductors interdigitated common-centroid with dummies, switches and pMOS
loads mirrored, CMFB resistors interdigitated with dummy ends, C_IF and Cc as cmim, guard rings.

## Open items

Every row not met and every part not built yet stands in signoff/pending with its reason and best
figure; the status column of the figures table shows each row's state in the run it names.
