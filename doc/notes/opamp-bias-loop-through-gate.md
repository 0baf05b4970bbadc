# Op-amp tail on GATE against a load on VCAS

The first Miller two-stage took its tail from GATE, degenerated like the mirror, and its second-stage load from VCAS. The two paths from GATE into the second stage were meant to cancel, the tail through M6 and the load directly. They do not cancel inside the op-amp. The tail path closes on the op-amp's own output with a gain of about 50, while the load's path runs through the mirror block. The loop bench, broken between the op-amp output and GATE, read a loop gain of -8.7 at 100 Hz at fast_hot, so no phase margin could be measured.

The fix is a bias diode of its own (VBP) in the mirror block, a degenerated PMOS fed from the 1 uA copy of GATE. The tail and the second-stage load are both copies of that diode, so a change of VBP moves M6 and M7 alike. The op-amp block bench breaks the bias line and reads the bias loop's gain at 0.001 to 0.002 at DC and at most 0.25 at any frequency, at the three corners and at codes 0000b and 1111b.

The figures come from `signoff sim` runs of the loop bench on the working tree before commit 87004e8, and from the opamp_block bench on commit 1195475.
