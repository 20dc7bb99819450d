held: output current of the rectifier into the storage node held at vstore, from the 50 ohm port
.param freq=915e6 pin_dbm=-10 vstore=0.9
.param period={1/freq}
.include benches/precharge.spice
.csparam period={period}
.csparam holdcycles={holdcycles}

.include spice/application.spice
.include spice/harvester.spice

* antenna port, application and RF pads
vsrc src 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))} {freq})
rsrc src port 50
xapp port rfp rfn application freq={freq}
xpads rfp rfn 0 rfpads

* rectifier into the held storage node
x1 rfp rfn vstore 0 rectifier
vhold vstore 0 {vstore}

* stage rails and gate bias at their operating state
.ic v(x1.rail1)={rail1*vstore} v(x1.rail2)={rail2*vstore} v(x1.rail3)={rail3*vstore}
.ic v(x1.gna1)={0+offset} v(x1.gnb1)={0+offset} v(x1.gpa1)={rail1*vstore-offset} v(x1.gpb1)={rail1*vstore-offset}
.ic v(x1.gna2)={rail1*vstore+offset} v(x1.gnb2)={rail1*vstore+offset} v(x1.gpa2)={rail2*vstore-offset} v(x1.gpb2)={rail2*vstore-offset}
.ic v(x1.gna3)={rail2*vstore+offset} v(x1.gnb3)={rail2*vstore+offset} v(x1.gpa3)={rail3*vstore-offset} v(x1.gpb3)={rail3*vstore-offset}
.ic v(x1.gna4)={rail3*vstore+offset} v(x1.gnb4)={rail3*vstore+offset} v(x1.gpa4)={vstore-offset} v(x1.gpb4)={vstore-offset}

.control
save i(vhold)
let step = period/50
let stop = holdcycles*period
let from = stop - 20*period
tran $&step $&stop 0 $&step
rusage time
meas tran i_out avg i(vhold) from=$&from to=$&stop
let i_out_ua = 1e6*i_out
echo "i_out_ua = $&i_out_ua"
.endc
.end
