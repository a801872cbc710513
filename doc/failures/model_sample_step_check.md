# Model samples stopped on the mux step check

In the whole sign-off run, samples 1 and 5 of the 20 mismatch samples of the model bench stopped in its short mux run with a step 70.9 and −94.2 ps off, beyond the T/20 check that tells a lost step from a good one. The bench's own test phases come from kit buffers that carry mismatch too (up to 43 ps in these samples), and the check reads the periods before those offsets are taken out, so the fixture's mismatch is judged as the mux's.

The short mux run now reads the offsets of its test phases first and applies the check to each step with the two phases' offsets taken out. A `signoff sim` of the model bench at tt with six samples (samples 0 to 5) then ran every sample, with ssc_dj from 26.7 to 30.7 ps against 35.
