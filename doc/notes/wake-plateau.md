# Wake plateau and overshoot after power-down release

After power-down release the outputs waited at 50 to 62 % of their final current for about 1 us at slow_cold, and at fast_hot they overshot by 21 %. Both came from the op-amp's Miller node x.

The plateau is x. The start-up pulls GATE down while M6 is still off, and the Miller capacitor drags x with it, to between -0.14 and -0.25 V. The start-up releases at 60 to 85 % of the final current, and from then on only the op-amp can move GATE, but M6 stays off until x has climbed back to its threshold (0.3 V at slow_cold). The first stage climbs at its differential current over Cc, with the core offering only 15 to 20 mV of input, so GATE waits and M7 even pulls it back up.

The overshoot came from the precharge that the previous design used against the plateau: plate 1 of Cc was held empty in power-down and shared its charge with x on release. That kick is a fixed fraction of VDD, while the drop that GATE needs (Vdeg + Vsg of the sources) does not depend on VDD. A split that was right at 1.08 V overshot at 1.32 V, and one that was right at 1.32 V left the plateau at 1.08 V. The worst case over a grid of ss, tt and ff at -20 and 85 C and 1.08 and 1.32 V was 18 to 59 % for every split from 15 to 50 % of Cc.

The fix clamps x from below while the start-up acts. A small stack in the start-up (an NMOS replica of M6 at 8.2u/8u under a 1u/1u diode, fed 2 to 3 uA from VDD through 166 kOhm and a switch on the start-up's own enable) holds an NMOS follower on x at M6's working level. GATE moving down can no longer drag x below M6's threshold, and x is already where the op-amp needs it when the start-up lets go. The plate precharge and its switch were taken out, so Cc simply holds VDD in power-down. The op-amp gained a port for x, and the clamp is off in operation and in power-down.

| Start-up | Worst overshoot, 12 crossings | Wake at slow_cold | Wake at typical and fast_hot |
|---|---|---|---|
| plate precharge, 50 % split (previous design) | 59 % (ff, 85 C, 1.32 V) | 1.71 us, with the plateau | 1.29 and 0.84 us, 44 % overshoot at fast_hot |
| plate precharge, 15 % split | 17.7 % (ff, -20 C, 1.32 V) | 2.52 us, with the plateau | 1.77 and 1.29 us |
| op-amp bias kicked and VA injected while the start-up acts | 34 to 72 % | 1.1 to 2.4 us | overshoot at 1.32 V |
| x clamp (design) | 0.63 % (ss, 85 C, 1.08 V) | 1.73 us | 1.04 and 0.65 us |

The op-amp-driven start-ups wound up the Miller integrator while the core sat in its dead zone, so GATE raced through the target.

The 12 crossings are ss, tt and ff at -20 and 85 C and 1.08 and 1.32 V, and all figures come from the wake bench run with `signoff sim ... --schematic --at temp=-20,85 --at vdd=1.08,1.32` in copies of the working tree before commit 9c439b6, which took in the clamp (the design row includes the 9 kOhm nulling resistor of the note on the second stage).
