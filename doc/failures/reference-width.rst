Reference ratios drift with device width
========================================

A single 64 um NMOS carried 2.6 times the current per um of an 8 um one, so the
Vt ln 8 voltage of the core came out at 104 mV instead of 59 mV.

Fix: every ratioed device of the reference is built from identical unit instances.
