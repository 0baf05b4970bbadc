# Start-up fault not seen by the settling benches

With the start-up pull-down's footer driven by pd instead of pdb, the start-up never acts in operation. The wake and ramp benches still settle at every corner (wake 1.45 us and ramp 1.35 us at slow_cold), because the circuit leaves its zero-current state without the start-up in those transients. The drift bench, which starts from a bare operating point, rests in the zero-current state at typical with that fault, and its guard refuses the run. The planted fault for the start-up enable is therefore aimed at the drift row. The start-up itself stays in the design, because the zero-current state is an operating point of the circuit, as the drift bench shows.

The figures come from `signoff sim` runs of the wake, ramp and drift benches on the working tree of commit 87004e8 with the fault applied.
