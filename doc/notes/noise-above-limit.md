# Output noise above the 5 pA/rtHz limit

The noise bench reads 6.51 pA/rtHz at typical, 6.07 at slow_cold and 7.23 at fast_hot at code 1111b (5.78, 5.40 and 6.39 at code 1000b), against a limit of 5. This is the first cut as built, and it is the first recorded attempt on this row.

The log of the bench lists each device's share of the noise power at 100 kHz. At fast_hot and code 1111b the core source MP2 gives 4.38 pA/rtHz (37 %), the two op-amp input devices 2.24 each (19 % together), the output source 2.05 (8 %), DT1 1.96 (7 %) and MP1 1.84 (7 %). MP2 splits into channel thermal noise (3.05), flicker noise (2.72) and gate-current shot noise (1.59).

The cause is partly the architecture and partly the kit. A source at VB reaches the output with a gain of Z_B / (Z_B - Z_A), about 1.6, so MP2 counts 1.6 times. The sg13_lv PMOS model has a thermal-noise factor of 1.85, and its gate tunnelling current adds shot noise that grows with gate area, so a larger mirror device trades flicker noise for gate noise.

Worked through from the shares, the options each recover less than needed:

- A mirror at gm/ID 8 instead of 12 (same L) lowers MP2 to about 4.0 pA/rtHz, because flicker noise rises as the area falls, and it costs 60 mV of headroom at slow_cold.
- A mirror at L = 4 um lowers flicker noise and doubles gate-current noise, for no net gain.
- Doubling the op-amp tail lowers the pair's share to about 2.3 pA/rtHz (total about 6.9 at fast_hot), and needs about twice the Miller capacitance for the same loop bandwidth.

Closing the row needs several of these together, or a lower noise gain at VB from a different core ratio. That work belongs to the corner closure, and the row stays in signoff/pending with its figure.
