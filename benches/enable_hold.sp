SCORA disabled output through a wake and supply ramps
.include spice/scora.spice
.param ramp=0 tramp=1u

* supply, constant, or ramping from 0 at 1 us when ramp is 1
vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 1u {vdd*(1 - ramp)} {1u + tramp} {vdd})

* PD through 1 kOhm, released at 2 us, or low throughout a ramp
vpd pdsrc 0 pwl(0 {vdd*(1 - ramp)} 2u {vdd*(1 - ramp)} 2.001u 0)
rpd pdsrc pd 1k

* code 1000b through 1 kOhm
rt3 vdd trim3 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* EN0 low, EN1 to EN3 high, through 1 kOhm
ren0 en0 0 1k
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
set num_threads=1
save i(vo0) i(vo1) v(vdd)

* Each case reads IOUT0 from PD release, or from VDD at half its final value on a ramp, because
* below that an output held at 0.6 V forward-biases its drain junction whatever EN reads.
* Its figures are the largest current, the time of the last exit from 1 % of 10 uA after the start,
* and IOUT1 at the end, past the filter's timer.

* release PD with the supply up
tran 20n 260u
let start = 2u
let off0 = abs(i(vo0))
let late = time ge start
let wake_peak_na = vecmax(off0*late)*1e9
let wake_off_ns = vecmax(abs((time - start)*late*(off0 gt 100n)))*1e9
let wake_iout1_ua = i(vo1)[length(time) - 1]*1e6
print wake_peak_na wake_off_ns wake_iout1_ua

* ramp the supply in 1 us with PD low
alterparam ramp=1
reset
tran 20n 260u
let start = 1.5u
let off0 = abs(i(vo0))
let late = time ge start
let ramp_1us_peak_na = vecmax(off0*late)*1e9
let ramp_1us_off_ns = vecmax(abs((time - start)*late*(off0 gt 100n)))*1e9
let ramp_1us_iout1_ua = i(vo1)[length(time) - 1]*1e6
print ramp_1us_peak_na ramp_1us_off_ns ramp_1us_iout1_ua

* ramp the supply in 100 us with PD low
alterparam tramp=100u
reset
tran 20n 360u
let start = 51u
let off0 = abs(i(vo0))
let late = time ge start
let ramp_100us_peak_na = vecmax(off0*late)*1e9
let ramp_100us_off_ns = vecmax(abs((time - start)*late*(off0 gt 100n)))*1e9
let ramp_100us_iout1_ua = i(vo1)[length(time) - 1]*1e6
print ramp_100us_peak_na ramp_100us_off_ns ramp_100us_iout1_ua
.endc
