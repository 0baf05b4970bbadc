SCORA supply rejection of IOUT0 on the trial copy with ideal bootstrap elements
.include records/output-stage/scora_trial.spice
.param boot_gate=0 vcas_mode=0 well_k=0 well_s=0

* supply with an AC part, pins through 1 kOhm, code 1000b
vdd vdd 0 dc {vdd} ac 1
rpd pd 0 1k
rt3 vdd trim3 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* outputs held at 0.6 V
vo0 o0 0 0.6
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6
xdut vdd 0 pd trim0 trim1 trim2 trim3 o0 o1 o2 o3 scora_trial

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* variants: gate line, VCAS hold, cascode wells, source wells
compose gates values 0 1 1 1 1 1 1 1
compose holds values 0 0 1 1 1 2 2 0
compose cwells values 0 0 0 1 1 0 1 1
compose swells values 0 0 0 0 1 0 0 0
set names = ( none gate vcas cwell swell vcasss vcasss_cwell gate_cwell )
let index = 0
foreach name $names
  let value = gates[index]
  alterparam boot_gate = $&value
  let value = holds[index]
  alterparam vcas_mode = $&value
  let value = cwells[index]
  alterparam well_k = $&value
  let value = swells[index]
  alterparam well_s = $&value
  reset
  echo "trial: variant $name"
  op
  let iout0 = i(vo0)
  let iout1 = i(vo1)
  let iout2 = i(vo2)
  let iout3 = i(vo3)
  wrdata point_{$name}.dat iout0 iout1 iout2 iout3
  set idc = $&iout0
  set vdc = $&v(vdd)
  let vcasdc = v(vdd) - v(xdut.xmirror.vcas)
  let so0dc = v(vdd) - v(xdut.xmirror.so0)
  echo "trial: $name IOUT0 $&iout0 A, VDD - VCAS $&vcasdc V, VDD - so0 $&so0dc V"

  * rejection as (dV/V) / (dI/I), the supply's AC part being 1 V
  ac dec 10 1k 10meg
  let psrr_db = 20*log10((1/$vdc)/(mag(i(vo0))/abs($idc)))
  wrdata psrr_{$name}.dat psrr_db

  * complex output current and node ripples at 1 MHz
  ac lin 1 1meg 1meg
  let ir = 1e6*real(i(vo0))
  let ii = 1e6*imag(i(vo0))
  let gf = mag(v(xdut.xmirror.gatef) - v(vdd))
  let vc = mag(v(xdut.xmirror.vcas) - v(vdd))
  let so = mag(v(xdut.xmirror.so0) - v(vdd))
  let db = 20*log10((1/$vdc)/(mag(i(vo0))/abs($idc)))
  echo "budget: $name re $&ir im $&ii uA/V, db $&db, VDD-GATEF $&gf VDD-VCAS $&vc VDD-so0 $&so"
  let index = index + 1
end
.endc
