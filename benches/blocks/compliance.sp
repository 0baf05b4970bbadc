SCORA output compliance, the four outputs swept together from the working point, code 1000b
.include spice/scora.spice

* supply and pins through 1 kOhm, code 1000b
vdd vdd 0 {vdd}
rpd pd 0 1k
rt3 vdd trim3 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* every output held at the voltage of vout through its own ammeter
vout out 0 0.6
vo0 o0 out 0
vo1 o1 out 0
vo2 o2 out 0
vo3 o3 out 0
xdut vdd 0 pd trim0 trim1 trim2 trim3 o0 o1 o2 o3 scora

.control
* working point at 0.6 V, held to the guard band of 10.1 uA +-15 % before any figure
op
let i0 = i(vo0)
let i1 = i(vo1)
let i2 = i(vo2)
let i3 = i(vo3)
let low = 0.85*10.1e-6
let high = 1.15*10.1e-6
let inside = (i0 ge low) and (i0 le high) and (i1 ge low) and (i1 le high)
let inside = inside and (i2 ge low) and (i2 le high) and (i3 ge low) and (i3 le high)
let mid0 = 1e6*i0
let mid1 = 1e6*i1
let mid2 = 1e6*i2
let mid3 = 1e6*i3
set inside = $&inside
set op_plot = $curplot
set iout0_6 = $&mid0
set iout1_6 = $&mid1
set iout2_6 = $&mid2
set iout3_6 = $&mid3

* sweep from the working point down to 0.3 V, then up to 0.9 V, in 2 mV steps
set started = 1
foreach end 3 9
  if $end lt 6
    dc vout 0.6 0.3 -2m
  else
    dc vout 0.6 0.9 2m
  end
  let volts = v(out)
  let a0 = i(vo0)
  let a1 = i(vo1)
  let a2 = i(vo2)
  let a3 = i(vo3)
  let n = length(volts)

  * ngspice solves the first point of a sweep afresh, so it must land on the working point
  let off = abs(a0/{$op_plot}.i0 - 1)
  if off[0] gt 1e-4
    set started = 0
  end

  * the voltage where IOUT0 first leaves 1 % of its 0.6 V value, else the end of the sweep
  let edge = volts[n-1]
  set left_{$end} = 0
  let k = 1
  while k lt n
    if off[k] gt 0.01
      let edge = volts[k-1] + (volts[k] - volts[k-1])*(0.01 - off[k-1])/(off[k] - off[k-1])
      set left_{$end} = 1
      break
    end
    let k = k + 1
  end
  let last = volts[n-1]
  let end0 = 1e6*a0[n-1]
  let end1 = 1e6*a1[n-1]
  let end2 = 1e6*a2[n-1]
  let end3 = 1e6*a3[n-1]
  set edge_{$end} = $&edge
  set last_{$end} = $&last
  set iout0_{$end} = $&end0
  set iout1_{$end} = $&end1
  set iout2_{$end} = $&end2
  set iout3_{$end} = $&end3
end

if $inside eq 0
  echo "compliance: outputs of $iout0_6 $iout1_6 $iout2_6 $iout3_6 uA at 0.6 V, outside the guard band of code 1000b, no figure"
else
  if $started eq 0
    echo "compliance: a sweep did not start from the working point, no figure"
  else
    echo "compliance: sweeps end at $last_3 V and $last_9 V"
    if $left_3 eq 0
      echo "compliance: IOUT0 stays within 1 % down to the end of the sweep"
    end
    if $left_9 eq 0
      echo "compliance: IOUT0 stays within 1 % up to the end of the sweep"
    end
    echo "iout0_0v3_ua = $iout0_3"
    echo "iout1_0v3_ua = $iout1_3"
    echo "iout2_0v3_ua = $iout2_3"
    echo "iout3_0v3_ua = $iout3_3"
    echo "iout0_0v6_ua = $iout0_6"
    echo "iout1_0v6_ua = $iout1_6"
    echo "iout2_0v6_ua = $iout2_6"
    echo "iout3_0v6_ua = $iout3_6"
    echo "iout0_0v9_ua = $iout0_9"
    echo "iout1_0v9_ua = $iout1_9"
    echo "iout2_0v9_ua = $iout2_9"
    echo "iout3_0v9_ua = $iout3_9"
    echo "compliance_low_v = $edge_3"
    echo "compliance_high_v = $edge_9"
  end
end
.endc
