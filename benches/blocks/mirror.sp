SCORA mirror headroom at 1.08 V and the ratio of output to core branch
.include spice/scora.spice
.param code=0

* supply forced to the bottom of its range, pins through 1 kOhm
vdd vdd 0 1.08
rpd pd 0 1k
vt pins 0 {1.08*(code/15)}
rt3 pins trim3 1k
rt2 pins trim2 1k
rt1 pins trim1 1k
rt0 pins trim0 1k

* outputs held at 0.6 V
vo0 o0 0 0.6
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6
xdut vdd 0 pd trim0 trim1 trim2 trim3 o0 o1 o2 o3 scora

.control
set num_threads=1
let worst = 1
foreach c 0 15
  alterparam code=$c
  reset
  foreach t -20 27 85
    option temp=$t
    op

    * guard on the operating point
    let iout_ua = 1e6*i(vo0)
    let nominal_ua = 10*(0.85 + 0.02*$c)
    if abs(iout_ua/nominal_ua - 1) > 0.15
      echo "mirror: output reads $&iout_ua uA at code $c and $t C, no figures"
      quit 1
    end

    * print vds - vdsat of every source and cascode on the output 0 and core paths
    foreach dev xmp1 xmp2 xmc1 xmc2 xmo0 xmk0 xms03
      let vds = 1e3*abs(@n.xdut.xmirror.{$dev}.nsg13_lv_pmos[vds])
      let vdsat = 1e3*abs(@n.xdut.xmirror.{$dev}.nsg13_lv_pmos[vdss])
      let margin = vds - vdsat
      echo "mirror: code $c, $t C, $dev vds $&vds vdsat $&vdsat margin $&margin mV"
    end
    let vcas = v(vdd) - v(xdut.xmirror.vcas)
    echo "mirror: code $c, $t C, VDD - VCAS $&vcas V, IOUT0 $&iout_ua uA"
  end
end
.endc
