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

The last one left a fault of its own. With Cc wholly empty at release, x jumped to 0.45 V against a working level of 0.23 V, M6 pulled GATE far down, and the outputs overshot to about 4 times their final current at fast_hot and at ff, -20 C, 1.32 V. The design therefore splits the precharge between Cc's two plates. Plate 1 is switched and held empty in power-down, and plate 2 stays on x and holds VDD there. On release the two halves cancel and x starts near its working level.

| Precharge | Wake at slow_cold | Largest overshoot over six corners |
|---|---|---|
| Cc charged to VDD (first cut) | 2.87 us | not measured over these corners |
| Cc empty | 1.31 us | 306 % (ff, -20 C, 1.32 V) |
| plate 1 empty, plate 2 charged to VDD | 1.97 us | 24 % (ff, -20 C, 1.32 V) |

The minimum-length switch has VDD across it in power-down and leaks a few nA.

The figures come from `signoff sim` runs of the wake, loop and powerdown benches on the working tree before commit 87004e8, and the overshoot column from runs at typical, slow_cold, fast_hot, ff at -20 C and 1.32 V, ss at 85 C and 1.08 V, and tt at -20 C and 1.08 V, with the op-amp from its schematic: Cc empty on the netlists of commit 5fa8114, the split precharge on those of commit 6158304.
