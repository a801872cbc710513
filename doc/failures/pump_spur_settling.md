# Spur run under mismatch not settling

## Failure

The reference spur over mismatch samples could not be read, because vctrl still moved by 2 to 3 mV over the last 20 periods of a closed loop of 16 to 20 periods, against the 50 µV that the spur reading allows. The runs were the pump bench's loop deck with mismatch at two seeds.

## Cause

Mismatch moves the phase at which the pump's charge balances by up to about 25 ps. A loop started at the nominal phase integrates the difference on C1, and the 60 kHz zero of the filter leaves a tail of several microseconds. The loop deck's operating point also has the PFD's dn output high. The down source then drives vctrl for the first 1.4 ns, and the up source is steered into the dummy, which the follower can't hold, so the dummy sits at 1.76 V. Its recovery over the next four periods disturbs the pump's bias, and the two together kick the phase by about 250 ps.

## Fix

| Attempt | Start | Result |
|---|---|---|
| 1 | nominal phase, free loop of 16 to 20 periods | 2 to 3 mV over the last periods |
| 2 | phase estimated from two runs with vctrl held by a source | missed the balance as well |
| 3 | C1 held at the lock voltage for 16 periods, then 24 free | samples 1 to 3: 33, 20 and 21 µV over 20 periods with the phase still moving, so the run was stopped there |
| 4 | vctrl and the phase held for 2 periods, C1 held to period 16 with 1.5 times the gain | samples 1 to 3: 18.5, 3.7 and 5.8 µV, with a kick of 4 mV after the start hold as the dummy recovered |
| 5 | as 4, with the dummy started at vctrl by an initial condition | sample 1: 0.16 µV, settled to −3.86 ps by the 12th period |

The fifth attempt is the `pumpspur` bench (`benches/pump.py spur`), and the pump page gives its results over 20 samples.
