* Storage pin of the rf decks: reservoir stand-in, load, and the held source with its release
* switch, which opens after the held phase of benches/precharge.spice; needs vstore, rload, thold
* and period.
vstorepin vstore out 0
creservoir out 0 100p
rload out 0 {rload}
vhold hold 0 {vstore}
shold hold out release 0 holdswitch
vrelease release 0 pwl(0 1 {thold} 1 {thold+period/10} 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
