* SCORA start-up and power-down buffer

.subckt scora_startup vdd vss gate pd_pin pd pdb

* PD pin buffer, pdb first then pd
* narrow minimum-length NMOS, because each has VDD across it in one state
xb1p pdb pd_pin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb1n pdb pd_pin vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb2p pd pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb2n pd pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* branch-A replica at a tenth of the branch current
* 4.14u/1u with 60 kOhm, degenerated like the mirror: 20 units of the core source, 2 uA
xrr1 vdd er vss rppd w=0.5u l=115.4u
xmr rep gate er vdd sg13_lv_pmos w=4.14u l=1u ng=1
* 350 kOhm alone, so REP is 0.70 V at 2 uA and flat over temperature
* A DTMOST in series made the release point move from 60 % cold to past 100 % hot.
xrr rep vss vss rppd w=0.5u l=673u

* threshold inverter, trip 0.42 to 0.56 V over the corners and supplies, release at 61 to 84 %
xcp1 en rep cs vdd sg13_lv_pmos w=0.15u l=2u ng=1
xcp2 cs pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcn en rep vss vss sg13_lv_nmos w=0.15u l=4u ng=1

* GATE pull-down on its footer, on while REP is below the threshold
* Kept weak (a few uA) on purpose. A strong pull-down overshot to 25 uA, let go, and fired
* again while the op-amp's Miller node was still recovering, so the loop cycled.
xpdn gate en foot vss sg13_lv_nmos w=0.15u l=2u ng=1
xpdf foot pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* power-down, start-up held off
xpen en pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends scora_startup
