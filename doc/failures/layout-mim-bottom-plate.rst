Enlarged MIM bottom plates lost in extraction
=============================================

Magic extracts about 1.8 fF from the top plate of each 12.87 um coupling unit to
the substrate, because the TopMetal1 fringe reaches past the 0.6 um Metal5 margin
of the PCell. A Metal5 ring drawn around that margin, meant to catch the fringe
on the pin's own plate, made Magic drop the cap_cmim device, and the top plate
became a floating net.

Fix: the coupling units keep the PCell's bottom plate as drawn. Wires may join
its margin, but no Metal5 encloses it.
