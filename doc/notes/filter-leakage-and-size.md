# Filter resistor and capacitor from the gate leakage

The output bases and segments draw gate current through the filter resistor, and that drop moves every output. The four bases alone drew 0.07 nA at slow_cold, 0.18 nA at typical and 0.49 nA at fast_hot (1 MOhm trial resistor, V(GATEF) - V(GATE) at the operating point, plain deck with the netlists of commit 6c4d8e9 and the bases moved onto the trial line). The segments add about a third, so about 0.7 nA must pass the resistor at fast_hot.

Holding the drop under 0.3 mV at fast_hot sets the resistor at 410 kOhm or less, and a pole at 3.3 kHz then needs 119 pF, built as eight 100 x 100 um plates of cap_cmim with their bottom plates on VDD. A 16 pF capacitor on 3 MOhm would drop about 2 mV. The leakage grows with the bases' gate area, and shortening the bases from L 2 um would raise their flicker noise, which the filter does not cut, and break the one length that the mirror keeps between its masters and copies.

The plates take about 80,000 um2. They can only fit a macro of 0.1 mm2 if they are drawn over other blocks, between Metal5 and TopMetal1, with the VDD plate below as a shield.
