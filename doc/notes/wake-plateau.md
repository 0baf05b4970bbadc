# Wake plateau after power-down release

After power-down release every output sat at 55 to 70 % of its final current for 1 to 1.5 us. In power-down the Miller capacitor held VDD, because GATE was at VDD and the first-stage output x at VSS. When the start-up pulled GATE down by about 0.65 V at release, the capacitor dragged x to -0.28 V. M6 stays off until x is back near 0.33 V, so only the weak start-up pull-down moved GATE, and x climbed at about 0.27 V/us on the difference of the pair currents. With the degenerated design at slow_cold this held the output at 5.2 uA from 3.1 to 4.3 us, and the wake row read 2.87 us.

Four fixes were tried in copies of the whole circuit, at the three corners:

| Change | Wake at slow_cold | What else moved |
|---|---|---|
| NMOS clamp from n3 to x | 2.87 us | nothing, because it clamps x only at n3 - Vth, about -0.15 V |
| x held at VDD in power-down | 1.95 us | a current path from x through the input pair into M3 in power-down |
| switch between Cc and GATE (1 um / 0.13 um NMOS and PMOS), Cc held empty | 1.56 us | phase margin 27.5 degrees at slow_cold, from the switch's resistance |
| the same switch at 16 um / 0.4 um | 1.28 us | power-down current 386 nA at fast_hot, 306 nA of it through the NMOS switch |
| switch between x and Cc (2 um / 0.13 um NMOS), Cc's plate held at VDD | 1.31 us | power-down current 79 nA at fast_hot, phase margin at least 70 degrees |

The last one is in the design. Cc is held empty in power-down with both plates at VDD. On release the switch closes and Cc shares its charge with x, which lifts x to its working level at once. The minimum-length switch has VDD across it in power-down and leaks a few nA.

The figures come from `signoff sim` runs of the wake, loop and powerdown benches on the working tree before commit 87004e8.
