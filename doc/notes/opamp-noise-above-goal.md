# Op-amp input noise above its goal

The opamp_block bench reads 18.3 nV/rtHz at 100 kHz at typical and 21.6 nV/rtHz at fast_hot, against goals of 15 and 20. The input pair gives 16.1 nV/rtHz and the NMOS load 8.4 nV/rtHz at typical, flicker included.

The cause is the kit's PMOS thermal noise. The sg13_lv PMOS model sets fnto = 1.85, where the NMOS model has 1.0, so a PMOS pair needs about 1.85 times the transconductance that the usual 4kT(2/3)/gm estimate asks for. At 6.5 uA per side and gm/ID 28 the pair alone stays above 15 nV/rtHz, and the op-amp's budget of 20 uA leaves no current for a larger tail once the second stage has its 5 uA.

The pair was widened to 240 um / 1 um, which brings it close to the weak-inversion limit and keeps flicker noise small, and the load runs at the lowest gm/ID that the fast_hot headroom allows. No fix inside 20 uA was found. You can reach about 15 nV/rtHz with a tail near 20 uA, which puts the op-amp near 25 uA. At the output the op-amp then contributes about 2.5 pA/rtHz instead of the planned 2.0.

The figures come from the opamp_block bench during the op-amp's design, on the tree that became commit 9d0ee49.
