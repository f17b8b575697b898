* fixture of the whole-macro decks: the macro, its pad and its if load; the deck gives vdd, rfin, lo
* hg: 1 high gain (ctrlg at vdd), 0 low gain; code: trim code 0..15, centre 8
.param hg=1 code=8
* iref: ptat 10 uA x t / 300.15 K, fed from vdd so the supply current holds it; follows a vdd ramp
biref vdd iref i={10u/300.15}*(temper+273.15)*min(1, max(0, v(vdd)/{vdd}))
* register file: static levels at vdd, set by alter in a trim search
vctrlg ctrlg 0 {vdd*hg}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
* pad, esd and routing at rfin, estimated
cpad rfin 0 100f
* if load: the next stage's input
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rifl ifp ifn 10k
xdut vdd 0 rfin lo iref ctrlg trim3 trim2 trim1 trim0 ifp ifn murfrontend
