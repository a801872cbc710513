# Calibration settling slow at the high tap

## Failure

With the tap selector and the pump's calibration switch built as standard-threshold transmission gates (nfet_01v8 W = 4 µm, pfet_01v8), the calsettle bench at ss (1.71 V, 125 °C) gave a settling time constant of 6.0 µs and an error of 0.91 mV at the end of the high-tap hold, against the 1 mV limit. The tt run gave 4.9 µs on the high step and 3.7 µs on the low step.

## Cause

The taps sit at 0.67 to 1.05 V. At the high tap the nfet has under 0.8 V of gate drive with its source raised above the body, and the pfet_01v8 threshold is close to 1 V, so neither half of the gate conducts well. Each gate added several kilohms to the ladder's 3 to 4 kΩ in series with the filter.

## Fix

Both switches are now low-threshold pairs (nfet_01v8_lvt and pfet_01v8_lvt), widened so that the selector adds under 1 kΩ. The source resistance seen at vcal, tap and selector together, is at most 4.55 kΩ over the corners, the temperature ends and the slow-cold crossing (`benches/biasstart.py`). The calsettle bench gives 4.9 µs and 0.33 mV at ss, 3.6 µs and 0.03 mV at tt.
