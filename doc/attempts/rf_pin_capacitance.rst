Pin capacitance added by the extraction
=======================================

Each RF pin reaches the rectifier's four stages through eight cap_cmim coupling units of
12.87 um, two a stage, which give 0.5 pF to each switch node. The bottom plates are on
the pins. The schematic has carried no wire loads since 5d6b1dc and its cap_cmim model
has no plate capacitance to the substrate, so the difference between the rf runs at tt
on the extraction and on the schematic comes from the wiring of the drawn rectifier.
The plan allows 30 fF of added differential pin capacitance.

In the sign-off run of commit f90743d the extraction adds 50 fF (915 MHz) and 45 fF
(2.45 GHz) to the schematic's 141 and 137 fF at tt (README, section Results, comparison
of the schematic and the extraction). The c_in rows (200 fF) are met at the three
corners, at most 193.2 fF. This stands in the pending list under rf_pin_capacitance.

Attempts
--------

Three attempts are recorded, all made on the drawn rectifier before the row was listed.
The schematic's pin capacitance of their time is not recorded, so attempts 1 and 2 are
given as c_in on the extraction at tt, 915 MHz.

.. list-table::
   :header-rows: 1
   :widths: 6 40 28 26

   * - Attempt
     - Change
     - Figure
     - Source
   * - 1
     - The two units of a pin joined across the middle of the array (A on Metal4, B on
       Metal3, crossing once), tabs only on the lower units, and the array rows 4 um
       apart in Metal5, in place of a Metal5 tab beside the other pin's unit.
     - RFP to RFN from 30 fF to 8 fF. The drawing so committed gave 216.3 fF of c_in.
     - 5d6b1dc, failure notes "RF pins coupled through the coupling array" and "Input
       capacitance of the first rectifier drawing"
   * - 2
     - Rectifier redrawn for input capacitance. Neighbouring stages are mirrored so that
       a chain of bottom plates replaces the TopMetal2 pin pair, the two diagonals of a
       stage cross once, the array gaps are 12 um and 9.4 um, the gate-bias capacitors
       have their top plates on the switch node, the sources take a track over the row,
       the b drain tracks are on Metal3 and the node trunks on Metal5.
     - 183.4 fF of c_in, with 25.1 fF from each pin to VSS, 1.4 fF between RFP and RFN
       and 0.7 to 1.0 fF between a and b in each stage.
     - c5271c4, 1ee57da and da1eab4, failure note "Input capacitance of the first
       rectifier drawing"
   * - 3
     - A Metal5 ring drawn around the PCell's 0.6 um margin, to catch the top plate's
       fringe on the pin's own plate. It was not committed.
     - No capacitance was read, because Magic dropped the cap_cmim device and left the
       top plate as a floating net.
     - Failure note "Enlarged MIM bottom plates lost in extraction", added with da1eab4

Between attempt 2 and the sign-off run of f90743d, c_in at tt rose from 183.4 fF to
191.0 fF. Over that time the drive devices were widened (deb2ea4) and the network was
synthesized again (2d1a123, f90743d). The share of each is not recorded.

Analysis
--------

Each bottom plate is the MIM with its 0.6 um Metal5 margin, 14.07 um square. With the
Metal5 coefficients of the kit's Magic extraction (7.1 aF/um2 of area and 27.5 aF/um of
fringe to the substrate) a plate has 1.41 fF of area and 1.55 fF of fringe capacitance,
2.96 fF in all, or 23.7 fF for the eight units of a pin. The extraction of attempt 2
gives 25.1 fF from each pin to VSS, which is 12.6 fF of differential capacitance.

A stage node reaches its pin through 0.5 pF, so its wiring capacitance to quiet nets
appears at the pin nearly whole (96 % at 20 fF). The pending list gives 17.2 to 22.2 fF
for each node in the sign-off run of f90743d. Four such nodes and the pin's own 25.1 fF
of attempt 2 make 94 to 114 fF a pin, or 47 to 57 fF differential, which brackets the
50 fF recorded at 915 MHz.

The 30 fF budget allows 60 fF a pin. The pin's own 25.1 fF takes part of it and leaves
35 fF for four nodes, or 8.7 fF a node. The top-plate fringe of a node's two coupling
units alone is 3.6 fF (1.8 fF a unit, from the failure note "Enlarged MIM bottom plates
lost in extraction"), so the rest of a node's wiring would have to fall from 13.6 to
18.6 fF to about 5 fF. Note also that the plan's stage-node budget of 15 fF, reached on
every node, would by itself add about 30 fF at the pins, the whole of this budget. With
the present sixteen coupling units the limit is out of reach after three attempts and
stays pending. Fewer or smaller units would lower the bottom-plate share, and they would
move the chip impedance and the network.
