trim: VREF of every code on nominal models at 27 C
.param supply=1.0 core=0.15 release=100u
.include benches/straps.spice
* a tight truncation-error bound, so ngspice follows the reference's start-up and READY edges
.option abstol=1e-14 trtol=0.1

vstore vstore 0 {supply}
xdivider vstore 0 tfall trise tclamp divider

* one reference for each code, each forced on at both ends of its loop
xstraps0 vstore 0 trim2_0 trim1_0 trim0_0 straps code=0
xref0 vstore 0 trim2_0 trim1_0 trim0_0 vref0 pbias0 ready0 reference
.ic v(xref0.core)={core} v(xref0.kick)=0 v(pbias0)={supply - 0.35}
xstraps1 vstore 0 trim2_1 trim1_1 trim0_1 straps code=1
xref1 vstore 0 trim2_1 trim1_1 trim0_1 vref1 pbias1 ready1 reference
.ic v(xref1.core)={core} v(xref1.kick)=0 v(pbias1)={supply - 0.35}
xstraps2 vstore 0 trim2_2 trim1_2 trim0_2 straps code=2
xref2 vstore 0 trim2_2 trim1_2 trim0_2 vref2 pbias2 ready2 reference
.ic v(xref2.core)={core} v(xref2.kick)=0 v(pbias2)={supply - 0.35}
xstraps3 vstore 0 trim2_3 trim1_3 trim0_3 straps code=3
xref3 vstore 0 trim2_3 trim1_3 trim0_3 vref3 pbias3 ready3 reference
.ic v(xref3.core)={core} v(xref3.kick)=0 v(pbias3)={supply - 0.35}
xstraps4 vstore 0 trim2_4 trim1_4 trim0_4 straps code=4
xref4 vstore 0 trim2_4 trim1_4 trim0_4 vref4 pbias4 ready4 reference
.ic v(xref4.core)={core} v(xref4.kick)=0 v(pbias4)={supply - 0.35}
xstraps5 vstore 0 trim2_5 trim1_5 trim0_5 straps code=5
xref5 vstore 0 trim2_5 trim1_5 trim0_5 vref5 pbias5 ready5 reference
.ic v(xref5.core)={core} v(xref5.kick)=0 v(pbias5)={supply - 0.35}
xstraps6 vstore 0 trim2_6 trim1_6 trim0_6 straps code=6
xref6 vstore 0 trim2_6 trim1_6 trim0_6 vref6 pbias6 ready6 reference
.ic v(xref6.core)={core} v(xref6.kick)=0 v(pbias6)={supply - 0.35}
xstraps7 vstore 0 trim2_7 trim1_7 trim0_7 straps code=7
xref7 vstore 0 trim2_7 trim1_7 trim0_7 vref7 pbias7 ready7 reference
.ic v(xref7.core)={core} v(xref7.kick)=0 v(pbias7)={supply - 0.35}

* PBIAS is also held at its on level through a switch until the release: where the
* operating point at the .ic fails, ngspice falls back to a ramp from zero that drops
* the .ic, and only the hold then keeps the start apart from the start-up device
vhold hold 0 {supply - 0.35}
vrelease release 0 pwl(0 1 {release} 1 {1.1*release} 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=10k roff=1e15
shold0 pbias0 hold release 0 holdswitch
shold1 pbias1 hold release 0 holdswitch
shold2 pbias2 hold release 0 holdswitch
shold3 pbias3 hold release 0 holdswitch
shold4 pbias4 hold release 0 holdswitch
shold5 pbias5 hold release 0 holdswitch
shold6 pbias6 hold release 0 holdswitch
shold7 pbias7 hold release 0 holdswitch

.control
tran 2u 2m 1.9m 2u
rusage time
let last = length(v(vstore)) - 1
let ratio = v(trise)[last]/v(vstore)[last]
echo "ratio = $&ratio"
let vref = v(vref0)[last]
echo "vref0 = $&vref"
let vref = v(vref1)[last]
echo "vref1 = $&vref"
let vref = v(vref2)[last]
echo "vref2 = $&vref"
let vref = v(vref3)[last]
echo "vref3 = $&vref"
let vref = v(vref4)[last]
echo "vref4 = $&vref"
let vref = v(vref5)[last]
echo "vref5 = $&vref"
let vref = v(vref6)[last]
echo "vref6 = $&vref"
let vref = v(vref7)[last]
echo "vref7 = $&vref"
.endc
.end
