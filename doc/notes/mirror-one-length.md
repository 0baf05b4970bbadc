# Mirror masters and copies at one length

The core sources MP1 and MP2 were at L 2 um and the output bases at L 1 um, so the ratio of output to branch rose by 0.6 to 0.8 % over -20 to 85 C and hid part of the core's bow. Every source on GATE and on the G lines is now at L 2 um at the same density (0.24 uA/um): MP1 and MP2 82.8u, the output bases 35.2u, the trim segments 0.83u to 6.62u, the bias copy 4.14u and the start-up replica 8.28u. The core bench reads the branch currents through ammeters between the cascodes and the core, and logs the ratio of IOUT0 to branch A, which now moves by 0.027 to 0.035 % over temperature (core bench with `--schematic` at the three corners on commit ec733a5).

With the ratio flat the core's own bow showed, and the drift read 104 to 116 ppm/C against the stretch of 100. R2a and R2b went from 18 to 19 units, which moves the top of the bow from 15 to 23 C to the middle of the range, and the unit went back to 19.84 um to hold the untrimmed current within 3.6 % of 10.1 uA at code 1000b. The drift bench then reads 74.9 ppm/C at typical, 59.4 at slow_cold and 95.6 at fast_hot, on the schematic netlists of commit 9d30077.

The longer outputs cost phase margin, because GATE carries 1.5 times the gate area, and the lower degeneration of the note on the headroom bootstraps less of it. The second stage went to 10 uA to pay for it (note on the second-stage zero). Their flicker noise falls by four, which about pays for the lower degeneration in the noise figure.
