Detector logic stalls the storage node at its threshold
=======================================================

On a 1 s ramp the detector's READY gate sat mid-rail while the comparator crossed over,
and its crowbar current, through the storage node's source impedance, pulled VSTORE
back below the threshold. The hysteresis only acted once PGOOD had nearly risen, so
VSTORE hung at 1.006 V and ngspice stopped with a step too small.

Fix: a Schmitt trigger follows the second stage, and its one edge drives the tap switch
and the logic together, so the hysteresis acts before any logic can load VSTORE.
