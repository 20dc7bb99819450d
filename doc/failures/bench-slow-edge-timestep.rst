Start-up ramps stopped on the solver's time step
================================================

On ramps of 10 ms and 1 s, ngspice stopped with "timestep too small" at the edges of the
new start-up and READY nodes and at the detector's Schmitt edge near 1.0 V, at every
corner in turn as sizes changed. The same decks ran through with the kit's gate-current
switch (swigate) set to 0 in a copy of the model files, which points at the gate
tunnelling current on nanoampere nodes, but the kit's models are used as they are.

Fix: the housekeeping decks set trtol=0.1, which holds the step small before an edge, and
the Schmitt output carries its routing estimate of 20 fF. The startup deck retries once
at a third of its time step. The startup runs at the three corners, each at 0 and 70 C
and on the three ramps, all run through (``signoff sim signoff/harvester.toml startup --at
temp=0,70``).
