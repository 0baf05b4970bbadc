* SCORA current reference

.subckt scora vdd vss pd trim0 trim1 trim2 trim3 iout0 iout1 iout2 iout3
xcore va vb vss scora_core
xopamp vdd vss vb va gate vbp pd_int pdb miller scora_opamp
xstartup vdd vss gate pd pd_int pdb miller scora_startup
xtrim vdd vss gate trim0 trim1 trim2 trim3 g0 g1 g2 g3 scora_trim
xmirror vdd vss gate g0 g1 g2 g3 va vb iout0 iout1 iout2 iout3 vbp pd_int pdb scora_mirror

* estimated wire loads
* GATE runs across the mirror bank and the op-amp, about 600 um of Metal2
xwgate gate vss cparasitic c=120f
xwg0 g0 vss cparasitic c=60f
xwg1 g1 vss cparasitic c=60f
xwg2 g2 vss cparasitic c=60f
xwg3 g3 vss cparasitic c=60f
xwpd pd_int vss cparasitic c=30f
xwpdb pdb vss cparasitic c=30f
.ends scora
