# Supply rejection at 1 MHz

The psrr bench reads -8.8 to -12.9 dB at 1 MHz over the three corners, against the stretch goal of 30 dB. An output source carries 10 uA with 14.1 kOhm of degeneration, so its current moves by about 5.7 % for each 10 mV of VDD - GATE, which gives -17 dB if GATE stayed put while VDD moved. The op-amp's second stage M6 is an NMOS common-source stage, so GATE is held against VSS wherever the loop has gain. At 1 MHz the loop gain is only 1.3 to 2 (crossover at 1.3 to 2.1 MHz), so GATE barely follows VDD. For 30 dB, VDD - GATE must stay within 0.45 % of the VDD ripple, which needs a loop gain of about 30 at 1 MHz or a second stage referred to VDD.

Three changes were tried in copies of the tree at fast_hot, with the psrr and loop benches:

| Change | Rejection at 1 MHz | Phase margin |
|---|---|---|
| none (the design) | -12.9 dB | 68.2 deg |
| 2.4 pF cap_cmim from VDD to GATE | -13.8 dB | 58.8 deg |
| Miller capacitor halved, to two 41 x 41 um plates | -8.4 dB | 42.9 deg |
| 104 kOhm and 2.4 pF low-pass from GATE to the mirror's gate line, the capacitor to VDD | -11.7 dB | 24.6 deg |

A capacitor to VDD can't move GATE, because the Miller loop holds GATE at a few kOhm at 1 MHz, and it costs phase margin. A wider loop gains a few dB and loses the phase margin row. A filter pole inside the loop takes the phase margin with it. The goal needs another op-amp, with a folded first stage and a PMOS second stage whose output follows VDD above the loop's bandwidth. That is a change of architecture, and the row stays unmet as a stretch goal, which gates nothing.

The figures come from `signoff sim` of the psrr and loop benches at fast_hot on copies of the tree of commit 2eee567. The halved Miller capacitor ran with `--schematic`, because the drawn op-amp keeps the full one. The others ran with the core and the op-amp extracted.
