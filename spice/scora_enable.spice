* SCORA output enables

.subckt scora_enable vdd vss vcas en0 en1 en2 en3 cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3 bypass bypassb pd pdb

* Each output has its own cascode line VCASFk, filtered from VCAS and held to VDD, so the line
* follows VDD at 1 MHz and an EN edge, which moves some 0.2 pC, kicks only its own line.
* 1.5 MOhm and 6.1 pF put the pole near 17 kHz. At 1 MOhm the mirror bench's operating point at
* slow_cold fell into the zero-current state, which 0.5, 0.75 and 1.5 MOhm did not.
* On a fast supply ramp VCAS must pull the four capacitors down from VDD with its 1 uA sink.
* Every resistor body sits in the VDD well, so its substrate capacitance goes to VDD, not VSS.

* The cascode and its steering cascode are swapped make-before-break: the one that takes the current
* joins the line first, and the other leaves some 100 ns later, so the source node never rises.
* Their gates move slowly, through 4 um switches and 20 um current limiters, because a fast swing
* of the source node kicks GATEF through the sources' overlaps and moves the other outputs.
* The pull-ups are a short switch over a limiter whose gate is on PD, so no long gate is switched,
* and every long device is 0.15 um wide, because in power-down each one that is on holds VDD across
* its gate, and their gate current took the macro over 200 nA at ff and 85 C.

* In power-down a disabled output has both gates at VDD, because with either gate low it sinks
* current from its node, through the steering cascode or the cascode's drain junction. The steering
* hold is a NAND with PDB, a minimum PMOS on PDB stands in for the cascode's limiter, and the cascode
* hold is pulled up at once, since through its slow pull-up alone it keeps the cascode on its line
* for some 100 ns after the power-on reset lets go.

* The EN inverter's NMOS is narrow and minimum length because it has VDD across it while the pin is low.

* filter output 0's cascode line
xrl0 vcas vcasf0 vdd rppd w=0.5u l=2885u
xcl0 vcasf0 vdd cap_cmim w=64u l=64u

* bypass the resistor in power-down and until the filter's timer has run, so the line follows VCAS
xbn0 vcas bypass vcasf0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp0 vcas bypassb vcasf0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* invert EN0
xip0 off0 en0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin0 off0 en0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* hold the cascode on its line for some 100 ns after EN0 falls, and not in power-down
xhpc0 holdcb0 en0 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
xhqc0 holdcb0 pdb off0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xhnc0 holdcb0 en0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xhcc0 holdcb0 vss cap_cmim w=20u l=20u
xhipc0 holdc0 holdcb0 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xhinc0 holdc0 holdcb0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* hold the steering cascode on its line for some 100 ns after EN0 rises, and off in power-down
xhps0 holdsb0 off0 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
xhns0 holdsb0 off0 fs0 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xhfs0 fs0 pdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhds0 holdsb0 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xhcs0 holdsb0 vss cap_cmim w=20u l=20u
xhips0 holds0 holdsb0 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xhins0 holds0 holdsb0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* put output 0's cascode on its line when enabled, at VDD when not
xtnc0 vcasf0 holdc0 cas0 vss sg13_lv_nmos w=0.15u l=2u ng=1
xtpc0 vcasf0 holdcb0 cas0 vdd sg13_lv_pmos w=0.15u l=2u ng=1
xpuc0 cas0 holdc0 puc0 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xplc0 puc0 pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xpdc0 puc0 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* put its steering cascode at VDD when enabled, on its line when not
xtns0 vcasf0 holds0 steer0 vss sg13_lv_nmos w=0.15u l=2u ng=1
xtps0 vcasf0 holdsb0 steer0 vdd sg13_lv_pmos w=0.15u l=2u ng=1
xpus0 steer0 holds0 pus0 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xpls0 pus0 pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1

* tie the steering gate to VDD firmly once it has turned off, because through the limiter
* alone it lags a 1 MHz ripple and costs 4 dB of rejection
* The inverter's threshold sits high, so it acts some 50 ns after the limiter has started.
xgps0 firms0 holdsb0 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xgns0 firms0 holdsb0 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xpfs0 steer0 firms0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* filter output 1's cascode line
xrl1 vcas vcasf1 vdd rppd w=0.5u l=2885u
xcl1 vcasf1 vdd cap_cmim w=64u l=64u

* bypass the resistor in power-down and until the filter's timer has run, so the line follows VCAS
xbn1 vcas bypass vcasf1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp1 vcas bypassb vcasf1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* invert EN1
xip1 off1 en1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin1 off1 en1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* hold the cascode on its line for some 100 ns after EN1 falls, and not in power-down
xhpc1 holdcb1 en1 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
xhqc1 holdcb1 pdb off1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xhnc1 holdcb1 en1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xhcc1 holdcb1 vss cap_cmim w=20u l=20u
xhipc1 holdc1 holdcb1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xhinc1 holdc1 holdcb1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* hold the steering cascode on its line for some 100 ns after EN1 rises, and off in power-down
xhps1 holdsb1 off1 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
xhns1 holdsb1 off1 fs1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xhfs1 fs1 pdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhds1 holdsb1 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xhcs1 holdsb1 vss cap_cmim w=20u l=20u
xhips1 holds1 holdsb1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xhins1 holds1 holdsb1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* put output 1's cascode on its line when enabled, at VDD when not
xtnc1 vcasf1 holdc1 cas1 vss sg13_lv_nmos w=0.15u l=2u ng=1
xtpc1 vcasf1 holdcb1 cas1 vdd sg13_lv_pmos w=0.15u l=2u ng=1
xpuc1 cas1 holdc1 puc1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xplc1 puc1 pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xpdc1 puc1 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* put its steering cascode at VDD when enabled, on its line when not
xtns1 vcasf1 holds1 steer1 vss sg13_lv_nmos w=0.15u l=2u ng=1
xtps1 vcasf1 holdsb1 steer1 vdd sg13_lv_pmos w=0.15u l=2u ng=1
xpus1 steer1 holds1 pus1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xpls1 pus1 pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1

* tie the steering gate to VDD firmly once it has turned off, because through the limiter
* alone it lags a 1 MHz ripple and costs 4 dB of rejection
* The inverter's threshold sits high, so it acts some 50 ns after the limiter has started.
xgps1 firms1 holdsb1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xgns1 firms1 holdsb1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xpfs1 steer1 firms1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* filter output 2's cascode line
xrl2 vcas vcasf2 vdd rppd w=0.5u l=2885u
xcl2 vcasf2 vdd cap_cmim w=64u l=64u

* bypass the resistor in power-down and until the filter's timer has run, so the line follows VCAS
xbn2 vcas bypass vcasf2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp2 vcas bypassb vcasf2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* invert EN2
xip2 off2 en2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin2 off2 en2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* hold the cascode on its line for some 100 ns after EN2 falls, and not in power-down
xhpc2 holdcb2 en2 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
xhqc2 holdcb2 pdb off2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xhnc2 holdcb2 en2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xhcc2 holdcb2 vss cap_cmim w=20u l=20u
xhipc2 holdc2 holdcb2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xhinc2 holdc2 holdcb2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* hold the steering cascode on its line for some 100 ns after EN2 rises, and off in power-down
xhps2 holdsb2 off2 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
xhns2 holdsb2 off2 fs2 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xhfs2 fs2 pdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhds2 holdsb2 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xhcs2 holdsb2 vss cap_cmim w=20u l=20u
xhips2 holds2 holdsb2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xhins2 holds2 holdsb2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* put output 2's cascode on its line when enabled, at VDD when not
xtnc2 vcasf2 holdc2 cas2 vss sg13_lv_nmos w=0.15u l=2u ng=1
xtpc2 vcasf2 holdcb2 cas2 vdd sg13_lv_pmos w=0.15u l=2u ng=1
xpuc2 cas2 holdc2 puc2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xplc2 puc2 pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xpdc2 puc2 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* put its steering cascode at VDD when enabled, on its line when not
xtns2 vcasf2 holds2 steer2 vss sg13_lv_nmos w=0.15u l=2u ng=1
xtps2 vcasf2 holdsb2 steer2 vdd sg13_lv_pmos w=0.15u l=2u ng=1
xpus2 steer2 holds2 pus2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xpls2 pus2 pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1

* tie the steering gate to VDD firmly once it has turned off, because through the limiter
* alone it lags a 1 MHz ripple and costs 4 dB of rejection
* The inverter's threshold sits high, so it acts some 50 ns after the limiter has started.
xgps2 firms2 holdsb2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xgns2 firms2 holdsb2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xpfs2 steer2 firms2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* filter output 3's cascode line
xrl3 vcas vcasf3 vdd rppd w=0.5u l=2885u
xcl3 vcasf3 vdd cap_cmim w=64u l=64u

* bypass the resistor in power-down and until the filter's timer has run, so the line follows VCAS
xbn3 vcas bypass vcasf3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp3 vcas bypassb vcasf3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* invert EN3
xip3 off3 en3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin3 off3 en3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* hold the cascode on its line for some 100 ns after EN3 falls, and not in power-down
xhpc3 holdcb3 en3 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
xhqc3 holdcb3 pdb off3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xhnc3 holdcb3 en3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xhcc3 holdcb3 vss cap_cmim w=20u l=20u
xhipc3 holdc3 holdcb3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xhinc3 holdc3 holdcb3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* hold the steering cascode on its line for some 100 ns after EN3 rises, and off in power-down
xhps3 holdsb3 off3 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
xhns3 holdsb3 off3 fs3 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xhfs3 fs3 pdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhds3 holdsb3 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xhcs3 holdsb3 vss cap_cmim w=20u l=20u
xhips3 holds3 holdsb3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xhins3 holds3 holdsb3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* put output 3's cascode on its line when enabled, at VDD when not
xtnc3 vcasf3 holdc3 cas3 vss sg13_lv_nmos w=0.15u l=2u ng=1
xtpc3 vcasf3 holdcb3 cas3 vdd sg13_lv_pmos w=0.15u l=2u ng=1
xpuc3 cas3 holdc3 puc3 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xplc3 puc3 pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xpdc3 puc3 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* put its steering cascode at VDD when enabled, on its line when not
xtns3 vcasf3 holds3 steer3 vss sg13_lv_nmos w=0.15u l=2u ng=1
xtps3 vcasf3 holdsb3 steer3 vdd sg13_lv_pmos w=0.15u l=2u ng=1
xpus3 steer3 holds3 pus3 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xpls3 pus3 pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1

* tie the steering gate to VDD firmly once it has turned off, because through the limiter
* alone it lags a 1 MHz ripple and costs 4 dB of rejection
* The inverter's threshold sits high, so it acts some 50 ns after the limiter has started.
xgps3 firms3 holdsb3 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xgns3 firms3 holdsb3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xpfs3 steer3 firms3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
.ends scora_enable
