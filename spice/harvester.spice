* RF pads, bond and routing to the rectifier, 80 fF each to VSS until the pad ring is drawn;
* the chip's input capacitance is judged at these pins, pads included
.subckt rfpads RFP RFN VSS
xpadp RFP VSS cparasitic c=80f
xpadn RFN VSS cparasitic c=80f
.ends rfpads

* harvester top level: the five leaf cells and the RF pad estimate
.subckt harvester RFP RFN VSTORE VSS TRIM2 TRIM1 TRIM0 PGOOD
xrect RFP RFN VSTORE VSS rectifier
xpads RFP RFN VSS rfpads
xref VSTORE VSS TRIM2 TRIM1 TRIM0 VREF PBIAS READY reference
xdiv VSTORE VSS TFALL TRISE TCLAMP divider
xdet VSTORE VSS VREF TRISE TFALL PBIAS READY PGOOD detector
* the shunt drain is a port of its own in the cell and is joined to the storage node here
xclamp VSTORE VSTORE VSS VREF TCLAMP PBIAS READY clamp
.ends harvester
