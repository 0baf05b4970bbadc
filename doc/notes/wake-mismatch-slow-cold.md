# Wake over mismatch at slow_cold missed 5 us

The recorded run `signoff sim records/slow_cold_mismatch.toml wake ramp` draws 30 mismatch samples at slow_cold. With a 15.6 pF Miller capacitor, 3 of the 30 samples settled in more than 5 us after power-down release (4.34 to 5.14 us), while the nominal slow_cold run read 4.68 us. Every sample reached its working current, so no sample stuck in the core's dead zone.

The cause is the climb of the op-amp's first-stage output after release, which runs at the pair's imbalance current into the Miller capacitor. The fix cuts the capacitor to 12.3 pF (two 64 um plates). The same 30 samples then settle in 3.45 to 4.07 us, and the phase margin falls from 65.5 to 60.2 degrees at fast_hot, against the row's 55.

The run with 15.6 pF was made on the tree of commit a8b9694, and the run with 12.3 pF on commit 45a0d44.
