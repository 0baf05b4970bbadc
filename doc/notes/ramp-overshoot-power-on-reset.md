# Output peaks on a fast supply ramp

On the 1 us supply ramp the outputs peaked at 80 % (fast_hot) to 155 % (typical) above their final current, measured by the ramp_overshoot bench from the start of the ramp. The 100 us and 2 ms ramps peaked at under 1 %.

GATE stays near 0.3 V while VDD rises, because the op-amp's second stage M6 conducts as soon as its Miller node lifts, and the start-up releases early when its replica sees the large current. The filter does not help here, because until its timer has run the outputs sit on GATE through the bypass. With VDD at 1.2 V and GATE at 0.37 V the sources see 0.8 V and carry 25 uA.

The fix is a power-on reset in the start-up's PD buffer: 3 pF from VDD into 330 kOhm to VSS, whose node POR enters a NOR with the PD pin. A ramp of a few microseconds or faster lifts POR above the NMOS threshold, so the macro is held in power-down with GATE at VDD until about 0.5 us after VDD has settled, and then wakes as it does after PD. A ramp of 100 us lifts POR by about 12 mV and leaves it alone.

| Corner | ramp_overshoot before | after | ramp (settle after the 1 us ramp) after |
|---|---|---|---|
| typical | 155.0 % | 0.72 % | 1.43 us |
| slow_cold | 142.9 % | 0.61 % | 2.21 us |
| fast_hot | 79.8 % | 0.86 % | 0.93 us |

Figures from `signoff sim signoff/scora.toml ramp_overshoot ramp --corner C --schematic` on the working tree after commit 8d4d4be, before and after the reset was added. The worst peak after it is the 100 us ramp's.
