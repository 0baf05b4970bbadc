SCORA main function after power-down release and after a slow supply ramp
.include spice/scora.spice
.param code3=1 code2=0 code1=0 code0=0 tramp=1n tpd=2u

* supply ramps in tramp after 1 us, PD falls at tpd, pins through 1 kOhm with 1 ns edges
vdd vdd 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
vpd pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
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
save i(vo0) i(vo1) i(vo2) i(vo3)

* release from power-down with the supply up
tran 5n 20u
let iout0 = i(vo0)
let iout1 = i(vo1)
let iout2 = i(vo2)
let iout3 = i(vo3)
wrdata release.dat iout0 iout1 iout2 iout3

* ramp the supply in 2 ms with PD released before the supply rises
* At slow_cold only the start-up leaves the zero-current state on a ramp this slow.
* A 1 us step follows the supply 0.5 mV at a time, since only the final current is read.
alterparam tpd=1n
alterparam tramp=2m
reset
tran 1u 2.02m
let iout0 = i(vo0)
let iout1 = i(vo1)
let iout2 = i(vo2)
let iout3 = i(vo3)
wrdata ramp_slow.dat iout0 iout1 iout2 iout3
.endc
