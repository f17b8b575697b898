* fixture of the whole-macro decks: the macro, its pad and its if load; the deck gives vdd, rfin, lo
* hg: 1 high gain (ctrlg at vdd), 0 low gain; code: trim code 0..15, centre 8
.param hg=1 code=8
* iref: ptat 10 uA x t / 300.15 K, fed from vdd so the supply current holds it; follows a vdd ramp
biref vdd iref i={10u/300.15}*(temper+273.15)*min(1, max(0, v(vdd)/{vdd}))
* register file: levels at vdd from the sources vhg and vcode, so a trim search alters them without
* a reset (the op starts from the last one)
vhg hgset 0 dc {hg}
vcode codeset 0 dc {code}
bctrlg ctrlg 0 v=v(vdd)*v(hgset)
btrim3 trim3 0 v=v(vdd)*(floor(v(codeset)/8 + 1e-6) - 2*floor(v(codeset)/16 + 1e-6))
btrim2 trim2 0 v=v(vdd)*(floor(v(codeset)/4 + 1e-6) - 2*floor(v(codeset)/8 + 1e-6))
btrim1 trim1 0 v=v(vdd)*(floor(v(codeset)/2 + 1e-6) - 2*floor(v(codeset)/4 + 1e-6))
btrim0 trim0 0 v=v(vdd)*(v(codeset) - 2*floor(v(codeset)/2 + 1e-6))
* pad, esd and routing at rfin, estimated
cpad rfin 0 100f
* if load: the next stage's input
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rifl ifp ifn 10k
xdut vdd 0 rfin lo iref ctrlg trim3 trim2 trim1 trim0 ifp ifn murfrontend
