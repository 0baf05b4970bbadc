* SCORA op-amp

.subckt scora_opamp vdd vss inp inn out pd pdb

* tail source on GATE
* 28.5u/2u ng=5: five mirror-unit fingers, 12.5 uA at gm/ID 12 (pmos table, L 2)
xm5 tail out vdd vdd sg13_lv_pmos w=28.5u l=2u ng=5

* input pair in its own n-well
* 48u/1u: 6.25 uA each at gm/ID 22 (pmos table, L 1, 0.139 uA/um), sized for noise
xm1 n3 inn tail tail sg13_lv_pmos w=48u l=1u ng=8
xm2 x inp tail tail sg13_lv_pmos w=48u l=1u ng=8

* mirror load
* 10u/8u ng=5: 6.25 uA at gm/ID 10.7 (nmos table, L 8, 0.63 uA/um); long for offset and low gm
xm3 n3 n3 vss vss sg13_lv_nmos w=10u l=8u ng=5
xm4 x n3 vss vss sg13_lv_nmos w=10u l=8u ng=5

* second stage
* 8u/8u ng=4: four of the load's five fingers, so it sinks exactly the diode's 5 uA at balance
xm6 out x s6 vss sg13_lv_nmos w=8u l=8u ng=4
* 11.4u/2u ng=2: two mirror-unit fingers, 5 uA at gm/ID 12 (pmos table, L 2)
xm7 out out vdd vdd sg13_lv_pmos w=11.4u l=2u ng=2

* compensation
xcc x zc cap_cmim w=70u l=70u
xrz1 zc rz1 vss rppd w=2u l=23.2u
xrz2 rz1 rz2 vss rppd w=2u l=23.2u
xrz3 rz2 rz3 vss rppd w=2u l=23.2u
xrz4 rz3 rz4 vss rppd w=2u l=23.2u
xrz5 rz4 rz5 vss rppd w=2u l=23.2u
xrz6 rz5 rz6 vss rppd w=2u l=23.2u
xrz7 rz6 rz7 vss rppd w=2u l=23.2u
xrz8 rz7 out vss rppd w=2u l=23.2u

* power-down switches
xmpd out pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnpd x pd vss vss sg13_lv_nmos w=1u l=0.13u
xmf6 s6 pdb vss vss sg13_lv_nmos w=4u l=0.13u
.ends scora_opamp
