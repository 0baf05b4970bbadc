SCORA op-amp block bench, loop closed through the core and a mirror stand-in

* feed the op-amp from its own source
vsup vdd 0 {vdd}
vamp vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vcas vcas 0 {vdd-0.7}

xcore va vb 0 scora_core

* stand in for MP1 and MP2 with their cascodes
xmp1 c1 gate vdd vdd sg13_lv_pmos w=22.8u l=2u ng=4
xmc1 da vcas c1 vdd sg13_lv_pmos w=20u l=1u ng=4
vsa da va 0
xmp2 c2 gate vdd vdd sg13_lv_pmos w=22.8u l=2u ng=4
xmc2 db vcas c2 vdd sg13_lv_pmos w=20u l=1u ng=4
vsb db vb 0

* load GATE with seven more cascoded units into 0.6 V
xmpx cx gate vdd vdd sg13_lv_pmos w=159.6u l=2u ng=28
xmcx dx vcas cx vdd sg13_lv_pmos w=140u l=1u ng=28
vload dx 0 0.6

* place the op-amp, with a noise input in series with inp
xamp vdda 0 inp va amp pd pdb scora_opamp
vnin inp vb dc 0 ac 0

* break the loop at GATE for voltage and current injection
vt gate amp dc 0 ac 0
it 0 gate dc 0 ac 0

* read the temperature as a node voltage
btemp tc 0 v=temper

* start near the working point
* Keep GATE below VDD - 0.5 V here. A higher start lets slow_cold samples settle on the
* low crossing of VB and VA near 3 uA, which solves the equations but is not a resting state.
.nodeset v(gate)={vdd-0.55} v(amp)={vdd-0.55} v(va)=0.3 v(vb)=0.3 v(xamp.x)=0.3

.control
echo operating point
op

* print node voltages and currents
let va_v = v(va)
let vb_v = v(vb)
let gate_v = v(gate)
let ia_ua = i(vsa)*1e6
let ib_ua = i(vsb)*1e6
let idd_ua = -i(vamp)*1e6
let vos_mv = (v(vb) - v(va))*1e3
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
echo "gate_v = $&gate_v"
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"

* print saturation margins, vds - vdsat
let m1 = @n.xamp.xm1.nsg13_lv_pmos[vds] - @n.xamp.xm1.nsg13_lv_pmos[vdss]
let m2 = @n.xamp.xm2.nsg13_lv_pmos[vds] - @n.xamp.xm2.nsg13_lv_pmos[vdss]
let pair_margin_mv = 1e3*(m1 + m2 - abs(m1 - m2))/2
let load_margin_mv = 1e3*(@n.xamp.xm4.nsg13_lv_nmos[vds] - @n.xamp.xm4.nsg13_lv_nmos[vdss])
let tail_margin_mv = 1e3*(@n.xamp.xm5.nsg13_lv_pmos[vds] - @n.xamp.xm5.nsg13_lv_pmos[vdss])
echo "pair_margin_mv = $&pair_margin_mv"
echo "load_margin_mv = $&load_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* check the headroom rule, VA + Vsg,in - 4 kT/q - Vgs,load
let vt4 = 4*1.380649e-23*(v(tc) + 273.15)/1.602177e-19
let vsg_in = @n.xamp.xm1.nsg13_lv_pmos[vgs]
let vgs_load = @n.xamp.xm3.nsg13_lv_nmos[vgs]
let headroom_mv = 1e3*(v(va) + vsg_in - vt4 - vgs_load)
echo "vsg_in_v = $&vsg_in"
echo "vgs_load_v = $&vgs_load"
echo "headroom_mv = $&headroom_mv"

* move the margins to the VA design limits, 0.19 V and 0.33 V
* The pair and the rule lose VA one for one, the tail gains it, since the tail current is set by GATE.
let pair_margin_019_mv = pair_margin_mv - 1e3*(v(va) - 0.19)
let headroom_019_mv = headroom_mv - 1e3*(v(va) - 0.19)
let tail_margin_033_mv = tail_margin_mv - 1e3*(0.33 - v(va))
echo "pair_margin_019_mv = $&pair_margin_019_mv"
echo "headroom_019_mv = $&headroom_019_mv"
echo "tail_margin_033_mv = $&tail_margin_033_mv"

* estimate the offset sigma from delvto of the pair and the load
let gm1 = @n.xamp.xm1.nsg13_lv_pmos[gm]
let gm3 = @n.xamp.xm3.nsg13_lv_nmos[gm]
let sigma_pair = 2.2/sqrt(240*1)
let sigma_load = 3.9/sqrt(22*8)
let offset_sigma_mv = sqrt(2*(sigma_pair^2 + (gm3/gm1*sigma_load)^2))
let gm1_us = gm1*1e6
echo "gm1_us = $&gm1_us"
echo "offset_sigma_mv = $&offset_sigma_mv"

echo loop gain
alter @vt[acmag] = 1
ac dec 20 100 100meg
set voltage_plot = $curplot
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 20 100 100meg

* combine both injections, Middlebrook
let tv = -{$voltage_plot}.v(amp)/{$voltage_plot}.v(gate)
let ti = i(vt)/(1 - i(vt))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0
meas ac phase_at_ugf_deg find loop_deg when loop_db=0
meas ac f180_hz when loop_deg=-180
meas ac gain_at_f180_db find loop_db when loop_deg=-180
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_at_ugf_deg
let gain_margin_db = -gain_at_f180_db
let dc_gain_db = loop_db[0]
let dc_phase_deg = loop_deg[0]
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "gain_margin_db = $&gain_margin_db"
echo "dc_gain_db = $&dc_gain_db"
echo "dc_phase_deg = $&dc_phase_deg"

echo noise
noise v(amp) vnin dec 1 100k 1meg 1

* The noise run leaves the integrated plot current, so the spectrum is the one before it.
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let pair = onoise_n.xamp.xm1.nsg13_lv_pmos[0]^2 + onoise_n.xamp.xm2.nsg13_lv_pmos[0]^2
let load = onoise_n.xamp.xm3.nsg13_lv_nmos[0]^2 + onoise_n.xamp.xm4.nsg13_lv_nmos[0]^2
let second = onoise_n.xamp.xm5.nsg13_lv_pmos[0]^2 + onoise_n.xamp.xm6.nsg13_lv_nmos[0]^2 + onoise_n.xamp.xm7.nsg13_lv_pmos[0]^2 + onoise_n.xamp.xrd6.nr1[0]^2
let switches = onoise_n.xamp.xmpd.nsg13_lv_pmos[0]^2 + onoise_n.xamp.xmnpd.nsg13_lv_nmos[0]^2 + onoise_n.xamp.xmf6.nsg13_lv_nmos[0]^2
let nulling = onoise_n.xamp.xrz1.nr1[0]^2 + onoise_n.xamp.xrz2.nr1[0]^2 + onoise_n.xamp.xrz3.nr1[0]^2 + onoise_n.xamp.xrz4.nr1[0]^2 + onoise_n.xamp.xrz5.nr1[0]^2 + onoise_n.xamp.xrz6.nr1[0]^2
let noise_nv = 1e9*sqrt(pair + load + second + switches + nulling)/gain
let noise_pair_nv = 1e9*sqrt(pair)/gain
let noise_load_nv = 1e9*sqrt(load)/gain
let noise_loop_nv = 1e9*inoise_spectrum[0]
echo "noise_nv = $&noise_nv"
echo "noise_pair_nv = $&noise_pair_nv"
echo "noise_load_nv = $&noise_load_nv"
echo "noise_loop_nv = $&noise_loop_nv"
.endc
.end
