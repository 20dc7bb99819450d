* Held-phase precharge of the rectifier, shared by the rf and held decks; needs freq and vstore.
* The gate bias settles with a time constant near 110 ns, so the hold lasts 100 cycles or 200 ns.
.param holdcycles={max(100, ceil(200e-9*freq))}
* Gate offsets from the stage rails (those of slow_cold, which settles slowest) and rail levels as
* fractions of vstore, from held runs of 1.2 us that had settled (failure note "Rectifier gate
* bias had not settled within the hold at slow_cold"). Each deck sets its rails and gates from
* these by .ic at its own instance path.
.param offset={freq < 1.5e9 ? 0.44 : 0.40}
.param rail1={freq < 1.5e9 ? 0.20 : 0.12} rail2={freq < 1.5e9 ? 0.47 : 0.41} rail3={freq < 1.5e9 ? 0.75 : 0.72}
