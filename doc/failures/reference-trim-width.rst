Trim steps changed with process through the unit width
======================================================

Trim units of 0.2 um PMOS fed the follower node. At the corners a step moved VREF by
5.4 mV (ss) and up to 17 mV (ff) instead of 8 to 10 mV, because the narrow-width threshold
shift of the PMOS differs between ss and ff, so a 0.2 um unit did not carry a fixed
fraction of a 1 um bias unit's current. NMOS mirrors with unequal finger widths drifted
the same way, by 10 to 30 %.

Fix: every PMOS current source in the reference has 1 um fingers, like the tail units,
and the trim units are three 1u/10u devices in series; every NMOS copy of the core
current uses the core diode's 2 um finger.
