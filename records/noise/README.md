# Noise attempts

The noise row (at most 5 pA/rtHz at 100 kHz) is missed by the design as committed. Each attempt below is a patch against the netlists of commit 45a0d44, applied with `git apply` to a copy of the project and run there with `signoff sim signoff/scora.toml noise loop --corner CORNER`. The figures are the worse of codes 1000b and 1111b.

| Attempt | Change | Noise at fast_hot | Other figures of the same runs |
|---|---|---|---|
| 1 | none, the design of commit 45a0d44 | 7.38 pA/rtHz | phase margin 60.2 deg at fast_hot |
| 2 (attempt-2-mirror-l4.diff) | every 2 um PMOS on GATE and the G lines moved to L = 4 um at 0.77 times the width, which is gm/ID 8 instead of 12 | 6.45 pA/rtHz | phase margin 59.3 deg at fast_hot, function 5.53 % at fast_hot |
| 3 (attempt-3-opamp-tail-x2.diff) | attempt 2, with the op-amp tail and second stage at twice the current | 6.00 pA/rtHz | phase margin 76.5 deg at fast_hot, 78.2 at typical and 57.6 at slow_cold, supply 61.6 uA at typical, wake 4.48 us at slow_cold |
| 4 (attempt-4-mirror-density.diff) | attempt 3, with every GATE-driven PMOS at 0.6 times the width again | 5.83 pA/rtHz | function 4.94 % at fast_hot, 1.39 % at slow_cold, wake 4.79 us at slow_cold |

Note that the regular expression that made attempt 2 also moved the start-up threshold inverter's pull-up from 0.15 um / 2 um to 0.115 um / 4 um, which changes the release point but not the operating point that .noise reads. The trim segment widths were scaled with the rest and were not set again by simulation in these attempts.

The attempts show the floor of this architecture. In attempt 2 the largest shares at fast_hot and code 1111b are MP2 (3.42 pA/rtHz), DT1 (2.20) and the two op-amp input devices (2.19 each). MP2 and DT1 reach the output through the core's own gain at VB and VA, and DT1's share is the shot noise of its 5.5 uA, which no sizing of the mirror or the op-amp changes. None of the attempts is taken into the design yet, because each trades supply current, headroom at slow_cold or phase margin at slow_cold for a row that stays missed.
