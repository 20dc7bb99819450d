Crossings of the specification's ranges
=======================================

The specification's corners pair slow transistors with a cold, low supply and fast ones
with a hot, high supply. Before the corners count as closed, each block's shortest bench
ran once, outside CI, at the crossings that the specification's ranges allow. The
crossings are corners of ``doc/crossings.toml``, which includes the project's
configuration, so every run simulates the extracted rectifier and clamp and the other
cells' schematics, with the committed trim table and application network (commit
f90743d):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Storage level (vdd)
     - Temperature
     - Resistors, capacitors, HBT
   * - slow_hot
     - ss
     - 0.9 V
     - 70 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - fast_hot_low
     - ff
     - 0.9 V
     - 70 C
     - bcs
   * - slow_bcs
     - ss
     - 0.9 V
     - 0 C
     - bcs (passives against transistors)
   * - fast_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs (passives against transistors)

Each run was one command, from the project's root, with one thread::

    signoff sim doc/crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/CROSSING/TAG [conditions]

with these benches and conditions (the conditions of the row that the bench serves):

.. list-table::
   :header-rows: 1

   * - Tag
     - Bench and conditions
   * - rf915
     - ``rf --at freq=915e6 --at pin_dbm=-10 --at vstore=0.9 --at rload=50e3``
   * - rf2450
     - ``rf --at freq=2.45e9 --at pin_dbm=-10 --at vstore=0.7 --at rload=50e3``
   * - rf6
     - ``rf --at freq=915e6 --at pin_dbm=-6 --at vstore=1.32 --at rload=50e3``
   * - pg
     - ``pg --samples 2`` (the row's temperatures, 0 and 70 C, two mismatch samples each)
   * - clamp
     - ``clamp --samples 2 --at ishunt=10e-6`` (0 and 70 C, two samples each)
   * - startup
     - ``startup --at tramp=1.0``
   * - leak
     - ``leak --at temp=70 --at vstore=1.0``
   * - trim
     - ``trim``
   * - stab
     - ``stab --at ishunt=1e-6,100e-6,870e-6 --at cext=1e-6,100e-6``
   * - iq
     - ``iq`` (the row's 1.2 V)

``signoff sim`` with explicit conditions prints every row of the bench against them,
so an rf run also prints rows of other conditions (clamp_6dbm against a -10 dBm run,
the network rows away from tt) and exits 1; only the rows whose conditions the run
used are read below. The pg and clamp rows set their own temperatures, so at the
crossings they ran at 0 and 70 C with the crossing's process and passives; they do not
depend on the crossing's supply, since both benches sweep or hold VSTORE themselves. The
trim bench runs the search on the process's nominal models at 27 C, so it reads the
same at every crossing of one process.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 40 8

   * - Block
     - Bench
     - Crossing
     - Figure
     - Row met
   * - whole chain, rectifier
     - rf915
     - slow_hot
     - drift 8.65 mV, S11 -12.68 dB, c_in 194.3 fF, efficiency 18.92 %
     - yes
   * - whole chain, rectifier
     - rf915
     - fast_cold
     - drift 13.50 mV, S11 -11.70 dB, c_in 188.2 fF, efficiency 20.42 %
     - yes
   * - whole chain, rectifier
     - rf915
     - fast_hot_low
     - drift 6.95 mV, S11 -11.27 dB, c_in 189.6 fF, efficiency 18.36 %
     - yes
   * - whole chain, rectifier
     - rf915
     - slow_bcs
     - drift 6.42 mV, S11 -13.83 dB, c_in 179.6 fF, efficiency 18.34 %
     - yes
   * - whole chain, rectifier
     - rf915
     - fast_wcs
     - drift 7.12 mV, S11 -10.60 dB, efficiency 18.42 %; c_in 203.6 fF
     - out_915 and s11_915 yes; c_in_915 (at most 200 fF) no, listed in ``signoff/pending``
   * - whole chain, rectifier
     - rf2450
     - slow_hot
     - drift 6.15 mV, S11 -11.50 dB, c_in 187.5 fF, efficiency 13.60 %
     - yes
   * - whole chain, rectifier
     - rf2450
     - fast_cold
     - drift 12.37 mV, S11 -12.18 dB, c_in 178.1 fF, efficiency 17.49 %
     - yes
   * - whole chain, rectifier
     - rf2450
     - fast_hot_low
     - drift 10.95 mV, S11 -12.74 dB, c_in 178.8 fF, efficiency 16.59 %
     - yes
   * - whole chain, rectifier
     - rf2450
     - slow_bcs
     - drift 6.80 mV, S11 -9.61 dB, c_in 174.0 fF, efficiency 14.10 %
     - yes
   * - whole chain, rectifier
     - rf2450
     - fast_wcs
     - drift 9.32 mV, S11 -14.72 dB, c_in 191.5 fF, efficiency 15.57 %
     - yes
   * - whole chain, clamp
     - rf6
     - all five
     - drift -649.9 (slow_hot), -793.8 (fast_cold), -791.2 (fast_hot_low), -684.2
       (slow_bcs), -771.6 mV (fast_wcs); held source -623 to -1045 uA
     - clamp_6dbm yes
   * - detector
     - pg
     - all five
     - rising threshold 1.0028 to 1.0172 V (ss crossings), 0.9871 to 0.9981 V (ff
       crossings)
     - pg_rise yes, at least 57 mV inside both limits
   * - clamp
     - clamp
     - all five
     - setpoint 1.2021 to 1.2231 V (ss crossings), 1.1827 to 1.2003 V (ff crossings)
     - clamp_setpoint yes, at least 82 mV inside both limits
   * - clamp loop
     - stab
     - all five
     - phase margin 70.8 to 103.9 degrees at the row's points (worst slow_bcs, 1 uF,
       100 uA); at 870 uA the clamp does not regulate (VSTORE pushed to 1.259 to
       1.422 V, above the setpoint) and the overdriven loop reads 92.9 to 94.6 degrees
     - clamp_phase_margin yes
   * - reference
     - startup
     - all five
     - VREF valid at 0.640 (slow_hot), 0.616 (fast_cold), 0.562 (fast_hot_low), 0.699
       (slow_bcs), 0.562 V (fast_wcs) of VSTORE
     - ref_startup yes
   * - reference
     - trim
     - all five
     - code 3 at the ss crossings and 4 at the ff crossings, as in the table; largest
       step 27.98 mV (ss) and 28.92 mV (ff)
     - trim_table, trim_code, trim_step yes
   * - rectifier, clamp shunt
     - leak
     - all five
     - 0.97 nA at the ss crossings, 37.2 nA at the ff crossings (shunt 0.18 and 8.28 nA)
     - leakage_70c yes
   * - housekeeping
     - iq
     - all five
     - 224.9 (slow_hot), 367.6 (fast_cold), 438.4 (fast_hot_low), 198.9 (slow_bcs),
       411.5 nA (fast_wcs), all at 1.2 V
     - quiescent is a row at typical only; at ff and 70 C the housekeeping draws 411 to
       438 nA, over the 400 nA that the specification sets at typical, which is
       recorded here and judged nowhere

The stab runs above are of the bench at commit f90743d, before the detector was placed
in its deck and before its supply was set so that the shunt carries the run's current.

At the shunt's largest current in the -6 dBm rf runs (870 uA, held at fast_hot in the
sign-off run), the stab bench also ran at the specification's three corners, with
``signoff sim signoff/harvester.toml stab --corner CORNER --at ishunt=870e-6 --at
cext=1e-6,100e-6`` on the sources of commit 6b09035. That point is not regulation. The
shunt cannot sink 870 uA at the setpoint, so it runs at full drive and VSTORE is pushed
to 1.325 V (tt), 1.357 V (slow_cold) and 1.310 V (fast_hot), where it takes that
current. The loop gain there is 14.9, 13.6 and 14.6, against 378 to 534 at 100 uA, and
the phase margin of this overdriven loop is 93.4 to 94.2 degrees. The current-injection
margin reads 3.4 to 3.7 degrees under Tian's double injection there, against 0.1 degrees
at 100 uA. The cause of the larger difference was not studied, and both readings are far
above 45 degrees.

Housekeeping after the power-up changes
----------------------------------------

The reference's start-up and READY and the detector's default state changed after the runs
above, and the trim target moved to 1.01 V, so the housekeeping's benches ran again at the
five crossings on the sources of this change, with
``signoff sim doc/crossings.toml startup pg clamp iq trim --corner
slow_hot,fast_cold,fast_hot_low,slow_bcs,fast_wcs -j 8``. Every row that these benches
serve is met there except quiescent, which the specification sets at typical only:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at the five crossings
     - Rows
   * - startup
     - ramps of 1 ms, 10 ms and 1 s: PGOOD at most 42.1 mV below 0.9 V, the shunt at
       most 23.6 nA below 1.1 V; VREF within 2 % from 0.576 to 0.699 V on the 1 s ramp
     - pgood_early, shunt_early, ref_startup yes
   * - pg
     - rising threshold 0.9805 to 1.0341 V, falling threshold 0.9207 V at worst, one
       rise and one fall in all 200 runs
     - pg_rise, pg_fall, pg_single_rise, pg_single_fall yes
   * - clamp
     - setpoint 1.1789 to 1.2438 V
     - clamp_setpoint yes
   * - trim
     - codes 3 (ss) and 5 (ff) as in the table, largest step 28.9 mV
     - trim_table, trim_code, trim_step yes
   * - iq
     - 248.4 (slow_hot), 434.7 (fast_cold), 500.9 (fast_hot_low), 224.3 (slow_bcs) and
       474.0 nA (fast_wcs), all at 1.2 V
     - quiescent is a row at typical only, so the three ff crossings over 400 nA are
       recorded here and judged nowhere

What missed
-----------

One row of the project's own configuration missed at one crossing: c_in_915 reads 203.6
fF at fast_wcs (ff transistors with wcs, that is the largest, MIM capacitance, at
-10 dBm, 915 MHz, 0.9 V), 3.6 fF over its 200 fF. The chain still meets every row of the
specification there (drift 7.12 mV, S11 -10.60 dB). The item stands in
``signoff/pending`` as ``crossing_c_in_fast_wcs``, with this run as its figure; mending
it means a smaller coupling or switch capacitance in the rectifier, which moves the
chip impedance and the network.

The housekeeping's current at ff and 70 C (438.4 nA at fast_hot_low before the power-up changes, 500.9 nA after) is over 400 nA, but
the specification sets quiescent at typical only, so no row missed.
