# Bias start-up held in a low-current state

## Failure

The first start-up of `cells/bias.spice` drove current from pbias into nbias through a kick nfet (drain at pbias, source at nbias) whose gate was pulled high while nbias stayed low. At ss and −40 °C (1.71 V) the operating point settled at 0.23 µA in the reference device instead of about 7 µA, with the kick device still on. The run was a schematic operating point of the bias cell alone.

## Cause

The kick device joins the two gate nodes of the beta multiplier. With the pfet_01v8 threshold near 1 V at that corner, the loop found a state where the kick device carried current back from nbias to pbias and shorted the positive feedback around the loop. nbias then sat at 0.62 V, too low for the detector nfet to pull the kick gate down against its pull-up, so nothing ended the state.

## Fix

The kick device now pulls pbias to vss. Its current can only add to the loop current, so the loop always regenerates, and the detector (twice the reference device, gate at nbias) switches the kick off once the loop carries current. The bias start-up bench (`benches/biasstart.py`) ramps vdd in 1 µs and also starts the cell held in its zero-current state. The cell reached its operating point at tt, ss and ff, at −40 and 125 °C, and at the slow-cold and fast-hot crossings.
