* gmid_sweep: gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, run by sizing/gmid.py
* corner.inc: the corner's model sections and .temp, written by gmid.py
* 10 um in 4 fingers: caps and junctions scale like the rf devices
.include corner.inc
.param lval=0.13u vds=0.6
vdn dn 0 {vds}
vgn gn 0 0
xmn dn gn 0 0 sg13_lv_nmos w=10u l={lval} ng=4
vdp dp 0 {-vds}
egp gp 0 gn 0 -1
xmp dp gp 0 0 sg13_lv_pmos w=10u l={lval} ng=4
.save v(gn) @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds]
.save @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[cgs] @n.xmn.nsg13_lv_nmos[cgd]
.save @n.xmn.nsg13_lv_nmos[cgsol] @n.xmn.nsg13_lv_nmos[cgdol] @n.xmn.nsg13_lv_nmos[vth] @n.xmn.nsg13_lv_nmos[vdss]
.save @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds]
.save @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[cgs] @n.xmp.nsg13_lv_pmos[cgd]
.save @n.xmp.nsg13_lv_pmos[cgsol] @n.xmp.nsg13_lv_pmos[cgdol] @n.xmp.nsg13_lv_pmos[vth] @n.xmp.nsg13_lv_pmos[vdss]
.control
set wr_singlescale
set wr_vecnames
foreach v 0.15 0.3 0.6
  foreach l 0.13 0.2 0.3 0.5 1 2
    alterparam lval = {$l}u
    alterparam vds = $v
    reset
    dc vgn 0 1.32 0.01
    let vgsn = v(gn)
    let idn = @n.xmn.nsg13_lv_nmos[ids]
    let gmn = @n.xmn.nsg13_lv_nmos[gm]
    let gdsn = @n.xmn.nsg13_lv_nmos[gds]
    let cggn = @n.xmn.nsg13_lv_nmos[cgg] + @n.xmn.nsg13_lv_nmos[cgsol] + @n.xmn.nsg13_lv_nmos[cgdol]
    let cgdn = @n.xmn.nsg13_lv_nmos[cgd] + @n.xmn.nsg13_lv_nmos[cgdol]
    let vthn = @n.xmn.nsg13_lv_nmos[vth]
    let vdsatn = @n.xmn.nsg13_lv_nmos[vdss]
    wrdata nmos_L{$l}_V{$v}.txt vgsn idn gmn gdsn cggn cgdn vthn vdsatn
    let vgsp = v(gn)
    let idp = abs(@n.xmp.nsg13_lv_pmos[ids])
    let gmp = @n.xmp.nsg13_lv_pmos[gm]
    let gdsp = @n.xmp.nsg13_lv_pmos[gds]
    let cggp = @n.xmp.nsg13_lv_pmos[cgg] + @n.xmp.nsg13_lv_pmos[cgsol] + @n.xmp.nsg13_lv_pmos[cgdol]
    let cgdp = @n.xmp.nsg13_lv_pmos[cgd] + @n.xmp.nsg13_lv_pmos[cgdol]
    let vthp = abs(@n.xmp.nsg13_lv_pmos[vth])
    let vdsatp = abs(@n.xmp.nsg13_lv_pmos[vdss])
    wrdata pmos_L{$l}_V{$v}.txt vgsp idp gmp gdsp cggp cgdp vthp vdsatp
  end
end
.endc
.end
