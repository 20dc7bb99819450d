Rectifier stages lose output with NMOS bulks on the substrate
==============================================================

The plain four-stage chain gave 13.3 uA at 0.9 V with each NMOS bulk on its own lower
rail, and 5.8 uA once the bulks were tied to VSS as the substrate requires. The upper
stages see up to 0.7 V of source-bulk voltage, which raises their threshold.

Fix: the NMOS widths step 2, 4, 8 and 16 um from stage 1 to stage 4, so every stage
carries the same current at an even share of VSTORE, and the gate offset makes up the
rest of the threshold.
