# Output stage and its supply rejection

The four outputs take their source gates from GATEF, a line that follows VDD above a few kHz, so the rest of the rejection at 1 MHz is set by the output stack. In the stack each output cascode sits at 72u/0.5u with its well on its source node soK, and its gate (or its steering cascode's, when the output is disabled) is on a line of its own, VCASFk, fed from VCAS through 1.5 MOhm of rppd and held to VDD by 6.1 pF of cap_cmim, so it follows VDD above about 17 kHz. The core cascodes stay on VCAS itself, because they are inside the loop, and their wells and the VCAS diode's are on their sources so that the diode's Vsg tracks the cascodes'. The budget below was measured first, on a single shared line; the per-output lines came with the enable.

With the gate lines held ideally to VDD, this stack reads 34.8 dB at typical, 35.0 dB at slow_cold and 34.5 dB at fast_hot (psrr bench, db_1mhz of IOUT0 at code 1000b).

## Rejection budget

Every path was measured by removing it from an ideal-bootstrap trial (records/output-stage), on the mirror as it was before this change (90u/0.5u cascodes with their wells on VDD). The output bases and segments sit on lines tied to GATE and G[3:0] by 1 MOhm and to VDD by an ideal 1 uF. The steps then hold VCAS to VDD by an ideal 1 uF, move the cascode wells onto their sources, and move the source wells onto their own sources. Each share is the magnitude of the change of IOUT0's complex current at 1 MHz per volt of ripple. The current left after each step and its rejection follow the share.

| Path | typical | slow_cold | fast_hot |
|---|---|---|---|
| none removed (the design) | 31.77 uA/V, -11.6 dB | 28.71 uA/V, -10.1 dB | 36.81 uA/V, -13.4 dB |
| gate line, share | 31.29 uA/V | 28.21 uA/V | 36.32 uA/V |
| left with the gate line ideal | 0.527 uA/V, 24.0 dB | 0.536 uA/V, 24.5 dB | 0.562 uA/V, 22.9 dB |
| VCAS, share | 0.466 uA/V | 0.466 uA/V | 0.523 uA/V |
| left with VCAS also on VDD | 0.282 uA/V, 29.5 dB | 0.295 uA/V, 29.7 dB | 0.270 uA/V, 29.2 dB |
| output cascode well on VDD, share | 0.086 uA/V | 0.087 uA/V | 0.080 uA/V |
| left with the cascode wells on their sources | 0.197 uA/V, 32.6 dB | 0.208 uA/V, 32.7 dB | 0.190 uA/V, 32.3 dB |
| source node so0, share (real part left) | 0.003 uA/V | 0.008 uA/V | 0.002 uA/V |
| source wells, share | 0.002 uA/V | 0.002 uA/V | 0.002 uA/V |
| output node, what is left | 0.197 uA/V (31 fF) | 0.208 uA/V (33 fF) | 0.190 uA/V (30 fF) |

The VCAS share is real for the most part. With the gate line ideal and VCAS left as it is, so0 moves by 61 to 67 % of the ripple against the sources' drains, and the sources' output conductance turns that into current. With VCAS on VDD, so0 follows VDD to within 0.4 to 1 %, so the source node costs almost nothing. Moving the source wells onto their own sources removes no current from the output but raises IOUT0 by 10 %, so it is not used.

What is left is capacitance from VCAS to the output. A current that a capacitance draws from so0 is taken from the source's fixed current, so it never reaches the output. Only capacitance from the output to a node driven from outside the stack (VCAS, or a well on VDD) adds current. The operating point of the 90u cascode at typical gives a gate-drain overlap of 35.7 fF and a drain junction of 16.0 fF. The junction leaves the budget once the well is on so0, and the overlap stays. For 33 dB the output may draw 0.188 uA/V at typical (30 fF), 0.201 uA/V at slow_cold (32 fF) and 0.175 uA/V at fast_hot (28 fF).

Holding VCAS to VSS instead reads 21.6, 21.7 and 20.6 dB, because so0 is then held still while the sources' gates and wells follow VDD.

## Treatment

The overlap scales with the cascode's width, so the width sets the ceiling. The cascodes were cut from 90u to 72u at L 0.5 um. A shorter length at the same W/L (72u/0.4u) gave the same rejection but moved the headroom split, so the length was kept. 80u/0.5u read 33.9, 34.1 and 33.5 dB, too close to 33 dB at fast_hot.

VCASF follows VDD to within 8 % at 1 MHz, which is set by the 120 fF wire load estimated to VSS and the four cascodes' overlaps against 6.1 pF. That leaves so0 at 7.7 to 8.1 % of the ripple, which adds a real part of 0.06 uA/V and costs less than 0.2 dB against an ideal VCAS. Running VCASF over VDD, like the filtered gate line, would move its wire load to VDD.

The cascodes' gate current (about 1 nA at ff and 85 C) drops about 1 mV across the 1 MOhm. The power-down pull-down stays on the diode node VCAS, so its leakage never flows through the resistor.

| Item | Before | After |
|---|---|---|
| xmk0 to xmk3 | 90u/0.5u ng 18, well on VDD, gate on VCAS | 72u/0.5u ng 16, well on soK, gate on VCASF |
| xmc1, xmc2 | well on VDD | well on sa, sb |
| xmd | 18u/0.5u, well on VDD | 10u/0.5u, well on ed |
| xrvf, xcvf | none | rppd 0.5u x 3846u (1 MOhm), cap_cmim 64u x 64u (6.1 pF), bottom plate on VDD |
| wire loads | 120 fF on VCAS | 120 fF on VCASF, 40 fF on VCAS |

### One line per output

The design takes over the cascode and well changes above, and gives each output a cascode line of its own, so that an EN edge kicks only its own line (doc/notes/enable-crosstalk.md). The lines sit in scora_enable. Each is fed from VCAS through 1.5 MOhm of rppd (0.5u x 2885u, its body on VDD) and held to VDD by 6.1 pF of cap_cmim (64u x 64u), which puts the pole near 17 kHz. The enable moves each output's cascode gate (casK) and steering gate (steerK) between that output's line and VDD. The steering cascode is 72u/0.5u with its well on soK, like the output cascode.

A pair of 0.5u/0.13u switches bypasses each line's resistor while the filter's bypass is closed, in power-down and until the timer has run. scora_filter exports its bypass flag and its complement as two new ports (bypass and bypassb, the former lateb and late), and the top wires them to scora_enable. In power-down VCAS is pulled to VSS by the mirror, and the lines follow it through the bypass.

| Item | Before | After |
|---|---|---|
| xmk0 to xmk3 | 90u/0.5u ng 18, well on VDD, gate on casK | 72u/0.5u ng 16, well on soK, gate on casK |
| xmks0 to xmks3 | 90u/0.5u ng 18, well on VDD | 72u/0.5u ng 16, well on soK |
| xmc1, xmc2 | well on VDD | well on sa, sb |
| xmd | 18u/0.5u, well on VDD | 10u/0.5u, well on ed |
| xrl0 to xrl3, xcl0 to xcl3 | none, cas and steer lines switched to VCAS | rppd 0.5u x 2885u (1.5 MOhm) and cap_cmim 64u x 64u (6.1 pF) per output |
| xbn0 to xbn3, xbp0 to xbp3 | none | bypass of each line resistor on bypass and bypassb |
| xscn, xscp in scora_filter | 2u and 4u | 8u and 16u |
| scora_filter ports | vdd vss pd gate gatef | vdd vss pd gate gatef bypass bypassb |
| scora_enable ports | ... steer0 steer1 steer2 steer3 | ... steer0 steer1 steer2 steer3 bypass bypassb |

At 1 MOhm (0.5u x 1923u) the mirror bench's operating point at slow_cold, code 1111b, fell into the zero-current state through the transient fallback, while 0.5, 0.75 and 1.5 MOhm converged. Note that the 0.5u x 3846u of the first treatment, described above as 1 MOhm, is 2 MOhm at 260 Ohm/sq.

## Results

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| psrr db_1mhz, gate lines ideal, this mirror | 34.8 dB | 35.0 dB | 34.5 dB | above 33 dB |
| mirror_block headroom_mv | 80.5 mV | 81.9 mV | 66.3 mV | at least 50 mV |
| mirror_block headroom_1v08_mv | 50.2 mV | 43.0 mV | 45.5 mV | 45.1 mV before |
| compliance compliance_high_v | 0.9 V | 0.862 V | 0.9 V | at least 0.8 V |

The headroom at 1.08 V misses the 45.1 mV of the design before this change at slow_cold, where it reads 43.0 mV (47.0 mV before). It is set by xmk0 at code 0000b and 85 C. The split between source and cascode that each corner needs differs by about 13 mV between slow_cold and fast_hot, and no size of the VCAS diode served both. 90u cascodes with the new wells read 43.7 mV at slow_cold too, so the wells cost the headroom and the width does not.

The ramp bench fails at slow_cold after this change. On the 1 us supply ramp the capacitor lifts VCASF with VDD, which turns the cascodes off, and the line returns only through 1 MOhm at less than 1 uA. The outputs read 4.85 to 5.54 uA at the end of the 20 us transient. The 100 us and 2 ms ramps pass. The resistor must therefore be bypassed during power-up, for example by the filter's own bypass, before this change can be merged without the startup row failing.

### With one line per output

These figures are from the tree of commit 80917d2, each bench run alone with `signoff sim signoff/scora.toml BENCH --corner CORNER --schematic --out DIR`, at most two at once.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| psrr db_1mhz | 36.3 dB | 35.2 dB | 53.5 dB | at least 30 dB (stretch) |
| enable enable_others | 0.060 % | 0.141 % | 0.027 % | at most 0.1 % |
| enable enable_off | 0.306 us | 0.407 us | 0.274 us | at most 1 us |
| enable enable_on | 0.356 us | 0.430 us | 0.328 us | at most 2 us |
| enable enable_leakage | 0.136 nA | 0.087 nA | 0.415 nA | at most 1 nA at fast_hot |
| mirror_block headroom_mv | no figure | 82.8 mV | 66.9 mV | at least 50 mV |
| mirror_block headroom_1v08_mv | no figure | 41.1 mV | 46.4 mV | 45.1 mV before |
| compliance compliance_high_v | 0.9 V | 0.862 V | 0.9 V | at least 0.8 V |
| ramp settle_us (startup) | 12.2 us | guard fails | 4.77 us | at most 5 us |
| powerdown idd_na | not run | not run | 449.9 nA | at most 200 nA |
| supply idd_ua | 75.6 uA | not run | not run | at most 80 uA |
| noise pa_rthz | 1.45 | 1.35 | 1.58 | at most 3.0 pA/rtHz aimed |
| loop pm_deg | 80.1 deg | 82.8 deg | 77.4 deg | at least 60 deg aimed |
| wake settle_us | not run | 2.08 us | not run | at most 5 us |

The rejection, the enable's times and leakage, the compliance, the noise and the loop meet their targets at every corner. The following fail:

- The supply ramp. Until the timer has run, the four line capacitors hang on VCAS through their bypasses, and on the 1 us ramp they rise with VDD. VCAS pulls 24 pF down with its 1 uA sink, so the outputs read only 7.7 uA at 20 us at slow_cold and settle in 12.2 us at typical. The 100 us and 2 ms ramps pass. The wake after PD release is not affected, because the lines then charge up from VSS through the VCAS diode. A power-on reset that holds PD during the ramp, or much smaller line capacitors, would remove the case. Neither was tried.
- The enable crosstalk at slow_cold, 0.141 % against 0.1 %.
- The power-down current at fast_hot, 449.9 nA. An operating point with PD asserted at fast_hot puts 236 nA in the mirror and 153 nA in the enable on this design, against 249 nA and 29 nA on the design before this change (commit 8d4d4be, which therefore misses the row too). The enable's share is spread over the hold inverters, the line switches and the pull-ups, several nA each.
- The mirror bench at typical prints no figure. Its operating point at 1.08 V and -20 C, code 0000b, failed and fell back to a transient operating point that read 7.2 uA. The same bench converged at typical before the last enable changes (81.4 mV).
- The headroom at 1.08 V falls to 41.1 mV at slow_cold, from 45.3 mV on commit 8d4d4be and 43.0 mV with the mirror change alone.

### After the power-on reset and the power-down fixes

The failures above were mended outside the output stack. The power-on reset in the start-up's PD buffer holds the macro, and so the lines' bypasses and VCAS, in power-down through a fast ramp (doc/notes/ramp-overshoot-power-on-reset.md). The power-down current came from gate current and is under 200 nA again (doc/notes/powerdown-gate-current.md). A 1 TOhm shunt on every node (the [spice] options of the configurations) lets the mirror bench's operating points converge.

| Bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| psrr db_1mhz | 36.5 dB | 35.4 dB | 53.3 dB |
| ramp settle_us (1 us ramp) | 1.50 us | 2.34 us | 0.92 us |
| ramp_overshoot overshoot_pct | 0.71 % | 0.57 % | 0.85 % |
| mirror_block headroom_mv (at 1.08 V) | 81.4 (48.4) mV | 82.8 (41.1) mV | 66.9 (46.4) mV |
| powerdown idd_na | 7.8 nA | 2.1 nA | 193.8 nA |
| enable others_pct | 0.056 % | 0.127 % | 0.028 % |
| wake settle_us | 1.41 us | 2.12 us | 1.00 us |

`signoff sim signoff/scora.toml BENCH --corner CORNER --schematic` on the working tree of commit ccd4eac (psrr, ramp, ramp_overshoot and mirror_block on the tree just before it, with the enable's power-down changes still to come, which touch none of them). The crosstalk at slow_cold, the wake at slow_cold against the 2 us aimed at and the headroom at 1.08 V stay in signoff/pending.

## Runs

Every run used `--schematic` at each of typical, slow_cold and fast_hot, one bench at one corner and at most two at once. The budget came from the trial deck on commit 159301d, where the trial copy is built from the mirror before this change:

    signoff sim records/output-stage/trial.toml psrr_gate --corner CORNER --schematic --out DIR

The results of the treatment ran on the tree of commit 37c5743, with the trial copy made by `python3 records/output-stage/trial_netlist.py vcasf`:

    signoff sim records/output-stage/trial.toml psrr_gate --corner CORNER --schematic --out DIR
    signoff sim signoff/scora.toml mirror_block --corner CORNER --schematic --out DIR
    signoff sim signoff/scora.toml compliance --corner CORNER --schematic --out DIR
    signoff sim signoff/scora.toml ramp --corner slow_cold --schematic --out DIR

The 72u/0.4u and 80u/0.5u cascodes and the 7.2u and 14.4u diodes were tried the same way on the working tree between the two commits and were not kept. The noise, loop, wake, drift and powerdown benches were not run after the change, and the ramp bench ran at slow_cold alone. The well of a cascode on its source adds the n-well's capacitance to the substrate at soK, which the MOS model leaves out, and draws current from the output at 1 MHz. It has not been estimated.

## Noise at 100 kHz with the filter

The noise bench reads 1.56 pA/rtHz at typical, 1.71 pA/rtHz at slow_cold and 1.64 pA/rtHz at fast_hot at code 1111b with the filter in and the cascodes still on VCAS (commit ca95b52), against 4.69 pA/rtHz at fast_hot before it. Above the pole the filter removes every share that reaches the outputs through GATE, so the output's own base and its resistor (1.32 pA/rtHz at fast_hot) and its segments (0.79) are most of what is left, followed by the filter's output switches (0.39) and the filter resistor (0.26). doc/noise_budget.rst gives every share. With the per-output cascode lines the bench read 1.45, 1.35 and 1.58 pA/rtHz (commit 80917d2 of the enable work).
