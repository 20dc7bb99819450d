Clamp bench released the storage node before the reference settled
===================================================================

In the sign-off run of 9b2bc33 the clamp setpoint spread was centred 24 mV under 3 VREF,
and fast_hot at 0 C read 1.1195 V. At 0 C the forced start leaves VREF near 0.30 V when
the 200 us hold ends, READY rises with it, and the loop pulls VSTORE down to about
1.12 V. VREF reaches 0.40 V only near 0.6 ms. Below the setpoint only ishunt (10 uA)
recharges the 1 uF reservoir, at 10 mV/ms, so the window at 3.5 to 4 ms read a ramp:
1.160 V at tt, 0 C, against a settled 1.223 V. For the same reason no setpoint above
about 1.24 V could have been read.

Fix: the bench holds VSTORE at 1.32 V, above any setpoint, for 1 ms and then releases
it. From above, the shunt discharges the reservoir within tens of microseconds. The
window now reads a level that moves by less than 1 uV, and vset_v agrees with a DC
sweep of the clamp on an ideal VREF within 0.5 mV. The nominal run at fast_hot, 0 C,
which stopped on "timestep too small" during the old hold, now completes.

Holding the node at 1.32 V made the forced start harder. With PBIAS started at its
1.32 V level (0.97 V), the operating point failed from every core start in 5 of 120
samples and the transient stopped within 5 us, at all three corners. PBIAS is therefore
started at its 1.2 V level, as before, and a failed run is retried from the 1.1 V level.
