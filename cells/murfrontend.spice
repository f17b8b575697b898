* murfrontend: 2.4 GHz 802.15.4 receive front end, top level; no device of its own
.subckt murfrontend VDD VSS RFIN LO IREF CTRLG TRIM3 TRIM2 TRIM1 TRIM0 IFP IFN
xlna  VDD VSS RFIN lnaout vb1 vcas CTRLG lna
* bias: ptat currents, each turned into a voltage by its block's replica
xbias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 vb1 vcas vbmix vbln vblp bias
xlo   VDD VSS LO lop lon vbln vblp lo_buffer
xmix  VDD VSS lnaout vbmix lop lon IFP IFN mixer_core
* estimated wire loads (kit cparasitic, follows the capacitor corner)
* lnaout: lna beside the mixer core, ~60 um of metal5 at ~0.3 fF/um
xw_lnaout lnaout VSS cparasitic c=20f
* lop, lon: lo buffer against the switch side, ~50 um of metal3 at ~0.3 fF/um
xw_lop    lop    VSS cparasitic c=15f
xw_lon    lon    VSS cparasitic c=15f
* bias lines: bias block in the middle, ~100 um narrow at ~0.1 fF/um
xw_vb1    vb1    VSS cparasitic c=10f
xw_vcas   vcas   VSS cparasitic c=10f
xw_vbmix  vbmix  VSS cparasitic c=10f
xw_vbln   vbln   VSS cparasitic c=10f
xw_vblp   vblp   VSS cparasitic c=10f
* if outputs: ~30 um to the macro edge
xw_ifp    IFP    VSS cparasitic c=10f
xw_ifn    IFN    VSS cparasitic c=10f
.ends murfrontend
