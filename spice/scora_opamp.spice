* SCORA op-amp

.subckt scora_opamp vdd vss inp inn out pd pdb

* tail source on GATE
* 28.5u/2u: five mirror-unit fingers, 12.5 uA at gm/ID 12 (pmos table, L 2)
xm5 tail out vdd vdd sg13_lv_pmos w=28.5u l=2u ng=5

* input pair in its own n-well
* 240u/1u: 0.026 uA/um, past the gm/ID 25 point (pmos table, L 1), sized for noise
xm1 n3 inn tail tail sg13_lv_pmos w=240u l=1u ng=30
xm2 x inp tail tail sg13_lv_pmos w=240u l=1u ng=30

* mirror load
* 22u/8u: gm/ID 14 (nmos table, L 8, 0.28 uA/um), low Vgs for the pair at fast_hot
xm3 n3 n3 vss vss sg13_lv_nmos w=22u l=8u ng=5
xm4 x n3 vss vss sg13_lv_nmos w=22u l=8u ng=5

* second stage
* 17.6u/8u: four of the five load fingers, 5 uA at the load's gm/ID 14 (nmos table, L 8)
xm6 out x d6 vss sg13_lv_nmos w=17.6u l=8u ng=4
* 11.4u/2u: two mirror-unit fingers, 5 uA at gm/ID 12 (pmos table, L 2)
xm7 out out vdd vdd sg13_lv_pmos w=11.4u l=2u ng=2

* second-stage degeneration
* Keep this 1.6 kOhm. It lowers gm6 by about 10%, so the loop from GATE through the tail,
* the load and M6 back to GATE stays below unity gain. Without it that loop is regenerative
* at fast_hot and the GATE loop gain starts at -180 deg.
xrd6 d6 s6 vss rppd w=2u l=12u

* Miller capacitor, 12.3 pF in two plates under the 8 pF PCell limit
* Cut from 15.6 pF to shorten the wake at slow_cold, which costs 5 degrees of margin at fast_hot.
xcc1 x zc cap_cmim w=64u l=64u
xcc2 x zc cap_cmim w=64u l=64u

* nulling resistor, 18 kOhm in six units
xrz1 zc rz1 vss rppd w=2u l=23.2u
xrz2 rz1 rz2 vss rppd w=2u l=23.2u
xrz3 rz2 rz3 vss rppd w=2u l=23.2u
xrz4 rz3 rz4 vss rppd w=2u l=23.2u
xrz5 rz4 rz5 vss rppd w=2u l=23.2u
xrz6 rz5 out vss rppd w=2u l=23.2u

* power-down switches
* 2u/0.13u: lifts GATE and its 5 pF to VDD in well under 1 us
xmpd out pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
* 1u/0.13u: holds the first-stage output at VSS, minimum length for low leakage
xmnpd x pd vss vss sg13_lv_nmos w=1u l=0.13u

* footer under the second stage
* 2u/0.13u: about 300 Ohm in series with the degeneration, 1 nA off at fast_hot
xmf6 s6 pdb vss vss sg13_lv_nmos w=2u l=0.13u
.ends scora_opamp
