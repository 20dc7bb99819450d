Fit runs holding two levels in one transient had not settled at the second level
================================================================================

The plan's fit run held the storage node at one level through the precharge and then at a
second level for 60 cycles, so that one settle served both points of a power. On the
extraction at tt and -10 dBm the second level read far from a run settled at that level,
because the stage rails and the gate-bias nodes follow a step of VSTORE with the same
110 ns time constant that the precharge waits out:

.. list-table::
   :header-rows: 1

   * - Band
     - Step
     - Second level after 60 cycles (uA)
     - Held run settled at that level (uA)
   * - 915 MHz
     - 0.8 to 1.0 V
     - 19.70
     - 21.32
   * - 915 MHz
     - 1.0 to 0.8 V
     - 26.79
     - 24.38
   * - 2.45 GHz
     - 0.8 to 1.0 V
     - 11.78
     - 19.13
   * - 2.45 GHz
     - 1.0 to 0.8 V
     - 30.85
     - 22.87

At 2.45 GHz the 60 cycles are 24 ns, a fifth of the time constant, so the error was 35 to
38 %. Fix: each fit point is a held run of its own (the held deck, precharged at its level),
twelve a corner. They take 19 to 30 s at 915 MHz and 45 to 47 s at 2.45 GHz on one thread,
about 410 s a corner, against the plan's 360 s for six two-level runs.

The figures are from `signoff sim signoff/rectifier.toml held --corner tt` with a copy of the
held deck that stepped its source to a second level for 60 cycles (not kept), against the
same deck settled at each level.
