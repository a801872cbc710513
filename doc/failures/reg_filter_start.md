# Regulator start-up near the sequencer's bias wait

## Failure

With a 20 pF capacitor on the 4 MΩ reference filter (pole near 2 kHz), vring reached 1 % of its final value 587 µs after the start of a 100 µs supply ramp at ss and 125 °C on a design deck with a 250 Ω load. That left 53 µs of the sequencer's 640 µs bias wait.

## Cause

The filter's time constant is 80 µs at tt and larger with the high resistor and capacitor corners of ss, and vring needs about 4.6 time constants to come within 1 %.

## Fix

The capacitor is 12.5 pF (ten tiles), a pole near 3 kHz. The same deck then gives 402 µs at ss. The estimated jitter of the regulator on that deck stayed at 2.1 ps, because its output noise from 10 kHz up is set by the amplifier and the divider rather than by the filtered bias.
