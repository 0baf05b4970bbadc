SCORA power-down current
.include spice/scora.spice
.param code=0 tpd=16u

* supply, PD asserted at tpd through 1 kOhm with a 1 ns edge
vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd})
rpd pdsrc pd 1k
vt pins 0 {vdd*(code/15)}
rt3 pins trim3 1k
rt2 pins trim2 1k
rt1 pins trim1 1k
rt0 pins trim0 1k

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

* run each code twice: working until tpd for the guard, then with PD asserted
foreach c 0 15
  alterparam code=$c
  reset
  tran 10n 15.5u
  let iout0 = i(vo0)
  let iout1 = i(vo1)
  let iout2 = i(vo2)
  let iout3 = i(vo3)
  wrdata working_{$c}.dat iout0 iout1 iout2 iout3
  tran 10n 40u
  let idd = -i(vdd)
  wrdata powerdown_{$c}.dat idd
end
.endc
