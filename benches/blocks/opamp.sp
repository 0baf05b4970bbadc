SCORA op-amp in the core loop: gains, margins and the bias loop
.param code=0

* the top cell again, broken between the op-amp output and GATE and on the bias line
xcore va vb 0 scora_core
xopamp vdd 0 vb va go vba pd_int pdb miller scora_opamp
xstartup vdd 0 gate pd pd_int pdb miller scora_startup
xfilter vdd 0 pd_int gate gatef bypass bypassb scora_filter
xtrim vdd 0 pdb trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 scora_trim
xmirror vdd 0 gate gatef sel0 sel1 sel2 sel3 va vb o0 o1 o2 o3 vbp pd_int pdb vcas cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3 scora_mirror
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

* voltage and current injection at both breaks
vbreak gate go dc 0 ac 0
ibreak 0 gate dc 0 ac 0
vbias vbp vba dc 0 ac 0
ibias 0 vbp dc 0 ac 0

* supply and pins
vdd vdd 0 {vdd}
rpd pd 0 1k
vt pins 0 {vdd*(code/15)}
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

* absolute temperature as a voltage
bkelvin kelvin 0 v = temper + 273.15

.control
foreach c 0 15
  alterparam code=$c
  reset
  op

  * check the operating point
  let iout_ua = 1e6*i(vo0)
  let nominal_ua = 10*(0.85 + 0.02*$c)
  let error = abs(iout_ua/nominal_ua - 1)
  if error > 0.15
    echo "opamp: output reads $&iout_ua uA at code $c, no figures"
    quit 1
  end

  * print saturation margins, vds - vdsat
  let pair = 1e3*(abs(@n.xopamp.xm2.nsg13_lv_pmos[vds]) - abs(@n.xopamp.xm2.nsg13_lv_pmos[vdss]))
  let load = 1e3*(@n.xopamp.xm4.nsg13_lv_nmos[vds] - @n.xopamp.xm4.nsg13_lv_nmos[vdss])
  let tail = 1e3*(abs(@n.xopamp.xm5.nsg13_lv_pmos[vds]) - abs(@n.xopamp.xm5.nsg13_lv_pmos[vdss]))
  let second = 1e3*(@n.xopamp.xm6.nsg13_lv_nmos[vds] - @n.xopamp.xm6.nsg13_lv_nmos[vdss])
  echo "pair_margin_{$c}_mv = $&pair"
  echo "load_margin_{$c}_mv = $&load"
  echo "tail_margin_{$c}_mv = $&tail"
  echo "second_margin_{$c}_mv = $&second"

  * print the second stage's gain, gm6 over the conductance at GATE
  let gm6 = @n.xopamp.xm6.nsg13_lv_nmos[gm]
  let gds67 = @n.xopamp.xm6.nsg13_lv_nmos[gds] + @n.xopamp.xm7.nsg13_lv_pmos[gds]
  let second_gain = 20*log10(gm6/gds67)
  echo "second_stage_gain_{$c}_db = $&second_gain"

  * inject at GATE, voltage then current
  alter vbreak acmag = 1
  ac dec 20 100 100meg
  let tv = -v(go)/v(gate)
  set voltage_plot = $curplot
  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec 20 100 100meg
  let ti = i(vbreak)/(1 - i(vbreak))
  alter ibreak acmag = 0

  * combine both, Middlebrook
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0
  meas ac phase_deg find loop_deg when loop_db=0
  let dc_gain = loop_db[0]
  let ugf_mhz = ugf_hz/1e6
  let pm = 180 + phase_deg
  echo "loop_dc_gain_{$c}_db = $&dc_gain"
  echo "ugf_{$c}_mhz = $&ugf_mhz"
  echo "pm_{$c}_deg = $&pm"

  * inject on the bias line, voltage then current
  alter vbias acmag = 1
  ac dec 20 100 100meg
  let tv = -v(vba)/v(vbp)
  set voltage_plot = $curplot
  alter vbias acmag = 0
  alter ibias acmag = 1
  ac dec 20 100 100meg
  let ti = i(vbias)/(1 - i(vbias))
  alter ibias acmag = 0

  * combine both and print the largest magnitude of the bias loop
  let tv = {$voltage_plot}.tv
  let bias_loop = mag((tv*ti - 1)/(tv + ti + 2))
  let bias_loop_dc = bias_loop[0]
  let bias_loop_peak = vecmax(bias_loop)
  echo "bias_loop_gain_{$c} = $&bias_loop_dc"
  echo "bias_loop_peak_{$c} = $&bias_loop_peak"
end
.endc
