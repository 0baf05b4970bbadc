SCORA drift over temperature
.include spice/scora.spice
.param code=0

* supply and trim pins, all bits from one level
vdd vdd 0 {vdd}
rpd pd 0 1k
vt3 t3src 0 {vdd*floor(code/8)}
rt3 t3src trim3 1k
vt2 t2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rt2 t2src trim2 1k
vt1 t1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1src trim1 1k
vt0 t0src 0 {vdd*(code-2*floor(code/2))}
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
* fall back on a 400 us transient when the operating point does not converge, long enough for the
* filter's timer to run out, so the fallback lands where the part ends up after release
optran 1 1 1 100n 400u 0
set wr_singlescale
set wr_vecnames

* sweep each code, with an operating point at the corner for the guard
foreach c 0 8 15
  alterparam code=$c
  reset
  op
  let iout0 = i(vo0)
  let iout1 = i(vo1)
  let iout2 = i(vo2)
  let iout3 = i(vo3)
  wrdata point_{$c}.dat iout0 iout1 iout2 iout3
  dc temp -20 85 5
  let iout0 = i(vo0)
  let iout1 = i(vo1)
  let iout2 = i(vo2)
  let iout3 = i(vo3)
  wrdata drift_{$c}.dat iout0 iout1 iout2 iout3
end
.endc
