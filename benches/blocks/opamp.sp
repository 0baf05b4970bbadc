SCORA op-amp block bench

* supplies
vsup vdd 0 {vdd}
vamp vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vcas vcas 0 {vdd-0.7}

xcore va vb 0 scora_core

* mirror stand-in
xmp1 c1 gate vdd vdd sg13_lv_pmos w=22.8u l=2u ng=4
xmc1 da vcas c1 vdd sg13_lv_pmos w=20u l=1u ng=4
vsa da va 0
xmp2 c2 gate vdd vdd sg13_lv_pmos w=22.8u l=2u ng=4
xmc2 db vcas c2 vdd sg13_lv_pmos w=20u l=1u ng=4
vsb db vb 0
xmpx cx gate vdd vdd sg13_lv_pmos w=159.6u l=2u ng=28
xmcx dx vcas cx vdd sg13_lv_pmos w=140u l=1u ng=28
vload dx 0 0.6

xamp vdda 0 inp va amp pd pdb scora_opamp
vnin inp vb dc 0 ac 0

* loop probe
vt gate amp dc 0 ac 0
it 0 gate dc 0 ac 0

.nodeset v(gate)=0.6 v(amp)=0.6 v(va)=0.25 v(vb)=0.25

.control
op
print v(va) v(vb) v(gate) i(vsa) i(vsb) i(vamp)
show n.xamp.xm1.nsg13_lv_pmos
.endc
.end
