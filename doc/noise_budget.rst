Noise budget
============

The output noise of SCORA at 100 kHz is set by the op-amp's input stage, the core, and the degenerated mirror sources. The worst case of the noise row is fast_hot (ff, 1.32 V, 85 C, bcs passives) at code 1111b, where IOUT0 carries 11.5 uA, and this budget is written for it. The noise row reads 4.69 pA/rtHz there, 6 % below the specification's limit of 5 pA/rtHz.

Architecture
------------

Three choices keep the total under the limit:

- Every PMOS source on GATE or a G line has its own rppd to VDD, sized to drop 0.07 V at its nominal current. A degenerated source's noise current tends to that of its resistor, sqrt(4kT/Rs), and its flicker noise falls by (1 + gm Rs) squared. The drop was 0.12 V until the output stack needed the headroom (design review finding R13), which raised the mirror's shares by about a quarter in power.
- Every mirror source is at L 2 um. The outputs were at L 1 um, and their flicker noise fell by four when they joined MP1 and MP2 at one length (finding R12), which pays back most of what the lower degeneration cost.
- The core branches run at 20 uA against 10 uA at the output (K = 0.5), and the op-amp is a Miller two-stage with a tail of 17 to 21 uA and NMOS loads at gm/ID 15 and L 8 um.

Noise gains
-----------

A noise current at VB or VA reaches the output through the loop, which holds VA equal to VB. With K r = 0.575 at code 1111b and the fast_hot values R1 = 5.8 kOhm, R2 = 22 kOhm and a DTMOST slope resistance r_d = n kT/q / I_ptat = 3.4 kOhm:

===========================  ========================================  =============
Source                       Gain to IOUT0                             Value
===========================  ========================================  =============
current at VB (MP2, R1)      K r Z_B / (Z_B - Z_A)                     1.04
current at VA (MP1, DT1)     K r Z_A / (Z_B - Z_A)                     0.46
op-amp input voltage         K r / (Z_B - Z_A)                         160 uA/V
output source and segments   1                                         1
===========================  ========================================  =============

Here Z_B = R2 || (R1 + r_d) = 6.5 kOhm and Z_A = R2 || r_d = 2.9 kOhm.

Device shares
-------------

Each share is the root of the sum of a device's terms (channel, flicker and gate current, or a resistor's thermal noise) in .noise of the whole circuit at fast_hot and code 1111b, with every block from its schematic, from `signoff sim signoff/scora.toml noise --corner fast_hot --schematic` on commit 181867f. The headroom column is vds - vdsat at slow_cold and code 1111b from the mirror bench in the whole run named in the README.

==============================  =============  ===================
Device                          .noise         Headroom slow_cold
                                (pA/rtHz)      (mV)
==============================  =============  ===================
op-amp pair M1, M2              2.58
MP2 and its 3.5 kOhm            2.06           89
DT1 (shot noise)                1.55
op-amp loads M3, M4             1.36
output 0 base MO0 and 8.2 kOhm  1.32           83
R1, five units                  1.28
R2a and R2b                     1.04
DT2, eight units                0.91
MP1 and its 3.5 kOhm            0.89           89
segments of output 0            0.79           83
cascodes, bias and switches     0.35           103 (MK0)
**Total**                       **4.69**
==============================  =============  ===================

The op-amp's pair and the core source MP2 are the largest shares. Every share but the output's own base and segments reaches all four outputs through GATE, so the outputs' noise is strongly correlated.

Levers not taken
----------------

- A longer input pair (L = 2 um) lowers its flicker noise but raises its gate-current noise by more, and read 4.57 pA/rtHz on the first degenerated design.
- A larger degeneration drop lowers the mirror's shares, and takes the output stack's headroom at 1.08 V (doc/notes/mirror-headroom-at-1v08.md).
- A larger tail current lowers the pair's white noise as 1/sqrt(I), and the supply row, at 75.4 uA at typical against 80 uA, leaves little room for it.
- A low-pass between GATE and the outputs' gate line would cut every share that reaches the outputs through GATE, above its pole. That is a change of the output stage.
