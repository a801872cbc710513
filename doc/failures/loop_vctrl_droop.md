# vctrl fell at the start of the transistor loop

## Failure

In the 0.4 µs transistor loop run at tt (`benches/loop.py`, trim code 7, vctrl preset to 0.825 V), vctrl fell to about 0.56 V within the first 0.12 µs before it began to recover, although the reference led the first fb edge by 5 ns and the phase error grew over the first four cycles. The fall had the slope of a steady sink of about the pump current, with a small step up at each reference edge. The pump bench (`benches/pump.py`) showed no such sink.

## Cause

The PFD started from a metastable operating point. The deck preset only the filter and the ring, so the operating point left the reset loop of the PFD balanced at mid-rail. A 150 ns copy of the deck with the PFD and pump nodes saved gave both flop states at 0.937 V and the reset net at 0.811 V at time zero, with up and dn both driven to 1.8 V. The first reference edge, at 0.91 ns, lifted the up flop to 1.38 V only, and the reset that this completed cleared both flops by 1.3 ns. That reference edge was lost.

The first fb edge, at 5.92 ns, then set the dn flop, which stayed set until the next reference edge at 40.91 ns. From then on the PFD paired each fb edge with the following reference edge, so it saw fb leading by about 35 ns in place of lagging by 5 ns. In the same run the down switch carried 37.3 µA for most of each cycle and moved 1307 fC off vctrl in the first cycle against 15 fC onto it from the up switch, and vctrl reached 0.662 V at the second reference edge. The steering gates followed up and dn, cal stayed low and the tie cell set trim code 7, so the pump did what the PFD asked of it. The pump bench starts with ref and fb aligned, so a lost first edge there leaves no lasting error.

## Fix

The fix is applied in `benches/loop.py`. Its decks now start the PFD idle with an initial condition of 0 V on both flop states (`PFD_IDLE_IC`), which leaves a single operating point for the flops, the reset and the drivers. `tests/test_loop.py` checks that the deck carries it. No cell was changed.

A 150 ns trial in a copy of the deck with the PFD started idle gave up pulses of 191 to 197 fC in the first three cycles and 16 fC of down charge per cycle from the reset overlap, and vctrl rose to 0.864 V. The loop bench at tt over 0.4 µs then gave a phase error that fell from 5.000 ns to 2.203 ns and a vctrl change of +23.9 mV. The run before the fix had ended at −5.122 ns and −82.0 mV.
