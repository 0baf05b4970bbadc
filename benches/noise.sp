SCORA output current noise
.include spice/scora.spice
.param code=8

* supply and trim pins, code 1000b or 1111b
vdd vdd 0 {vdd} ac 1
rpd pd 0 1k
vt3 t3src 0 {vdd}
rt3 t3src trim3 1k
vtl tlsrc 0 {vdd*(code-8)/7}
rt2 tlsrc trim2 1k
rt1 tlsrc trim1 1k
rt0 tlsrc trim0 1k

* output enables high through 1 kOhm
ren0 vdd en0 1k
ren1 vdd en1 1k
ren2 vdd en2 1k
ren3 vdd en3 1k

* IOUT0 held at 0.6 V and sensed as a voltage, 1 V per A
vo0 o0 0 0.6
hsense sense 0 vo0 1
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
foreach c 8 15
  alterparam code=$c
  reset
  op
  * refuse an operating point that left the filter bypassed, since the outputs would then sit on GATE
  let filter_run = v(xdut.xfilter.run)/v(vdd)
  if filter_run < 0.5
    echo "noise: the filter is still bypassed at the operating point, no figures"
    quit
  end
  let iout0 = i(vo0)
  let iout1 = i(vo1)
  let iout2 = i(vo2)
  let iout3 = i(vo3)
  wrdata point_{$c}.dat iout0 iout1 iout2 iout3
  noise v(sense) vdd dec 10 100 10meg
  setplot previous
  let onoise = onoise_spectrum
  wrdata noise_{$c}.dat onoise

  * keep each device's share at 100 kHz for the log
  noise v(sense) vdd lin 1 100k 100k 1
  print all > shares_{$c}.txt
end
.endc
