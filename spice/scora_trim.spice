* SCORA trim gates

.subckt scora_trim vdd vss gate trim0 trim1 trim2 trim3 g0 g1 g2 g3

* bit 0: pin inverter, transmission gate from GATE, pull-up to VDD when the bit is 0
* The inverter NMOS is narrow and minimum length because it has VDD across it when the pin is low.
xip0 tb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin0 tb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn0 gate trim0 g0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp0 gate tb0 g0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpu0 g0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* bit 1
xip1 tb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin1 tb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn1 gate trim1 g1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp1 gate tb1 g1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpu1 g1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* bit 2
xip2 tb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin2 tb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn2 gate trim2 g2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp2 gate tb2 g2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpu2 g2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* bit 3
xip3 tb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin3 tb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtn3 gate trim3 g3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp3 gate tb3 g3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpu3 g3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends scora_trim
