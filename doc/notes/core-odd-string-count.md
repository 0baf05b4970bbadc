# Core layout stopped on the 19-unit R2 strings

Once R2a and R2b grew to 19 rppd units each, the layout script stopped in its own check, because its row held 18 units of each string. The drawn core therefore no longer matched the schematic.

With an odd count, an R2 string ends at the top of the row, and the halves of the row can no longer be mirror images about R1 with each string holding the same number of units on both sides. The row now has 19 R2 units on each side of R1, and the right half is the left half mirrored with R2a and R2b swapped. The centroids of R2a, R2b and R1 then all fall on the centre of the row. The unit positions of R2a on the left sum to 95 of the 190 distances from R1, which is what this needs.

R2a then crosses R1 on a top link, which keeps the Metal2 strap of the top band 0. R2b crosses on a bottom link, where the Metal2 and Metal3 landing of the vb head on the first R1 unit blocks band 0. That link is given a Metal2 band 1 below the bottom heads. The vss strap moved to the top band 0, from the last units of both R2 strings at the right end to the ring, and the vss label is placed on the head of the last R2a unit. The top band that carried the old R2b crossing was removed, so vb1 and va moved down one band each.

After the fix, `signoff run signoff/scora_core.toml` on commit 8c71382 ended in SIGNOFF PASS, and `make record-core-rc` read 0.046, 0.056 and 0.072 % of wiring on R1, R2a and R2b (records/README.md).
