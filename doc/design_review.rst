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
       switch's gate-source voltage. STATUS_DR1
   * - DR2
     - out_2450 at slow_cold: drift counted from a cold precharge includes the charge
       taken by coupling capacitors and gate bias, and can change sign.
     - serious
     - Two-phase precharge: VSTORE held by a source, then released. The reference is
       started by .ic. The port measurement refuses a run whose held current and
       drift disagree in sign.
     - Port measurement tests with the held current at +5 % and -5 % of the load at
       2.45 GHz, 0.7 V, and a case of opposite signs. STATUS_DR2
   * - DR3
     - out_2450 at typical: a balun feeding the chip directly must resonate the chip
       at both bands and loses over 4 dB at 2.45 GHz.
     - serious
     - Balun and match are synthesized together against the chip's large-signal
       impedance at both bands, in whichever order loses less.
     - Loss split of the application from an .ac run, terminated in the chip
       impedance from the held rf runs. STATUS_DR3
   * - DR4
     - clamp_phase_margin at 1 uF, 100 uA: a voltage source breaking the loop at
       the shunt gate removes the gate capacitance and reads 80 degrees for 45.
     - serious
     - Loop gain by double injection with the gate capacitance left on the OTA
       output.
     - stab bench: Tian's double injection against current injection alone at the
       shunt drain, at the four (cext, ishunt) points. STATUS_DR4
   * - DR5
     - quiescent at tt: the clamp's one supply pin carries the shunt, so a setpoint
       10 mV low reads 500 uA.
     - serious
     - The shunt drain is its own port, VSHUNT, joined to VSTORE only in the top
       level. The iq bench feeds VSHUNT apart.
     - iq bench prints the current with the trim code stepped one either way.
       STATUS_DR5
   * - DR6
     - ref_startup: with the start-up device dead, a forced start made by an
       operating point lands in the same zero state and the row passes.
     - serious
     - Forced start by .ic on the core node, and the run is refused unless the
       forced core current and VREF are valid.
     - Planted fault with the start-up device removed must fail the row.
       STATUS_DR6
   * - DR7
     - clamp_setpoint at slow_cold: only the pg bench chose a trim code, so the clamp
       ran the mid code and fell under 1.1 V.
     - moderate
     - pg, clamp and iq share one trim search on the corner's nominal models at
       27 C, run in every sample.
     - pg and clamp benches log trim_code at every corner. STATUS_DR7
   * - DR8
     - CI time: serial model runs and repeated trim ramps pass 200 core-minutes.
     - serious
     - Held fit runs, one short trim run for all eight codes, CPU budget per bench.
     - CPU seconds of each bench read from the logs and listed with the results.
       STATUS_DR8
   * - DR9
     - clamp_setpoint at fast_hot: a pull-down that the OTA overcomes in regulation
       adds about 100 mV to the setpoint.
     - moderate
     - Pull-downs switched by READY, off in regulation. Shunt sized at the OTA's
       highest output at slow_cold.
     - clamp bench runs with the pull-downs present. STATUS_DR9
   * - PAD
     - RF rows can pass on a chip without pads: a rectifier of 0.18 pF plus 40 fF of
       pads exceeds the 0.2 pF on which the RF budget rests, and the match is tuned
       without them.
     - serious
     - An estimate of 80 fF per RF pad to VSS sits inside the top level, so every rf
       run, the impedance used for synthesis and the capacitance check include it.
     - Rows c_in_915 and c_in_2450 of the project's configuration hold the
       differential pin capacitance from the held rf runs under 200 fF. STATUS_PAD
