SCORA power-down current
.include spice/scora.spice
.param code=0 ramp=0 held=0 enstart=1 en=1
.param tpd={20u - 19u*ramp} tedge={1n + (10u - 1n)*ramp}

* supply, constant, or ramping from 0 between 1 and 11 us when ramp is 1
vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 1u {vdd*(1 - ramp)} 11u {vdd})

* PD through 1 kOhm, rising at 20 us, with the supply when ramp is 1, or held high when held is 1
vpd pdsrc 0 pwl(0 {vdd*held} {tpd} {vdd*held} {tpd + tedge} {vdd})
rpd pdsrc pd 1k

* trim pins through 1 kOhm
vt pins 0 {vdd*(code/15)}
rt3 pins trim3 1k
rt2 pins trim2 1k
rt1 pins trim1 1k
rt0 pins trim0 1k

* output enables through 1 kOhm, from enstart to en at 16 us
ven ensrc 0 pwl(0 {vdd*enstart} 16u {vdd*enstart} 16.001u {vdd*en})
ren0 ensrc en0 1k
ren1 ensrc en1 1k
ren2 ensrc en2 1k
ren3 ensrc en3 1k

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
define drawn(supply, out0, out1, out2, out3) -supply + (abs(out0) - out0 + abs(out1) - out1 + abs(out2) - out2 + abs(out3) - out3)/2

* The figure is the current drawn from VDD and from the four output nodes. An output that sinks
* from its node adds to it, and one that sources into its node is already in the VDD current.

* enter power-down from a working circuit at codes 0000b and 1111b, with every output enabled
* and with every output disabled at 16 us, 4 us before PD rises
* The disabled outputs' nodes drift for milliseconds, so the operating points below give their end.
foreach c 0 15
  alterparam code=$c
  alterparam en=1
  reset
  tran 10n 15.5u
  let iout0 = i(vo0)
  let iout1 = i(vo1)
  let iout2 = i(vo2)
  let iout3 = i(vo3)
  wrdata working_{$c}.dat iout0 iout1 iout2 iout3

  foreach e 1 0
    alterparam en=$e
    reset
    tran 10n 40u
    let idd = drawn(i(vdd), i(vo0), i(vo1), i(vo2), i(vo3))
    wrdata powerdown_{$c}_en{$e}.dat idd
  end
end

* power up with PD high and every output disabled, code 0000b, the supply ramping in 10 us
echo "powerdown: supply ramp with PD high and EN 0000"
alterparam code=0
alterparam ramp=1
alterparam enstart=0
alterparam en=0
reset
tran 10n 60u
let idd = drawn(i(vdd), i(vo0), i(vo1), i(vo2), i(vo3))
wrdata powerdown_ramp.dat idd

* settled power-down at codes 0000b and 1111b, with every output enabled and disabled
alterparam ramp=0
alterparam held=1
foreach c 0 15
  alterparam code=$c
  foreach e 1 0
    alterparam enstart=$e
    alterparam en=$e
    reset
    op
    let idd = drawn(i(vdd), i(vo0), i(vo1), i(vo2), i(vo3))
    wrdata settled_{$c}_en{$e}.dat idd
  end
end
.endc
