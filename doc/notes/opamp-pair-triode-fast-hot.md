# Op-amp input pair in triode at fast_hot

With NMOS loads at gm/ID 10 (12.6 um / 8 um), the load's Vgs was 0.342 V at fast_hot. VA is only 0.194 V there, so the tail sat at 0.428 V and the input pair kept 86 mV of drain voltage against a vdsat near 0.13 V, 43 mV into triode. The core loop's DC gain fell to 33 dB at fast_hot against 63 dB at typical.

The fix moves the loads to gm/ID 15 (41 um / 8 um), whose Vgs is 0.215 V at fast_hot. The pair now keeps 72 mV above vdsat and the load 49 mV, and the loop's DC gain is 51 dB at fast_hot. The wider loads add 0.3 pA/rtHz to the output noise.

The figures come from `signoff sim` runs of the function and loop benches on the working tree before commit 87004e8, and from the opamp_block bench on commit 1195475.
