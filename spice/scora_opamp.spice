* SCORA op-amp

.subckt scora_opamp vdd vss inp inn out bias pd pdb

* tail source on VBP, 18 copies of the bias diode
* 37.3u/1u with 6.7 kOhm: 18 uA at gm/ID 15 (pmos table, L 1) on an equal diode current
* VBP's diode runs 10 to 17 % above the bias copy, so the tail carries 20 uA at typical.
xr5 vdd e5 vss rppd w=2u l=51.3u
xm5 tail bias e5 vdd sg13_lv_pmos w=37.3u l=1u ng=8

* input pair in its own n-well
* 240u/1u: 0.033 uA/um, weak inversion, sized for noise
xm1 n3 inn tail tail sg13_lv_pmos w=240u l=1u ng=30
xm2 x inp tail tail sg13_lv_pmos w=240u l=1u ng=30

* mirror load
* 41u/8u: 10 uA at gm/ID 15 (nmos table, L 8), Vgs 0.27 V
* The low Vgs keeps the pair saturated at fast_hot, where VA is 0.19 V.
xm3 n3 n3 vss vss sg13_lv_nmos w=41u l=8u ng=4
xm4 x n3 vss vss sg13_lv_nmos w=41u l=8u ng=4

* end dummies of the pair and the load, held off
xmd1 x tail tail tail sg13_lv_pmos w=8u l=1u ng=1
xmd2 x tail tail tail sg13_lv_pmos w=8u l=1u ng=1
xmd3 n3 vss n3 vss sg13_lv_nmos w=10.25u l=8u ng=1
xmd4 n3 vss n3 vss sg13_lv_nmos w=10.25u l=8u ng=1

* second stage, common source with a current-source load
* 24.6u/8u: 6 uA at the load's density, so it mirrors M4
xm6 out x s6 vss sg13_lv_nmos w=24.6u l=8u ng=4
* 12.4u/1u with 20 kOhm: 6 uA, 6 copies of the bias diode
* The tail and this load hang on one bias, so a change of VBP moves M6 and M7 alike.
xr7 vdd e7 vss rppd w=1u l=76.9u
xm7 out bias e7 vdd sg13_lv_pmos w=12.4u l=1u ng=2

* Miller capacitor, 10 pF in two plates, and nulling resistor, 12 kOhm in four units
* Plate 1 is switched and held empty in power-down, plate 2 holds VDD there. On release plate 1
* shares its charge with x, and the two halves cancel to leave x near its working level.
* Plate 1 alone lifted x to twice its working level, and the outputs overshot 4 times.
xcc1 xc zc cap_cmim w=58u l=58u
xcc2 x zc cap_cmim w=58u l=58u
xrz1 zc rz1 vss rppd w=2u l=23.2u
xrz2 rz1 rz2 vss rppd w=2u l=23.2u
xrz3 rz2 rz3 vss rppd w=2u l=23.2u
xrz4 rz3 out vss rppd w=2u l=23.2u

* power-down switches
* 2u/0.13u: lifts GATE to VDD in well under 1 us
xmpd out pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
* 1u/0.13u: holds the first-stage output at VSS, minimum length for low leakage
xmnpd x pd vss vss sg13_lv_nmos w=1u l=0.13u

* switch of Cc's first plate, open in power-down
* Minimum length keeps the switch's leakage, with VDD across it in power-down, to a few nA.
xmcs x pdb xc vss sg13_lv_nmos w=2u l=0.13u
xmcu xc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* footer under the second stage
xmf6 s6 pdb vss vss sg13_lv_nmos w=2u l=0.13u
.ends scora_opamp
