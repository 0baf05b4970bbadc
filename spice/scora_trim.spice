* SCORA trim pin buffers

.subckt scora_trim vdd vss pdb trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3

* select lines, NAND of each pin with PDB, a low line switches its segments in
* In power-down every line is high, so no segment switch holds VDD across its gate.
* The NMOS devices are narrow and minimum length because they have VDD across them in one state.
xip0 sel0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiq0 sel0 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin0 sel0 trim0 sn0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xim0 sn0 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip1 sel1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiq1 sel1 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin1 sel1 trim1 sn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xim1 sn1 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip2 sel2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiq2 sel2 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin2 sel2 trim2 sn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xim2 sn2 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip3 sel3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiq3 sel3 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin3 sel3 trim3 sn3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xim3 sn3 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends scora_trim
