SCORA core drift over temperature, on the branch currents
.include spice/scora_opamp.spice
.include spice/scora_startup.spice
.include spice/scora_filter.spice
.include spice/scora_trim.spice
.include spice/scora_mirror.spice
.include spice/scora_enable.spice

* the top cell again, with an ammeter in each branch between the cascodes and the core
xcore va vb 0 scora_core
xopamp vdd 0 vb va gate vbp pd_int pdb miller scora_opamp
xstartup vdd 0 gate pd pd_int pdb miller scora_startup
xfilter vdd 0 pd_int gate gatef bypass bypassb scora_filter
xtrim vdd 0 pdb trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 scora_trim
xmirror vdd 0 gate gatef sel0 sel1 sel2 sel3 ma mb o0 o1 o2 o3 vbp pd_int pdb vcas cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3 scora_mirror
vsa ma va 0
vsb mb vb 0
xenable vdd 0 vcas en0 en1 en2 en3 cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3 bypass bypassb pd_int pdb scora_enable
* estimated wire loads, Metal2 at about 0.2 fF/um
* GATE runs from the op-amp to the core sources, the filter and the start-up, about 600 um
xwgate gate 0 cparasitic c=120f
* GATEF runs along the four outputs over a VDD shield, about 600 um
xwgatef gatef vdd cparasitic c=120f
* each select line runs from the trim buffers along its segments' switches, about 300 um
xwsel0 sel0 0 cparasitic c=60f
xwsel1 sel1 0 cparasitic c=60f
xwsel2 sel2 0 cparasitic c=60f
xwsel3 sel3 0 cparasitic c=60f
* PD and PDB reach every block, about 150 um each
xwpd pd_int 0 cparasitic c=30f
xwpdb pdb 0 cparasitic c=30f
* the bypass flags run from the filter to the enable's line switches, about 150 um each
xwbypass bypass 0 cparasitic c=30f
xwbypassb bypassb 0 cparasitic c=30f
* VBP runs from the mirror's bias diode to the op-amp's tail and M7, as far as GATE
xwvbp vbp 0 cparasitic c=120f
* VA and VB run from the core to the op-amp inputs and the core cascodes, about 200 um
xwva va 0 cparasitic c=40f
xwvb vb 0 cparasitic c=40f
* the Miller node runs from the start-up's clamp to the op-amp, about 150 um
xwmiller miller 0 cparasitic c=30f
* each CAS and STEER line runs from the enable switches along its output's cascodes, about 300 um
xwcas0 cas0 0 cparasitic c=60f
xwcas1 cas1 0 cparasitic c=60f
xwcas2 cas2 0 cparasitic c=60f
xwcas3 cas3 0 cparasitic c=60f
xwsteer0 steer0 0 cparasitic c=60f
xwsteer1 steer1 0 cparasitic c=60f
xwsteer2 steer2 0 cparasitic c=60f
xwsteer3 steer3 0 cparasitic c=60f

* supply and pins through 1 kOhm, code 1000b
vdd vdd 0 {vdd}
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

.control
set num_threads=1
save i(vsa) i(vsb) i(vo0) i(vo1) i(vo2) i(vo3)

* sweep the temperature over the rated range
echo "core: sweeping -20 to 85 C at code 1000b"
dc temp -20 85 5
let span = 85 - (-20)
let lowest = vecmin(i(vo0))
let highest = vecmax(i(vo0))
foreach out vo0 vo1 vo2 vo3
  let lowest = min(lowest, vecmin(i($out)))
  let highest = max(highest, vecmax(i($out)))
end

* drift of each branch, the worse one is the figure
let drift = 0
foreach branch vsa vsb
  let current = i($branch)
  let each = (vecmax(current) - vecmin(current)) / (mean(current) * span) * 1e6
  let microamps = 1e6*mean(current)
  echo "core: branch $branch carries $&microamps uA on average, drift $&each ppm/C"
  let drift = max(drift, each)
end

* print the output drift and the ratio of output to branch for the log
let output_drift = (vecmax(i(vo0)) - vecmin(i(vo0))) / (mean(i(vo0)) * span) * 1e6
let ratio = i(vo0)/i(vsa)
let ratio_span = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
echo "core: IOUT0 drift $&output_drift ppm/C, ratio of IOUT0 to branch A moves $&ratio_span % over temperature"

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
