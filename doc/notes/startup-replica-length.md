# Start-up replica left at the old length

When the mirror sources moved to L 2 um and 0.07 V of degeneration, the start-up's replica stayed at 4.14u/1u on 60 kOhm. At the same GATE it carried about 30 % less than its share of the branch, so the start-up never saw its release point and kept pulling GATE down in operation. The loop bench read a loop gain of 0.33 at 100 Hz at fast_hot, and the outputs sat 14 % high.

The replica is now a copy of the mirror's unit, 8.28u/2u on 35 kOhm (0.07 V at 2 uA), and the core_block bench releases at 57 to 82 % of the final current over ss, tt and ff at -20, 27 and 85 C and 1.08 and 1.32 V.

The figures come from the loop and core_block benches with `--schematic` on the working tree before commit 9c439b6.
