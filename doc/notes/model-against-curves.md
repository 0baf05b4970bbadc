# Model against the circuit's curves

The first model of the output current compared only its box drift with the circuit's, and read 6 to 24 ppm/C of difference over the three corners on commit 3dd2684. Compared as curves, it was far off. It left out the mirror, so its curve sat at the core's 20.4 uA against the circuit's 10.0 uA, and the ratio of the two moved by 0.4 % from -20 to 85 C. The row could not see this, because two curves of very different shape can share a box drift (finding R7 of the design review).

Three causes were found by comparing the closed-loop branch currents, VA - VB and the output of the whole circuit at typical, sensed through 0 V sources between the mirror and the core in an ngspice deck of its own on the netlists of the whole run of commit 3dd2684:

| Cause | Size over -20 to 85 C | Fix |
|---|---|---|
| Mirror ratio left out. It is 0.4907 at -20 C and 0.4940 at 85 C at code 1000b, against a nominal 0.505, because the output bases (17.6u/1u) and MP1, MP2 (82.8u/2u) have different lengths under their degeneration | 0.67 % | r(T, code) fitted from the mirror block swept in GATE, bit by bit |
| One slope factor n for the DTMOST law over every temperature and current | 0.18 % bow in the core current | ln I quadratic in V at each temperature, fitted on DT1 alone, its coefficients cubic in T |
| Op-amp offset entered with the wrong sign. A positive VA - VB lowers the branch current by (VA - VB) / (Z_B - Z_A) | 0.22 to 0.27 mV, 0.3 % | sign corrected, and the offset with the finite gain fitted from the op-amp swept in VA - VB |

With these, the box drift of the difference of the curves reads 1.9 ppm/C at typical at codes 0000b, 1000b and 1111b, from `signoff sim` of the model bench on the tree of commit 2eee567. The model keeps the design's unit counts (eight DT2 units, R1 of 5 and R2 of 18 rppd units at the time, 19 since the bow was recentred), so a drawn core that differs from them moves the figure. With one DT2 unit left as a dummy it reads 109 ppm/C.

The mismatch term first came from 30 samples of the blocks. Two such runs at typical, which differed only in which blocks shared a deck and so in how the draws fell on the devices, read 0.481 % and 0.405 %, while the whole circuit reads 0.450 % over 30 samples and 0.527 % over 300. With 100 block samples the term reads 0.459 % at typical, and the bench now takes 100.
