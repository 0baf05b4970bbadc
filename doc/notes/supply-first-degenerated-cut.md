# Supply current of the first degenerated cut

The first cut of the degenerated mirror with K = 0.5 drew 77.3 uA at typical against the limit of 80 uA, because its bias copies ran at 1.5 uA and 1.76 uA, its tail at 18.4 uA and its second stage at 11.5 uA. The fix runs the bias copy, the VCAS diode and the op-amp bias diode at 1 uA each, on NMOS mirrors of L = 4 um, and the second stage at 6 uA. Note that the copies carry 3 % less to 17 % more than their diode, because their drains sit 0.3 to 0.5 V higher (finding A3 of the design review). The supply then read 72.1 uA at typical, and 72.8 uA in the whole run of commit 4aa028f, whose tail current is set by the measured bias copies.

The figures come from `signoff sim` runs of the supply bench on the working tree before commit 87004e8.
