# Supply current of the first degenerated cut

The first cut of the degenerated mirror with K = 0.5 drew 77.3 uA at typical against the limit of 80 uA, because its bias copies ran at 1.5 uA and 1.76 uA, its tail at 18.4 uA and its second stage at 11.5 uA. The fix runs the bias copy, the VCAS diode and the op-amp bias diode at 1 uA each, on NMOS mirrors of L = 4 um so that the copies stay within 3 % of each other at any drain voltage, and the second stage at 6 uA. The supply now reads 72.1 uA at typical.

The figures come from `signoff sim` runs of the supply bench on the working tree before commit 87004e8.
