# False points in the model's op-amp sweep

The model_terms bench at slow_cold stopped with "op-amp at -30 C: output passes 0.5095 V 7 times, once is needed" in the fresh-clone run of commit adfa4af, so the model_noise row had no value there. The model bench sweeps VA - VB of the op-amp, which drives GATE of one mirror copy with its enable, and reads where GATE crosses its working level.

## Cause

At five points near -0.4 mV, where the op-amp's output sits near the top of its range, the DC sweep did not converge from the previous point within ngspice's default 50 iterations. ngspice then fell back on gmin and source stepping, which failed, and its last attempt ended on a false solution with GATE near 0.50 V. The enable had just gained devices in its cascode holds, among them a node between two off PMOS devices. The same sweep with the enable before that change crossed once, although its log also shows failed gmin stepping, so the sweep was already close to the edge. With the pair replaced by one device and no other change, the sweep at -30 C still crossed three times.

## Fix

The enable's pull-up became one device with no floating node between (doc/notes/powerdown-disabled-output.md), and both model benches set `option itl2=500` before their op-amp sweeps, so each point converges from the last one. With both, the sweep of the failing run crosses the working level once at each of the five temperatures (a plain rerun of its deck), and model_terms at slow_cold reads 0.229 % against the 20 % limit (`signoff sim signoff/scora.toml model_terms --corner slow_cold`, extracted, on the tree of commit 0deae57).
