# Unequal up and down charge per pulse

## Failure

With 300 ps pulses every 40 ns on up alone and on dn alone, at vctrl = 0.85 V and code 12, the charge into vctrl per pulse was 14.1 fC for up and 16.7 fC for dn at tt. Equal up and dn pulses then left −2.6 fC in each cycle, which the loop would turn into a static phase offset of about 50 ps. The run was a schematic transient of the bias and pump with kit inverters driving the inputs.

## Cause

The steering node of each side carried the drains of 39 cascode units of 6 µm by 1 µm, about 100 fF. The gate drivers switched both halves of each steering pair at mid-rail, where the up pfets were both briefly off. The up steering node rose by about 65 mV at the end of every pulse, and that charge then went to the dummy branch instead of vctrl.

## Fix

The cascode units are now 3 µm by 0.5 µm (up) and 2 µm by 0.5 µm (down), which halves the node capacitance. The gate drivers are skewed so that each pair makes before it breaks: the up gates fall fast and rise slowly, the down gates rise fast and fall slowly. The same run now gives 16.4 fC for both. With equal pulses, the net charge per cycle is within 0.4 fC at 0.85 V at every corner (−0.08 fC at tt), but reaches +2.1 fC at vctrl = 0.5 V and −1.5 fC at 1.2 V (ss), about 50 ps and 40 ps of static phase offset at 40 µA. Part of the remaining error follows the dummy follower's offset, up to 30 mV at the window edges, and the rest the steering pairs' thresholds near the rails.
