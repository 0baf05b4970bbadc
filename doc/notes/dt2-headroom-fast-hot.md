# DT2 kept only 3.5 kT/q at fast_hot

With DTMOST units of 120 um / 0.5 um, the core_block bench read V_DT2 = 108 mV at fast_hot (ff, 1.32 V, 85 C, bcs), which is 3.5 kT/q against the 4 kT/q that keeps the DTMOST in its exponential region. VA was 0.176 V there, below the 0.19 V floor of the op-amp's input range. No row failed on it, but the drift at fast_hot was the worst of the three corners.

The cause is the DTMOST density. A wide unit runs at a low current density, which puts its voltage low, and at ff and 85 C it fell out of the window. The fix narrows each unit to 70 um (ng = 14), which raises V_DT by about 15 mV. Since that also raises VA and so the CTAT current, R2 went from 16 to 15 units and the rppd unit from 23.2 um to 24.8 um long, to put the bow's peak near 30 C and the branch back at 10 uA. The core_block bench now reads 4.0 kT/q at fast_hot, and the opamp_block bench reads VA = 0.194 V at fast_hot and 0.332 V at slow_cold, so slow_cold sits 2 mV above the top of the window, with 213 mV of tail margin left in the op-amp. The drift bench reads 64 to 83 ppm/C over the three corners, against 70 to 127 before.

The figures before the fix come from the core_block bench on the tree of commit c967292, and those after it from the core_block, opamp_block and drift benches on the tree of commit 5910a09.
