* SCORA output enables

.subckt scora_enable vdd vss vcas en0 en1 en2 en3 cas0 cas1 cas2 cas3 steer0 steer1 steer2 steer3

* The inverter NMOS is narrow and minimum length because it has VDD across it while the pin is low.
* Switches and pull-ups are 0.3u/0.13u, because each leaks with VDD across it in power-down
* (VCAS at VSS), and a cascode gate of about 0.4 pF still moves in a few ns through them.

* invert EN0
xip0 off0 en0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin0 off0 en0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* put output 0's cascode on VCAS when enabled, at VDD when not
xtnc0 vcas en0 cas0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtpc0 vcas off0 cas0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpuc0 cas0 en0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* put its steering cascode at VDD when enabled, on VCAS when not
xtns0 vcas off0 steer0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtps0 vcas en0 steer0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpus0 steer0 off0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* invert EN1
xip1 off1 en1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin1 off1 en1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* put output 1's cascode on VCAS when enabled, at VDD when not
xtnc1 vcas en1 cas1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtpc1 vcas off1 cas1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpuc1 cas1 en1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* put its steering cascode at VDD when enabled, on VCAS when not
xtns1 vcas off1 steer1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtps1 vcas en1 steer1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpus1 steer1 off1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* invert EN2
xip2 off2 en2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin2 off2 en2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* put output 2's cascode on VCAS when enabled, at VDD when not
xtnc2 vcas en2 cas2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtpc2 vcas off2 cas2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpuc2 cas2 en2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* put its steering cascode at VDD when enabled, on VCAS when not
xtns2 vcas off2 steer2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtps2 vcas en2 steer2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpus2 steer2 off2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* invert EN3
xip3 off3 en3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin3 off3 en3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* put output 3's cascode on VCAS when enabled, at VDD when not
xtnc3 vcas en3 cas3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtpc3 vcas off3 cas3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpuc3 cas3 en3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* put its steering cascode at VDD when enabled, on VCAS when not
xtns3 vcas off3 steer3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtps3 vcas en3 steer3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpus3 steer3 off3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends scora_enable
