Noise budget
============

The output noise of SCORA at 100 kHz is set by each output's own degenerated source and trim segments. Every other source (the core, the op-amp, MP1 and MP2) moves GATE, and the outputs take their gates from GATEF, the far end of a low-pass filter from GATE (scora_filter), so its share is cut by the filter's transfer at 100 kHz. This budget is written for fast_hot (ff, 1.32 V, 85 C, bcs passives) at code 1111b, where IOUT0 carries 11.5 uA. The noise row reads 1.64 pA/rtHz there against the specification's limit of 5 pA/rtHz.

Architecture
------------

Four choices keep the total low:

- The outputs' sources sit on GATEF, 410 kOhm of rppd from GATE into 119 pF of cap_cmim to VDD. MP1 and MP2 stay on GATE, so the loop never sees the filter. Above the pole every share that reaches the outputs through GATE falls as 1 / sqrt(1 + (f / f_p)^2).
- Every PMOS source on GATE or GATEF has its own rppd to VDD, sized to drop 0.07 V at its nominal current. A degenerated source's noise current tends to that of its resistor, sqrt(4kT/Rs), and its flicker noise falls by (1 + gm Rs) squared.
- Every mirror source is at L 2 um, which keeps the flicker noise of the outputs' own sources down.
- The trim segments are switched in their source legs, between VDD and their resistors, so no trim device touches GATEF.

The filter
----------

The model bench fits R_f and C_f at each corner from an .ac of scora_filter, driven from GATE with VDD as AC ground and GATEF loaded by a mirror copy at code 1111b. C_f is read from the charging current at 1 kHz and R_f C_f from the loss at 1, 10 and 100 kHz. The fitted C_f includes the output gates and wiring on GATEF. The long rppd adds phase above the pole but almost no loss, so only the magnitude is fitted.

==========  ==========  ==========  ==========  ====================
Corner      R_f (kOhm)  C_f (pF)    f_p (kHz)   Transfer at 100 kHz
==========  ==========  ==========  ==========  ====================
typical     398.3       121.9       3.28        0.033
slow_cold   456.9       133.8       2.60        0.026
fast_hot    361.1       110.0       4.01        0.040
==========  ==========  ==========  ==========  ====================

R_f and C_f are given at the corner's temperature (85 C at fast_hot, -20 C at slow_cold, 27 C at typical), from the model bench runs listed under "Runs" below.

Noise gains
-----------

A noise current at VB or VA reaches GATE through the loop, which holds VA equal to VB. It then reaches the outputs through the filter. With K r = 0.575 at code 1111b, |H| = 0.040 at fast_hot and the fast_hot values R1 = 5.8 kOhm, R2 = 22 kOhm and a DTMOST slope resistance r_d = n kT/q / I_ptat = 3.4 kOhm:

=============================  ========================================  =============
Source                         Gain to IOUT0                             Value
=============================  ========================================  =============
current at VB (MP2, R1)        K r Z_B / (Z_B - Z_A) |H|                 0.042
current at VA (MP1, DT1)       K r Z_A / (Z_B - Z_A) |H|                 0.018
op-amp input voltage           K r / (Z_B - Z_A) |H|                     6.4 uA/V
filter resistor, sqrt(4kTR_f)  g_out |H|                                 3.1 uA/V
filter switches onto GATEF     g_out                                     78 uA/V
output source and segments     1                                         1
=============================  ========================================  =============

Here Z_B = R2 || (R1 + r_d) = 6.5 kOhm and Z_A = R2 || r_d = 2.9 kOhm, and g_out = K r gm(MP2) is IOUT0's transconductance from GATEF (gm(MP2) is 134 uS at fast_hot and 85 C in the model bench).

Note that the two switches that join the filter capacitor to GATEF (xscp and xscn) are not filtered. Their channel noise appears in series between the capacitor and GATEF, which is loaded only by the output gates.

Device shares
-------------

Each share is the root of the sum of a device's terms (channel, flicker and gate current, or a resistor's thermal noise) in .noise of the whole circuit at fast_hot and code 1111b, with every block from its schematic. They come from `signoff sim signoff/scora.toml noise --corner fast_hot --schematic` on commit 8d4d4be, whose log lists each device's share.

==============================================  =============  ==================
Device                                          .noise         Path to IOUT0
                                                (pA/rtHz)
==============================================  =============  ==================
output 0 base MO0, its 8.2 kOhm and leg switch  1.317          own
segments of output 0 with resistors, switches   0.791          own
filter switches xscp and xscn                   0.388          GATEF
filter resistor xrf                             0.256          GATEF, filtered
VCAS diode and bias copy                        0.231          cascode gate
op-amp pair M1, M2                              0.130          GATE, filtered
MP2, its 3.5 kOhm and leg switch                0.104          GATE, filtered
DT1 (shot noise)                                0.079          GATE, filtered
op-amp loads M3, M4                             0.069          GATE, filtered
R1, five units                                  0.065          GATE, filtered
R2a and R2b                                     0.053          GATE, filtered
DT2, eight units                                0.046          GATE, filtered
MP1, its 3.5 kOhm and leg switch                0.045          GATE, filtered
cascode MK0                                     0.020          own
every other device                              0.030
**Total**                                       **1.637**
==============================================  =============  ==================

The output's own base and segments make up 88 % of the noise power. The shares through GATE, GATEF and VCAS (about 11 % of the power) are common to all four outputs, and the rest is each output's own.

The same run at the other corners reads 1.557 pA/rtHz at typical and 1.709 pA/rtHz at slow_cold. At slow_cold the filter switches are only weakly on at 1.08 V and -20 C, and their share rises to 1.094 pA/rtHz, equal to that of the output base (1.099 pA/rtHz). A wider switch pair onto GATEF could lower it, which has not been tried.

The model's noise term
----------------------

scora/model.py takes every share through GATE at the filter's transfer, adds the filter resistor's thermal noise through the same pole, and adds the rest of the filter block's noise at GATEF (mostly its two switches) without the pole. The model_terms bench reads that rest from a .noise of scora_filter at GATEF with GATE held, after the resistor's filtered share is taken out. The output stack (base, segments, degeneration, cascode and VCAS) comes from .noise of a mirror copy with its gates held, and is not filtered.

With these terms the model reads 1.560, 1.720 and 1.636 pA/rtHz at typical, slow_cold and fast_hot, against 1.557, 1.709 and 1.637 pA/rtHz from .noise of the whole circuit (`signoff sim signoff/scora.toml model_terms --corner C --schematic`). Without the switches' share the model read 7.5 % low at typical and 23.3 % low at slow_cold, which missed the model_noise row.

Runs
----

Every figure here is from the schematic. The noise bench ran on commit 8d4d4be, and the model bench on the commit that brought this document:

- `signoff sim signoff/scora.toml noise --corner C --schematic` at typical, slow_cold and fast_hot, for the totals and the device shares.
- `signoff sim signoff/scora.toml model --corner C --schematic` at the same corners, for R_f, C_f and gm(MP2).
- `signoff sim signoff/scora.toml model_terms --corner C --schematic` at the same corners, for the model's shares.

Levers not taken
----------------

- A longer input pair or a larger tail current lowers the op-amp's share, which the filter has already cut to 0.13 pA/rtHz.
- A larger degeneration drop lowers the output's own share, and takes the output stack's headroom at 1.08 V (doc/notes/mirror-headroom-at-1v08.md).
