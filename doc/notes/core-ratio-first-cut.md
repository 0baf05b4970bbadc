# Core resistor ratio placed the peak of the bow at 45 C

With R2/R1 = 4.25 (17 and 4 rppd units) the current bow of the core, run with an ideal loop at typical, peaked at 45 C. The ends of the range then sat unequally below the peak, and the box drift was 100 ppm/C. A single-resistor estimate had suggested 4.25, but the series units add their contact heads, which shifts the ratio.

The fix is 16 units for R2 against 4 for R1, which moves the peak to about 28 C and gives 80 to 88 ppm/C over the three codes in the drift bench at typical, with the unit length set to 23.2 um to bring the branch to 10 uA.

The ratio figures come from ideal-loop runs of the core at typical in a scratch deck, and the drift figures from the drift bench at typical on the tree that became commit fd50067.
