shunt: current that the clamp's shunt sinks with the storage node held at vstore
.param code=3 core=0.15 vstore=1.32
.include benches/straps.spice
.include build/xschem/reference.spice
.include build/xschem/divider.spice
* a tight truncation-error bound, so ngspice follows the reference's start-up and READY edges
.option abstol=1e-14 trtol=0.1

* storage node held; the shunt's drain current flows through vshunt
vstore vstore 0 {vstore}
vshunt vstore shunt 0

* the clamp with its own reference and divider, trim pins strapped to the corner's code
xstraps vstore 0 trim2 trim1 trim0 straps code={code}
xref vstore 0 trim2 trim1 trim0 vref pbias ready reference
xdivider vstore 0 tfall trise tclamp divider
xclamp vstore shunt 0 vref tclamp pbias ready clamp

* reference forced on at both ends of its loop, start-up latch released
.ic v(xref.core)={core} v(xref.kick)=0 v(pbias)={vstore - 0.35}

.control
tran 2u 1m 0.9m 2u
rusage time
meas tran ishunt avg i(vshunt)
meas tran gate_v avg v(xclamp.gate)
meas tran vref_v avg v(vref)
let ishunt_ua = 1e6*ishunt
echo "ishunt_ua = $&ishunt_ua"
.endc
.end
