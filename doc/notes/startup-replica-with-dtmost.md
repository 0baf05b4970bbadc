# Start-up replica with a DTMOST moved its release point with temperature

The replica first fed its 2 uA into a rppd resistor in series with one DTMOST unit. The DTMOST voltage falls by about 1.5 mV/K while the threshold inverter's trip point stays within 30 mV over temperature. Worked through at typical, the release point moved from about 60 % of the nominal current at -20 C to 85 % at 85 C, and past 100 % at ff with bcs resistors, where the pull-down would have fought the op-amp for ever.

The fix drops the DTMOST. The replica node is now 2 uA into 350 kOhm of rppd alone, which is flat over temperature to the rppd TC1 of 170 ppm/K, so the release fraction depends only on the trip point against 0.70 V. Note that this departs from a strict replica of branch A. Its release still lies inside the 60 to 85 % window at typical and fast_hot, and at 59 % at slow_cold.

The trip points come from a scratch sweep of the threshold inverter at tt, ss and ff and -20, 27 and 85 C, before commit fd50067, and the release fractions were worked by hand from them.
