* SCORA cascoded PMOS mirror

.subckt scora_mirror vdd vss gate g0 g1 g2 g3 va vb iout0 iout1 iout2 iout3 pd pdb

* core sources, 100 units of 0.1 uA each
* 22.8u/2u: 10 uA at gm/ID 12 (pmos table L 2, 0.44 uA/um), Vdsat 0.16 V
xmp1 sa gate vdd vdd sg13_lv_pmos w=22.8u l=2u ng=4
xmp2 sb gate vdd vdd sg13_lv_pmos w=22.8u l=2u ng=4

* core cascodes
* 20u/1u: 10 uA at gm/ID 15 (pmos table L 1, 0.48 uA/um), Vsg 0.44 V
xmc1 va vcas sa vdd sg13_lv_pmos w=20u l=1u ng=4
xmc2 vb vcas sb vdd sg13_lv_pmos w=20u l=1u ng=4

* output 0: base of 85 units and trim segments of 2, 4, 8 and 16 units
* The segments are narrower than 2, 4, 8 and 16 units of the base width, because narrow
* fingers carry up to 24 % more current per um at tt. Widths set by simulation at tt, 27 C.
xmo0 so0 gate vdd vdd sg13_lv_pmos w=19.38u l=2u ng=4
xms00 so0 g0 vdd vdd sg13_lv_pmos w=0.36u l=2u ng=1
xms01 so0 g1 vdd vdd sg13_lv_pmos w=0.78u l=2u ng=1
xms02 so0 g2 vdd vdd sg13_lv_pmos w=1.69u l=2u ng=1
xms03 so0 g3 vdd vdd sg13_lv_pmos w=3.585u l=2u ng=1
xmk0 iout0 vcas so0 vdd sg13_lv_pmos w=20u l=1u ng=4

* output 1
xmo1 so1 gate vdd vdd sg13_lv_pmos w=19.38u l=2u ng=4
xms10 so1 g0 vdd vdd sg13_lv_pmos w=0.36u l=2u ng=1
xms11 so1 g1 vdd vdd sg13_lv_pmos w=0.78u l=2u ng=1
xms12 so1 g2 vdd vdd sg13_lv_pmos w=1.69u l=2u ng=1
xms13 so1 g3 vdd vdd sg13_lv_pmos w=3.585u l=2u ng=1
xmk1 iout1 vcas so1 vdd sg13_lv_pmos w=20u l=1u ng=4

* output 2
xmo2 so2 gate vdd vdd sg13_lv_pmos w=19.38u l=2u ng=4
xms20 so2 g0 vdd vdd sg13_lv_pmos w=0.36u l=2u ng=1
xms21 so2 g1 vdd vdd sg13_lv_pmos w=0.78u l=2u ng=1
xms22 so2 g2 vdd vdd sg13_lv_pmos w=1.69u l=2u ng=1
xms23 so2 g3 vdd vdd sg13_lv_pmos w=3.585u l=2u ng=1
xmk2 iout2 vcas so2 vdd sg13_lv_pmos w=20u l=1u ng=4

* output 3
xmo3 so3 gate vdd vdd sg13_lv_pmos w=19.38u l=2u ng=4
xms30 so3 g0 vdd vdd sg13_lv_pmos w=0.36u l=2u ng=1
xms31 so3 g1 vdd vdd sg13_lv_pmos w=0.78u l=2u ng=1
xms32 so3 g2 vdd vdd sg13_lv_pmos w=1.69u l=2u ng=1
xms33 so3 g3 vdd vdd sg13_lv_pmos w=3.585u l=2u ng=1
xmk3 iout3 vcas so3 vdd sg13_lv_pmos w=20u l=1u ng=4

* VCAS generator, 1.5 uA copy of GATE into an NMOS mirror
* 3.42u/2u: 15 units of the core source
xmv nv gate vdd vdd sg13_lv_pmos w=3.42u l=2u ng=1
* 1.6u/2u: 1.5 uA at gm/ID 15 (nmos table L 2, 0.94 uA/um)
xnv1 nv nv vss vss sg13_lv_nmos w=1.6u l=2u ng=1
xnv2 vcas nv vss vss sg13_lv_nmos w=1.6u l=2u ng=1

* VCAS diode, Vsg 0.72 V at 1.5 uA (pmos table L 4, gm/ID 5, 1.5 uA/um)
* It sets VCAS = VDD - 0.72 V, leaving the sources 0.28 V against a Vdsat of 0.16 V.
xmd vcas vcas vdsw vdd sg13_lv_pmos w=1u l=4u ng=1
xmds vdsw pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* power-down, VCAS and the NMOS bias to VSS
xnpv nv pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnpc vcas pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends scora_mirror
