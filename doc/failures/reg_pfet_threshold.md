# Regulator out of regulation at 1.71 V and -40 C

## Failure

The first regulator built its reference mirror, the error amplifiers' mirror loads and both pass devices from pfet_01v8. On a design deck with a 250 Ω load on vring, at tt, −40 °C and 1.71 V, vring sat at 1.509 V against its 1.433 V target of that cut and vtop at 1.061 V against 1.146 V. The amplifier of the vring loop had its mirror node at 0.41 V, so its input pair ran in triode and the loop had no gain.

## Cause

The pfet_01v8 threshold is near 1 V. The reference mirror needed 1.42 V of source-gate voltage for its 20 µA and the amplifier's diode 1.3 V, which left the pair about 0.02 V of drain voltage. The vtop pass device (16 µm at L = 0.5) could not source the ladder's 140 µA with the gate drive the amplifier could give.

## Fix

The mirror loads and both pass devices are pfet_01v8_lvt: the loads 32 µm at L = 2, the vring pass device 1000 µm at L = 0.35 and the vtop pass device 32 µm at L = 0.5. The amplifiers then hold both loops at every corner and temperature end from 1.71 to 1.89 V on the same deck.
