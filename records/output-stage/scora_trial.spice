* SCORA trial copy with ideal elements, never a product netlist

* SCORA current reference

.subckt scora_trial vdd vss pd trim0 trim1 trim2 trim3 iout0 iout1 iout2 iout3
xcore va vb vss scora_core
xopamp vdd vss vb va gate vbp pd_int pdb miller scora_opamp
xstartup vdd vss gate pd pd_int pdb miller scora_startup
xtrim vdd vss gate trim0 trim1 trim2 trim3 g0 g1 g2 g3 scora_trim
xmirror vdd vss gate g0 g1 g2 g3 va vb iout0 iout1 iout2 iout3 vbp pd_int pdb scora_mirror_trial

* estimated wire loads, Metal2 at about 0.2 fF/um
* GATE runs across the mirror bank and the op-amp, about 600 um
xwgate gate vss cparasitic c=120f
* each G line runs from the trim gates along its segments, about 300 um
xwg0 g0 vss cparasitic c=60f
xwg1 g1 vss cparasitic c=60f
xwg2 g2 vss cparasitic c=60f
xwg3 g3 vss cparasitic c=60f
* PD and PDB reach every block, about 150 um each
xwpd pd_int vss cparasitic c=30f
xwpdb pdb vss cparasitic c=30f
* VBP runs from the mirror's bias diode to the op-amp's tail and M7, as far as GATE
xwvbp vbp vss cparasitic c=120f
* VA and VB run from the core to the op-amp inputs and the core cascodes, about 200 um
xwva va vss cparasitic c=40f
xwvb vb vss cparasitic c=40f
* the Miller node runs from the start-up's clamp to the op-amp, about 150 um
xwmiller miller vss cparasitic c=30f
.ends scora_trial

* SCORA cascoded PMOS mirror

.subckt scora_mirror_trial vdd vss gate g0 g1 g2 g3 va vb iout0 iout1 iout2 iout3 vbp pd pdb

* Every source on GATE or a G line has its own rppd to VDD, sized to drop 0.07 V at its
* nominal current, so the degeneration sets the ratios and cuts the mirror's noise. Every source
* is at L 2 um and 0.24 uA/um, so the ratio of output to branch holds over temperature.

* core sources, 200 units of 0.1 uA each, K = 0.5
* 82.8u/2u: 20 uA at gm/ID 15 (pmos table, L 2, 0.24 uA/um); 3.5 kOhm drops 0.07 V
xrp1 vdd ep1 vss rppd w=4u l=53.8u
xmp1 sa gate ep1 vdd sg13_lv_pmos w=82.8u l=2u ng=16
xrp2 vdd ep2 vss rppd w=4u l=53.8u
xmp2 sb gate ep2 vdd sg13_lv_pmos w=82.8u l=2u ng=16

* core cascodes
* 180u/0.5u: 20 uA at gm/ID 24 (pmos table, L 0.5), the output cascodes' density
xmc1 va vcas sa vdd sg13_lv_pmos w=180u l=0.5u ng=36
xmc2 vb vcas sb vdd sg13_lv_pmos w=180u l=0.5u ng=36

* output 0: base of 85 units and trim segments of 2, 4, 8 and 16 units
* 35.2u/2u at 8.5 uA with 8.2 kOhm; segments at the same density with 350 to 44 kOhm
xro0 vdd eo0 vss rppd w=2u l=63.4u
xmo0 so0 gatef eo0 b_xmo0 sg13_lv_pmos w=35.2u l=2u ng=8
xrs00 vdd es00 vss rppd w=0.5u l=673.1u
xms00 so0 gf0 es00 b_xms00 sg13_lv_pmos w=0.83u l=2u ng=1
xrs01 vdd es01 vss rppd w=0.5u l=336.6u
xms01 so0 gf1 es01 b_xms01 sg13_lv_pmos w=1.66u l=2u ng=1
xrs02 vdd es02 vss rppd w=0.5u l=168.3u
xms02 so0 gf2 es02 b_xms02 sg13_lv_pmos w=3.31u l=2u ng=1
xrs03 vdd es03 vss rppd w=0.5u l=84.1u
xms03 so0 gf3 es03 b_xms03 sg13_lv_pmos w=6.62u l=2u ng=1
* 90u/0.5u: 10 uA at gm/ID 24, for the least vdsat the cascode can have
xmk0 iout0 vcas so0 b_xmk0 sg13_lv_pmos w=90u l=0.5u ng=18

* output 1
xro1 vdd eo1 vss rppd w=2u l=63.4u
xmo1 so1 gatef eo1 b_xmo1 sg13_lv_pmos w=35.2u l=2u ng=8
xrs10 vdd es10 vss rppd w=0.5u l=673.1u
xms10 so1 gf0 es10 b_xms10 sg13_lv_pmos w=0.83u l=2u ng=1
xrs11 vdd es11 vss rppd w=0.5u l=336.6u
xms11 so1 gf1 es11 b_xms11 sg13_lv_pmos w=1.66u l=2u ng=1
xrs12 vdd es12 vss rppd w=0.5u l=168.3u
xms12 so1 gf2 es12 b_xms12 sg13_lv_pmos w=3.31u l=2u ng=1
xrs13 vdd es13 vss rppd w=0.5u l=84.1u
xms13 so1 gf3 es13 b_xms13 sg13_lv_pmos w=6.62u l=2u ng=1
xmk1 iout1 vcas so1 b_xmk1 sg13_lv_pmos w=90u l=0.5u ng=18

* output 2
xro2 vdd eo2 vss rppd w=2u l=63.4u
xmo2 so2 gatef eo2 b_xmo2 sg13_lv_pmos w=35.2u l=2u ng=8
xrs20 vdd es20 vss rppd w=0.5u l=673.1u
xms20 so2 gf0 es20 b_xms20 sg13_lv_pmos w=0.83u l=2u ng=1
xrs21 vdd es21 vss rppd w=0.5u l=336.6u
xms21 so2 gf1 es21 b_xms21 sg13_lv_pmos w=1.66u l=2u ng=1
xrs22 vdd es22 vss rppd w=0.5u l=168.3u
xms22 so2 gf2 es22 b_xms22 sg13_lv_pmos w=3.31u l=2u ng=1
xrs23 vdd es23 vss rppd w=0.5u l=84.1u
xms23 so2 gf3 es23 b_xms23 sg13_lv_pmos w=6.62u l=2u ng=1
xmk2 iout2 vcas so2 b_xmk2 sg13_lv_pmos w=90u l=0.5u ng=18

* output 3
xro3 vdd eo3 vss rppd w=2u l=63.4u
xmo3 so3 gatef eo3 b_xmo3 sg13_lv_pmos w=35.2u l=2u ng=8
xrs30 vdd es30 vss rppd w=0.5u l=673.1u
xms30 so3 gf0 es30 b_xms30 sg13_lv_pmos w=0.83u l=2u ng=1
xrs31 vdd es31 vss rppd w=0.5u l=336.6u
xms31 so3 gf1 es31 b_xms31 sg13_lv_pmos w=1.66u l=2u ng=1
xrs32 vdd es32 vss rppd w=0.5u l=168.3u
xms32 so3 gf2 es32 b_xms32 sg13_lv_pmos w=3.31u l=2u ng=1
xrs33 vdd es33 vss rppd w=0.5u l=84.1u
xms33 so3 gf3 es33 b_xms33 sg13_lv_pmos w=6.62u l=2u ng=1
xmk3 iout3 vcas so3 b_xmk3 sg13_lv_pmos w=90u l=0.5u ng=18

* bias copy, 1 uA of GATE into an NMOS mirror
* 4.14u/2u with 70 kOhm: 10 units of the core source
xrv vdd ev vss rppd w=0.5u l=134.7u
xmv nv gate ev vdd sg13_lv_pmos w=4.14u l=2u ng=1
* 2.1u/4u: 1 uA at gm/ID 15 (nmos table, L 4)
* The copies sit higher than the diode, so VBP's diode and the VCAS diode carry 0.97 to 1.22 uA
* against 0.99 to 1.06 uA in the bias copy, over the three corners.
xnv1 nv nv vss vss sg13_lv_nmos w=2.1u l=4u ng=1
xnv2 vcas nv vss vss sg13_lv_nmos w=2.1u l=4u ng=1
xnv3 vbp nv fb vss sg13_lv_nmos w=2.1u l=4u ng=1

* VCAS diode on its own 280 kOhm, which tracks the sources' degeneration and adds their vdsat
* 18u/0.5u at the cascodes' length and near their density, so its Vsg follows theirs
* The resistor splits the headroom at 1.08 V between sources and cascodes, 45 mV or more each at 85 C.
xrd vdsw ed vss rppd w=0.5u l=536u
xmd vcas vcas ed vdd sg13_lv_pmos w=18u l=0.5u ng=1
xmds vdsw pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* op-amp bias diode, a copy of the bias source, so VBP follows GATE at DC
xrb vdd eb vss rppd w=0.5u l=230.8u
xmb vbp vbp eb vdd sg13_lv_pmos w=2.07u l=1u ng=1

* estimated wire load of VCAS, which runs along the four outputs and the core cascodes, about 600 um of Metal2
xwvcas vcas vss cparasitic c=120f

* power-down, VCAS and the NMOS bias to VSS, VBP to VDD
xnpv nv pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnpc vcas pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpb vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* footer under the VBP copy, which has VDD across it in power-down
xnfb fb pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* trial only: ideal bootstrap of the output gate lines
rbootf gate gatef {boot_gate > 0.5 ? 1e6 : 1e-3}
cbootf gatef vdd {boot_gate > 0.5 ? 1e-6 : 1e-21}
rboot0 g0 gf0 {boot_gate > 0.5 ? 1e6 : 1e-3}
cboot0 gf0 vdd {boot_gate > 0.5 ? 1e-6 : 1e-21}
rboot1 g1 gf1 {boot_gate > 0.5 ? 1e6 : 1e-3}
cboot1 gf1 vdd {boot_gate > 0.5 ? 1e-6 : 1e-21}
rboot2 g2 gf2 {boot_gate > 0.5 ? 1e6 : 1e-3}
cboot2 gf2 vdd {boot_gate > 0.5 ? 1e-6 : 1e-21}
rboot3 g3 gf3 {boot_gate > 0.5 ? 1e6 : 1e-3}
cboot3 gf3 vdd {boot_gate > 0.5 ? 1e-6 : 1e-21}
* trial only: ideal hold of the VCAS line
cvcasdd vcas vdd {vcas_mode > 0.5 && vcas_mode < 1.5 ? 1e-6 : 1e-21}
cvcasss vcas vss {vcas_mode > 1.5 ? 1e-6 : 1e-21}
rwa_xmo0 b_xmo0 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xmo0 b_xmo0 eo0 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms00 b_xms00 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms00 b_xms00 es00 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms01 b_xms01 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms01 b_xms01 es01 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms02 b_xms02 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms02 b_xms02 es02 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms03 b_xms03 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms03 b_xms03 es03 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xmk0 b_xmk0 vdd {well_k > 0.5 ? 1e12 : 1e-3}
rwb_xmk0 b_xmk0 so0 {well_k > 0.5 ? 1e-3 : 1e12}
rwa_xmo1 b_xmo1 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xmo1 b_xmo1 eo1 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms10 b_xms10 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms10 b_xms10 es10 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms11 b_xms11 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms11 b_xms11 es11 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms12 b_xms12 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms12 b_xms12 es12 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms13 b_xms13 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms13 b_xms13 es13 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xmk1 b_xmk1 vdd {well_k > 0.5 ? 1e12 : 1e-3}
rwb_xmk1 b_xmk1 so1 {well_k > 0.5 ? 1e-3 : 1e12}
rwa_xmo2 b_xmo2 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xmo2 b_xmo2 eo2 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms20 b_xms20 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms20 b_xms20 es20 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms21 b_xms21 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms21 b_xms21 es21 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms22 b_xms22 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms22 b_xms22 es22 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms23 b_xms23 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms23 b_xms23 es23 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xmk2 b_xmk2 vdd {well_k > 0.5 ? 1e12 : 1e-3}
rwb_xmk2 b_xmk2 so2 {well_k > 0.5 ? 1e-3 : 1e12}
rwa_xmo3 b_xmo3 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xmo3 b_xmo3 eo3 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms30 b_xms30 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms30 b_xms30 es30 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms31 b_xms31 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms31 b_xms31 es31 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms32 b_xms32 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms32 b_xms32 es32 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xms33 b_xms33 vdd {well_s > 0.5 ? 1e12 : 1e-3}
rwb_xms33 b_xms33 es33 {well_s > 0.5 ? 1e-3 : 1e12}
rwa_xmk3 b_xmk3 vdd {well_k > 0.5 ? 1e12 : 1e-3}
rwb_xmk3 b_xmk3 so3 {well_k > 0.5 ? 1e-3 : 1e12}

.ends scora_mirror_trial
