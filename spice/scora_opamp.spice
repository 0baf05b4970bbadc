* SCORA op-amp

.subckt scora_opamp vdd vss inp inn out bias pd pdb x

* tail source on VBP, 18 copies of the bias diode
* 37.3u/1u with 6.7 kOhm: 18 uA at gm/ID 15 (pmos table, L 1) on an equal diode current
* VBP's diode carries 1.00 to 1.22 uA over the corners, so the tail carries 17 to 21 uA.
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
* 41u/8u: 10 uA at the load's density, so it mirrors M4
* 10 uA rather than 6 keeps the GATE pole clear of the crossover now that the outputs sit at L 2 um.
xm6 out x s6 vss sg13_lv_nmos w=41u l=8u ng=6
* 20.7u/1u with 12 kOhm: 10 copies of the bias diode, 9.7 to 11.7 uA over the corners
* The tail and this load hang on one bias, so a change of VBP moves M6 and M7 alike.
xr7 vdd e7 vss rppd w=1u l=46.1u
xm7 out bias e7 vdd sg13_lv_pmos w=20.7u l=1u ng=4

* Miller capacitor, 12.2 pF in two plates, and nulling resistor, 9 kOhm in three units
* Rz sits near 1.3/gm6. The 12 kOhm of a 6 uA second stage put a zero under the crossover at slow_cold.
* Cc holds VDD in power-down. The start-up clamps x while it acts, so the charge never drags x below M6.
* 12.2 pF rather than 10 keeps 61 deg at ss with bcs passives, -20 C and 1.32 V, where 10 pF gave 51.
xcc1 x zc cap_cmim w=64u l=64u
xcc2 x zc cap_cmim w=64u l=64u
xrz1 zc rz1 vss rppd w=2u l=23.2u
xrz2 rz1 rz2 vss rppd w=2u l=23.2u
xrz3 rz2 out vss rppd w=2u l=23.2u

* power-down switches
* 2u/0.13u: lifts GATE to VDD in well under 1 us
xmpd out pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
* 1u/0.13u: holds the first-stage output at VSS, minimum length for low leakage
xmnpd x pd vss vss sg13_lv_nmos w=1u l=0.13u

* footer under the second stage
xmf6 s6 pdb vss vss sg13_lv_nmos w=2u l=0.13u
.ends scora_opamp
