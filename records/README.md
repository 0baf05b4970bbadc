# Recorded runs

These runs are made by hand outside CI, because they take longer than CI allows or cover cases that no locked row holds. Each configuration here includes signoff/scora.toml and adds its own rows. Their results are written up in doc/notes and in the design review.

| Configuration | Command | What it records |
|---|---|---|
| slow_cold_mismatch.toml | `signoff sim records/slow_cold_mismatch.toml wake ramp -j 8 --out build/rec-slowcold` | wake and supply-ramp settling at slow_cold over 30 mismatch samples, every sample held to 5 us |

The 300-sample mismatch run is `signoff sim signoff/scora.toml mismatch --samples 300 -j 8 --out build/rec-mismatch300`.
