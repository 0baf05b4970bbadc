SCORA trim transfer at 27 C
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

* collect one row a code in a plot of its own
setplot new
set table = $curplot
let code = vector(16)
let iout0 = 0*code
let iout1 = 0*code
let iout2 = 0*code
let iout3 = 0*code

* Each code is solved afresh at 27 C by a one-point temperature sweep, because the corner sets
* its own temperature and the transfer is specified at 27 C.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  dc temp 27 27 1
  let {$table}.iout0[$c] = i(vo0)
  let {$table}.iout1[$c] = i(vo1)
  let {$table}.iout2[$c] = i(vo2)
  let {$table}.iout3[$c] = i(vo3)
  let shown = 1e6*i(vo0)
  echo "iout0_ua_$c = $&shown"
end

* write the table
setplot $table
setscale code
wrdata transfer.dat iout0 iout1 iout2 iout3
.endc
