Input capacitance at the fast_wcs crossing
==========================================

Row c_in_915 holds the differential input capacitance at RFP and RFN, pads included,
from the held rf runs at -10 dBm, 915 MHz, 0.9 V, under 200 fF. At the fast_wcs crossing
(ff transistors, 1.32 V, 70 C, wcs passives) it reads 203.6 fF, from the run recorded in
"Crossings of the specification's ranges" (sections Results and What missed), on the
sources of commit f90743d. The chain meets every row of the specification there, with
7.12 mV of drift and S11 of -10.60 dB. This stands in the pending list under
crossing_c_in_fast_wcs.

Attempts
--------

No attempt to meet the limit at this crossing is recorded. The crossing was run once, on
the committed design of f90743d, and no change followed the run. The layout changes
that brought c_in at tt from 216.3 fF to 183.4 fF were made earlier, against the row at
the specification's corners, and are listed in "Pin capacitance added by the
extraction".

.. list-table::
   :header-rows: 1
   :widths: 10 36 24 30

   * - Attempt
     - Change
     - Figure
     - Source
   * - crossing run
     - None. The design of f90743d, with the rf bench run once at fast_wcs (tag
       rf915).
     - 203.6 fF
     - Crossings of the specification's ranges, section What missed

Analysis
--------

The rf runs of the crossings and of the sign-off run of f90743d give c_in_915 as
follows:

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Transistors, temperature
     - Passives
     - c_in_915 (fF)
   * - slow_bcs
     - ss, 0 C
     - bcs
     - 179.6
   * - fast_cold
     - ff, 0 C
     - bcs
     - 188.2
   * - fast_hot
     - ff, 70 C
     - bcs
     - 189.6
   * - tt
     - tt, 27 C
     - typical
     - 191.0
   * - slow_cold
     - ss, 0 C
     - wcs
     - 193.2
   * - slow_hot
     - ss, 70 C
     - wcs
     - 194.3
   * - fast_wcs
     - ff, 70 C
     - wcs
     - 203.6

The passives' corner alone moves the figure by 13.6 fF (slow_bcs against slow_cold) and
14.0 fF (fast_hot against fast_wcs), and ff against ss at wcs and 70 C adds 9.3 fF
(slow_hot against fast_wcs, which also differ in supply). The crossing takes both at
once.

The excess is 3.6 fF of differential capacitance, that is 7.2 fF less to VSS at each
pin. A stage node reaches its pin nearly whole through its 0.5 pF of coupling, so 1.8 fF
less on each of a pin's four nodes would do it, about a tenth of the 17.2 to 22.2 fF that
the nodes extract at. On these figures the limit is within reach. Any such change moves
the chip impedance, so the network has to be synthesized again and every rf row run
again. No attempt is recorded, so the row has fewer than three.
