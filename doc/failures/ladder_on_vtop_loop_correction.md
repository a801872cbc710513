# Ladder on vtop and the loop's correction count at ff

## Failure

With the bias ladder on the regulator's vtop and the benches' taps held at 0.70, 0.85 and 1.00 V, a whole `signoff run` on commit a02eff2 read `loop_correction` 1 at ff, a row that had read 0. The ten transistor cycles at ff, with the logic's steps taken out, ran 4.989, 4.650, 4.084, 3.392, 2.682, 2.012, 1.421, 0.905, 0.462, 0.120 and −0.159 ns. Every other row kept its status.

## Cause

vref no longer follows vdd, so at ff (1.89 V) the pump current at the chosen code fell from 34.53 to 32.87 µA, 4.8 % below the ladder on vdd, and the trim kept code 3. The fitted crossover fell from 760 to 722 kHz. The phase error crosses zero in the tenth cycle, as this type-II loop does about nine reference cycles after a 5 ns step, and the count takes any cycle whose error grows in size while the one before lies above 0.1 ns. With the ladder on vdd the sample before the crossing lay at −0.009 ns, below that floor; with the ladder on vtop it lies at 0.120 ns, above it.

## Fix

Not made in this round, and the ladder stays on vdd. Two attempts kept the ladder on vtop and changed the bias core, which moves the ring's lock point at ff. A cascoded beta multiplier (commit 1e4c9a0) read 0 at ff (0.385, 0.044, −0.222 ns in the last cycles) but broke `vco_drift` at ff (4.42 % against 3 %, whole `signoff run` of commit 7472ed2), since the ring's offset, tuned to the plain core, follows nbias's larger swing over temperature. An nmos cascode alone on the K = 4 device left nbias 3.5 to 5 mV low at every corner (scratch DC points), which would slow every band of today's ring. The ladder on vtop, with its bench and calibration changes (commits ba90dca and a02eff2), returns with the ring redrawn for vring, whose band plan, trim and loop are fitted again; it stands in `signoff/pending` as `ladder_on_vtop`.
