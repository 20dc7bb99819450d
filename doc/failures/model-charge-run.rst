Charge run stopped on the time step wherever the housekeeping switched
=======================================================================

The first charge run put the fitted model in the rectifier's place in the whole chip and
charged a 1 uF reservoir from 0 V until PGOOD rose. With the reservoir fed by a current,
ngspice stopped on 'timestep too small' at node VSTORE as the detector switched (tt) or as
the reference started (slow_cold, 9.6 ms, about 0.25 V), at grids of 3,000, 10,000 and
30,000 steps. Trapezoidal integration passed the detector's edge in some runs and not in
others.

Fix: the charge run holds the model alone on the reservoir and reads the time at which
VSTORE reaches the trimmed rising threshold, 1.00 V. The housekeeping's 0.3 uA is left
out, about 1.5 % of the charging current, and the datasheet gives the figure as a model
figure that way.
