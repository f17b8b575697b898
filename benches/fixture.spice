* Bench fixture shared by the whole-macro decks: the macro and what surrounds it on the chip and the
* tester. The including deck supplies the node vdd (its VDD source), the RF source behind 50 ohm into
* node rfin and the LO source behind 50 ohm into node lo, and may set the parameters below.
* hg: 1 = high gain (CTRLG at VDD), 0 = low gain. code: the trim code, 0..15 (centre 8).
.param hg=1 code=8
* IREF: the PTAT reference, 10 uA x T / 300.15 K, sunk by the macro and fed from VDD, so that the
* supply current includes it. It follows VDD while the supply ramps (a reference is powered by VDD).
biref vdd iref i={10u/300.15}*(temper+273.15)*min(1, max(0, v(vdd)/{vdd}))
* Static control levels from the host's register file, at VDD: the register's contents are the
* sources vhg and vcode, so a trim search changes them by `alter` without a reset (the operating
* point then starts from the last one).
vhg hgset 0 dc {hg}
vcode codeset 0 dc {code}
bctrlg ctrlg 0 v=v(vdd)*v(hgset)
btrim3 trim3 0 v=v(vdd)*(floor(v(codeset)/8 + 1e-6) - 2*floor(v(codeset)/16 + 1e-6))
btrim2 trim2 0 v=v(vdd)*(floor(v(codeset)/4 + 1e-6) - 2*floor(v(codeset)/8 + 1e-6))
btrim1 trim1 0 v=v(vdd)*(floor(v(codeset)/2 + 1e-6) - 2*floor(v(codeset)/4 + 1e-6))
btrim0 trim0 0 v=v(vdd)*(v(codeset) - 2*floor(v(codeset)/2 + 1e-6))
* Estimated pad, ESD and routing capacitance at RFIN.
cpad rfin 0 100f
* IF load: the next stage's input, 0.5 pF per side and 10 kohm differential.
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rifl ifp ifn 10k
xdut vdd 0 rfin lo iref ctrlg trim3 trim2 trim1 trim0 ifp ifn murfrontend
