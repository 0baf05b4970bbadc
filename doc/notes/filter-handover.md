# Filter bypass and hand-over after release

The filter capacitor must reach GATE's level after every release from power-down and every power-up before the outputs can sit on it, and the loop settles in about 2 us while the filter's own time constant is 48 us. Five arrangements were tried on the way to the design. Each figure comes from the release bench (benches/release.sp, code 1000b) run as a plain deck with the working tree's netlists, schematic, at the named corner.

## A bypass across the filter resistor

The first cut put the outputs on the capacitor's node and closed a bypass across the 410 kOhm while the timer ran. The loop then drives the capacitor through the bypass, and both its stability and its slew suffer.

| Capacitor | Bypass | Phase margin, fast_hot / slow_cold |
|---|---|---|
| 16 pF | ideal short | 42.8 / 47.8 deg |
| 48 pF | ideal short | 31.1 / 35.1 deg |
| 48 pF | 1.5 kOhm | 45.0 / 52.2 deg |
| 48 pF | 3 kOhm | 56.1 / 65.2 deg |
| 110 pF | 1 kOhm | 40.9 / 46.0 deg |
| 110 pF | 2 kOhm | 53.9 / 61.3 deg |

| Capacitor | Bypass | Wake, slow_cold / typical / fast_hot | Largest overshoot |
|---|---|---|---|
| 48 pF | 2.2 kOhm | 3.38 / 2.91 / 2.62 us | 12.6 % |
| 110 pF | 2.2 kOhm | 5.10 / 3.74 / 3.94 us | 7.4 % |

The phase margins come from the loop bench's deck at code 1111b, and the wakes from the release bench with the bypass held closed, both with an ideal resistor and capacitor in a trial copy of the top on commit 6c4d8e9.

GATE waited up to 1.7 us at slow_cold while the start-up's pull-down and M6 charged the capacitor, and raising the start-up's clamp on the Miller node gained only 0.25 us. A capacitor small enough for the loop (16 pF) needs 3 MOhm for the pole and misses the leakage budget by a factor of 6.

## Outputs on GATE while the capacitor charges behind a resistor

The design keeps the outputs on GATE through the bypass during power-down and until the timer has run, and charges the capacitor from GATE through its own resistor. The loop then sees the capacitor only through that resistor, and the outputs wake as fast as GATE does.

| Charging resistor | Wake, slow_cold | Note |
|---|---|---|
| 50 kOhm through the bypass | outputs 50 to 80 % low until the timer | the bypass was too weak at slow_cold to hold the outputs on GATE against the charging current (0.64 V against 0.49 V on GATE) |
| 20 kOhm, own switch | 4.8 us | the charging current (up to 30 uA) slowed GATE's fall |
| 100 kOhm | 2.07 us | |
| 100 kOhm, opened while the start-up pulls down | 2.01 us | 11.1 % overshoot at fast_hot, so not kept |
| 200 kOhm (design) | 1.98 us | the capacitor is within 0.13 mV of GATE when the timer ends |

## The hand-over

The timer first crossed its threshold at a few millivolts per microsecond, so its inverter output crept, and the bypass opened while the capacitor's switch was still barely on. The outputs floated for a moment on 2.5 pF and took the bypass's gate charge, a dip of 1.0 to 1.1 %, enough to move the wake figure to the hand-over at 140 to 180 us. Three changes put the hand-over at -0.3 to +0.3 %: a weak PMOS feeds the timer from its own inverter once it crosses, so the threshold snaps; a slow inverter and a 0.2 pF capacitor open the bypass 25 to 40 ns after the capacitor's switch has closed; and the bypass has equal NMOS and PMOS widths, so that its two gate charges cancel.
