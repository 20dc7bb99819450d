Shunt gate wiring next to ground
================================

The first clamp drawing extracted 12 fF on the shunt gate, 8.8 fF of it to VSS,
over the 10 fF budget. The gate trunk ran the height of the cell 0.8 um from the
VSS trunk, because the shunt sat at the left edge and both trunks started there.

Fix: the shunt is placed under the drains that the gate net joins (mirror and
pair), and the VSS trunk starts at the far end of the shunt's source strap. The
gate net now extracts 8.3 fF.
