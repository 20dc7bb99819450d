Via stacks under the minimum metal area
=======================================

The kit's via_stack PCell draws a 0.29 um by 0.2 um landing pad on every metal
it passes. Where no wire joins such a pad (the Metal4 of a TopMetal1 stack, a
short track, a trunk with a single tap), the deck reported M2.d, M3.d and M4.d.
The top plate of a cap_cmim also moves with its size, and may overhang the MIM
by 0.06 um, so tabs placed from the MIM edge left TopMetal1 slivers (TM1.a).

Fix: the script adds a 0.4 um square pad on each metal inside a stack, gives every
track and trunk a minimum length, and places top-plate tabs from the PCell's own
TopMetal1 box.
