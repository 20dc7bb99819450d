Network loss over the plan's budget on the extracted chip
=========================================================

Failure: the application network loses more than the plan's RF budget (3.0 dB at
915 MHz, 3.5 dB at 2.45 GHz, architecture, section Budgets). Three syntheses are
recorded, each read with ``make split``:

1. Synthesized against the schematic chip impedance (estimated wire loads): 3.49 dB at
   915 MHz (balun 1.35, match 1.85, reflection 0.28) and 3.50 dB at 2.45 GHz (balun
   2.01, match 1.19, reflection 0.29).
2. Synthesized again against the extracted chip (``make synthesis`` converging on the
   held rf runs at tt): 4.22 dB at 915 MHz (balun 1.47, match 2.47, reflection 0.28) and
   4.23 dB at 2.45 GHz (balun 1.95, match 1.97, reflection 0.32).
3. A robust synthesis that weighted the slow_cold impedance beside the typical one: it
   gained 0.31 dB at slow_cold, 915 MHz, and lost 0.55 dB at slow_cold, 2.45 GHz, so it
   was not adopted.

Cause: the extracted chip's differential input capacitance is larger than the
schematic's (the README's comparison of the schematic and the extraction gives both), and
a larger capacitance at the pins needs a higher transformation ratio from the dual-band
match, whose Q-10 inductors then lose more. How much of the excess each element takes
was read from the split only; no element was studied alone.

Fix: none yet. The rows that rest on the budget are still met at every corner and
crossing (out_915 and out_2450 drift at least 6 mV), so the excess stands in the pending
list with the figures of the second synthesis. A smaller input capacitance (fewer or
smaller coupling units, whose bottom plates load the pins) is the way to recover it.
