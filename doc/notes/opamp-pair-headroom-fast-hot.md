# Input pair in triode at fast_hot

With the load at gm/ID 10 (10 um / 8 um per side) the opamp_block bench read a pair margin (vds - vdsat) of -3 mV at fast_hot. Widening the pair for noise lowered its Vsg to 0.23 V and the margin fell to -56 mV, with the loop gain down to 25 dB.

The cause is the low common-mode level. The core puts VA at 0.176 V at fast_hot, which is below the 0.19 V that the op-amp was meant to see, and a PMOS pair near weak inversion leaves its drains only VA + Vsg,in above VSS. The NMOS load must sit below that by at least 4 kT/q.

The fix is a wider load, 22 um / 8 um at gm/ID 14, whose Vgs is 0.24 V at fast_hot. The pair now keeps 19 mV at VA = 0.176 V and 33 mV when moved to VA = 0.19 V. The wider load adds about 0.3 nV/rtHz at the input.

The figures come from the opamp_block bench during the op-amp's design, on the tree that became commit 9d0ee49.
