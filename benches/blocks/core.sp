SCORA core headroom and start-up release, loop broken at GATE

* core, mirror, trim and start-up, with GATE driven from a source and the outputs on it too
xcore va vb 0 scora_core
xstartup vdd 0 gate pd pd_int pdb miller scora_startup
xtrim vdd 0 pdb trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 scora_trim
xmirror vdd 0 gate gate sel0 sel1 sel2 sel3 va vb o0 o1 o2 o3 vbp pd_int pdb vcas cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3 scora_mirror
* enables with their lines' bypass open, as in operation
xenable vdd 0 vcas en0 en1 en2 en3 cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3 0 vdd pd_int pdb scora_enable
vgate gate 0 {vdd-0.6}

* supply, pins and outputs
vdd vdd 0 {vdd}
rpd pd 0 1k
rt3 vdd trim3 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* output enables high through 1 kOhm
ren0 vdd en0 1k
ren1 vdd en1 1k
ren2 vdd en2 1k
ren3 vdd en3 1k
vo0 o0 0 0.6
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6

* absolute temperature as a voltage
bkelvin kelvin 0 v = temper + 273.15

.control
* sweep GATE down from VDD, the start-up releasing as the current rises
op
let top = v(vdd)
let absolute = v(kelvin)
set top = $&top
set absolute = $&absolute
dc vgate $top 0.2 -0.001
let dv = v(va) - v(vb)
let iout = i(vo0)
let enable = v(xstartup.en)
let half = $top/2
meas dc gate_release find v-sweep when enable=half cross=last
meas dc iout_release find iout when enable=half cross=last
meas dc dv_release find dv when enable=half cross=last
meas dc gate_nominal find v-sweep when dv=0 cross=last
meas dc iout_nominal find iout when dv=0 cross=last
meas dc vdt2_nominal find v(xcore.vb1) when dv=0 cross=last
let release_fraction = iout_release/iout_nominal
let va_minus_vb_mv = 1000*dv_release
let vdt2_over_vt = vdt2_nominal/(8.617333e-5*$absolute)
print release_fraction va_minus_vb_mv vdt2_over_vt
.endc
