SCORA op-amp block, release from power-down with the loop closed through the core

* feed the op-amp from its own source
vsup vdd 0 {vdd}
vamp vdda 0 {vdd}
vcas vcas 0 {vdd-0.7}

* release power-down at 1 us with 1 ns edges
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpdb pdb 0 pwl(0 0 1u 0 1.001u {vdd})

xcore va vb 0 scora_core

* stand in for MP1 and MP2 with their cascodes
xmp1 c1 gate vdd vdd sg13_lv_pmos w=22.8u l=2u ng=4
xmc1 da vcas c1 vdd sg13_lv_pmos w=20u l=1u ng=4
vsa da va 0
xmp2 c2 gate vdd vdd sg13_lv_pmos w=22.8u l=2u ng=4
xmc2 db vcas c2 vdd sg13_lv_pmos w=20u l=1u ng=4
vsb db vb 0

* load GATE with seven more cascoded units into 0.6 V
xmpx cx gate vdd vdd sg13_lv_pmos w=159.6u l=2u ng=28
xmcx dx vcas cx vdd sg13_lv_pmos w=140u l=1u ng=28
vload dx 0 0.6

xamp vdda 0 vb va gate pd pdb scora_opamp

* pull 20 uA off GATE until branch A passes 7 uA
* The smooth turn-off avoids a step in the current, which stalls the time step.
bstart gate 0 i=20u*(1 - v(pd)/{vdd})/(1 + exp((i(vsa) - 7u)/0.1u))

.control
echo release from power-down
tran 2n 15u

* find the final current and the last exit from its 1% band
meas tran ia_final_a avg i(vsa) from=14u to=15u
let band = 0.01*ia_final_a
let error = abs(i(vsa) - ia_final_a)
meas tran last_exit_s when error=band cross=last
let settle_us = (last_exit_s - 1u)*1e6
let ia_ua = ia_final_a*1e6
echo "ia_ua = $&ia_ua"
echo "settle_us = $&settle_us"

* find the undershoot of the first-stage output
meas tran x_min_v min v(xamp.x) from=1u to=3u

* average the op-amp current in power-down
meas tran idd_pd_a avg i(vamp) from=0.5u to=0.9u
let idd_pd_na = -idd_pd_a*1e9
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
