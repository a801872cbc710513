# Retiming window lost with the select device at ground

## Failure

After the 2:1 mux NAND2 gates were turned round to put the select device next to ground (see `mux_step_short.md`), the `muxsweep` bench at ss and −40 °C gave `retime_slack_ps` 96.3 against the 100 ps limit. Before the change it was exactly 100.0 ps. The worst case was every rise of `sel`, which settled 171 ps after the NOR clock against 167 ps before.

## Cause

The window was already used up at ss and −40 °C, where the NOR took about 162 ps from the later phase's fall and the retiming flop another 128 ps to `selb` and 43 ps more to `sel`. A select device at ground has its source on the rail, so it loads `sel` and `selb` with its whole gate capacitance, which added about 4 ps to the flop's slow edge. A larger output inverter in the flop was tried on the first 95 ns of the run and lost 10 ps more, because it loads `selb`, and so was a wider stage-3 stack, which loads the NOR clock.

## Fix

The select pull-up of each 2:1 NAND2 only holds the output of the gate that is not picked, so it was cut from 1.26 to 0.42 µm, which took 7 ps off `sel`. The NOR input inverters were widened from 0.42/1.0 to 0.64/1.5 µm, which took 13 ps off the NOR. On the first 95 ns at ss and −40 °C the slack came back to 117.5 ps, with a step error of 1.47 ps and a least clk_div low time of 0.380 T.
