# Feedback edge before reset spoilt the initial phase error

## Failure

The first transistor loop runs held rstb high for 1 ns before the reset pulse, for the sake of the logic's reset. The divider ran freely for that nanosecond and gave an fb edge at 0.86 ns. The reference was placed 5 ns ahead of the first fb edge after the release (6.1 ns), so the PFD saw the early fb edge first and the run started with a phase error of −0.23 ns, followed by a dn pulse of about 35 ns, not with the reference 5 ns ahead.

## Cause

The divider's flops power up in an arbitrary state and only rstb holds fb low. The reset pulse of the logic and the top's rstb were one net.

## Fix

The top's rstb is low from time zero to its release at 5 ns, so the divider gives no edge before it. The logic gets its own bench reset net that opens high and falls at 1 ns, which gives the falling edge its Icarus reset needs, and is released with rstb.
