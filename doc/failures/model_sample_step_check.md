# Model samples stopped on the mux step check

In the whole sign-off run, samples 1 and 5 of the 20 mismatch samples of the model bench stopped in its short mux run with a step 70.9 and −94.2 ps off, beyond the T/20 check that tells a lost step from a good one. The bench's own test phases come from kit buffers that carry mismatch too (up to 43 ps in these samples), and the check reads the periods before those offsets are taken out, so the fixture's mismatch is judged as the mux's.

Not fixed yet. The check must be applied after the test phases' offsets are removed. The row `ssc_dj_mismatch` stands in the pending list with this cause.
