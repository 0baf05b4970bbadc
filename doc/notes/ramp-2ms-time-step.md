# Time step of the 2 ms supply ramp

The 2 ms supply ramp of the ramp and function benches was stepped at 200 ns, about 10100 steps, although the supply moves only 0.54 mV/us at slow_cold. It took 84 s of analysis at slow_cold alone, and the ramp bench took 192 s, which made 300 mismatch samples too long to record. The ramp is now stepped at 1 us, where the supply moves 0.5 mV a step, and takes about 2050 steps and 20 s of analysis.

A fixed 1 us step would also take the settling after the ramp in 1 us steps, far above the 50 ns that is 1 % of the 5 us limit. ngspice keeps one maximum step for a whole run, so the ramp bench sets trtol=1 before the 2 ms run, and the truncation-error control then follows any settling in short steps. To check the resolution, the 1 us ramp at slow_cold was run with a 1 us maximum step in a scratch deck. It settled in 1.188 us with the default trtol and in 1.200 us with trtol=1, against 1.207 us with the bench's 5 ns step, and the step at the last exit from the band was 93 and 49 ns. The function bench reads only the final current, so it keeps the default trtol.

| Bench and corner | Figures at 200 ns | Figures at 1 us | Run time at 200 ns | Run time at 1 us |
|---|---|---|---|---|
| ramp, slow_cold | 1.2068, 0 and 0 us | 1.2068, 0 and 0 us | 192 s | 110 s |
| ramp, fast_hot | 0.59679, 0 and 0 us | 0.59679, 0 and 0 us | 182 s | 115 s |
| function, slow_cold | 2.7724 % | 2.7724 % | 135 s | 59 s |
| function, fast_hot | 2.9936 % | 2.9936 % | 127 s | 60 s |

The settle times are those of the 1 us, 100 us and 2 ms ramps. The final current of the 2 ms ramp moved by less than 0.01 nA at both corners. With the planted start-up fault the function bench still reads 92.94 % on the 2 ms ramp at slow_cold with either step.

The runs were `signoff sim signoff/scora.toml ramp --corner slow_cold` (and fast_hot, and the same for function) with the core and the op-amp extracted, on commit a6cae98 for the 200 ns step and on the tree of commit e703cca for the 1 us step. Run times are wall-clock times of the whole command on one core, extraction included.
