RF pins coupled through the coupling array
==========================================

The first drawing of the rectifier extracted 30 fF between RFP and RFN, against
about 5 fF from the two TopMetal2 lines. Each upper coupling unit reached its pin
by a Metal5 tab that ran 1.5 um beside the lower unit of the other pin, and the
two rows of an array were 0.3 um apart in Metal5, so every stage added about
6 fF of plate-to-plate coupling.

Fix: the two units of a pin are joined across the middle of the array (A on
Metal4, B on Metal3, crossing once), only the lower units have tabs down to the
lines, and the rows are 4 um apart in Metal5. RFP to RFN fell to 8 fF.
