Trim search lost its forced start with the start-up device cut
==============================================================

With the planted fault that cuts the reference's start-up device, the start-up bench
stopped with an error at slow_cold instead of failing the ref_startup row. The trim
search runs all eight codes in one deck, each reference forced on by an .ic on its core
node and PBIAS. The net left by the fault holds a single drain, the operating point at the
.ic did not converge, and ngspice fell back to a ramp from zero, which drops the .ic: all
eight references sat at about 30 mV and the search chose code 3 from noise. The forced
copy in the start-up deck then ran code 3 at ss, gave VREF 0.446 V, and the run was
refused. The intact design hid the same fallback, because its start-up device restarted
the references after it.

Fix: the trim search also holds each PBIAS at its on level through a switch (10 kohm on,
1e15 ohm off) until 100 us, so its start no longer depends on the operating point or on the
start-up device, and it refuses a code whose VREF ends under 0.2 V.

The same hold was then tried in every forced start (settle runs, pg, clamp, iq and the forced
copy of the start-up bench). In a whole sign-off run it made 4 of 240 pg and clamp samples
stop: two on "timestep too small" at the storage node, two with an operating point that did
not converge, and the retries from other core values could not help, since the hold brings
every start to the same state. The benches therefore keep the .ic alone, as in the run the
README names, and only the trim search holds PBIAS. With the fault
planted, `signoff sim signoff/harvester.toml startup` then gave vready 1.2 V (the top of
the ramp, a fail) at tt, slow_cold and fast_hot with the forced copies valid
(VREF 0.403 to 0.418 V, core 19.8 to 20.9 nA); the intact design gave 0.550 V at
slow_cold with code 0, as before.
