Power-good ramp stopped on the solver's time step
=================================================

With the detector of the larger matched pair and mirror, 4 of 120 pg samples (slow_cold
and fast_hot at 0 C) stopped with 'timestep too small' on the rising ramp near 4.4 ms,
from every forced start of the reference, at the 1 us maximum step. The node named was
VSTORE, where the Schmitt stage's edge meets the 100 ohm source and the reservoir.

Fix: the bench runs the deck once more with a 0.5 us maximum step where every start has
failed at 1 us. The failing sample at slow_cold, 0 C, sample 4 then completes, and its
threshold agrees with a 0.2 us run within 0.05 mV (1.00939 V against 1.00943 V). The
finer step is kept as a retry only, since it doubles the cost of a pg sample (17 s
against 7 s).
