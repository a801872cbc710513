# Behavioural loop lost its lock figure

In the whole sign-off run the behavioural loop's post script stopped at every corner, because the lock rule had gained the logic's own k sequence as two arguments and the script still called it with the edges alone. The unit tests did not run the post script, so the change passed them.

The script now reads the k log that the co-simulation top writes and passes it to the lock rule. Rerun on that run's data it gave 0.40, 0.32 and 1.48 µs at tt, ss and ff, and the next whole run gave the same.
