# Start-up and loop cycled after power-down release

With a 1 um / 0.5 um pull-down the start-up pulled GATE far enough to give 20 to 25 uA per output, let go, and fired again once the current fell back below its threshold. The outputs were still swinging between 4 and 15 uA at 20 us at slow_cold, and in 10 of the 30 mismatch samples at typical, so the guard refused those runs and the wake and mismatch rows had no figure.

The cause is the op-amp's Miller node, which is held at VSS in power-down. Each strong kick on GATE couples it further down through the 15.6 pF Miller capacitor, and the second stage cannot hold GATE until that node has climbed back to about 0.3 V. The fix is a weak pull-down (0.15 um / 2 um) that carries a few uA, so the start-up holds the branch near its release point while the Miller node recovers, with no overshoot. Settling after release then measured 3.4 us (typical), 4.6 us (slow_cold) and 3.2 us (fast_hot) in a debug deck. Presetting the Miller node high in power-down was tried and dropped, because the input pair then conducts backwards from that node and draws about 117 uA in power-down.

The failing figures come from the whole run on the tree of commit c967292, and the fixed ones from a scratch deck of the whole circuit at the three corners on the tree that became commit 9d0ee49.
