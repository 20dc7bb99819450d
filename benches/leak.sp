leak bench: rectifier reverse leakage with no rf, storage held
.param temp=70 vstore=1.0 code=3 core=0.15
.include benches/straps.spice
.temp {temp}

* rf pins at rest, biased to ground as in the application
x1 rfp rfn vstore 0 rectifier
rbiasp rfp 0 1meg
rbiasn rfn 0 1meg

* storage held, the rectifier's share of the leakage flows through vrect
vhold hold 0 {vstore}
vrect hold vstore 0

* clamp shunt drain on the held node; its OTA, the reference and the divider on a source of
* their own, so only the shunt's drain current counts
vshunt hold shunt 0
vhousekeeping hk 0 {vstore}
xstraps hk 0 trim2 trim1 trim0 straps code={code}
xref hk 0 trim2 trim1 trim0 vref pbias ready reference
xdivider hk 0 tfall trise tclamp divider
xclamp hk shunt 0 vref tclamp pbias ready clamp
.ic v(xref.core)={core} v(xref.kick)=0 v(pbias)={vstore - 0.35}

.control
save i(vrect) i(vshunt) v(ready) v(xclamp.gate) v(vstore) v(x1.rail1) v(x1.rail2) v(x1.rail3)
+ v(x1.gna1) v(x1.gna2) v(x1.gna3) v(x1.gna4) v(x1.gnb1) v(x1.gnb2) v(x1.gnb3) v(x1.gnb4)
+ v(x1.gpa1) v(x1.gpa2) v(x1.gpa3) v(x1.gpa4) v(x1.gpb1) v(x1.gpb2) v(x1.gpb3) v(x1.gpb4)

* the rails settle through nanoamps into picofarads, far too slowly for a
* transient from zero, so start from the operating point and check it holds
tran 2n 2u
rusage time
meas tran irect avg i(vrect) from=1u to=2u
meas tran ishunt avg i(vshunt) from=1u to=2u
let shunt_na = ishunt*1e9
echo "shunt_leak_na = $&shunt_na"
meas tran shunt_gate_v avg v(xclamp.gate) from=1u to=2u
meas tran ready_v avg v(ready) from=1u to=2u
let leak = (irect + ishunt)*1e9
echo "leak_na = $&leak"

* gate-source voltage of each switch in mV
let lo1 = 0
meas tran hi1 avg v(x1.rail1) from=1u to=2u
meas tran gna1 avg v(x1.gna1) from=1u to=2u
meas tran gnb1 avg v(x1.gnb1) from=1u to=2u
meas tran gpa1 avg v(x1.gpa1) from=1u to=2u
meas tran gpb1 avg v(x1.gpb1) from=1u to=2u
let vgs = 1e3*(gna1-lo1)
echo "vgs_mna1_mv = $&vgs"
let vgs = 1e3*(gnb1-lo1)
echo "vgs_mnb1_mv = $&vgs"
let vgs = 1e3*(gpa1-hi1)
echo "vgs_mpa1_mv = $&vgs"
let vgs = 1e3*(gpb1-hi1)
echo "vgs_mpb1_mv = $&vgs"
let rail = 1e3*hi1
echo "rail1_mv = $&rail"
meas tran lo2 avg v(x1.rail1) from=1u to=2u
meas tran hi2 avg v(x1.rail2) from=1u to=2u
meas tran gna2 avg v(x1.gna2) from=1u to=2u
meas tran gnb2 avg v(x1.gnb2) from=1u to=2u
meas tran gpa2 avg v(x1.gpa2) from=1u to=2u
meas tran gpb2 avg v(x1.gpb2) from=1u to=2u
let vgs = 1e3*(gna2-lo2)
echo "vgs_mna2_mv = $&vgs"
let vgs = 1e3*(gnb2-lo2)
echo "vgs_mnb2_mv = $&vgs"
let vgs = 1e3*(gpa2-hi2)
echo "vgs_mpa2_mv = $&vgs"
let vgs = 1e3*(gpb2-hi2)
echo "vgs_mpb2_mv = $&vgs"
let rail = 1e3*hi2
echo "rail2_mv = $&rail"
meas tran lo3 avg v(x1.rail2) from=1u to=2u
meas tran hi3 avg v(x1.rail3) from=1u to=2u
meas tran gna3 avg v(x1.gna3) from=1u to=2u
meas tran gnb3 avg v(x1.gnb3) from=1u to=2u
meas tran gpa3 avg v(x1.gpa3) from=1u to=2u
meas tran gpb3 avg v(x1.gpb3) from=1u to=2u
let vgs = 1e3*(gna3-lo3)
echo "vgs_mna3_mv = $&vgs"
let vgs = 1e3*(gnb3-lo3)
echo "vgs_mnb3_mv = $&vgs"
let vgs = 1e3*(gpa3-hi3)
echo "vgs_mpa3_mv = $&vgs"
let vgs = 1e3*(gpb3-hi3)
echo "vgs_mpb3_mv = $&vgs"
let rail = 1e3*hi3
echo "rail3_mv = $&rail"
meas tran lo4 avg v(x1.rail3) from=1u to=2u
meas tran hi4 avg v(vstore) from=1u to=2u
meas tran gna4 avg v(x1.gna4) from=1u to=2u
meas tran gnb4 avg v(x1.gnb4) from=1u to=2u
meas tran gpa4 avg v(x1.gpa4) from=1u to=2u
meas tran gpb4 avg v(x1.gpb4) from=1u to=2u
let vgs = 1e3*(gna4-lo4)
echo "vgs_mna4_mv = $&vgs"
let vgs = 1e3*(gnb4-lo4)
echo "vgs_mnb4_mv = $&vgs"
let vgs = 1e3*(gpa4-hi4)
echo "vgs_mpa4_mv = $&vgs"
let vgs = 1e3*(gpb4-hi4)
echo "vgs_mpb4_mv = $&vgs"
let rail = 1e3*hi4
echo "vstore_mv = $&rail"
.endc
.end
