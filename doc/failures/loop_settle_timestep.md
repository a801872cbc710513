# Settling run stalled at ff

In the whole sign-off run the settling run at ff stopped at 4.87 µs with ngspice's "Timestep too small" on the reference source's branch, so the loop bench gave no figure at ff. A `signoff sim` of the same bench stalled at the same point, so the stall is repeatable. A breakpoint of the reference pulse met an event of the XSPICE oscillator within a femtosecond, and the step control could not pass it. The branch run of the same deck had passed because the mux change moved the fitted fb delay and with it the event times.

The bench now runs the settling deck once more with a 170 ps largest step in place of 200 ps when the first attempt stalls. At ff the second attempt locked at 1.08 µs. The second attempt costs about 6 CPU minutes, so the bench's limit was raised from 40 to 60 minutes after the 40-minute limit stopped the run during the model fit.
