Rectifier gate bias had not settled within the hold at slow_cold
================================================================

On the extraction, with the network synthesized again, the held bench gave 16.1 uA at
slow_cold, 915 MHz, 0.9 V, under the 50 kohm load's 18 uA, and the rf run there was
refused because its held current (-2.1 uA) and its drift disagreed in sign. Holding the
storage node three and six times longer raised the current to 20.9 and 22.9 uA, while tt
stayed within 0.3 uA, so the rectifier was not short of output: its gate bias and stage
rails were still moving when the 200 ns hold ended. The schematic showed the same (17.3
uA after 200 ns, 23.7 uA after 1.2 us at slow_cold). At ss and 0 C the drive devices
that charge the gate-bias nodes (MD) conduct little, and the precharge started the
gates 0.38 V from their rails and the rails at k/4 of VSTORE, where the settled state
has offsets of 0.36 to 0.45 V and rails at 0.19, 0.47 and 0.75 of VSTORE (915 MHz).

Fix, in two parts. The drive devices are wider: MDA and MDB 1.5, 2.55, 4.5 and 4.5 um
(stages 1 to 4, three times the first cut's, except stage 4, whose wider fingers broke
the PMOS row's n-well taps in DRC), and MDC and MDD 0.9 um. The held current at
slow_cold after 200 ns rose from 17.3 to 21.7 uA on the schematic, against 24.0 uA
settled, and fell by 0.5 uA at tt. The precharge now starts from the settled state of
held runs of 1.2 us on the extraction: rails at 0.20, 0.47 and 0.75 of VSTORE at 915 MHz
(0.12, 0.41, 0.72 at 2.45 GHz) and gate offsets of 0.44 V (0.40 V), those of
slow_cold, since tt and fast_hot settle within the hold from there. The 200 ns held
current then lies within 0.5 uA of the settled one at every corner and band:

.. list-table::
   :header-rows: 1

   * - Corner
     - 915 MHz, 0.9 V, 200 ns (uA)
     - 915 MHz, settled (uA)
     - 2.45 GHz, 0.7 V, 200 ns (uA)
     - 2.45 GHz, settled (uA)
   * - tt
     - 23.6
     - 23.5
     - 22.4
     - 22.4
   * - slow_cold
     - 21.8
     - 22.3
     - 17.4
     - 17.8
   * - fast_hot
     - 21.7
     - 21.7
     - 24.5
     - 24.4

The figures are from `signoff sim signoff/rectifier.toml held` on the extraction, the
settled ones with the hold lengthened six times in a copy of the deck.
