Reference spread over process left no trim code at the corners
==============================================================

VREF was the gate-source voltage of one long NMOS chain, so it moved with the NMOS
threshold: 95 mV from ss to ff at a fixed code. The corners trimmed to codes 0 and 6,
and a lot slower than ss had no code left.

Sums of long devices alone did not help. Every temperature-flat sum of long NMOS and PMOS
gate-source voltages sat near 0.5 V, and the combinations that cancelled the process moves
came out far below 0.4 V.

Fix: VREF is the core diode's gate-source voltage plus the source-gate voltage of a long
PMOS follower, less that of a PMOS diode with 0.5 um fingers. The short diode moves more
with process than the long follower, which cancels most of the core diode's move. The
core current comes from a triode chain gated by VREF, so it falls at ss and rises at ff
and takes out the rest. The spread at a fixed code is now 17 mV.
