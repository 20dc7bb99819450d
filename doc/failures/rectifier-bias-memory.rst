Gate bias with picoampere bleed keeps any starting value
========================================================

The first gate-bias network bled each gate through an off MOS. Its offset therefore
held wherever it started: an offset set 0.15 V too high by .ic cost 10 points of
efficiency, and from rest the stage-4 offset was still 0.02 V after 1000 cycles. A whole
chain run at tt was refused because the held phase showed the chip 3 uA short of the
load while the storage node rose after release.

Fix: each gate is bled to its rail by a two-diode stack whose current rises steeply
with offset, so the offset has one equilibrium and returns to it from either side with
a time constant near 110 ns. The rf bench holds the storage node for 100 cycles or
200 ns, whichever is longer, after starting the gates near that equilibrium.
