* SCORA start-up and power-down buffer

.subckt scora_startup vdd vss gate pd_pin pd pdb miller

* power-on reset, 330 kOhm and 3 pF from VDD
* A supply ramp faster than a few microseconds lifts POR above the NMOS threshold, so the macro
* stays powered down until VDD has settled and then wakes as after PD. Without it GATE lagged VDD
* on a 1 us ramp and the outputs peaked at two to three times their current.
xcpor vdd por cap_cmim w=45u l=45u
xrpor por vss vss rppd w=0.5u l=635u

* PD buffer, pdb = NOR(PD pin, POR) first, then pd
* narrow minimum-length NMOS, because each has VDD across it in one state
xb1p nb pd_pin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb0p pdb por nb vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb1n pdb pd_pin vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb0n pdb por vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb2p pd pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb2n pd pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* branch-A replica at a tenth of the branch current
* 8.28u/2u with 35 kOhm, a copy of the mirror's unit at 0.07 V: 2 uA
xrr1 vdd er vss rppd w=0.5u l=67.3u
xmr rep gate er vdd sg13_lv_pmos w=8.28u l=2u ng=1
* 392 kOhm alone, so REP is 0.78 V at 2 uA and flat over temperature
* A DTMOST in series made the release point move from 60 % cold to past 100 % hot.
xrr rep vss vss rppd w=0.5u l=754u

* threshold inverter, release at 52 to 76 % over ss, tt and ff, -20 to 85 C and 1.08 to 1.32 V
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

* Miller node clamp while the pull-down is on, fed from enb
* The clamp holds the op-amp's x at M6's working level, so GATE moving down never drags it
* below M6's threshold through Cc. Without it x waited there for a microsecond on release.
xsip enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsin enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xcs1 cs1 enb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
* 166 kOhm: 2 to 3 uA through the stack
xrc cs1 cg vss rppd w=0.5u l=320u
* 2.05u/8u at M6's length: x a little above M6's working level, so GATE moves at once
xcd1 cm cm vss vss sg13_lv_nmos w=2.05u l=8u ng=1
xcd2 cg cg cm vss sg13_lv_nmos w=1u l=1u ng=1
xcf vdd cg miller vss sg13_lv_nmos w=1u l=1u ng=1
.ends scora_startup
