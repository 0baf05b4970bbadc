SCORA core drift over temperature
.include spice/scora_opamp.spice
.include spice/scora_startup.spice
.include spice/scora_trim.spice
.include spice/scora_mirror.spice
.include spice/scora.spice

* supply and pins through 1 kOhm, code 1000b
vdd vdd 0 {vdd}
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
xdut vdd 0 pd trim0 trim1 trim2 trim3 o0 o1 o2 o3 scora

.control
save i(vo0) i(vo1) i(vo2) i(vo3)

* sweep the temperature over the rated range
echo "core: sweeping -20 to 85 C at code 1000b"
dc temp -20 85 5
let span = 85 - (-20)
let lowest = vecmin(i(vo0))
let highest = vecmax(i(vo0))
let drift = 0
foreach out vo0 vo1 vo2 vo3
  let current = i($out)
  let lowest = min(lowest, vecmin(current))
  let highest = max(highest, vecmax(current))
  let each = (vecmax(current) - vecmin(current)) / (mean(current) * span) * 1e6
  echo "core: $out drift $&each ppm/C"
  let drift = max(drift, each)
end

* print the figure only while every output stays in the guard band
let code = 8
let nominal = 10e-6 * (0.85 + 0.02 * code)
let low = 0.85 * nominal
let high = 1.15 * nominal
echo "core: outputs $&lowest to $&highest A, guard $&low to $&high A"
let inside = 0
if lowest >= low
  if highest <= high
    let inside = 1
  end
end
if inside > 0
  let drift_ppm_per_c = drift
  print drift_ppm_per_c
else
  echo "core: guard failed, the operating point is dead, no figure"
end
.endc
