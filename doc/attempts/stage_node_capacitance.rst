Wiring capacitance of the rectifier's stage nodes
=================================================

Each of the rectifier's four stages has two switch nodes, a and b. A node takes the RF
from its pin through two coupling units of 12.87 um (0.5 pF), drives the drains of its
branch's switches, and carries the top plates of the other branch's gate-bias
capacitors. The plan allows 15 fF of wiring capacitance on each node. The schematic
carried an estimated 3 fF a node until 5d6b1dc and none since.

The nodes a1 to a4 and b1 to b4 extract at 17.2 to 22.2 fF of wiring capacitance each,
all neighbours summed, from the extracted netlist of the sign-off run of commit f90743d.
This stands in the pending list under stage_node_capacitance.

Attempts
--------

Two attempts are recorded. Both were made for the pin capacitance, and neither gives the
summed node capacitance that the budget is on. That figure is recorded once, from the
run of f90743d, and no change to the nodes followed it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 28 26

   * - Attempt
     - Change
     - Figure
     - Source
   * - 1
     - Rectifier redrawn for input capacitance. Within a stage the two diagonals of the
       coupling array cross once on metals two levels apart, the array gaps keep the
       other branch's plates beyond Magic's 8 um halo, the a drain track lies next to
       the row with the b track on Metal3 one level further out, the sources take a
       track over the row, and the node trunks run on Metal5.
     - Coupling between a and b of each stage from 5.5 to 6.4 fF down to 0.7 to 1.0 fF.
       The summed node capacitance is not recorded.
     - c5271c4, 1ee57da and da1eab4, failure note "Input capacitance of the first
       rectifier drawing"
   * - 2
     - A Metal5 ring drawn around the PCell's 0.6 um margin, to catch the fringe of the
       coupling unit's top plate on the node side. It was not committed.
     - No capacitance was read, because Magic dropped the cap_cmim device and left the
       top plate as a floating net.
     - Failure note "Enlarged MIM bottom plates lost in extraction", added with da1eab4

Analysis
--------

Magic extracts about 1.8 fF from the top plate of each coupling unit to the substrate,
so a node's two units give 3.6 fF before any wire. The gate-bias capacitors on a node
are 7.25 um (PMOS gate) and 4.4 to 10.6 um (NMOS gate, stages 1 to 4). Scaled from the
coupling unit by perimeter, their top plates add about 1.0 fF and 0.6 to 1.5 fF. The
MIM top plates thus take about 5.2 to 6.1 fF of the 15 fF, which leaves 9 to 10 fF for
the trunk, the drain tracks and the straps of a node. The recorded nodes are 2.2 to
7.2 fF over the budget, that is 13 to 32 % of their wiring.

The budget is tighter than it looks, because every femtofarad on a node reaches its pin
nearly whole through the 0.5 pF coupling. At 15 fF on every node the four nodes of a pin
add about 30 fF of differential pin capacitance, which is the whole budget of
rf_pin_capacitance (see "Pin capacitance added by the extraction"). On the recorded
figures the limit is not shown to be out of reach, but fewer than three attempts are
recorded, and none of them was measured against it.
