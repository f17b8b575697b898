* lna_stability: S-parameters of the LNA in the whole macro, 0.1 to 10 GHz, high then low gain, LO at 0 V.
* Port 1 is RFIN (the 100 fF pad in the fixture), port 2 the LNA's output node lnaout with the mixer on
* it; each port is a 50 ohm source, driven in turn (EMF 1 V ac, the other at 0), so
* S11 = 2 v1 - 1, S21 = 2 v2 (port 1 driven) and S22 = 2 v2 - 1, S12 = 2 v1 (port 2 driven).
* Writes stab_hgG_pP.txt (G = 1 high gain, 0 low gain; P the driven port); lna_stability.py prints
* Rollett's K, |Delta| and mu per mode.
.include ../cells/murfrontend.spice
.include fixture.spice
vvdd vdd 0 {vdd}
vp1 p1src 0 dc 0 ac 1
rp1 p1src rfin 50
* port 2: bench dc block (1 uF, 1.6 ohm at 0.1 GHz) keeps lnaout at its operating point
vp2 p2src 0 dc 0 ac 0
rp2 p2src p2 50
cp2 p2 xdut.lnaout 1u
vlo losrc 0 dc 0
rlo losrc lo 50
.control
set wr_vecnames
set wr_singlescale
foreach gain 1 0
  alterparam hg = $gain
  reset
  foreach port 1 2
    if $port = 1
      alter vp1 acmag = 1
      alter vp2 acmag = 0
    else
      alter vp1 acmag = 0
      alter vp2 acmag = 1
    end
    ac dec 50 100meg 10g
    let fr = real(frequency)
    let v1r = real(v(rfin))
    let v1i = imag(v(rfin))
    let v2r = real(v(p2))
    let v2i = imag(v(p2))
    wrdata stab_hg{$gain}_p{$port}.txt fr v1r v1i v2r v2i
  end
end
.endc
