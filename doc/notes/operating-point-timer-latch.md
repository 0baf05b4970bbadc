# Operating points and the filter's timer

With the filter in place, the operating point of the whole circuit at slow_cold often failed every DC method (iteration, gmin stepping and source stepping), and ngspice fell back on its default 10 us transient. That transient starts from zero, so the filter's timer (120 to 200 us) has not run at its end, and the psrr, noise and loop benches measured the outputs on GATE through the bypass, not on the filter. The noise bench's new guard, which refuses an operating point with the filter still bypassed, showed it first (noise bench at slow_cold, working tree before commit ca95b52).

Two aids tried first each helped one case and broke another. A 1 TOhm shunt on every node (rshunt in the configurations' [spice] options, 1 pA a volt) and .nodeset of the timer's nodes at their settled levels made the schematic runs converge, but in the fresh-clone run of commit 13c45e4, with the core and the op-amp extracted, the noise, loop, loop_bypass, psrr and compliance benches at slow_cold again fell back and gave no figure. A nodeset of the timer node alone fixed noise and psrr there and not loop, drift or compliance.

The fix lets the fallback itself land on the right state: every bench with an operating point of the whole circuit sets `optran 1 1 1 100n 400u 0`, so a failed operating point is found by a 400 us transient, past the timer, where the part ends up after release. The nodesets were dropped and the shunt kept. On the tree of commit 11f8e89, extracted, at slow_cold, noise, loop, loop_bypass, psrr and compliance all gave figures (1.35 pA/rtHz, 81.6 deg, 77.4 deg, 35.5 dB, 0.862 V). A fallback costs about 70 s a point, so the compliance bench, whose six operating points all fall back at slow_cold, takes about 7 minutes there. A circuit whose timer has a clear DC solution (a stronger charging path, or a reset that a DC solver finds) would remove the cost, and was not tried.
