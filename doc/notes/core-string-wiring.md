# Core strings carried 4 to 6 % of their resistance in wiring

An rc extraction of the core drawn by commit a6cae98 put 416 Ohm of wiring in series with R1 (6.4 % of 6.54 kOhm) and 924 and 928 Ohm with R2a and R2b (3.9 % of 23.5 kOhm). Sign-off extracts capacitance only, so no row saw it.

The cause was the channel router of the layout script. Every link between two rppd units went down through single 0.19 um cuts of Via1 and Via2 onto a 0.3 um Metal3 track and back, and vb1 ran about 300 um through both channels before it reached the DT2 drops.

The fix draws every head with a 2 um Metal1 pad and 4 x 8 via arrays, and orders the row so that R2a and R2b sit in pairs mirrored about R1. Every second link of an R2 string then joins two neighbours in Metal1 with no via, the others pass over two units in a Metal2 strap as tall as the pad, and R1 is joined in Metal1 only. The one link of R2b across R1 uses a 2 um Metal3 band, vb1 leaves the last R1 unit on a 3 um Metal3 band that feeds three 2 um Metal2 drops, and va, vb and vss are labelled on the heads that carry their current. The unit order and each net's track are literal tables in the script, which stops on a track that disagrees with the row.

| String | Between the units, before | After | Of it in the heads' contacts | Wiring after | Share after |
|---|---|---|---|---|---|
| R1 | 415.7 Ohm | 16.7 Ohm | 13.6 Ohm | 3.1 Ohm | 0.047 % |
| R2a | 924.2 Ohm | 63.0 Ohm | 49.1 Ohm | 13.9 Ohm | 0.059 % |
| R2b | 928.1 Ohm | 66.5 Ohm | 49.1 Ohm | 17.4 Ohm | 0.074 % |

Note that Magic counts 15 Ohm for each 0.16 um cut of the contact row inside every head of the kit's rppd cell, 1.36 Ohm a head for a 4 um unit. The kit's rppd model already holds that contact in its head term of 35 Ohm um / w, so `scora.wiring` takes it off and reports what is left as the wiring. No drawing outside the cell can lower it, and with it counted the R2 strings could not come under 0.2 %.

The after columns come from `make record-core-rc` on commit 2dcd648, when each R2 string had 18 units, and the before column from the same configuration and script on the layout of commit a6cae98.
