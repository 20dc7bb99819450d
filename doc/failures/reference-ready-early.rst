READY rose before the comparator could hold PGOOD low
=====================================================

The new core already regulates in weak inversion from about 0.15 V of VSTORE, with VREF
near 0.6 VSTORE. A single short NMOS on VREF then pulled the READY node down at 0.14 V
(tt) and from the start of the ramp at ff, 70 C. On the start-up bench's early ramp the
detector could not yet resolve, and PGOOD followed VSTORE up to 0.16 V.

Fix: the READY pull-down is two short NMOS in series, the leakage pull-up is 6 um wide,
the core current copy is two 1u/10u PMOS in series, and the output stage has a weak
pull-up. READY now rises at 0.19 V (tt, ff) and 0.57 V (ss, 0 C), PGOOD stays under
43 mV on the early ramp, and at ss, 0 C, 0.85 V READY still holds with a third of the
pull-down.
