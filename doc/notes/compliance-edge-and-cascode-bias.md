# Compliance edge and the cascode bias

The compliance row was meant to catch a slip in the cascode bias. It does not. With 0.07 V of degeneration and the sources at L 2 um, the upper edge of the 1 % band is where the source runs out of drain voltage, at VDD - Vdeg - vdsat of the source less a few tens of mV. A wrong VCAS moves the cascode in or out of saturation, but the degenerated source holds the current through both cases, so the edge barely moves.

Slips tried with the compliance bench at the three corners, schematic netlists of working trees between commits 9c439b6 and ec733a5 (`signoff sim signoff/scora.toml compliance --schematic`), against 0.865 V at slow_cold and at least 0.9 V at typical and fast_hot for the design:

| Slip | Upper edge, slow_cold | Upper edge, typical |
|---|---|---|
| VCAS resistor at the degeneration copy alone (70 kOhm) | 0.824 V | 0.9 V |
| VCAS resistor at 35 kOhm | 0.802 V | 0.883 V |
| VCAS resistor left out | no figure (the sweep does not start from the working point) | 0.847 V |
| VCAS resistor for vdsat alone (200 kOhm) | 0.876 V | 0.9 V |
| VCAS sink copied twice | no figure | 0.881 V |
| VCAS sink copied three times | 0.799 V | 0.874 V |
| output cascode gates on VBP | 0.877 V | 0.9 V |

The first two and the last three rows ran the bench at code 1000b alone, the others at codes 0000b, 1000b and 1111b.

Only the sink copied three times crossed 0.8 V, by 1 mV at one corner, which is no catch to rely on. The planted cascode fault (the resistor sized for vdsat alone) is therefore held by a row on the mirror bench's headroom at the corner, which it drops from 64 to 84 mV to between -14 and 12 mV. The compliance row stays, because it is what an integrator reads.
