SCORA supply rejection of the output current
.include spice/scora.spice

* supply with an AC part, pins through 1 kOhm, code 1000b
vdd vdd 0 dc {vdd} ac 1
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
op
* refuse an operating point that left the filter bypassed, since the outputs would then sit on GATE
let filter_run = v(xdut.xfilter.run)/v(vdd)
if filter_run < 0.5
  echo "psrr: the filter is still bypassed at the operating point, no figures"
  quit
end
let iout0 = i(vo0)
let iout1 = i(vo1)
let iout2 = i(vo2)
let iout3 = i(vo3)
wrdata point.dat iout0 iout1 iout2 iout3
set idc = $&iout0
set vdc = $&v(vdd)

* rejection as (dV/V) / (dI/I), the supply's AC part being 1 V
ac dec 10 1k 10meg
let psrr_db = 20*log10((1/$vdc)/(mag(i(vo0))/abs($idc)))
wrdata psrr.dat psrr_db
.endc
