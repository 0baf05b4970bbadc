# Start-up fault and the slow supply ramp

With the start-up pull-down's footer driven by pd instead of pdb, the start-up never acts in operation. The wake bench and the 1 us and 100 us supply ramps still settle at every corner (wake 1.45 us and ramp 1.35 us at slow_cold), because the circuit leaves its zero-current state without the start-up in those transients. A supply ramp of 2 ms gives it no such kick. At slow_cold the outputs then end at 0.47 uA, while the design with its start-up reaches 9.72 uA. At typical the circuit still starts by itself.

Two changes follow. The ramp bench gains the 2 ms ramp, so the startup row shows the start-up doing its work at slow_cold. The function bench runs the same 2 ms ramp beside the power-down release, because its figure is each output's deviation from 10 uA and so fails with a figure, which the fault check counts. A refused guard on the ramp bench gives no value, which the fault check does not count as a catch. The planted start-up fault is therefore aimed at function_corners.

The figures come from `signoff sim` runs of the wake, ramp and a 2 ms ramp deck at slow_cold and typical on the tree of commit 8000949, with and without the fault applied.

This no longer holds for the present design. Without the plate precharge of the Miller capacitor (note on the wake plateau), nothing but the start-up leaves the zero-current state after power-down release, and the planted fault, now on the switch that enables the start-up's threshold inverter, reads 99.2 to 100 % on the function_corners row at every corner (the fault run of signoff/scora.toml on commit daa8f2c).
