SCORA release from power-down
.include spice/scora.spice
.param code3=1 code2=0 code1=0 code0=0

* supply and pins through 1 kOhm with 1 ns edges
vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pdsrc pd 1k
vt3 t3src 0 {vdd*code3}
rt3 t3src trim3 1k
vt2 t2src 0 {vdd*code2}
rt2 t2src trim2 1k
vt1 t1src 0 {vdd*code1}
rt1 t1src trim1 1k
vt0 t0src 0 {vdd*code0}
rt0 t0src trim0 1k

* output enables high through 1 kOhm
ren0 vdd en0 1k
ren1 vdd en1 1k
ren2 vdd en2 1k
ren3 vdd en3 1k

* outputs held at 0.6 V
vo0 o0 0 0.6
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6
xdut vdd 0 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 o0 o1 o2 o3 scora

.control
set wr_singlescale
set wr_vecnames
save i(vo0) i(vo1) i(vo2) i(vo3) i(vdd)
* run past the filter's timer, 140 to 180 us after release, so that the settling and the
* overshoot include the outputs moving from GATE onto the filter capacitor
tran 20n 260u
let iout0 = i(vo0)
let iout1 = i(vo1)
let iout2 = i(vo2)
let iout3 = i(vo3)
let idd = -i(vdd) - iout0 - iout1 - iout2 - iout3
wrdata release.dat iout0 iout1 iout2 iout3 idd

.endc
