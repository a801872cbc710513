# Operating point read from unsettled runs

## Failure

The first reg bench searched the band and vctrl with 60 ns runs, each from its own DC operating point. At tt the secant's last run read 709.86 MHz at band 0 and 1.2 V, and the settled run at the same point then read 719.88 MHz. At ss a 60 ns run at a slow band held 31 rising edges where the bench asked for 33, and the run stopped with "32 edges are too few for two spans of 16 periods".

## Cause

The DC operating point holds the ring at rest, where it draws about 4.0 mA. Once it runs it draws about 6 mA, vring dips by some 30 mV and recovers with the loop's time constant of about 30 ns at tt and longer at ss. After 60 ns vring still lay about 8 mV low, and the ring moves by about 1.3 GHz/V with vring. The edge count of a settled value was also asked of search runs, which need only a frequency.

## Fix

Search runs give only a frequency and a rough vring, and need 17 edges. A band decision within 15 MHz and the final vctrl are run settled (400 ns), and vctrl is corrected from the settled frequency with the secant's gain, two steps at most.
