# Start-up fault not seen by the settling benches

With the start-up pull-down's footer driven by pd instead of pdb, the start-up never acts in operation. The wake and ramp benches still settle at every corner (wake 1.45 us and ramp 1.35 us at slow_cold), because the circuit leaves its zero-current state without the start-up in those transients. On the schematic op-amp the drift bench, which starts from a bare operating point, rested in the zero-current state at typical with that fault. With both blocks extracted it found the working point, so the fault check reported no row moved. A refused guard gives no value either way, which the fault check does not count as a catch. The fault therefore stays planted and uncaught, and is listed in signoff/pending. The start-up itself stays in the design, because the zero-current state is an operating point of the circuit.

The figures come from `signoff sim` runs of the wake, ramp and drift benches on the working tree of commit 87004e8 with the fault applied, and from the faults check of a whole run on commit 206b814.
