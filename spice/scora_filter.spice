* SCORA gate-line filter

.subckt scora_filter vdd vss pd gate gatef bypass bypassb

* filter, 410 kOhm and 119 pF to VDD, pole at 3.3 kHz
* The output gates draw up to 0.7 nA at ff and 85 C, so 410 kOhm keeps their drop near 0.3 mV.
* Every resistor body sits in the VDD well, so its substrate capacitance goes to VDD, not VSS.
xrf gate cf vdd rppd w=0.5u l=788u
xcf1 cf vdd cap_cmim w=100u l=100u
xcf2 cf vdd cap_cmim w=100u l=100u
xcf3 cf vdd cap_cmim w=100u l=100u
xcf4 cf vdd cap_cmim w=100u l=100u
xcf5 cf vdd cap_cmim w=100u l=100u
xcf6 cf vdd cap_cmim w=100u l=100u
xcf7 cf vdd cap_cmim w=100u l=100u
xcf8 cf vdd cap_cmim w=100u l=100u

* outputs onto the capacitor once the timer has run
* 8u and 16u, so that a kick on GATEF from an output's source node (an EN edge) is
* absorbed by the capacitor within a few ns instead of moving the other outputs.
xscn cf run gatef vss sg13_lv_nmos w=8u l=0.13u ng=1
xscp cf runb gatef vdd sg13_lv_pmos w=16u l=0.13u ng=1

* bypass from GATE to the outputs, closed in power-down and until the timer has run
* Equal widths, so that the charge of its two gates cancels on GATEF when it opens.
xsbn gate bypass gatef vss sg13_lv_nmos w=3u l=0.13u ng=1
xsbp gate bypassb gatef vdd sg13_lv_pmos w=3u l=0.13u ng=1

* capacitor charged from GATE through 200 kOhm while the bypass is closed
* The outputs sit on GATE meanwhile, so the loop never drives 119 pF directly and the capacitor
* holds GATE's level when the timer moves the outputs onto it. 200 kOhm keeps the charging
* current near a microampere while the start-up pulls GATE down.
xrc gate rc vdd rppd w=0.5u l=384u
xsrn rc bypass cf vss sg13_lv_nmos w=1u l=0.13u ng=1
xsrp rc bypassb cf vdd sg13_lv_pmos w=2u l=0.13u ng=1

* timer, a small copy of GATE into 5 pF, reset in power-down
* It counts only once the core carries current, so it runs as long after a slow supply ramp as
* after power-down, and reaches the threshold some ten time constants of the charging path later.
xmt tmr gate vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1
xct tmr vss cap_cmim w=58u l=58u
xnt tmr pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* threshold inverter, long devices to keep the through-current small at the crossing
xi1p runb tmr vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xi1n runb tmr vss vss sg13_lv_nmos w=0.3u l=1u ng=1

* pull the timer up once it has crossed, so the threshold snaps rather than creeps
* The reset device is stronger, so power-down still empties the timer.
xfb tmr runb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1

* buffer to the capacitor's switch
xi2p run runb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi2n run runb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* delay of some 100 ns to the bypass, so that it opens only after the capacitor has joined
* The weak pull-down slows only the opening; power-down closes the bypass at once.
xi3p bypass run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi3n bypass run vss vss sg13_lv_nmos w=0.3u l=8u ng=1
xcd bypass vss cap_cmim w=12u l=12u
xi4p bypassb bypass vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi4n bypassb bypass vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends scora_filter
