# Operating point in the low-current state

In a 300-sample mismatch run at slow_cold, 44 samples of the opamp_block bench found an operating point with 3.1 uA per branch, VA at 0.16 V and the loop gain at +163 degrees. That point solves the circuit equations, but the loop gain there shows positive feedback, so the circuit cannot rest in it.

The cause was the nodeset, which started GATE at VDD - 0.5 V and VA at 0.25 V. At slow_cold that is below the working current, and the solver settled on the lower crossing of VB and VA. The fix starts GATE at VDD - 0.55 V, VA and VB at 0.3 V and the first-stage output at 0.3 V. All 300 samples then reach the working point at every corner. Any bench that takes its figures from a bare operating point can land on the same state, so check the branch currents it prints.

The figures come from the opamp_block bench during the op-amp's design, on the tree that became commit 9d0ee49.
