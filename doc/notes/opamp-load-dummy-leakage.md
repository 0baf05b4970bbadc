# Op-amp load dummies leaked from n3 and moved the core's drift

The first cut of the end dummies of the op-amp's NMOS load had VSS on the outer strip and on the gate, so each dummy sat between n3 and VSS with Vgs = 0. The core row then read 106.99 ppm/C at fast_hot against 97.56 ppm/C without dummies, and 60.44 against 68.99 ppm/C at its best corner.

The cause is subthreshold leakage. A 10.25 um by 8 um sg13_lv_nmos with its gate at its source passes a few nA at ff and 85 C. That current leaves the diode side of the mirror only, so it acts as an input offset of the op-amp that grows with temperature.

The fix puts n3 on both sides of each load dummy, with the gate on VSS, so no channel current can flow (xmd3 and xmd4 in the op-amp's schematic). The outer strips are joined to n3 by a Metal2 rail along the bottom of the load, and the dummy gates reach the ground ring in Metal1. The PMOS dummies of the pair keep their gate on their source and the well (tail), and they leak into x far less.

The figures come from `signoff run signoff/scora_core.toml` on the tree that became commit 2dcd648 with the first dummies, `signoff sim signoff/scora_core.toml core --corner fast_hot` on the fixed schematic (97.68 ppm/C), and `signoff run signoff/scora_core.toml --only spec` on commit a6cae98.
