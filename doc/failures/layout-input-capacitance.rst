Input capacitance of the first rectifier drawing
================================================

The first drawing of the rectifier extracted 216.3 fF of differential input
capacitance at 915 MHz (rf bench at tt), over the 200 fF row. Each stage coupled
its a and b nodes by 5.5 to 6.4 fF, and between antiphase nodes this loads the
pins almost whole. Most of it came from the two TopMetal1 routes that took the
lower coupling units' top plates up the middle of the array side by side, the
Metal4 lines above the array that joined them to the upper units, and the a and b
drain tracks that ran 0.4 um apart along the rows. The TopMetal2 pair under the
arrays added about 10 fF to each pin and 4 fF between them. The source straps of
the interdigitated switches ran between the drain straps up to the rail tracks,
so each node also saw several femtofarads to its rails.

Fix: neighbouring stages are mirrored, so that the units of one pin face each
other across every stage boundary and a short Metal5 strap joins them. This chain
of bottom plates replaces the TopMetal2 pair, and RFP and RFN are labelled on
stage 1's outer units. Within a stage the units of a branch lie on a diagonal, the
two diagonals cross once in the middle on metals two levels apart, and the array
gaps (12 um and 9.4 um) keep plates of the other branch beyond Magic's 8 um side
halo. The gate-bias capacitors sit over the upper coupling units with their top
plates on the switch node. In the rows, each switch pair's source net takes a
Metal2 track over the middle of the row with vias straight onto its columns, the
a drain track lies next to the row and the b drain track on Metal3 one level
further out, and the node trunks run on Metal5 just past the last terminal of the
other branch. The extraction now gives 0.7 to 1.0 fF between a and b in each
stage, 1.4 fF between RFP and RFN, 25.1 fF from each pin to VSS, and 183.4 fF of
input capacitance.
