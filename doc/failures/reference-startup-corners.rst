Start-up leaks at fast_hot and stalls at slow_cold
==================================================

A single 1 um start-up device leaked about 2 nA into PBIAS at ff, 70 C, which raised
VREF by 12 mV. With a stronger hold device or a weaker start-up, the slow_cold ramp did
not start until 1.16 V.

Fix: two start-up devices in series, a firmer kick pull-down and a hold device of
0.15 um by 4 um, sized together at both corners.
