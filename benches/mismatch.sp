SCORA output current for mismatch samples, code 1000b
.include spice/scora.spice

* supply and pins through 1 kOhm
vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pdsrc pd 1k
rt3 vdd trim3 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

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
tran 5n 16u
let iout0 = i(vo0)
let iout1 = i(vo1)
let iout2 = i(vo2)
let iout3 = i(vo3)
wrdata mismatch.dat iout0 iout1 iout2 iout3
.endc
