# Benches that stopped on the drawn ring

## Failure

The first whole sign-off run on the resized drawn ring left rows unmeasured that the ring itself meets:

| Bench | Symptom |
|---|---|
| model | the noise estimate stopped at "net_9_3_4_33 has no schematic name" |
| model | at ff every figure was lost, because the bench stopped where the trim kept at −40 °C meets a ring that can't reach 750 MHz at 125 °C |
| model, mismatch samples | 4 of 20 samples stopped at "more than 5 % from 750 MHz", because the sample ran at the corner's lock voltage |
| vco | at ff and 125 °C the overlap, step and drift were lost, because the bench exited with a failure when the gain and pushing could not be computed |
| ring | at ff the secant stopped at 756.8 MHz after three steps, its first step being far off at the ring's 480 MHz/V |
| loop | at ff the tuning grid started at 0.63 V, above band 7's 750 MHz point at 0.59 V |

## Cause

Each bench assumed something that held on the schematic ring. The two filter resistors are in series, and LVS merges them, so the extracted net between them has no schematic name. The other benches assumed a gain near 250 MHz/V, a lock point above the grid's lowest point, and a mismatch shift of at most 5 % at a fixed vctrl.

## Fix

- The noise bench accepts a net whose every device is a resistor as a bias path net.
- The model bench prints the spread figures before the other temperature end, and leaves only `bandwidth_other_end_mhz` unprinted when that end misses 750 MHz.
- The vco bench prints every figure it can and exits 0, so a missing figure fails its own row alone.
- The ring bench's secant takes five steps, and the loop bench's tuning grid starts at the bottom of the window (0.50 V at 1.8 V).
- A mismatch sample of the model bench is brought back to 750 MHz by the same secant as the ring bench before its phases are measured, as the loop would do.

Each fix has a unit test. The next whole run measured every one of those rows.
