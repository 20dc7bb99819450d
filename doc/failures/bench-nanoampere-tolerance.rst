Housekeeping decks stop on a slow ramp at default current tolerance
=================================================================

With ngspice's default current tolerance of 1 pA, the slow_cold start-up ramp stopped
with a step too small where the reference's READY chain switched. The housekeeping
branches carry tens of nanoamperes, so 1 pA is not a small error for them.

Fix: the command benches of the housekeeping add abstol=1e-14 to their decks. A shunt
resistance from every node (rshunt) also converged but moved VREF by 1 mV, so it is not
used.
