* SCORA cascoded PMOS mirror

.subckt scora_mirror vdd vss gate g0 g1 g2 g3 va vb iout0 iout1 iout2 iout3 vbp pd pdb vcas cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3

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
xmo0 so0 gate eo0 vdd sg13_lv_pmos w=35.2u l=2u ng=8
xrs00 vdd es00 vss rppd w=0.5u l=673.1u
xms00 so0 g0 es00 vdd sg13_lv_pmos w=0.83u l=2u ng=1
xrs01 vdd es01 vss rppd w=0.5u l=336.6u
xms01 so0 g1 es01 vdd sg13_lv_pmos w=1.66u l=2u ng=1
xrs02 vdd es02 vss rppd w=0.5u l=168.3u
xms02 so0 g2 es02 vdd sg13_lv_pmos w=3.31u l=2u ng=1
xrs03 vdd es03 vss rppd w=0.5u l=84.1u
xms03 so0 g3 es03 vdd sg13_lv_pmos w=6.62u l=2u ng=1
* 90u/0.5u: 10 uA at gm/ID 24, for the least vdsat the cascode can have
xmk0 iout0 cas0 so0 vdd sg13_lv_pmos w=90u l=0.5u ng=18
* steering cascode, the same size, so the source keeps its operating point when disabled
xmks0 vss steer0 so0 vdd sg13_lv_pmos w=90u l=0.5u ng=18

* output 1
xro1 vdd eo1 vss rppd w=2u l=63.4u
xmo1 so1 gate eo1 vdd sg13_lv_pmos w=35.2u l=2u ng=8
xrs10 vdd es10 vss rppd w=0.5u l=673.1u
xms10 so1 g0 es10 vdd sg13_lv_pmos w=0.83u l=2u ng=1
xrs11 vdd es11 vss rppd w=0.5u l=336.6u
xms11 so1 g1 es11 vdd sg13_lv_pmos w=1.66u l=2u ng=1
xrs12 vdd es12 vss rppd w=0.5u l=168.3u
xms12 so1 g2 es12 vdd sg13_lv_pmos w=3.31u l=2u ng=1
xrs13 vdd es13 vss rppd w=0.5u l=84.1u
xms13 so1 g3 es13 vdd sg13_lv_pmos w=6.62u l=2u ng=1
xmk1 iout1 cas1 so1 vdd sg13_lv_pmos w=90u l=0.5u ng=18
xmks1 vss steer1 so1 vdd sg13_lv_pmos w=90u l=0.5u ng=18

* output 2
xro2 vdd eo2 vss rppd w=2u l=63.4u
xmo2 so2 gate eo2 vdd sg13_lv_pmos w=35.2u l=2u ng=8
xrs20 vdd es20 vss rppd w=0.5u l=673.1u
xms20 so2 g0 es20 vdd sg13_lv_pmos w=0.83u l=2u ng=1
xrs21 vdd es21 vss rppd w=0.5u l=336.6u
xms21 so2 g1 es21 vdd sg13_lv_pmos w=1.66u l=2u ng=1
xrs22 vdd es22 vss rppd w=0.5u l=168.3u
xms22 so2 g2 es22 vdd sg13_lv_pmos w=3.31u l=2u ng=1
xrs23 vdd es23 vss rppd w=0.5u l=84.1u
xms23 so2 g3 es23 vdd sg13_lv_pmos w=6.62u l=2u ng=1
xmk2 iout2 cas2 so2 vdd sg13_lv_pmos w=90u l=0.5u ng=18
xmks2 vss steer2 so2 vdd sg13_lv_pmos w=90u l=0.5u ng=18

* output 3
xro3 vdd eo3 vss rppd w=2u l=63.4u
xmo3 so3 gate eo3 vdd sg13_lv_pmos w=35.2u l=2u ng=8
xrs30 vdd es30 vss rppd w=0.5u l=673.1u
xms30 so3 g0 es30 vdd sg13_lv_pmos w=0.83u l=2u ng=1
xrs31 vdd es31 vss rppd w=0.5u l=336.6u
xms31 so3 g1 es31 vdd sg13_lv_pmos w=1.66u l=2u ng=1
xrs32 vdd es32 vss rppd w=0.5u l=168.3u
xms32 so3 g2 es32 vdd sg13_lv_pmos w=3.31u l=2u ng=1
xrs33 vdd es33 vss rppd w=0.5u l=84.1u
xms33 so3 g3 es33 vdd sg13_lv_pmos w=6.62u l=2u ng=1
xmk3 iout3 cas3 so3 vdd sg13_lv_pmos w=90u l=0.5u ng=18
xmks3 vss steer3 so3 vdd sg13_lv_pmos w=90u l=0.5u ng=18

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
.ends scora_mirror
