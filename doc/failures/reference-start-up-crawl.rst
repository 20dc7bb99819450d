Start-up released before the core had started, then a slow crawl
================================================================

The start-up's kick node was pulled up by the leakage of an off PMOS and pulled down by an
NMOS on VREF. With the core off, VREF drifts up to about half of VSTORE through leakage,
so the kick was released before the core carried any current. At ss, 0 C the core then
started by its own loop gain, which is close to one at low current, and charging PBIAS
and the core node (several picofarads each) took 2 to 3 ms after a 1 ms ramp. A core
released early at a few percent of its current crawled the same way.

Fix: the kick is pulled up by 300 um of gate-grounded channel, a real current of about
0.27 nA at 0.5 V and 1.0 nA at 0.6 V at ss, 0 C and 20 nA at 1.2 V at tt, and a 6 um by 6 um gate couples it
to VSTORE so that a fast ramp keeps it up. It is released only when VREF is up and an
NMOS on the core node, about four times MN1, sinks more than the pull-up. READY waits in
addition for a delay charged by a quarter of the core current, so a core still coming up
holds READY low.
