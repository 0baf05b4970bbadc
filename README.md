# SCORA

SCORA is a 10 uA bandgap current reference macro for an optical-link transceiver on IHP SG13G2. It biases the receiver TIA and the laser driver from one supply of 1.08 to 1.32 V over -20 to 85 C, and sources four trimmed, cascoded 10 uA currents into nodes held at 0.6 V. The core is a Banba current-summing reference in which dynamic-threshold PMOS devices (an sg13_lv pmos with gate, drain and n-well tied together) replace the diodes, so the core nodes sit near 0.26 V. A Miller op-amp holds the two core nodes equal, a replica start-up brings the loop out of its zero-current state, a 4-bit pin trim sets the output ratio to 0.85 + 0.02 * code, and a PD pin powers the macro down.

Every device is an sg13_lv MOS, an rppd resistor or a cmim capacitor of the kit. The circuit is hand-written SPICE under `spice/`, one block a file, sized from gm/ID tables generated in `gmid/`.

## Block diagram

```
          VDD
           |
   +-------+----------------------------------------------------+
   |  scora_mirror: cascoded PMOS bank on GATE and VCAS         |
   |   MP1 -> VA    MP2 -> VB    4 x (85 units + 2/4/8/16 on G) --+--> IOUT[3:0]
   +---^----------------^-------^--------------------------------+
       |GATE            |G[3:0] |
   +---+-----------+  +-+-------+------+   +----------------------+
   | scora_opamp   |  | scora_trim     |<--+ TRIM[3:0]            |
   | VB(+) VA(-)   |  | transmission   |   +----------------------+
   +---^-----^-----+  | gates from GATE|
       |VB   |VA      +----------------+   +----------------------+
   +---+-----+-----+                        | scora_startup        |
   | scora_core    |   GATE <---------------+ replica, pull-down,  |<-- PD
   | DT1 | R2a     |                        | PD buffer (pd, pdb)  |
   | R1+8xDT2|R2b  |                        +----------------------+
   +---------------+
          VSS
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PD | input | power-down, active high, full-swing CMOS |
| TRIM[3:0] | input | output ratio 0.85 + 0.02 * code |
| IOUT[3:0] | output | 10 uA sourced into a node at 0.6 V |

## Results

The table below is spec/table.md of the whole run `signoff run signoff/scora.toml` made by .ci/run in a fresh clone of commit cd96ab2 on 2026-12-24 (schematic netlists with estimated wire loads, no layout yet). Rows held at every corner give their worst corner.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| function_typical | at most 5 | 2.5201 | % | typical | met |
| function_corners | at most 15 | 5.5692 | % | fast_hot | met |
| drift | at most 200 | 83.387 | ppm/C | fast_hot | met |
| drift_stretch | at most 100 | 83.387 | ppm/C | fast_hot | met (stretch) |
| trimmed_current | at least 9.8, at most 10.2 | 9.9192 | uA | slow_cold temp=27 | met |
| mismatch | at most 0.03 | 0.012938 | (ratio) | typical, sigma/mean of 30 samples | met |
| noise | at most 5 | 7.3794 | pA/rtHz | fast_hot | missed |
| wake | at most 5 | 3.7203 | us | slow_cold | met |
| startup | at most 5 | 1.8389 | us | slow_cold | met |
| phase_margin | at least 55 | 60.157 | deg | fast_hot | met |
| supply_current | at most 80 | 43.774 | uA | typical | met |
| powerdown_current | at most 200 | 43.44 | nA | fast_hot | met |
| rejection | at least 30 | -18.311 | dB | fast_hot | missed (stretch) |
| model_drift | at most 30 | 27.05 | ppm/C | fast_hot | met |

The noise row is missed at every corner and is listed in `signoff/pending` with its figure and reason. Three further attempts on it, recorded in records/noise, reach 5.83 pA/rtHz at best. The rows marked stretch gate nothing. The drift stretch is met at every corner and the rejection stretch is missed, because the loop crosses over near 1 MHz. No row is measured on an extracted layout yet, because no block is drawn.

## Using it

You need the tools of this machine: ngspice 45, make, Python 3 with pip, the IHP SG13G2 PDK under `$PDK_ROOT`, and the project's sign-off command `signoff`. `signoff` is a tool that the project needs and does not contain. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (each installs the Python packages in `requirements.txt` first):

| Command | What it does |
|---|---|
| `make signoff` | the main job: `signoff run signoff/scora.toml`, every bench at the typical, slow_cold and fast_hot corners and the 30-sample mismatch run |
| `make test` | the unit tests of the measurement, trim-search and model code (`python3 -m pytest -q tests`) |

While designing, `signoff sim signoff/scora.toml BENCH --corner typical` runs one bench at one corner, and `make block BENCH=core_block` runs one bench at all three corners. `make gmid` regenerates the gm/ID tables. CI runs `.ci/run`, which runs `make test`, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`.

## Benches

Every bench is a plain ngspice deck under `benches/` except the trim search and the model, which are Python command benches (`scora/trim.py`, `scora/model.py`). Each deck writes its traces with `wrdata`, and `python3 -m scora.post` computes the figures. A figure is printed only if every output ends within 10 uA r(code) +-15 %, read over the last 1 us of a transient of at least 15 us or at an operating point, so a dead or stuck circuit fails its row instead of passing it.

| Bench | Analysis | Figure |
|---|---|---|
| function | transient from power-down release, code 1000b | error_pct |
| wake | the same transient, PD falling through 1 kOhm with a 1 ns edge | settle_us, last exit from the 1 % band |
| supply | the same transient | idd_ua, outputs excluded |
| ramp | VDD ramping in 1 us and in 100 us | settle_us after VDD reaches its final value, the worse ramp |
| drift | .dc temp -20 to 85 C at codes 0000b, 1000b and 1111b | ppm_per_c, box method, the worst code |
| trim | trim search at 27 C: untrimmed current, nearest code, confirming run | iout_ua, code |
| mismatch | transient at code 1000b, 30 seeded samples at typical | iout_ua |
| noise | .noise of IOUT0 at codes 1000b and 1111b, device shares in the log | pa_rthz at 100 kHz |
| loop | .ac, loop broken at GATE by Middlebrook's double injection, codes 0000b and 1111b | pm_deg |
| powerdown | transient from a working circuit, then PD asserted, codes 0000b and 1111b | idd_na |
| psrr | .ac on VDD | db_1mhz, 20 log10 of (dV/V) / (dI/I) |
| model | fit of the DTMOST law and the rppd TC from a core sweep, against the drift of the whole circuit | drift_error_ppm_per_c |

The block benches `core_block` (start-up release point and DT2 headroom with the loop broken), `opamp_block` and `opamp_loop` are listed in the configuration but no row reads them.

## Files

| Path | Contents |
|---|---|
| spice/ | scora_core, scora_opamp, scora_startup, scora_trim, scora_mirror and the top cell scora |
| gmid/ | the gm/ID sweep deck, its generator script and the generated tables |
| benches/ | the testbenches, and benches/blocks/ for the block benches |
| scora/ | the measurement, trim-search and model code |
| tests/ | unit tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | the design review table and a note for each design failure met |
| records/ | configurations and patches of runs made by hand outside CI, with their figures |
