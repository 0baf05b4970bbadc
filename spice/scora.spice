* SCORA current reference

.subckt scora vdd vss pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 iout0 iout1 iout2 iout3
xcore va vb vss scora_core
xopamp vdd vss vb va gate vbp pd_int pdb miller scora_opamp
xstartup vdd vss gate pd pd_int pdb miller scora_startup
xfilter vdd vss pd_int gate gatef bypass bypassb scora_filter
xtrim vdd vss pdb trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 scora_trim
xmirror vdd vss gate gatef sel0 sel1 sel2 sel3 va vb iout0 iout1 iout2 iout3 vbp pd_int pdb vcas cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3 scora_mirror
xenable vdd vss vcas en0 en1 en2 en3 cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3 bypass bypassb pd_int pdb scora_enable

* estimated wire loads, Metal2 at about 0.2 fF/um
* GATE runs from the op-amp to the core sources, the filter and the start-up, about 600 um
xwgate gate vss cparasitic c=120f
* GATEF runs along the four outputs over a VDD shield, about 600 um
xwgatef gatef vdd cparasitic c=120f
* each select line runs from the trim buffers along its segments' switches, about 300 um
xwsel0 sel0 vss cparasitic c=60f
xwsel1 sel1 vss cparasitic c=60f
xwsel2 sel2 vss cparasitic c=60f
xwsel3 sel3 vss cparasitic c=60f
* PD and PDB reach every block, about 150 um each
xwpd pd_int vss cparasitic c=30f
xwpdb pdb vss cparasitic c=30f
* the bypass flags run from the filter to the enable's line switches, about 150 um each
xwbypass bypass vss cparasitic c=30f
xwbypassb bypassb vss cparasitic c=30f
* VBP runs from the mirror's bias diode to the op-amp's tail and M7, as far as GATE
xwvbp vbp vss cparasitic c=120f
* VA and VB run from the core to the op-amp inputs and the core cascodes, about 200 um
xwva va vss cparasitic c=40f
xwvb vb vss cparasitic c=40f
* the Miller node runs from the start-up's clamp to the op-amp, about 150 um
xwmiller miller vss cparasitic c=30f
* each CAS and STEER line runs from the enable switches along its output's cascodes, about 300 um
xwcas0 cas0 vss cparasitic c=60f
xwcas1 cas1 vss cparasitic c=60f
xwcas2 cas2 vss cparasitic c=60f
xwcas3 cas3 vss cparasitic c=60f
xwsteer0 steer0 vss cparasitic c=60f
xwsteer1 steer1 vss cparasitic c=60f
xwsteer2 steer2 vss cparasitic c=60f
xwsteer3 steer3 vss cparasitic c=60f
.ends scora
