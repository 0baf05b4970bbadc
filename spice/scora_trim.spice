* SCORA trim pin buffers

.subckt scora_trim vdd vss trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3

* pin inverters, a low select line switches the segments in
* The NMOS devices are narrow and minimum length because each has VDD across it when its pin is low.
xip0 sel0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin0 sel0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip1 sel1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin1 sel1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip2 sel2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin2 sel2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip3 sel3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin3 sel3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends scora_trim
