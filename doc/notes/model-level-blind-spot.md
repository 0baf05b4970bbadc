# Model row could not see an error of level

The model_drift row takes the box drift of the difference of the model's and the circuit's curves, which is blind to a constant ratio between them. A model 5 % high in level, or with the op-amp's term of the wrong sign, stays far inside 30 ppm/C (finding R18 of the design review), although the records of trim spread rest on the model's level.

The fix prints level_error_pct beside the drift figure, the largest |Imodel / Icircuit - 1| over codes 0000b, 1000b and 1111b, every output and -20 to 85 C, and holds it at 1 % with the model_level row. It reads 0.114 % at typical (`signoff sim signoff/scora.toml model --corner typical` on commit e3392b6). In the tests a whole circuit scaled by 1.05 or 0.95 against its blocks reads about 5 % on this figure while its drift figure stays below 30 ppm/C.
