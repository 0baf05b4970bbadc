# Regenerative bias loop at fast_hot

The op-amp is biased from its own output. GATE drives the tail source and the second-stage diode, and the load and M6 are sized so that M6 sinks exactly the diode current at any GATE level. The loop from GATE through the tail, the load and M6 back to GATE then has a gain of almost exactly one.

At fast_hot that gain was slightly above one. M6 has about 0.9 V across it against 0.24 V on the load, so it runs 14 mV below the load's Vgs and at a higher gm/ID. The GATE loop gain from the opamp_block bench started at -180 degrees at 100 Hz, with a right-half-plane pole near 300 Hz. The closed loop was still stable, but the project's phase-margin measure refuses a loop gain that is negative at its lowest frequency, so the loop row would have failed.

The fix is a 1.6 kOhm rppd under M6, which lowers gm6 by about 10%. The loop gain now starts between -1 and -4 degrees at every corner, and within 22 degrees in 300 mismatch samples at each corner. It also cancels most of the systematic offset, which is now below 0.12 mV at every corner.

The figures come from the opamp_block bench during the op-amp's design, on the tree that became commit 9d0ee49.
