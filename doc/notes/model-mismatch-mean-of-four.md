# Model mismatch term read the mean of four outputs

The model's mismatch term was the sigma of the mean of the four outputs, while the mismatch row reads IOUT0 alone. The sample deck of the blocks tied the four outputs of its mirror copy to one 0.6 V source and divided that source's current by four, so the output errors of the four stacks averaged out. The stand-in circuit of the tests gave the four outputs the same ratio error, so no test could tell the two apart (finding R16 of the design review).

The fix senses IOUT0 through its own source in the sample deck, and the stand-in now gives each output its own ratio error, which makes IOUT0's sigma about twice that of the mean of four in the tests. The model_terms bench also compares the model's sigma with 30 operating points of the whole circuit at the mismatch row's seeds, under a row of its own.

With IOUT0 sensed, the share of the output ratio reads 0.254 % and the model's sigma/mean 0.478 % from 40 block samples at typical, against 0.450 % for the whole circuit at seeds 1 to 30 (`signoff sim signoff/scora.toml model_terms --corner typical` on commit e3392b6). The earlier 0.459 % of 100 samples (records/README.md) is the mean of four, and records/model.txt, which rests on it, has not been made again.
