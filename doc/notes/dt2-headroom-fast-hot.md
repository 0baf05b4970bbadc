# DT2 keeps 3.5 kT/q at fast_hot

The core_block bench, run at fast_hot (ff, 1.32 V, 85 C, bcs), reads V_DT2 = 108 mV, which is 3.5 kT/q against the 4 kT/q that keeps the DTMOST in its exponential region. At typical the figure is 7.6 kT/q and at slow_cold 12.5 kT/q.

The cause is the DTMOST unit width (120 um at L = 0.5 um), which sets VA at 0.256 V at typical but lets it fall to about 0.18 V at ff and 85 C. The drift bench at fast_hot still reads 70 to 82 ppm/C, so no row is missed. The fix is a narrower unit (about 80 um raises V_DT2 by 15 mV), which also raises VA at slow_cold to about 0.34 V, past the op-amp's design window. It is left to the corner work, together with the op-amp input range.
