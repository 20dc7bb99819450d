Power-good ramp stopped on the solver's time step
=================================================

With the detector of the larger matched pair and mirror, 5 of 160 pg samples (slow_cold
and fast_hot at 0 C) stopped with 'timestep too small' at the 1 us maximum step, from
every forced start of the reference. Four stopped on the rising ramp near 4.4 ms, where
the Schmitt stage switches, and one at 35 us, while the forced start settled. The node
named was VSTORE or a tap of the divider. The stops are numerical: the same samples
complete at a finer step, and a shunt conductance of 1e-12 S on every node rescued
these five but stopped a sample that had completed without it.

Fix: where every start has failed at 1 us, the bench runs the deck again at 0.5 us and
then at 0.3 us. Slow_cold, 0 C, sample 4 completes at 0.5 us with a threshold within
0.05 mV of a 0.2 us run (1.00939 V against 1.00943 V), and sample 10 at 0.3 us within
0.02 mV (0.99208 V against 0.99210 V). The finer steps stay a retry only, because they
cost two to four times the 1 us run.
