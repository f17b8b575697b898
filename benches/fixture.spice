* Bench fixture shared by the whole-macro decks: the macro and what surrounds it on the chip and the
* tester. The including deck supplies the node vdd (its VDD source), the RF source behind 50 ohm into
* node rfin and the LO source behind 50 ohm into node lo, and may set the parameters below.
* hg: 1 = high gain (CTRLG at VDD), 0 = low gain. code: the trim code, 0..15 (centre 8).
.param hg=1 code=8
* IREF: the PTAT reference, 10 uA x T / 300.15 K, sunk by the macro and fed from VDD, so that the
* supply current includes it. It follows VDD while the supply ramps (a reference is powered by VDD).
biref vdd iref i={10u/300.15}*(temper+273.15)*min(1, max(0, v(vdd)/{vdd}))
* Static control levels from the host's register file (a trim search sets them by `alter`).
vctrlg ctrlg 0 {vdd*hg}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
* Estimated pad, ESD and routing capacitance at RFIN.
cpad rfin 0 100f
* IF load: the next stage's input, 0.5 pF per side and 10 kohm differential.
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rifl ifp ifn 10k
xdut vdd 0 rfin lo iref ctrlg trim3 trim2 trim1 trim0 ifp ifn murfrontend
