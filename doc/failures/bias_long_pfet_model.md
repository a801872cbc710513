# Start-up pull-up outside the kit's model range

## Failure

The first start-up pull-up was a pfet_01v8 of W = 0.42 µm and L = 20 µm. Every ss simulation of the bias cell stopped with the kit error `Pclm = -0.00102272 is not positive`.

## Cause

The ss parameters of the bin that holds that length give a negative Pclm. The tt and ff models load without error, so the fault shows only at the slow corner.

## Fix

The pull-up is now L = 10 µm (about 1 µA at tt and 0.8 µA at ss), a size that loads at every corner. Any long device added later needs a run at ss before it is kept.
