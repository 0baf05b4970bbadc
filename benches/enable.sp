SCORA output enable, IOUT0 toggled and all four disabled
.include spice/scora.spice
.param code3=1 code2=0 code1=0 code0=0 tfall=220u trise=226u every=0

* supply and pins through 1 kOhm with 1 ns edges, PD released at 2 us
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

* drop EN0 from tfall to trise, and EN1 to EN3 with it when every is 1
ven0 en0src 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0 {trise} 0 {trise+1n} {vdd})
ren0 en0src en0 1k
ven pinsrc 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} {vdd*(1-every)})
ren1 pinsrc en1 1k
ren2 pinsrc en2 1k
ren3 pinsrc en3 1k

* outputs held at 0.6 V
vo0 o0 0 0.6
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6
xdut vdd 0 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 o0 o1 o2 o3 scora

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vo0) i(vo1) i(vo2) i(vo3) i(vdd)

* toggle EN0 alone, the others enabled
* EN0 moves only after the filter's timer (120 to 200 us after release) has opened the bypass of
* the cascode lines, because until then every line sits on VCAS and the outputs share its kicks.
echo "enable: EN0 falls at 220 us and rises at 226 us"
tran 20n 234u
let iout0 = i(vo0)
let iout1 = i(vo1)
let iout2 = i(vo2)
let iout3 = i(vo3)
let idd = -i(vdd) - iout0 - iout1 - iout2 - iout3
wrdata toggle.dat iout0 iout1 iout2 iout3 idd

* disable every output at 10 us and keep them off
echo "enable: every EN falls at 10 us"
alterparam every=1
alterparam tfall=10u
alterparam trise=100u
reset
tran 5n 16u
let iout0 = i(vo0)
let iout1 = i(vo1)
let iout2 = i(vo2)
let iout3 = i(vo3)
let idd = -i(vdd) - iout0 - iout1 - iout2 - iout3
wrdata disabled.dat iout0 iout1 iout2 iout3 idd
.endc
