clamp: setpoint with the shunt sinking ishunt beside 50 kohm
.param code=3 core=0.15 level=1.2 ishunt=10u keep_state=0
.param setpoint=1.2 rload=50k vhigh=1.32 thold=1m tstop=4m window=0.5m
.include benches/straps.spice
* a tight truncation-error bound, so ngspice follows the reference's start-up and READY edges
.option abstol=1e-14 trtol=0.1

* the rectifier's current as a DC source into the load, the reservoir and the shunt
ifeed 0 vstore dc {setpoint/rload + ishunt}
rload vstore 0 {rload}
creservoir vstore 0 1u

* the storage node is held above any setpoint until the reference has settled from its
* forced start (up to 0.6 ms at 0 C), then released: from below, only ishunt would charge
* the reservoir, at 10 mV/ms, and the window would read a ramp
vhold hold 0 {vhigh}
shold hold vstore release 0 holdswitch
vrelease release 0 pwl(0 1 {thold} 1 {1.01*thold} 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* housekeeping as the top level joins it
xstraps vstore 0 trim2 trim1 trim0 straps code={code}
xref vstore 0 trim2 trim1 trim0 vref pbias ready reference
xdivider vstore 0 tfall trise tclamp divider
xdetector vstore 0 vref trise tfall pbias ready pgood detector
xclamp vstore vstore 0 vref tclamp pbias ready clamp
cmcu pgood 0 5p

* reference forced on at both ends of its loop, start-up latch released; PBIAS starts at its
* level for a storage node at `level`, since from its 1.32 V level the operating point fails
* in some samples
.ic v(xref.core)={core} v(xref.kick)=0 v(pbias)={level - 0.35}

.csparam tstop={tstop}
.csparam from={tstop - window}
.csparam keep_state={keep_state}
.control
tran 2u $&tstop $&from 2u
rusage time
meas tran vset_v avg v(vstore) from=$&from to=$&tstop
meas tran vstore_min_v min v(vstore) from=$&from to=$&tstop
meas tran vstore_max_v max v(vstore) from=$&from to=$&tstop
meas tran vref_v avg v(vref) from=$&from to=$&tstop
let setpoint_offset_mv = 1000*(vset_v - 3*vref_v)
echo "setpoint_offset_mv = $&setpoint_offset_mv"
if keep_state > 0
  set wr_singlescale
  set wr_vecnames
  wrdata state.data all
end
.endc
.end
