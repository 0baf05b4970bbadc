# Start-up released at a quarter of the current

The first start-up compared the replica node with an inverter built from a 1 um / 1 um NMOS against a weak PMOS. That inverter tripped at about 0.30 V, so the pull-down let go of GATE at about 25 % of the nominal current. In the first whole-circuit wake run at typical the outputs then sat near 2.5 uA for 2 us before the loop pulled them up, and settling took 3.2 us after release.

The cause is the NMOS, which was strong enough to win against the pull-up well below the intended threshold. The fix is a 0.15 um / 4 um NMOS against a 0.15 um / 2 um PMOS, which trips at 0.48 V (fast_hot) to 0.51 V (slow_cold). With the replica at 0.70 V for the nominal 2 uA, release falls at 59 % (slow_cold), 68 % (typical) and 80 % (fast_hot), measured with the core_block bench (GATE swept with the loop broken).

The first figures come from a scratch deck of the whole circuit with a stand-in op-amp, before commit fd50067, and the release fractions from the core_block bench on the tree of commit c967292.
