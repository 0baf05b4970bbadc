# Power-down current from gate current

With the filter, the leg switches and the enable in place, the powerdown bench read 334 nA at fast_hot against the specification's 200 nA, where the design before them read 86 nA.

The cause is gate current, not channel leakage. A device that is on with VDD across its gate draws about 0.6 nA per um2 of gate at ff and 85 C. The leg switches of the core sources (200 um x 0.5 um each) and of the output bases (85 um x 0.5 um) had their gates on VSS, so in power-down, with VDD on their channels, they drew about 215 nA, and the segment switches of a code of 1111b another 35 nA. Lengthening the enable's hold inverters made it worse (251 nA), which is how gate current was told from channel leakage.

| Change | powerdown bench, fast_hot |
|---|---|
| filter, leg switches and first enable | 334 nA |
| leg switches of the core sources and bases on PD, trim select lines a NAND with PDB | 127 nA |
| per-output cascode lines and make-before-break enable | 243 nA |
| enable limiters on PD | 223 nA |
| every long enable device at 0.15 um, same W/L | 194 nA |
| a disabled output's cascode gates held at VDD in power-down, and the output nodes counted | 173.6 nA |

The first row is the whole run on commit 8d4d4be, the second and third `signoff sim ... powerdown --corner fast_hot --schematic` on the working tree before commits ca95b52 and ccd4eac, the next two an operating point with PD high in a plain deck of the same netlists, then the powerdown bench again on commit ccd4eac, and the last the powerdown bench with every EN state, schematic, on the circuit of commit 69c14aa (doc/notes/powerdown-disabled-output.md). The cascode pull-up nodes that floated in power-down now sit at VDD, which took about 20 nA of gate current off the enable's limiters. The margin left is 13 %, and any further device that is on in power-down must still have its gate area counted.
