* SCORA cascoded PMOS mirror

.subckt scora_mirror vdd vss gate gatef sel0 sel1 sel2 sel3 va vb iout0 iout1 iout2 iout3 vbp pd pdb vcas cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3

* Every source has its own rppd, sized to drop 0.07 V at its nominal current, so the degeneration
* sets the ratios and cuts the mirror's noise. Every source is at L 2 um and 0.24 uA/um, so the
* ratio of output to branch holds over temperature. Each rppd hangs from VDD through a leg switch
* of one 1u/0.5u finger per 0.1 uA unit, so the switches scale with the legs and the weights hold.
* The switches of the core sources and the output bases are on while the macro runs and open in
* power-down, because a switch held on with VDD across its gate draws about 0.6 nA/um2 of gate
* current at ff and 85 C, 215 nA over these legs.

* core sources, 200 units of 0.1 uA each, K = 0.5
* 82.8u/2u: 20 uA at gm/ID 15 (pmos table, L 2, 0.24 uA/um); 3.5 kOhm drops 0.07 V
xwp1 lp1 pd vdd vdd sg13_lv_pmos w=200u l=0.5u ng=200
xrp1 lp1 ep1 vss rppd w=4u l=53.8u
xmp1 sa gate ep1 vdd sg13_lv_pmos w=82.8u l=2u ng=16
xwp2 lp2 pd vdd vdd sg13_lv_pmos w=200u l=0.5u ng=200
xrp2 lp2 ep2 vss rppd w=4u l=53.8u
xmp2 sb gate ep2 vdd sg13_lv_pmos w=82.8u l=2u ng=16

* core cascodes
* 180u/0.5u: 20 uA at gm/ID 24 (pmos table, L 0.5)
* Their wells sit on their sources like the output cascodes', so the VCAS diode tracks both.
xmc1 va vcas sa sa sg13_lv_pmos w=180u l=0.5u ng=36
xmc2 vb vcas sb sb sg13_lv_pmos w=180u l=0.5u ng=36

* output 0: base of 85 units and trim segments of 2, 4, 8 and 16 units, on GATEF
* 35.2u/2u at 8.5 uA with 8.2 kOhm; segments at the same density with 350 to 44 kOhm
xwo0 lo0 pd vdd vdd sg13_lv_pmos w=85u l=0.5u ng=85
xro0 lo0 eo0 vss rppd w=2u l=63.4u
xmo0 so0 gatef eo0 vdd sg13_lv_pmos w=35.2u l=2u ng=8
xws00 ls00 sel0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xrs00 ls00 es00 vss rppd w=0.5u l=673.1u
xms00 so0 gatef es00 vdd sg13_lv_pmos w=0.83u l=2u ng=1
xws01 ls01 sel1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4
xrs01 ls01 es01 vss rppd w=0.5u l=336.6u
xms01 so0 gatef es01 vdd sg13_lv_pmos w=1.66u l=2u ng=1
xws02 ls02 sel2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8
xrs02 ls02 es02 vss rppd w=0.5u l=168.3u
xms02 so0 gatef es02 vdd sg13_lv_pmos w=3.31u l=2u ng=1
xws03 ls03 sel3 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
xrs03 ls03 es03 vss rppd w=0.5u l=84.1u
xms03 so0 gatef es03 vdd sg13_lv_pmos w=6.62u l=2u ng=1
* 72u/0.5u with its well on so0. Its gate-drain overlap is the largest path from VDD to IOUT at
* 1 MHz (36 fF at 90u), so the width is cut to 72u, which still leaves 50 mV of headroom.
xmk0 iout0 cas0 so0 so0 sg13_lv_pmos w=72u l=0.5u ng=16
* steering cascode, the same size and well, so the source keeps its operating point when disabled
xmks0 vss steer0 so0 so0 sg13_lv_pmos w=72u l=0.5u ng=16

* output 1
xwo1 lo1 pd vdd vdd sg13_lv_pmos w=85u l=0.5u ng=85
xro1 lo1 eo1 vss rppd w=2u l=63.4u
xmo1 so1 gatef eo1 vdd sg13_lv_pmos w=35.2u l=2u ng=8
xws10 ls10 sel0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xrs10 ls10 es10 vss rppd w=0.5u l=673.1u
xms10 so1 gatef es10 vdd sg13_lv_pmos w=0.83u l=2u ng=1
xws11 ls11 sel1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4
xrs11 ls11 es11 vss rppd w=0.5u l=336.6u
xms11 so1 gatef es11 vdd sg13_lv_pmos w=1.66u l=2u ng=1
xws12 ls12 sel2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8
xrs12 ls12 es12 vss rppd w=0.5u l=168.3u
xms12 so1 gatef es12 vdd sg13_lv_pmos w=3.31u l=2u ng=1
xws13 ls13 sel3 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
xrs13 ls13 es13 vss rppd w=0.5u l=84.1u
xms13 so1 gatef es13 vdd sg13_lv_pmos w=6.62u l=2u ng=1
xmk1 iout1 cas1 so1 so1 sg13_lv_pmos w=72u l=0.5u ng=16
xmks1 vss steer1 so1 so1 sg13_lv_pmos w=72u l=0.5u ng=16

* output 2
xwo2 lo2 pd vdd vdd sg13_lv_pmos w=85u l=0.5u ng=85
xro2 lo2 eo2 vss rppd w=2u l=63.4u
xmo2 so2 gatef eo2 vdd sg13_lv_pmos w=35.2u l=2u ng=8
xws20 ls20 sel0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xrs20 ls20 es20 vss rppd w=0.5u l=673.1u
xms20 so2 gatef es20 vdd sg13_lv_pmos w=0.83u l=2u ng=1
xws21 ls21 sel1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4
xrs21 ls21 es21 vss rppd w=0.5u l=336.6u
xms21 so2 gatef es21 vdd sg13_lv_pmos w=1.66u l=2u ng=1
xws22 ls22 sel2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8
xrs22 ls22 es22 vss rppd w=0.5u l=168.3u
xms22 so2 gatef es22 vdd sg13_lv_pmos w=3.31u l=2u ng=1
xws23 ls23 sel3 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
xrs23 ls23 es23 vss rppd w=0.5u l=84.1u
xms23 so2 gatef es23 vdd sg13_lv_pmos w=6.62u l=2u ng=1
xmk2 iout2 cas2 so2 so2 sg13_lv_pmos w=72u l=0.5u ng=16
xmks2 vss steer2 so2 so2 sg13_lv_pmos w=72u l=0.5u ng=16

* output 3
xwo3 lo3 pd vdd vdd sg13_lv_pmos w=85u l=0.5u ng=85
xro3 lo3 eo3 vss rppd w=2u l=63.4u
xmo3 so3 gatef eo3 vdd sg13_lv_pmos w=35.2u l=2u ng=8
xws30 ls30 sel0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xrs30 ls30 es30 vss rppd w=0.5u l=673.1u
xms30 so3 gatef es30 vdd sg13_lv_pmos w=0.83u l=2u ng=1
xws31 ls31 sel1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4
xrs31 ls31 es31 vss rppd w=0.5u l=336.6u
xms31 so3 gatef es31 vdd sg13_lv_pmos w=1.66u l=2u ng=1
xws32 ls32 sel2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8
xrs32 ls32 es32 vss rppd w=0.5u l=168.3u
xms32 so3 gatef es32 vdd sg13_lv_pmos w=3.31u l=2u ng=1
xws33 ls33 sel3 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
xrs33 ls33 es33 vss rppd w=0.5u l=84.1u
xms33 so3 gatef es33 vdd sg13_lv_pmos w=6.62u l=2u ng=1
xmk3 iout3 cas3 so3 so3 sg13_lv_pmos w=72u l=0.5u ng=16
xmks3 vss steer3 so3 so3 sg13_lv_pmos w=72u l=0.5u ng=16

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
* 10u/0.5u with its well on ed, at the cascodes' length and near their density, so its Vsg follows theirs
* The resistor splits the headroom at 1.08 V between sources and cascodes.
xrd vdsw ed vss rppd w=0.5u l=536u
xmd vcas vcas ed ed sg13_lv_pmos w=10u l=0.5u ng=1
xmds vdsw pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* op-amp bias diode, a copy of the bias source, so VBP follows GATE at DC
xrb vdd eb vss rppd w=0.5u l=230.8u
xmb vbp vbp eb vdd sg13_lv_pmos w=2.07u l=1u ng=1

* estimated wire load of VCAS, which runs to the core cascodes and the four output lines, about 600 um of Metal2
xwvcas vcas vss cparasitic c=120f

* power-down, VCAS and the NMOS bias to VSS, VBP to VDD
xnpv nv pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnpc vcas pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpb vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* footer under the VBP copy, which has VDD across it in power-down
xnfb fb pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends scora_mirror
