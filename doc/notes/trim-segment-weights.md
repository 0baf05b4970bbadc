# Trim segments carried more than their weight

The first cut drew each trim segment at the width of its share of the base source (0.456, 0.912, 1.824 and 3.648 um at L = 2 um). In a scan of the codes at typical and 27 C the bit weights came out as 0.249, 0.460, 0.856 and 1.624 uA against 0.202, 0.404, 0.807 and 1.614 uA designed, so the step from code 0111b to 1000b was 0.6 % instead of 2 %.

The cause is the inverse narrow-width effect of the kit's PMOS. A single 0.456 um finger carries 24 % more current per um than the 4.845 um fingers of the base at tt (15 % at ss, 34 % at ff). The fix sets the segment widths by simulation against the base at tt, 27 C, to 0.36, 0.78, 1.69 and 3.585 um. What is left of the corner spread moves the 2-unit segment by about 8 % of its weight, which is 0.16 % of the output.

The bit weights come from a code scan with the trim bench on the tree that became commit 9d0ee49, and the widths from a scratch sweep of single devices against the base at tt, ss and ff.
