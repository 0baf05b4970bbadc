SCORA mirror headroom, at the corner and at 1.08 V over temperature
.include spice/scora.spice
.param code=0 supply={vdd}

* supply, pins through 1 kOhm, codes 0000b and 1111b from one level
vdd vdd 0 {supply}
rpd pd 0 1k
vt pins 0 {supply*(code/15)}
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
* fall back on a 400 us transient when the operating point does not converge, long enough for the
* filter's timer to run out, so the fallback lands where the part ends up after release
optran 1 1 1 100n 400u 0
set num_threads=1
set worst_corner = 1000
set worst_low = 1000
set failed = 0

* case 0 at the corner's own supply and temperature, cases 1 to 3 at 1.08 V and -20, 27 and 85 C
foreach case 0 1 2 3
  foreach c 0 15
    alterparam code=$c
    if $case > 0
      alterparam supply=1.08
    end
    reset
    if $case = 1
      option temp=-20
    end
    if $case = 2
      option temp=27
    end
    if $case = 3
      option temp=85
    end
    op

    * guard on the operating point
    let iout_ua = 1e6*i(vo0)
    let nominal_ua = 10*(0.85 + 0.02*$c)
    if abs(iout_ua/nominal_ua - 1) > 0.15
      echo "mirror: output reads $&iout_ua uA at code $c in case $case, no figures"
      set failed = 1
    end

    * vds - vdsat of every source and cascode on the core and output 0 paths
    * The segment xms03 only counts at code 1111b, since it is off at 0000b.
    set devices = ( xmp1 xmp2 xmc1 xmc2 xmo0 xmk0 )
    if $c = 15
      set devices = ( xmp1 xmp2 xmc1 xmc2 xmo0 xmk0 xms03 )
    end
    foreach dev $devices
      let vds = 1e3*abs(@n.xdut.xmirror.{$dev}.nsg13_lv_pmos[vds])
      let vdsat = 1e3*abs(@n.xdut.xmirror.{$dev}.nsg13_lv_pmos[vdss])
      let margin = vds - vdsat
      echo "mirror: case $case, code $c, $dev vds $&vds vdsat $&vdsat margin $&margin mV"
      if $case = 0
        if margin < $worst_corner
          set worst_corner = $&margin
        end
      else
        if margin < $worst_low
          set worst_low = $&margin
        end
      end
    end
    let vcas = v(vdd) - v(xdut.vcas)
    echo "mirror: case $case, code $c, VDD - VCAS $&vcas V, IOUT0 $&iout_ua uA"
  end
end

if $failed eq 0
  echo "headroom_mv = $worst_corner"
  echo "headroom_1v08_mv = $worst_low"
end
.endc
