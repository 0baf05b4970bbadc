SCORA loop gain, broken at the mirror gate line
.param code=0 hold=0

* blocks around the op-amp, from their schematics
* signoff supplies every listed cell and drops these copies of it, so this deck serves the whole
* circuit and the op-amp's own configuration alike.
.include spice/scora_core.spice
.include spice/scora_startup.spice
.include spice/scora_filter.spice
.include spice/scora_trim.spice
.include spice/scora_mirror.spice
.include spice/scora_enable.spice

* the top cell again, with the break between the op-amp output and GATE
xcore va vb 0 scora_core
xopamp vdd 0 vb va go vbp pd_int pdb miller scora_opamp
xstartup vdd 0 gate pd pd_int pdb miller scora_startup
xfilter vdd 0 hold gate gatef bypass bypassb scora_filter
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

* filter held in its power-down state for the bypass case, through 1 kOhm
* The bypass stays closed and the capacitor charges from GATE, as in the first 90 us after release.
vhold holdsrc 0 {hold*vdd}
rhold holdsrc hold 1k


* voltage and current injection at the break
vbreak gate go dc 0 ac 0
ibreak 0 gate dc 0 ac 0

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

.control
* fall back on a 400 us transient when the operating point does not converge, long enough for the
* filter's timer to run out, so the fallback lands where the part ends up after release
optran 1 1 1 100n 400u 0
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach closed 0 1
set state = loop
if $closed = 1
  set state = bypass
end
foreach c 0 15
  alterparam code=$c
  alterparam hold=$closed
  reset

  * find the operating point for the guard
  echo "opamp: operating point at code $c, $state"
  op
  * refuse an operating point whose filter state is not the one asked for
  let filter_run = v(xfilter.run)/v(vdd)
  if filter_run > 0.5
    if $closed = 1
      echo "opamp: the filter's bypass is open at the operating point, no figures"
      quit
    end
  else
    if $closed = 0
      echo "opamp: the filter is still bypassed at the operating point, no figures"
      quit
    end
  end
  let iout0 = i(vo0)
  let iout1 = i(vo1)
  let iout2 = i(vo2)
  let iout3 = i(vo3)
  let gate_v = v(gate)
  echo "opamp: outputs $&iout0 $&iout1 $&iout2 $&iout3 A, GATE $&gate_v V"
  wrdata {$state}_point_{$c}.dat iout0 iout1 iout2 iout3

  * inject a voltage
  echo "opamp: loop gain at code $c"
  alter vbreak acmag = 1
  alter ibreak acmag = 0
  ac dec 20 100 100meg
  let tv = -v(go)/v(gate)
  set voltage_plot = $curplot

  * inject a current
  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec 20 100 100meg
  let ti = i(vbreak)/(1 - i(vbreak))

  * combine both, Middlebrook
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata {$state}_{$c}.dat loop_re loop_im
end
end
.endc
