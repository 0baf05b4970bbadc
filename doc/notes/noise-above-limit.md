# Output noise above the 5 pA/rtHz limit

The noise bench reads 6.66 pA/rtHz at typical, 6.21 at slow_cold and 7.38 at fast_hot at code 1111b (5.91, 5.53 and 6.52 at code 1000b), against a limit of 5, in the CI run of commit cd96ab2. This is the first cut as built, and it is the first recorded attempt on this row.

The log of the bench lists each device's share of the noise power at 100 kHz. In the whole run on the tree of commit 5910a09, at fast_hot and code 1111b the core source MP2 gives 4.52 pA/rtHz (38 %), DT1 2.19 (9 %), the two op-amp input devices 2.18 each (17 % together), the output source 2.06 (8 %) and MP1 1.96 (7 %). MP2 splits into channel thermal noise (3.14), flicker noise (2.82) and gate-current shot noise (1.63).

The cause is partly the architecture and partly the kit. A source at VB reaches the output with a gain of Z_B / (Z_B - Z_A), about 1.6, so MP2 counts 1.6 times. The sg13_lv PMOS model has a thermal-noise factor of 1.85, and its gate tunnelling current adds shot noise that grows with gate area, so a larger mirror device trades flicker noise for gate noise.

Worked through from the shares, the options each recover less than needed:

- A mirror at gm/ID 8 instead of 12 (same L) lowers MP2 to about 4.0 pA/rtHz, because flicker noise rises as the area falls, and it costs 60 mV of headroom at slow_cold.
- A mirror at L = 4 um lowers flicker noise and doubles gate-current noise, for no net gain.
- Doubling the op-amp tail lowers the pair's share to about 2.3 pA/rtHz (total about 7.0 at fast_hot), and needs about twice the Miller capacitance for the same loop bandwidth.

Closing the row needs several of these together, or a lower noise gain at VB from a different core ratio. That work belongs to the corner closure, and the row stays in signoff/pending with its figure.

Running the core branches at 20 uA with the outputs at half their ratio would halve the noise power of MP1, MP2, DT1 and R1 at the output, and leave the op-amp's share as it is. Worked from the shares of attempt 2, that gives about 6.2 pA/rtHz at fast_hot on its own, for about 20 uA more supply current. The further attempts are recorded in records/noise.
