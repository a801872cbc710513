# Step logic silent in ngspice when its vvp path held capitals

## Failure

A trial of `logic_cosim` from a run folder named with capitals (`build/logic/Upper_Case`) held se, so and odd_req low for the whole transient. The log began with `Unable to open input file` for the lowercased path, followed by warnings of mismatched co-simulator input and output counts (2/0 and 7/0). ngspice finished the transient and exited with status 0.

## Cause

ngspice lowercases the string in the `sim_args` vector of the d_cosim model card, so the Icarus shim looked for a file that does not exist. The instance then has no ports on the Icarus side and its outputs keep their initial value.

## Fix

`logic_build.deck_lines` refuses a vvp path with capitals and, given the run folder, writes the path relative to it. Benches run ngspice from their run folder and pass the log to `logic_build.check_log`, which raises on these messages. The same deck from the same folder with the relative path ran the logic as expected.
