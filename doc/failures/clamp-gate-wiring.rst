Shunt gate wiring next to ground
================================

The first clamp drawing extracted 12 fF on the shunt gate, 8.8 fF of it to VSS,
over the 10 fF budget. The gate trunk ran the height of the cell 0.8 um from the
VSS trunk, because the shunt sat at the left edge and both trunks started there.
Moving the shunt under the drains of the gate net brought it to 8.3 fF.

The split mirror put a second load on the net. Mshift2 is a 1u/16u diode on the
gate, and the extractor counts the poly of its 16 um gate outside the channel
(endcaps and the contact strip) as wiring to the substrate. With the pair at the
top of the cell and the mirror in four rows under it, the first drawing of the new
schematic extracted 10.9 fF.

Fix: the pair row sits between the shunt and the mirror, and the shunt is placed
under the pair's gate drain, so the gate trunk (on Metal5) ends at the second
mirror row. The gate net's track in that row runs over Mshift2's own gate, and
gates longer than 1 um reach their contact through a 1 um poly neck instead of a
strip of their full length. The gate net now extracts 8.5 fF.
