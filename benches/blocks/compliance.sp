SCORA output compliance, the four outputs swept together from the working point at codes 0000b, 1000b and 1111b
.include spice/scora.spice
.param code=8

* supply and trim pins through 1 kOhm, one source a bit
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

* every output held at the voltage of vout through its own ammeter
vout out 0 0.6
vo0 o0 out 0
vo1 o1 out 0
vo2 o2 out 0
vo3 o3 out 0
xdut vdd 0 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 o0 o1 o2 o3 scora


.control
* fall back on a 400 us transient when the operating point does not converge, long enough for the
* filter's timer to run out, so the fallback lands where the part ends up after release
optran 1 1 1 100n 400u 0
set num_threads=1
set worst_low = 0.3
set worst_high = 0.9
set failed = 0
foreach code 0 8 15
  alterparam code=$code
  reset

  * working point at 0.6 V, held to the guard band of its code before any figure
  op
  let nominal = 10e-6*(0.85 + 0.02*$code)
  let low = 0.85*nominal
  let high = 1.15*nominal
  let i0 = i(vo0)
  let i1 = i(vo1)
  let i2 = i(vo2)
  let i3 = i(vo3)
  let inside = (i0 ge low) and (i0 le high) and (i1 ge low) and (i1 le high)
  let inside = inside and (i2 ge low) and (i2 le high) and (i3 ge low) and (i3 le high)
  let mid = 1e6*i0
  set mid_ua = $&mid
  set inside = $&inside
  set op_plot = $curplot
  if $inside eq 0
    echo "compliance: IOUT0 reads $mid_ua uA at 0.6 V and code $code, outside its guard band, no figure"
    set failed = 1
  end

  * sweep from the working point down to 0.3 V, then up to 0.9 V, in 2 mV steps
  foreach end 3 9
    if $end lt 6
      dc vout 0.6 0.3 -2m
    else
      dc vout 0.6 0.9 2m
    end
    let volts = v(out)
    let a0 = i(vo0)
    let n = length(volts)

    * ngspice solves the first point of a sweep afresh, so it must land on the working point
    let off = abs(a0/{$op_plot}.i0 - 1)
    if off[0] gt 1e-4
      echo "compliance: the sweep to 0.$end V at code $code did not start from the working point, no figure"
      set failed = 1
    end

    * the voltage where IOUT0 first leaves 1 % of its 0.6 V value, else the end of the sweep
    let edge = volts[n-1]
    let k = 1
    while k lt n
      if off[k] gt 0.01
        let edge = volts[k-1] + (volts[k] - volts[k-1])*(0.01 - off[k-1])/(off[k] - off[k-1])
        break
      end
      let k = k + 1
    end
    let end_ua = 1e6*a0[n-1]
    echo "compliance: code $code, IOUT0 $mid_ua uA at 0.6 V and $&end_ua uA at the end of the sweep, edge at $&edge V"
    if $end lt 6
      if edge gt $worst_low
        set worst_low = $&edge
      end
    else
      if edge lt $worst_high
        set worst_high = $&edge
      end
    end
  end
end

if $failed eq 0
  echo "compliance_low_v = $worst_low"
  echo "compliance_high_v = $worst_high"
end
.endc
