# A disabled output in power-down

With PD high and an output disabled (ENk low), IOUTk sank current from its node held at 0.6 V into VSS: 287 uA per output at fast_hot, 62 uA at typical and 8.0 uA at slow_cold, so the macro drew 1.15 mA in power-down at fast_hot against the specification's 200 nA. The powerdown bench missed it because it held every EN high and read the VDD current alone.

## Cause

In power-down the cascode gate's pull-up runs through a limiter whose gate is on PD, so it is off, and with ENk low the line switch is off too. The cascode gate floated and leaked down to about 0 V. The steering gate sat on its cascode line, which power-down pulls to VSS with VCAS. Both cascodes were on, and the output's node fed VSS through them.

Pulling only the cascode gate to VDD left 182 nA per output at fast_hot, because the steering cascode then held the source node near VSS, and the output cascode's drain junction to its well (on that node) conducted from 0.6 V.

## Fix

In power-down a disabled output has both cascode gates at VDD, and its source node floats between the junction leakages:

| Device, each output | Role |
|---|---|
| NMOS footer on PDB under the steering hold's pull-down, PMOS on PDB across it | the steering hold is a NAND with PDB, so the steering gate goes to VDD through its firm pull-up |
| PMOS on PDB beside the cascode's limiter | the cascode gate goes to VDD while the limiter is off |
| PMOS on PDB from the inverted EN to the cascode hold | the cascode hold is high as soon as the supply allows, so the line switch is off through a supply ramp |

Every added device is 0.15 um wide at 0.13 um, except the 0.6 um footer, which is off in power-down, so their gate current is a few pA. The cascode hold's pull-up was first a PMOS on EN in series with a PMOS on PDB. While running, both were off and the node between them floated, so the single device, which leaves no such node, replaced the pair. With the pair in, the model_terms bench's op-amp sweep at slow_cold landed on a false solution, which took more iterations a point to mend as well (doc/notes/model-opamp-sweep-false-points.md). The enabled outputs keep their power-down state (cascode on its line, steering gate at VDD). The cascode's pull-up node now sits at VDD instead of floating, which takes about 20 nA of gate current off the limiters at fast_hot.

The last row was added after the enable_hold bench showed, in plain decks at slow_cold, a disabled output sourcing up to 1.5 uA for about 300 ns after a 1 us supply ramp: the slow cascode hold still held the line switch on when the power-on reset let go, and the cascode's gate followed its line.

## Results

| Bench, schematic | Before | After |
|---|---|---|
| powerdown at fast_hot, idd_na, worst of EN 1111 and 0000, from a working circuit, after a supply ramp with PD high, and settled | 1.15 mA | 173.6 nA (174.2 nA with the core and op-amp extracted, commit 0deae57) |

The enable_hold bench holds EN0 low through a PD release and through supply ramps of 1 us and 100 us with PD low, and reads IOUT0 from the release, or from VDD at half its final value on a ramp. Before the fix the disabled output sank 287 uA, 62 uA and 8.5 uA after release at fast_hot, typical and slow_cold (plain decks of the bench's first case). After it:

| Corner | Release: peak, back under 1 % after | 1 us ramp: peak, back under 1 % after | 100 us ramp: peak |
|---|---|---|---|
| fast_hot | 2.1 uA, 41 ns | 1.6 uA, 520 ns | 5.4 nA |
| typical | 1.4 uA, 37 ns | 2.9 uA, 654 ns | 2.2 nA |
| slow_cold | 0.75 uA, 47 ns | 1.5 uA, 852 ns | 1.8 nA |

On the 1 us ramp VDD reaches half its final value 500 ns before its end, so the output is back under 1 % 20 to 350 ns after VDD has settled, at the power-on reset's release.

The remaining spike is displacement current. In power-down the disabled output's source node floats up to about 1.2 V at fast_hot, and on release the steering cascode pulls it down by about 1 V within some 40 ns, so about 25 fC crosses the output cascode's drain junction into the output node. Holding the cascode gate at VDD for some 200 ns after release (a slow copy of PDB on the cascode's PD pull-up) held that gate above 1.1 V and left the peak at 1.6 uA at fast_hot, so it was not kept. A 0.15 um PMOS diode switched from the source node to VSS in power-down, to hold that node near its level after release, held it at 0.2 V, drew 24 nA from each disabled output's node at fast_hot through the cascode's drain junction and made the spike 10 uA for 129 ns, so it was not kept either. Slowing the steering gate's fall would slow the enable's make-before-break swap as well. The spike stands in signoff/pending.

The bench figures are `signoff sim signoff/scora.toml powerdown --corner fast_hot --schematic` and `signoff sim signoff/scora.toml enable_hold --corner CORNER --schematic` on the circuit of commit 607cfab (before the fix) and of commit 69c14aa (with it); enable_hold at slow_cold read the same again on commit 0deae57. The two attempts were plain decks of the same netlists at the three corners. With the fix the enable bench at slow_cold reads 0.398 us off, 0.412 us on and 0.123 % on the other outputs (0.127 % before), and the wake bench 2.116 us at slow_cold and 1.001 us at fast_hot, as before (schematic).
