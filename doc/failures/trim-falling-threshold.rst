Falling threshold near the storage floor at fast_hot
====================================================

With the trim target at 1.00 V the ff process took code 4, whose rising threshold is
0.991 V on nominal models at 27 C. The falling threshold lies at 18/19 of the rising one,
56 mV under it at fast_hot, and at 0 C it reached 0.9080 V in sample 6 (0.9090 V with
seed 2), 8 mV above the 0.9 V storage floor against the 20 mV that the threshold
budget keeps. No row held the falling threshold.

Fix: the trim target is 1.01 V. The codes change at 1.003 V (ff, 4 to 5), 1.020 V (ss, 3
to 4) and 1.022 V (tt, 4 to 5), so only the ff process moves, to code 5 (1.016 V at 27 C).
At fast_hot the falling threshold is now 0.9294 V at worst, the rising threshold at most
1.031 V and the clamp setpoint at most 1.244 V. Row pg_fall holds the falling threshold
at or above 0.9 V, and its worst run is slow_cold, 0 C, sample 6 at 0.9208 V.
