Stage rails ignore .ic with uic
===============================

With uic, the stage rails sat near zero at the start of a run, which made the
characterisation meaningless. cap_cmim has an internal node behind 55 mohm that uic
does not set.

Fix: every bench starts its rails and gates with .ic and no uic, so the initial
operating point carries them.
