# V-to-I without headroom

## Failure

The first starving bias summed the V-to-I, the nbias offset and a supply resistor in a diode-connected pfet_01v8 (W = 3, L = 0.3). At tt the diode sat at 0.37 to 0.49 V, so the V-to-I drain was below its own source (0.47 V) once vctrl passed about 0.9 V. The tuning curve flattened and the gain fell to 119 MHz/V at 1.0 to 1.2 V in a tt schematic sweep.

## Cause

The pfet_01v8 threshold is near 1 V, so the diode needed about 1.3 V of source-gate voltage at 50 µA. The V-to-I device also had little room at the low end: a wide nfet_01v8_lvt (W = 50, L = 1) needs 0.29 to 0.47 V of gate voltage at 1.5 µA across the corners, so the degeneration node is only 0.03 to 0.2 V at vctrl = 0.5 V.

## Fix

The sum is taken in a wide, long pfet_01v8_lvt diode (W = 40, L = 1), which sits about 0.7 V below vdd and leaves the V-to-I drain 0.2 V or more at 1.71 V. That diode feeds the nmos starving reference, which feeds the pmos reference, so the 1.3 V pfet drop appears only where an nmos drain takes it. The V-to-I carries only its own current (no offset through it), so it stays in weak inversion and conducts from 0.5 V at every corner. The gain at 0.5 V is still the lowest of the window, and at ss it stays below 200 MHz/V there.
