Noise budget
============

The output noise of SCORA at 100 kHz is set by the core, the mirror and the op-amp input stage. This budget is written for the worst case of the noise row, fast_hot (ff, 1.32 V, 85 C, bcs passives) at code 1111b, where IOUT0 carries 11.5 uA. It holds every device's share to a total of 4.5 pA/rtHz, 10 % below the specification's limit of 5 pA/rtHz.

Architecture
------------

The first cut reached 7.38 pA/rtHz, with the core source MP2 alone at 4.53 pA/rtHz. Three changes of architecture bring the total down:

- Every PMOS source on GATE or a G line has its own rppd to VDD, sized to drop 0.12 V at its nominal current. A degenerated source's noise current tends to that of its resistor, sqrt(4kT/Rs), and its flicker noise falls by (1 + gm Rs) squared.
- The core branches run at 20 uA against 10 uA at the output (K = 0.5), so the core and mirror shares fall as 1/sqrt(Icore).
- The op-amp is a Miller two-stage with a tail of 20 to 22 uA and NMOS loads at low gm (gm/ID 15, L 8 um), so its input noise falls without more supply current than the 80 uA row allows.

Noise gains
-----------

A noise current at VB or VA reaches the output through the loop, which holds VA equal to VB. With K r = 0.575 at code 1111b and the fast_hot values R1 = 5.9 kOhm, R2 = 21 kOhm and a DTMOST slope resistance r_d = n kT/q / I_ptat = 3.4 kOhm (n = 1.2, I_ptat = 11 uA):

===========================  ========================================  =============
Source                       Gain to IOUT0                             Value
===========================  ========================================  =============
current at VB (MP2, R1)      K r Z_B / (Z_B - Z_A)                     1.05
current at VA (MP1, DT1)     K r Z_A / (Z_B - Z_A)                     0.48
op-amp input voltage         K r / (Z_B - Z_A)                         164 uA/V
output source and segments   1                                         1
===========================  ========================================  =============

Here Z_B = R2 || (R1 + r_d) = 6.4 kOhm and Z_A = R2 || r_d = 2.9 kOhm.

Device shares
-------------

The white part of each share comes from the gm/ID tables (gmid/tables) at the device's density, with in^2 = 4kT gamma gm and gamma = 1.07. That gamma was measured on this kit's sg13_lv PMOS in weak inversion from the channel and gate-current terms of a .noise run of one device. A degenerated source contributes in^2 / (1 + gm Rs)^2 + (4kT / Rs) (gm Rs / (1 + gm Rs))^2. The flicker part at 100 kHz is the flicker term of each device in the .noise run, because the tables hold no flicker data. The last column is the whole share from the noise bench at fast_hot, code 1111b, on the schematic netlists of commit 87004e8 (signoff sim, noise bench), and the headroom column is vds - vdsat at slow_cold and code 1000b from an operating point of the function bench on the same tree.

==============================  =========  =========  ==========  ===========  ==================
Device                          White      Flicker    Budget      .noise       Headroom slow_cold
                                (pA/rtHz)  (pA/rtHz)  (pA/rtHz)   (pA/rtHz)    (mV)
==============================  =========  =========  ==========  ===========  ==================
op-amp pair M1, M2              2.09       1.17       2.40        2.59         331 and 311
op-amp loads M3, M4             1.42       0.38       1.47        1.37         185 and 206
MP2 and its 6 kOhm              1.56       0.64       1.69        1.71         11
DT1 (shot noise)                0.89       1.07       1.39        1.56
R1, five units                  1.23                  1.23        1.28
R2a and R2b                     1.12                  1.12        1.07
output 0 base MO0 and 14 kOhm   0.99       0.81       1.28        1.29         13
segments of output 0            0.59       0.50       0.77        0.79         13
DT2, eight units                0.72       0.31       0.78        0.91
MP1 and its 6 kOhm              0.71       0.28       0.76        0.75         11
cascodes, bias and switches                                       0.28         100 (MK0)
**Total**                       **3.84**   **2.04**   **4.35**    **4.53**
==============================  =========  =========  ==========  ===========  ==================

The budget adds up to 4.35 pA/rtHz and the noise bench reads 4.53 pA/rtHz, which is 9.4 % below the limit rather than the 10 % aimed at. The difference sits mostly in the op-amp pair and DT1, whose white noise the single gamma of 1.07 understates at 85 C. The worst case found lies off the CI corners: ff, 85 C at 1.08 V reads 4.57 pA/rtHz at code 1111b in the architecture review's run, 8.6 % below the limit. The mirror sources MP1, MP2 and MO0 keep only 11 to 13 mV above vdsat at slow_cold, and MO0 keeps 7 mV at code 1111b. Note that every mirror source sees the same drain voltage through the shared VCAS, so the ratio and the trim weights hold there, and the output cascode MK0 keeps 100 mV.

Levers not taken
----------------

- A longer input pair (L = 2 um) lowers its flicker noise but raises its gate-current noise by more, and read 4.57 pA/rtHz.
- A larger degeneration drop lowers the resistor shares by about 10 %, and takes the last headroom of the output stack at slow_cold.
- A larger tail current lowers the pair's white noise as 1/sqrt(I), and the supply row, at 72.8 uA at typical against 80 uA, leaves no room for it.
