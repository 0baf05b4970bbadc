* SCORA bandgap core

.subckt scora_core va vb vss

* DT1, centre of the 5 x 5 array
* 140u/0.5u: 9 uA at 64 nA/um puts VA at 0.27 V at 27 C (dtmost table, L 0.5, 30 to 100 nA/um)
* It keeps DT2 at 4.0 kT/q at fast_hot and VA at 0.33 V at slow_cold, the two ends of the window.
xdt1 vss vss va vss sg13_lv_pmos w=140u l=0.5u ng=28

* DT2, the eight units around DT1, same current at 8x lower density
xdt2a vss vss vb1 vss sg13_lv_pmos w=140u l=0.5u ng=28
xdt2b vss vss vb1 vss sg13_lv_pmos w=140u l=0.5u ng=28
xdt2c vss vss vb1 vss sg13_lv_pmos w=140u l=0.5u ng=28
xdt2d vss vss vb1 vss sg13_lv_pmos w=140u l=0.5u ng=28
xdt2e vss vss vb1 vss sg13_lv_pmos w=140u l=0.5u ng=28
xdt2f vss vss vb1 vss sg13_lv_pmos w=140u l=0.5u ng=28
xdt2g vss vss vb1 vss sg13_lv_pmos w=140u l=0.5u ng=28
xdt2h vss vss vb1 vss sg13_lv_pmos w=140u l=0.5u ng=28

* dummy ring, 16 units
xdd1 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd2 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd3 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd4 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd5 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd6 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd7 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd8 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd9 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd10 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd11 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd12 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd13 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd14 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd15 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28
xdd16 vss vss vss vss sg13_lv_pmos w=140u l=0.5u ng=28

* R1, PTAT resistor: 5 units of 1.29 kOhm (rppd 260 Ohm/sq, 4u x 19.84u)
xr1a vb vr11 vss rppd w=4u l=19.84u
xr1b vr11 vr12 vss rppd w=4u l=19.84u
xr1c vr12 vr13 vss rppd w=4u l=19.84u
xr1d vr13 vr14 vss rppd w=4u l=19.84u
xr1e vr14 vb1 vss rppd w=4u l=19.84u

* R2a, CTAT resistor at VA: 19 units
* R2/R1 = 3.8 puts the top of the bow near the middle of the range now that the mirror ratio is flat
xr2a1 va va1 vss rppd w=4u l=19.84u
xr2a2 va1 va2 vss rppd w=4u l=19.84u
xr2a3 va2 va3 vss rppd w=4u l=19.84u
xr2a4 va3 va4 vss rppd w=4u l=19.84u
xr2a5 va4 va5 vss rppd w=4u l=19.84u
xr2a6 va5 va6 vss rppd w=4u l=19.84u
xr2a7 va6 va7 vss rppd w=4u l=19.84u
xr2a8 va7 va8 vss rppd w=4u l=19.84u
xr2a9 va8 va9 vss rppd w=4u l=19.84u
xr2a10 va9 va10 vss rppd w=4u l=19.84u
xr2a11 va10 va11 vss rppd w=4u l=19.84u
xr2a12 va11 va12 vss rppd w=4u l=19.84u
xr2a13 va12 va13 vss rppd w=4u l=19.84u
xr2a14 va13 va14 vss rppd w=4u l=19.84u
xr2a15 va14 va15 vss rppd w=4u l=19.84u
xr2a16 va15 va16 vss rppd w=4u l=19.84u
xr2a17 va16 va17 vss rppd w=4u l=19.84u
xr2a18 va17 va18 vss rppd w=4u l=19.84u
xr2a19 va18 vss vss rppd w=4u l=19.84u

* R2b at VB: 19 units
xr2b1 vb vb2 vss rppd w=4u l=19.84u
xr2b2 vb2 vb3 vss rppd w=4u l=19.84u
xr2b3 vb3 vb4 vss rppd w=4u l=19.84u
xr2b4 vb4 vb5 vss rppd w=4u l=19.84u
xr2b5 vb5 vb6 vss rppd w=4u l=19.84u
xr2b6 vb6 vb7 vss rppd w=4u l=19.84u
xr2b7 vb7 vb8 vss rppd w=4u l=19.84u
xr2b8 vb8 vb9 vss rppd w=4u l=19.84u
xr2b9 vb9 vb10 vss rppd w=4u l=19.84u
xr2b10 vb10 vb11 vss rppd w=4u l=19.84u
xr2b11 vb11 vb12 vss rppd w=4u l=19.84u
xr2b12 vb12 vb13 vss rppd w=4u l=19.84u
xr2b13 vb13 vb14 vss rppd w=4u l=19.84u
xr2b14 vb14 vb15 vss rppd w=4u l=19.84u
xr2b15 vb15 vb16 vss rppd w=4u l=19.84u
xr2b16 vb16 vb17 vss rppd w=4u l=19.84u
xr2b17 vb17 vb18 vss rppd w=4u l=19.84u
xr2b18 vb18 vb19 vss rppd w=4u l=19.84u
xr2b19 vb19 vss vss rppd w=4u l=19.84u

* end dummies of the resistor array
xrd1 vss vss vss rppd w=4u l=19.84u
xrd2 vss vss vss rppd w=4u l=19.84u
.ends scora_core
