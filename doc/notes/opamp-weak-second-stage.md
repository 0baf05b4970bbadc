# Loop unstable with a one-finger second stage

To free current for the input pair, a first variant gave the tail six mirror-unit fingers (15 uA) and the second-stage diode one finger (2.5 uA). The opamp_block bench then read a negative phase margin at typical and slow_cold with the first 7 pF Miller capacitor, and no pair of Cc from 7 to 22 pF and Rz from 0 to 66 kOhm gave 60 degrees at all three corners.

The cause is the small second-stage transconductance. With 2.5 uA, gm6 is about 30 uS, so the right-half-plane zero gm6/Cc sits close to the loop's unity-gain frequency, and a nulling resistor of 1/gm6 is large enough to flatten the loop gain above the Rz Cc corner. The output pole at GATE, set by gm6 and the diode against about 5 pF, is also near 1.5 MHz.

The fix is a five-finger tail (12.5 uA) and a two-finger diode (5 uA), with Cc = 15.6 pF and Rz = 18 kOhm. The loop then reads 75, 89 and 65 degrees at typical, slow_cold and fast_hot.

The figures come from the opamp_block bench during the op-amp's design, on the tree that became commit 9d0ee49.
