# Band search paired each count with the next band

## Failure

The first cold start of the whole logic at tt chose band 4, while the shared rule on the logic's own counts (896, 857, 820, 785, 751, 718, 688, 658) chose band 3. Bands 3 and 4 lie 17 counts from 768 on either side, and ties must go to the lower code.

## Cause

The sequencer registered the load strobe of band_search on the same edge at which it stepped to the next band. band_search then stored each count under the band after the one that was counted, so every pick was one band too high. A search with no tie and a clear winner would still have picked the wrong band.

## Fix

The load strobe is now combinational, high in SEARCH_COUNT while the counter reports its result, so the band and the count belong to the same window. The cold start cases at tt, ss and ff compare the band with the rule on every run.
