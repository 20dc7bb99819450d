CPU time of an rf run at 2.45 GHz
=================================

The rf bench holds the storage node for 100 cycles or 200 ns, whichever is longer, and
then lets it run free for 300 cycles, at 50 time points a cycle. That is 483 cycles at
915 MHz and 790 cycles at 2.45 GHz. The hold is set by the gate bias, which settles with
a time constant near 110 ns (failure note "Gate bias with picoampere bleed keeps any
starting value"). The plan allows 120 s of ngspice analysis a run on one thread. Until
e214a39 the pending list held one row for both bands, rf_run_cpu, against 90 s.

In the sign-off run of commit f90743d an rf run at 2.45 GHz takes 127 to 131 s, eight
runs sharing the machine, and the runs at 915 MHz take 79 to 101 s. In the clean-clone
run of commit c6ce2e2, whose machine was busier (83 CPU-minutes against 62 for the whole
CI), the same decks took 184 to 201 s at 2.45 GHz and 107 to 149 s at 915 MHz. This
stands in the pending list under rf_run_cpu_2450.

Attempts
--------

Before any attempt, an rf run took 174 to 312 s in the sign-off run of b181bdd (286.3 s
a run over the ten rf runs) and 197 to 363 s in the CI run of 9b2bc33 (277.5 s a run),
both on the schematics, as the pending list and the README's section CPU time gave them
at 8a252cc and ccaae81. Three changes are recorded as the fix of finding DR10 of the
design review. They were committed between those runs and the run of f90743d, and no CPU
figure is recorded between them, so only their joint figure exists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 28 26

   * - Attempt
     - Change
     - Figure
     - Source
   * - 1
     - Benches as decks with no shared results, and the trim code strapped from a
       committed table, so that an rf run no longer carries a trim search.
     - Not measured alone.
     - 6f95c0e, design review, finding DR10
   * - 2
     - rf at 50 points a cycle instead of 80, shown on the schematic at tt to move the
       drift by at most 0.38 mV and the efficiency by at most 0.06 points.
     - Not measured alone.
     - be23f36, design review, finding DR10
   * - 3
     - Reference cut from 199 to 52 devices.
     - With attempts 1 and 2, 127 to 131 s at 2.45 GHz and 79 to 101 s at 915 MHz
       (102.2 s a run over the ten rf runs), on the extracted rectifier and clamp.
     - e64a5a1, design review, finding DR10, and the README, section CPU time, for
       the sign-off run of f90743d

The run of f90743d simulates the extracted rectifier and clamp, which the earlier runs
did not, so the drop from 277.5 s to 102.2 s a run is not the gain of the three changes
alone.

Analysis
--------

At tt in the run of f90743d the 915 MHz run took 82.8 s for 483 cycles and the 2.45 GHz
run 129.0 s for 790 cycles, so ngspice spends 0.171 s and 0.163 s a cycle, or 3.3 to
3.4 ms a time point. The cost of a cycle hardly depends on the band, and the 2.45 GHz
run is the longer one only because it has more cycles. At 0.163 s a cycle, 120 s holds
735 cycles, 55 fewer than the deck runs. The 490 held cycles at 2.45 GHz come from the
200 ns hold, to which the precharge was fitted (failure note "Rectifier gate bias had not
settled within the hold at slow_cold"). No shorter hold is recorded. That leaves the free
run (300 cycles, which would have to fall to about 245) or the points a cycle, and
either needs its effect on the drift shown again.

The machine's load moves the figure more than the excess of 7 to 9 %. The rf run at tt,
915 MHz, took 82.8 s in the run of f90743d and 113.6 s in the clean-clone run of c6ce2e2
with the same deck, 37 % more. With the present cycle count and time step the limit is
out of reach after three attempts, and on a shared machine the figure depends on the
load as much as on the deck. It stays pending.
