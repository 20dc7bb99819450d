Design review
=============

The plan was reviewed before design work by readers who had only the specification
and the plan, and who reported faults only with a failing case worked by hand. The
table keeps each finding with the fix carried into the design and the test or run
that covers it. A finding whose test has not run yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it has run
   * - DR1
     - leakage_70c at fast_hot: a gate offset taken from the stage's DC nodes stays
       with no RF and the chain leaks about 1 uA.
     - serious
     - The gate offset is charged from the RF swing and bled to the stage rail, so it
       collapses at rest.
     - leak bench at every corner prints each stage's reverse current and each
       switch's gate-source voltage. Has run at every corner in the sign-off run named in the README: leakage_70c at most 31.1 nA (fast_hot), against 150 nA, with each stage's reverse current (22 nA a pair at fast_hot) and each switch's gate-source voltage printed.
   * - DR2
     - out_2450 at slow_cold: drift counted from a cold precharge includes the charge
       taken by coupling capacitors and gate bias, and can change sign.
     - serious
     - Two-phase precharge: VSTORE held by a source, then released. The reference is
       started by .ic. The port measurement refuses a run whose held current and
       drift disagree in sign.
     - Port measurement tests with the held current at +5 % and -5 % of the load at
       2.45 GHz, 0.7 V, and a case of opposite signs. Has run: the pytest cases pass, and every rf run of the sign-off run passed the sign check.
   * - DR3
     - out_2450 at typical: a balun feeding the chip directly must resonate the chip
       at both bands and loses over 4 dB at 2.45 GHz.
     - serious
     - Balun and match are synthesized together against the chip's large-signal
       impedance at both bands, in whichever order loses less.
     - Loss split of the application from an .ac run, terminated in the chip
       impedance from the held rf runs. Has run (`make split`): 3.49 dB at 915 MHz against the plan's 3.0 dB and 3.50 dB at 2.45 GHz against 3.5 dB; the 915 MHz excess stands in the pending list.
   * - DR4
     - clamp_phase_margin at 1 uF, 100 uA: a voltage source breaking the loop at
       the shunt gate removes the gate capacitance and reads 80 degrees for 45.
     - serious
     - Loop gain by double injection with the gate capacitance left on the OTA
       output.
     - stab bench: Tian's double injection against current injection alone at the
       shunt drain, at the four (cext, ishunt) points. Has run at the twelve (corner, cext, ishunt) points of the sign-off run: the two methods agree within 0.16 degrees, and the worst margin is 80.6 degrees (slow_cold, 1 uF, 100 uA).
   * - DR5
     - quiescent at tt: the clamp's one supply pin carries the shunt, so a setpoint
       10 mV low reads 500 uA.
     - serious
     - The shunt drain is its own port, VSHUNT, joined to VSTORE only in the top
       level. The iq bench feeds VSHUNT apart.
     - iq bench prints the current with the trim code stepped one either way.
       Has run at tt: 256.7 nA in the sign-off run; 263.4 nA (+2.6 %) with the code one step up and 256.7 nA one step down.
   * - DR6
     - ref_startup: with the start-up device dead, a forced start made by an
       operating point lands in the same zero state and the row passes.
     - serious
     - Forced start by .ic on the core node, and the run is refused unless the
       forced core current and VREF are valid. The trim search that picks the code
       also holds PBIAS until 100 us and refuses a dead reference.
     - Planted fault with the start-up device removed must fail the row.
       Has run: with the fault planted, the row reads 1.2 V (the top of the ramp) at all three corners and the faults check of the sign-off run passes; the intact design reads at most 0.550 V.
   * - DR7
     - clamp_setpoint at slow_cold: only the pg bench chose a trim code, so the clamp
       ran the mid code and fell under 1.1 V.
     - moderate
     - pg, clamp and iq share one trim search on the corner's nominal models at
       27 C, run in every sample.
     - pg and clamp benches log trim_code at every corner. Has run: codes 3 (tt), 0 (slow_cold) and 6 (fast_hot) in every pg and clamp sample of the sign-off run. The run with the search forced to codes 0 and 7 has not been made.
   * - DR8
     - CI time: serial model runs and repeated trim ramps pass 200 core-minutes.
     - serious
     - Held fit runs, one short trim run for all eight codes, CPU budget per bench.
     - CPU seconds of each bench read from the logs and listed with the results.
       Has run: the README lists each bench's CPU seconds from the sign-off run. The rf runs stay over the plan's 90 s and stand in the pending list.
   * - DR9
     - clamp_setpoint at fast_hot: a pull-down that the OTA overcomes in regulation
       adds about 100 mV to the setpoint.
     - moderate
     - Pull-downs switched by READY, off in regulation. Shunt sized at the OTA's
       highest output at slow_cold.
     - clamp bench runs with the pull-downs present. Has run: clamp_setpoint 1.119 to 1.233 V over all corners and samples. The DC sweep of the shunt at slow_cold has not run and stands in the pending list.
   * - PAD
     - RF rows can pass on a chip without pads: a rectifier of 0.18 pF plus 40 fF of
       pads exceeds the 0.2 pF on which the RF budget rests, and the match is tuned
       without them.
     - serious
     - An estimate of 80 fF per RF pad to VSS sits inside the top level, so every rf
       run, the impedance used for synthesis and the capacitance check include it.
     - Rows c_in_915 and c_in_2450 of the project's configuration hold the
       differential pin capacitance from the held rf runs under 200 fF. Has run: at most 150.7 fF (slow_cold, 915 MHz) in the sign-off run. The model's runs must carry the same pads when the model is built.
