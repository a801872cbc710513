# Calibration taps read before vtop came up

## Failure

When the bias ladder moved from vdd to the regulator's vtop, `signoff sim signoff/isospan.toml calsettle --corner tt --samples 0` on commit 278cb4c gave a calibration error of 849.99 mV at −40 °C and 547.07 mV at 125 °C, against the 1 mV of row `cal_settle`. The same run read a bias power of 0.456 mW at tt and 25 °C (0.501 mW at 125 °C), close to the 0.5 mW of row `bias_power`.

## Cause

The bench ramps its supplies from zero and read vctrl 32 µs after the ramp, then stepped to the low and high taps at 32 µs and 64 µs. The ladder on vdd came up with the supply, but vtop follows the regulator's reference filter and needs about 400 µs. At 32 µs the taps were still far below their values, and the bench compared vctrl with taps scaled from vdd.

The regulator also ran from the bias cell's supply, so the bias power held the regulator's own current on top of the ladder's, 0.17 mW more at tt and 25 °C than the bench now reads, and that was taken while vtop and vring were still coming up.

## Fix

The deck now holds the mid tap through the sequencer's bias wait of 640 µs (`BIAS_CYCLES`) and one 32 µs hold, and only then steps to the low tap and, 32 µs later, to the high tap, as the sequencer does. Each count reads vctrl against `vtop × units / 24` at the same instant, and the bench stops when vtop puts the low or high tap outside the control window of 0.5 to 1.2 V at a count, so a regulator that never came up can't pass. The run of 737 µs takes steps of at most 200 ns. Against 50 ns the calibration error moved by 0.02 µV and the fitted time constant by 1.5 % at most, at tt and −40 °C and at ss and 125 °C. The data file is written with twelve digits, since nine could not tell apart the steps at a select edge near 700 µs.

The regulator now runs from a supply of its own, and the ladder's current reaches the bias cell through a zero-volt source. The bias power is the bias supply's power plus vdd times that current, which is what the regulator's pass device draws for the ladder. The regulator's quiescent current is left to the `reg` bench.

| Corner | `cal_error_mv` before, −40 and 125 °C | after | `bias_power_mw` before | after |
|---|---|---|---|---|
| tt | 0.0262, 0.0566 | 0.0014, 0.0038 | 0.2885 | 0.2873 |
| ss | 0.2067, 0.3322 | 0.0251, 0.0311 | 0.2280 | 0.2367 |
| ff | 0.0014, 0.0056 | 0.00006, 0.0009 | 0.3674 | 0.3508 |

"Before" is the ladder on vdd at commit 037bd8a, whose figures equal those of the whole run of cc071c9. "After" is commit c86a549 (the same figures as 8eea9c0, printed to more digits), each with `signoff sim signoff/isospan.toml calsettle --corner C --samples 0`. The bias power is that of the nominal temperature at each corner. The largest error before was the mid tap read 32 µs after the supply ramp. It now has the bias wait to settle, and the low and high steps settle a little faster, since the 24-unit ladder's taps are 1.2 to 2.1 kΩ against 3.1 to 3.2 kΩ before.

The ladder on vtop was not kept in this round (see the note on the ladder on vtop and the loop's correction count), so the calibration bench runs with the ladder on vdd again.
