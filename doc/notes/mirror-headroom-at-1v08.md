# Mirror headroom at 1.08 V and 85 C

The aim is 50 mV above vdsat for every mirror source and cascode at 1.08 V from -20 to 85 C, at codes 0000b and 1111b, with the outputs at 0.6 V. It is met at every corner's own supply and temperature (the mirror_headroom row, 65 to 83 mV), but not at 1.08 V and 85 C, where the design keeps 45.1 mV (ff, code 1111b, the output base).

The stack has 0.48 V at 1.08 V with the outputs at 0.6 V. The kit's PMOS model puts vdsat near 4.5 kT/q even in weak inversion, so at 85 C the sources need 0.16 V and the cascodes 0.13 V. Two margins of 50 mV leave 0.04 V for the degeneration, which sets the ratios and halves the mirror's noise. The spreads eat the rest: VCAS tracks process to within 15 to 20 mV between ss and ff, and at code 1111b the cascodes carry 35 % more than at 0000b, which moves the sources by 11 mV.

Three attempts, each with the mirror bench at 1.08 V and 85 C (`signoff sim signoff/scora.toml mirror_block --schematic` at slow_cold and fast_hot):

| Attempt | Worst margin at 1.08 V, 85 C | What it cost |
|---|---|---|
| 1. Degeneration 0.12 to 0.07 V, cascodes at gm/ID 22 (90u and 180u), VCAS from a diode at the cascodes' length on a resistor that tracks the degeneration, the resistor set for the best split | 45.1 mV (ff, code 1111b, source); 47.0 and 50.8 mV at ss and tt | noise 4.69 pA/rtHz at fast_hot against 4.54 before; this is the design |
| 2. The VCAS diode at the cascodes' density (10u) with the resistor from 470 to 528u | 47 mV at ss but 42 mV at ff, or the other way round | none; the process spread moved from one corner to the other |
| 3. Sources at 1.5 and 2 times the width | 49 mV at best with the best split | phase margin 58.4 and 53.2 deg at fast_hot, against the 60 aimed at and the row's 55 |

Attempt 1's figures are from the mirror bench in the whole run of commit daa8f2c, with the core and the op-amp extracted, and the others from copies of the working tree before commit 9c439b6. The margin stays in signoff/pending with its best figure. The compliance edge, which is what the outputs see, stays at 0.864 V or higher at every corner.
