# Spur run under mismatch not settling

## Failure

The reference spur over mismatch samples could not be read, because vctrl still moved by 2 to 3 mV over the last 20 periods of a closed loop of 16 to 20 periods, against the 50 µV that the spur reading allows. The runs were the pump bench's loop deck with mismatch at two seeds.

## Cause

Mismatch moves the phase at which the pump's charge balances by up to about 25 ps. A loop started at the nominal phase integrates the difference on C1, and the 60 kHz zero of the filter leaves a tail of several microseconds. The first periods after the operating point also carry a large charge error (vctrl means of −7 mV and then +10 mV over the first periods of sample 1), which kicks the phase by about 250 ps.

## Fix

| Attempt | Start | Result |
|---|---|---|
| 1 | nominal phase, free loop of 16 to 20 periods | 2 to 3 mV over the last periods |
| 2 | phase estimated from two runs with vctrl held by a source | missed the balance as well |
| 3 | C1 held at the lock voltage for 16 periods, then 24 free | samples 1 to 3: 33, 20 and 21 µV over 20 periods with the phase still moving, so the run was stopped there |
| 4 | vctrl and the phase held for 2 periods, C1 held to period 16 with 1.5 times the gain | see the results on the pump page |

The fourth attempt is the `pumpspur` bench (`benches/pump.py spur`).
