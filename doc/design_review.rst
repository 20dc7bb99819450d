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
     - leak bench at every corner reads the rectifier's VSTORE pin and the shunt's VSHUNT
       pin, and prints each switch's gate-source voltage from labelled nets; each stage's
       reverse current from device currents is the leak_stages diagnostic, run with
       ``--schematic``. Has run at every corner in the sign-off run of commit f90743d named in the README, on the extracted rectifier and
       clamp: leakage_70c at most 37.2 nA (fast_hot), against 150 nA.
   * - DR2
     - out_2450 at slow_cold: drift counted from a cold precharge includes the charge
       taken by coupling capacitors and gate bias, and can change sign.
     - serious
     - Two-phase precharge: VSTORE held by a source, then released. The reference is
       started by .ic. The port measurement refuses a run whose held current and
       drift disagree in sign.
     - Port measurement tests with the held current at +5 % and -5 % of the load at
       2.45 GHz, 0.7 V, and a case of opposite signs. Has run: the pytest cases pass, and
       every rf run of the sign-off run of commit f90743d named in the README passed the sign check. The precharge now starts the stage
       rails and gate bias from the settled state of long held runs, since a cold start
       left the gate bias unsettled at slow_cold (failure note on the rectifier's
       precharge).
   * - DR3
     - out_2450 at typical: a balun feeding the chip directly must resonate the chip
       at both bands and loses over 4 dB at 2.45 GHz.
     - serious
     - Balun and match are synthesized together against the chip's large-signal
       impedance at both bands, in whichever order loses less.
     - Loss split of the application from an .ac run, terminated in the chip
       impedance from the held rf runs. Has run (`make split`, on the extracted chip):
       4.22 dB at 915 MHz against the plan's 3.0 dB and 4.23 dB at 2.45 GHz against
       3.5 dB; the excess stands in the pending list.
   * - DR4
     - clamp_phase_margin at 1 uF, 100 uA: a voltage source breaking the loop at
       the shunt gate removes the gate capacitance and reads 80 degrees for 45.
     - serious
     - Loop gain by double injection with the gate capacitance left on the OTA
       output.
     - stab bench: Tian's double injection against current injection alone at the
       shunt drain, at the four (cext, ishunt) points of clamp_phase_margin and the
       four of clamp_phase_margin_0dbm. The detector loads VREF, PBIAS and the taps,
       and the supply is set so that the shunt carries the run's current; a run more
       than 10 % off that current is refused. Has run at the three corners with
       ``signoff sim signoff/harvester.toml stab --corner CORNER`` on the sources of
       commit 6b09035: the worst margin is 63.0 degrees (slow_cold, 1 uF, 100 uA), and
       57.3 degrees at the 0 dBm excess (slow_cold, 1 uF, 150 uA); the two methods
       agree within 0.63 degrees. The sign-off run named in the README predates the
       detector and the current setting and read 68.1 degrees at the same point.
       At 870 uA, the shunt's largest current in the -6 dBm rf runs, the clamp does
       not regulate. The shunt is at full drive and VSTORE is pushed to 1.310 to
       1.357 V, where the shunt takes that current, and the loop gain falls to 13.6
       to 14.9 (against 378 to 534 at 100 uA). The 93.4 to 94.2 degrees read there
       are the margin of that overdriven loop, not a margin in regulation (run
       recorded in the crossings document).
   * - DR5
     - quiescent at tt: the clamp's one supply pin carries the shunt, so a setpoint
       10 mV low reads 500 uA.
     - serious
     - The shunt drain is its own port, VSHUNT, joined to VSTORE only in the top
       level. The iq bench feeds VSHUNT apart.
     - iq bench prints the current with the trim code stepped one either way.
       Has run at tt in the sign-off run of commit f90743d named in the README: 288.0 nA; 305.3 nA (+6.0 %) with the code one step up
       and 270.9 nA one step down.
   * - DR6
     - ref_startup: with the start-up device dead, a forced start made by an
       operating point lands in the same zero state and the row passes.
     - serious
     - Forced start by .ic on the core node, and the run is refused unless the
       forced core current and VREF are valid. The trim search that picks the code
       also holds PBIAS until 100 us and refuses a dead reference.
     - Planted fault with the start-up device cut off PBIAS must fail the row, and on
       the ramp PGOOD must stay under 0.1 V below 0.9 V and the shunt under 1 uA below
       1.1 V (rows pgood_early and shunt_early on ramps of 1 ms, 10 ms and 1 s). The
       faults check of the sign-off run named in the README covers the planted fault;
       the ramp rows run in the same run.
   * - DR7
     - clamp_setpoint at slow_cold: only the pg bench chose a trim code, so the clamp
       ran the mid code and fell under 1.1 V.
     - moderate
     - pg, clamp and iq share one trim search on the corner's nominal models at
       27 C, run in every sample.
     - The code of each process is a design constant in the committed trim table
       (``make trim``); every bench straps it and logs trim_code, and the trim bench
       holds the table against a new search at each corner (row trim_table). Has run
       in the sign-off run of commit f90743d named in the README: codes 4 (tt), 3 (slow_cold) and 4 (fast_hot), table current at all
       three.
   * - DR8
     - CI time: serial model runs and repeated trim ramps pass 200 core-minutes.
     - serious
     - Held fit runs, one short trim run for all eight codes, CPU budget per bench.
     - CPU seconds of each bench read from the logs and listed with the results.
       Has run: the README lists each bench's CPU seconds from the sign-off run of commit f90743d named in the README; see DR10.
   * - DR9
     - clamp_setpoint at fast_hot: a pull-down that the OTA overcomes in regulation
       adds about 100 mV to the setpoint.
     - moderate
     - Pull-downs switched by READY, off in regulation. Shunt sized at the OTA's
       highest output at slow_cold.
     - clamp bench runs with the pull-downs present, and a DC sweep of the extracted
       shunt at slow_cold with the OTA at its highest output (shunt bench of the clamp's
       own configuration). Has run: clamp_setpoint 1.1575 to 1.2412 V over all corners
       and samples of the sign-off run of commit f90743d named in the README. The sweep (``signoff sim signoff/clamp.toml shunt --corner
       slow_cold --at vstore=V``) sinks 7.0 uA at 1.20 V, 592 uA at 1.25 V, 734 uA at
       1.30 V, 783 uA at 1.32 V (shunt gate 0.842 V) and 969 uA at 1.40 V. The
       rectifier's excess current at 1.32 V, slow_cold, from held runs on the schematic,
       is 32.5 uA at -6 dBm and 146 uA at 0 dBm (held current less the 26.4 uA of the
       load), so the shunt sinks either with over 600 uA to spare; the row on it
       (shunt_capacity, at least 500 uA) is met at 782.9 uA.
   * - PAD
     - RF rows can pass on a chip without pads: a rectifier of 0.18 pF plus 40 fF of
       pads exceeds the 0.2 pF on which the RF budget rests, and the match is tuned
       without them.
     - serious
     - An estimate of 80 fF per RF pad to VSS sits inside the top level, so every rf
       run, the impedance used for synthesis and the capacitance check include it.
     - Rows c_in_915 and c_in_2450 of the project's configuration hold the
       differential pin capacitance from the held rf runs under 200 fF. Has run on the
       extraction in the sign-off run of commit f90743d named in the README: at most 193.2 fF (slow_cold, 915 MHz). At the ff and wcs
       crossing it reads 203.6 fF, which stands in the pending list. The model's runs
       must carry the same pads when the model is built.
   * - DR10
     - CI time: an rf run holds for max(100 cycles, 200 ns), so it is 483 cycles at
       915 MHz and 790 at 2.45 GHz; at 277 s an rf run and 34 s a pg sample, the
       extraction, the model bench and two more faults put CI at 34 to 36 minutes.
     - serious
     - Reference cut from 199 to 52 devices, rf at 50 points a cycle (shown on the schematic at tt to move the
       drift by at most 0.38 mV and the efficiency by at most 0.06 points against 80),
       benches as decks with no shared results.
     - Each bench's CPU seconds in the README and the wall time of one whole
       ``make check`` on a clean clone. Has run (the sign-off run of commit f90743d named in the README): rf at tt 82.8 s (915 MHz) and
       129.0 s (2.45 GHz) of ngspice analysis on one thread; pg 9.5 s a sample; 43.9
       core-minutes in all; the whole ``.ci/run`` from a clean clone, ``make check``
       included, took 11 min 13 s on 8 cores (14 min 27 s in a second clean-clone run of
       commit e214a39, with the same results). The analysis seconds follow the machine's
       load: in a third clean-clone run, of commit c6ce2e2, the rf run at tt, 915 MHz,
       took 113.6 s and the 2.45 GHz runs 184 to 201 s, with the same results. The 2.45 GHz runs, 127 to 131 s, stand
       over the plan's 120 s in the pending list. With the model bench and its fault, the
       clean-clone run of commit 940f3dd took 17 min 37 s of wall time (91.5
       core-minutes of analysis, the model bench 37.9 of them against the plan's 24,
       which stands in the pending list), with rf at tt 100.4 s (915 MHz) and 149.7 s
       (2.45 GHz). The clean-clone run of commit 9c53168, with the power-up rows and the
       housekeeping decks at a tight truncation-error bound, took 23 min 20 s of wall time
       (151.9 core-minutes of analysis, the model bench 58.4 of them), with rf at tt 111.0 s
       (915 MHz) and 178.9 s (2.45 GHz).
   * - DR11
     - LVS of the rectifier: a coupling capacitor split into two common-centroid units
       is matched as two parallel MIMs whose perimeters add; a MIM netlisted with its
       plates reversed from the drawing mismatches too.
     - serious
     - The schematic contains the units that are drawn, each with the drawing's plate
       order.
     - The lvs items of the drawn cells' configurations. Has run in the same
       ``make check``: rectifier 107 devices and 4 ports match, clamp 17 devices and 7
       ports match; DRC has no violation in either.
   * - DR12
     - leakage_70c on the extraction: a deck that sums device currents stops on the
       renumbered devices of an extracted netlist, and a met row fails.
     - serious
     - Rows' decks read pin currents and labelled nets only; every inner net that a
       deck names is labelled on metal; device-level diagnostics (leak_stages) run with
       ``--schematic``.
     - leak and rf at fast_hot with the layout keys set. Has run in the sign-off run of commit f90743d named in the README: leak 37.2 nA
       at fast_hot, rf at fast_hot 6.95 mV (915 MHz, 0.9 V) and 10.95 mV (2.45 GHz,
       0.7 V) of drift, on the extracted rectifier and clamp.
   * - DR13
     - The model-moving fault never reaches the simulation when it patches only the
       schematic of a drawn cell.
     - serious
     - The circuit fault in a drawn cell patches the schematic and the layout script
       alike, or sits in a part that stays schematic and that the model stands for.
     - The fault's run with LVS matching and the model's current under 18 uA. Has run:
       the planted fault gate_cap_p_typo writes the side of the PMOS gate-bias
       capacitors as 1.25 um for 7.25 um in the layout script and the schematic alike.
       On a copy of commit 940f3dd with the patch applied, LVS of the rectifier matches
       (``signoff run signoff/rectifier.toml --only lvs,drc``), and DRC reports TM1.a
       at the eight shrunken capacitors' plate tabs, so the slip is caught by the
       rectifier's own DRC as well. In ``signoff run signoff/harvester.toml --only
       faults`` (commit e718eeb) the model fitted to the slipped rectifier gives 10.78 uA
       at 0.9 V, -10 dBm, 915 MHz against 23.10 uA without it, and the row
       model_current fails. Milder slips were tried first with the held bench on the
       extraction at tt (23.04 uA without a slip): stage 4's NMOS gate caps at stage
       1's size gave 17.75 uA and all NMOS gate caps at stage 1's size 17.81 uA (both
       DRC clean), the PMOS gate caps at a tenth of their area 17.79 uA, stage 4's
       switches at one finger pair 21.92 uA, stage 4's drive devices at a fifth of
       their width 23.23 uA, and the PMOS bias devices ten times wider 22.83 uA. None
       lies far enough under 18 uA for a planted case, so the plan's example slip is
       not the one planted.
   * - DR14
     - c_in and S11 on the extraction: the coupling MIMs' bottom plates and a close RF
       pair add about 26 fF, and the match stays tuned to the schematic.
     - moderate
     - Bottom plates on the pin side and counted, RF pair spaced wider, the network
       synthesized again on the extracted chip impedance.
     - c_in and s11 at slow_cold on the extraction, and ``make synthesis`` on the
       extraction. Has run: c_in 193.2 fF (915 MHz) and 186.7 fF (2.45 GHz), S11
       -13.12 dB and -11.02 dB at slow_cold in the sign-off run of commit f90743d named in the README; ``make synthesis`` converged on
       the extraction with the chip impedance 0.29 % (915 MHz) and 0.37 % (2.45 GHz)
       from the one synthesized for. The extraction still adds 45 to 50 fF to the
       schematic's pin capacitance against the plan's 30 fF (pending list).
   * - DR15
     - Trim: steps of ratio 1.52 leave a residual of 15 to 16 mV against the 13 mV
       budgeted.
     - moderate
     - The trim range is centred and the largest step at VSTORE is at most 30 mV.
     - The trim bench prints the eight VREFs and the largest step at each corner. Has
       run in the sign-off run of commit f90743d named in the README: largest step 28.25 mV (tt), 27.98 mV (slow_cold) and 28.92 mV
       (fast_hot), codes 4, 3 and 4 (rows trim_step and trim_code).
   * - DR16
     - model_agreement: a held block run gives 26.1 % at tt where the whole-chain rf
       run gives 24.67 %, so the choice of transistor figure spends half the 3 points.
     - moderate
     - The model bench compares the model with its own whole-chain rf run at -10 dBm,
       915 MHz, 0.9 V, efficiency defined as in pce_915.
     - pce_error_pp at every corner with both efficiencies printed. Has run in the clean-clone
       run of commit 9c53168 named in the README: 0.93 pp at tt (model 20.76 %, transistors
       19.83 %), 0.58 pp at slow_cold (19.49 %, 18.91 %) and 0.05 pp at fast_hot
       (18.37 %, 18.32 %), against 3 pp.

Third round: power-up, cold start, model range, every block drawn, tri-band option
----------------------------------------------------------------------------------

The plan's later parts were reviewed in the same way after the specification was signed
off. These findings belong mostly to work that is not built yet; each row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it has run
   * - DR17
     - Cold start at 2.45 GHz, -10 dBm, slow_cold: PGOOD falls at 0.947 of its rising
       threshold, where 50 kohm takes about 19 uA, while the model gives 15.6 uA at
       0.9 V, so VSTORE settles near 0.81 V and PGOOD cycles every 14 ms on 1 uF. A row
       of one rise and no fall fails there although the specification's level is met.
     - serious
     - One rise and no fall held at -10 dBm, 915 MHz, at tt and slow_cold; at fast_hot
       they fail (Operation section of the datasheet). One rise and no fall at the lowest
       power that sustains the load at 2.45 GHz; clean bursts with their period at
       -10 dBm, 2.45 GHz.
     - coldstart bench on the rectifier's model at every corner. Not run: the bench is
       not built yet (pending list).
   * - DR18
     - CPU: a staircase of powers does not make fit points cheap, because the rails and
       gate bias settle with a 110 ns time constant after each step, so five powers by
       four levels by two bands take 29 to 47 core-minutes a corner.
     - serious
     - Every fit point priced as a held run; about 24 points a corner in CI, the full
       grid in ``make pdr-sweep``.
     - The model bench's CPU seconds in the README's table. Not run: the model over
       the whole range is not built yet (pending list).
   * - DR19
     - Tri-band rows at the specification's levels: a tri-band network that loses 1 dB
       more than the dual-band one gives 15.8 uA at 0.9 V, 915 MHz, slow_cold, against
       the 18 uA that 50 kohm needs.
     - serious
     - Binding tri-band rows only at 1.8 GHz and on S11; the specification's levels on
       the tri-band network are stretch rows until its synthesis shows margin.
     - The tri-band configuration's rows and the loss split of its synthesis. Not run:
       the tri-band network is not built yet (pending list).
   * - DR20
     - The model cannot stand for the tri-band network: 1.8 GHz falls into the
       2.45 GHz coefficients, and both networks give the same parameters at 915 MHz.
     - moderate
     - A network instance parameter with coefficients for each network and band.
     - ``make pdr-sweep`` for both networks. Not run (pending list).
   * - DR21
     - rfpads: the kit's default bondpad, stacked down to Metal3, extracts about
       72 fF a pin against the 40 fF budget.
     - moderate
     - TopMetal2-only pads with no metal under the opening, route budgeted at 14 fF.
     - rfpads' own row on its pin capacitance. Not run: the pads are not drawn yet
       (pending list).
   * - DR22
     - Divider area: 45 rhigh units of 0.5 um by 180 um are 4,050 um2 of bodies
       against a 60 um by 40 um budget.
     - moderate
     - A budget of 120 um by 80 um with folded units.
     - The divider's drawn area in the README's drawn-cell table. Not run: the divider
       is not drawn yet (pending list).
