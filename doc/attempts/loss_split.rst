Loss of the application network
===============================

The off-chip balun (coupling 0.8) and the dual-band two-section match are synthesized
together against the chip impedance read from held rf runs at tt, and ``make split``
reads the loss of each element from an .ac run terminated in that impedance. Every
inductor has a Q of 10. The plan budgets 3.0 dB at 915 MHz (balun 1.5, match 1.0,
reflection 0.5) and 3.5 dB at 2.45 GHz (balun 1.8, match 1.2, reflection 0.5).

The committed application, synthesized in f90743d on the extracted chip, loses 4.22 dB
at 915 MHz (balun 1.47, match 2.47, reflection 0.28) and 4.23 dB at 2.45 GHz (balun
1.95, match 1.97, reflection 0.32), from ``make split`` on the extracted chip's
impedance. The best figure recorded at 915 MHz is 3.49 dB, from the network of 5c97f73
on the schematic chip. Both stand in the pending list under loss_split.

Attempts
--------

Four syntheses are recorded, three of them in the failure note "Network loss over the
plan's budget on the extracted chip" and one in the failure note "Network synthesized on
a guessed chip impedance".

.. list-table::
   :header-rows: 1
   :widths: 6 38 30 26

   * - Attempt
     - Change
     - Figure
     - Source
   * - 1
     - Balun and match synthesized on an estimated chip of 5.4 kohm in parallel with
       100 fF (507.6 -1575.9j ohm at 915 MHz).
     - 6.5 dB at 915 MHz against the rectifier, and only 9 uW reached the chip at
       2.45 GHz.
     - b081777, failure note "Network synthesized on a guessed chip impedance"
   * - 2
     - Synthesized on the schematic chip impedance from the held phase of rf runs at tt,
       with the schematic's estimated wire loads (445.6 -985.7j ohm at 915 MHz and
       94.8 -450.6j ohm at 2.45 GHz).
     - 3.49 dB at 915 MHz (balun 1.35, match 1.85, reflection 0.28) and 3.50 dB at
       2.45 GHz (balun 2.01, match 1.19, reflection 0.29).
     - 5c97f73, failure note "Network loss over the plan's budget on the extracted
       chip", first synthesis, and the pending row loss_split_915 of b181bdd
   * - 3
     - Synthesized again on the extracted chip, measurement and synthesis repeated with
       damping until the impedance settled (2d1a123), then synthesized from the
       impedance file as written (f90743d, 253.4 -836.2j ohm and 47.3 -350.5j ohm).
     - 4.22 dB at 915 MHz (balun 1.47, match 2.47, reflection 0.28) and 4.23 dB at
       2.45 GHz (balun 1.95, match 1.97, reflection 0.32).
     - f90743d, failure note "Network loss over the plan's budget on the extracted
       chip", second synthesis, with the split by element as restated in c6ce2e2
   * - 4
     - A robust synthesis that weighted the slow_cold impedance beside the typical one.
       It was not adopted and not committed.
     - 0.31 dB gained at slow_cold, 915 MHz, and 0.55 dB lost at slow_cold, 2.45 GHz.
     - Failure note "Network loss over the plan's budget on the extracted chip", third
       synthesis

No loss split is recorded for the intermediate network of 2d1a123, which f90743d
replaced.

Analysis
--------

An inductor of Q 10 that tunes out the pin capacitance in parallel dissipates the
fraction Q_chip / (Q_chip + 10) of the power that reaches it, where Q_chip is the ratio
of reactance to resistance of the chip impedance. This is the loss of the tuning alone,
before the balun and the match step 50 ohm up to the chip's parallel resistance. The
hand estimate below uses the impedances that attempts 2 and 3 were synthesized for, and
sets it beside the balun and match loss that ``make split`` recorded for them:

.. list-table::
   :header-rows: 1

   * - Chip, band
     - Parallel C
     - Parallel R
     - Q_chip
     - Tuning loss, estimate
     - Balun and match, recorded
   * - schematic, 915 MHz
     - 146.5 fF
     - 2.63 kohm
     - 2.21
     - 0.87 dB
     - 3.20 dB
   * - schematic, 2.45 GHz
     - 138.1 fF
     - 2.24 kohm
     - 4.75
     - 1.69 dB
     - 3.20 dB
   * - extracted, 915 MHz
     - 190.5 fF
     - 3.01 kohm
     - 3.30
     - 1.24 dB
     - 3.94 dB
   * - extracted, 2.45 GHz
     - 182.0 fF
     - 2.65 kohm
     - 7.41
     - 2.41 dB
     - 3.92 dB

After 0.5 dB of reflection, the budget leaves 2.5 dB at 915 MHz and 3.0 dB at 2.45 GHz
for the balun and the match together. On the extracted chip the tuning estimate takes
1.24 dB and 2.41 dB of that, and the rest must carry a resistance step of 53 to 60 from
the 50 ohm port through a balun of coupling 0.8. From the schematic chip to the
extracted one the estimate rises by 0.37 dB and 0.72 dB, and the recorded loss by
0.74 dB and 0.72 dB, so the growth follows the pin capacitance. The 80 fF pads give
40 fF of every figure in the C column.

The schematic chip, with 44 fF less at the pins than the extraction, still missed the
915 MHz budget by 0.49 dB. The budget therefore cannot be met by synthesis with Q-10
inductors at the present pin capacitance. On the recorded figures it needs a pin
capacitance under the schematic's, and with the pads fixed that means fewer or smaller
coupling units in the rectifier. The limit is
out of reach after four recorded attempts and stays pending.
