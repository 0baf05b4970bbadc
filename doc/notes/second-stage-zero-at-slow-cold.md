# Second-stage zero under the crossover at slow_cold

Moving the mirror to 0.07 V of degeneration at L 2 um raised the loop gain and loaded GATE with more gate area, and the phase margin fell to 53 deg at fast_hot. M6 and M7 were raised from 6 to 10 uA for a higher GATE pole, which brought fast_hot back to 71 deg but dropped slow_cold to 47.9 deg. The crossover at slow_cold had moved to 5 MHz, and the 12 kOhm nulling resistor, sized for 1/gm6 of a 6 uA stage, now put a left-half-plane zero near 2.3 MHz, under the crossover, which lifted the gain there.

Three units of the nulling resistor (9 kOhm, about 1.3/gm6) give 66 to 68 deg at the three corners without a larger Cc. A 12.2 pF Cc with 9 kOhm gave 74 to 77 deg but slowed the wake to 2.07 us at slow_cold, and a larger Cc with 12 kOhm only reached 55 deg.

The figures come from the loop bench with `--schematic` in copies of the working tree before commit 9c439b6.
