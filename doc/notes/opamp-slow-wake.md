# First-stage output recovery after power-down

In power-down the Miller capacitor holds VDD, because GATE is at VDD and the first-stage output at VSS. When the start-up pulls GATE down, the capacitor drags the first-stage output to about -0.3 V. The output must then climb to about 0.3 V before M6 conducts, and it climbs at about 0.16 V/us, because the core offers only about 20 mV of input near the release point and the diode current flows into the same capacitor. Until then only the start-up and the diode act on GATE.

With a start-up stand-in that pulls 20 uA from GATE until branch A passes 7 uA, the opamp_loop bench settles within 1% in 3.3 us at typical, 3.8 us at slow_cold and 2.9 us at fast_hot. With the real start-up the wake row reads 7.0 us at typical and 3.5 us at fast_hot, and at slow_cold the outputs still swing between 4 and 14 uA at 20 us. The start-up pull-down has no current limit and no hysteresis, so it overshoots GATE, lets go, and fires again when the current falls back below its threshold. Each kick drags the first-stage output down again through the capacitor, and the cycle ends only when that output reaches 0.3 V.

| Change tried in a copy of the whole circuit | Wake after release at typical |
|---|---|
| none | cycles for 6.5 us |
| Cc reduced to 10.8 pF | cycles for 5 us |
| 100 to 300 kOhm from the first-stage output to the load diode | cycles for 4 to 5 us |
| start-up pull-down weakened to 0.15 um / 4 um | no cycling, 4 us |

The fix went into the start-up, whose pull-down is now 0.15 um / 2 um (see the note on the start-up cycling), and the wake row then reads 3.2 to 4.6 us over the three corners. The remaining time is set by the climb of the first-stage output. Any further gain needs that node to start near its working level, which the power-down state at VSS prevents.

The figures come from the opamp_loop and wake benches during the op-amp's design, on the tree that became commit 9d0ee49, and the figures after the start-up fix from the whole run on that commit's tree.
