Bleed devices with long channels collapse the gate offset
=========================================================

NMOS bleeds with L = 0.5 to 1 um pulled the offsets down to 0.06 to 0.13 V. Low-voltage
NMOS in this kit pass 20 to 50 times more subthreshold current at those lengths than at
0.13 um.

Fix: the bleed stacks use L = 0.13 um, which also tracks the switch threshold over
process.
