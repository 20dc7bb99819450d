rf bench: whole chain from the 50 ohm port, storage held then free for 300 cycles
.param freq=915e6 pin_dbm=-10 vstore=0.9 rload=50e3
.param period={1/freq}
.include benches/precharge.spice
.param thold={holdcycles*period}
.param code=3
.param vopen={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
.csparam freq={freq}
.csparam pin_dbm={pin_dbm}
.csparam vstore={vstore}
.csparam rload={rload}
.csparam period={period}
.csparam holdcycles={holdcycles}

.include spice/application.spice
.include spice/harvester.spice
.include benches/straps.spice

* antenna port
vsrc src 0 sin(0 {vopen} {freq})
rsrc src port_s 50
vport port_s port 0
xapp port rfp_s rfn_s application freq={freq}

* chip, trim pins strapped to the corner's code, PGOOD into the microcontroller's input
vpinp rfp_s rfp 0
vpinn rfn_s rfn 0
xchip rfp rfn vstore 0 trim2 trim1 trim0 pgood harvester
xstraps vstore 0 trim2 trim1 trim0 straps code={code}
cmcu pgood 0 5p

.include benches/storage.spice

* operating state at the start of the held phase; the bench adds the reference's settled
* state at this storage level
.ic v(out)={vstore} v(vstore)={vstore}
.ic v(xchip.xrect.rail1)={rail1*vstore} v(xchip.xrect.rail2)={rail2*vstore} v(xchip.xrect.rail3)={rail3*vstore}
.ic v(xchip.xrect.gna1)={0+offset} v(xchip.xrect.gnb1)={0+offset} v(xchip.xrect.gpa1)={rail1*vstore-offset} v(xchip.xrect.gpb1)={rail1*vstore-offset}
.ic v(xchip.xrect.gna2)={rail1*vstore+offset} v(xchip.xrect.gnb2)={rail1*vstore+offset} v(xchip.xrect.gpa2)={rail2*vstore-offset} v(xchip.xrect.gpb2)={rail2*vstore-offset}
.ic v(xchip.xrect.gna3)={rail2*vstore+offset} v(xchip.xrect.gnb3)={rail2*vstore+offset} v(xchip.xrect.gpa3)={rail3*vstore-offset} v(xchip.xrect.gpb3)={rail3*vstore-offset}
.ic v(xchip.xrect.gna4)={rail3*vstore+offset} v(xchip.xrect.gnb4)={rail3*vstore+offset} v(xchip.xrect.gpa4)={vstore-offset} v(xchip.xrect.gpb4)={vstore-offset}

.control
save v(src) v(port) i(vport) v(rfp) v(rfn) i(vpinp) i(vpinn) v(out) i(vstorepin) i(vhold)

* inner rectifier nets that carry a MOS terminal, for the ratings in harvester/ratings.py
set rectnets = ( a1 a2 a3 a4 b1 b2 b3 b4 rail1 rail2 rail3 gna1 gna2 gna3 gna4 gnb1 gnb2 gnb3 gnb4 gpa1 gpa2 gpa3 gpa4 gpb1 gpb2 gpb3 gpb4 hna1 hna2 hna3 hna4 hnb1 hnb2 hnb3 hnb4 hpa1 hpa2 hpa3 hpa4 hpb1 hpb2 hpb3 hpb4 )
foreach net $rectnets
  save v(xchip.xrect.$net)
end

let points = 50
let step = period/points
let stop = (holdcycles + 300)*period
tran $&step $&stop 0 $&step
rusage time
set tran = $curplot
linearize v(src) v(port) i(vport) v(rfp) v(rfn) i(vpinp) i(vpinn) v(out) i(vstorepin) i(vhold)
set run = $curplot

echo "freq = $&freq" > rf.params
echo "pin_dbm = $&pin_dbm" >> rf.params
echo "vstore = $&vstore" >> rf.params
echo "rload = $&rload" >> rf.params

* last 20 cycles of the held phase, then of the free run
set wr_singlescale
set wr_vecnames
let last_hold = holdcycles*points
let last_free = (holdcycles + 300)*points
foreach window hold free
  let last = last_{$window}
  let first = last - 20*points
  set first = $&first
  set last = $&last
  setplot new
  let time = {$run}.time[$first,$last]
  let v_src = {$run}.v(src)[$first,$last]
  let v_port = {$run}.v(port)[$first,$last]
  let i_port = {$run}.i(vport)[$first,$last]
  let v_rfp = {$run}.v(rfp)[$first,$last]
  let v_rfn = {$run}.v(rfn)[$first,$last]
  let i_rfp = {$run}.i(vpinp)[$first,$last]
  let i_rfn = {$run}.i(vpinn)[$first,$last]
  let v_store = {$run}.v(out)[$first,$last]
  let i_store = {$run}.i(vstorepin)[$first,$last]
  let i_hold = {$run}.i(vhold)[$first,$last]
  setscale time
  wrdata rf_{$window}.data v_src v_port i_port v_rfp v_rfn i_rfp i_rfn v_store i_store i_hold
  setplot $run
end

* rectifier nets as v_NET by their cell's names, on the solver's own time points; VSTORE is read
* at out behind the 0 V pin source, because v(vstore) is not saved and would silently return the
* parameter of that name
* The ratings take the whole run, since the held phase at the row's storage level peaks no lower
* than the free run, where the clamp pulls VSTORE down. The largest values come in the first
* cycles after the precharged start, a few tens of mV above the settled hold.
setplot new
let time = {$tran}.time
let v_vstore = {$tran}.v(out)
let v_vss = 0*time
set columns = ( v_vstore v_vss )
foreach net $rectnets
  let v_$net = {$tran}.v(xchip.xrect.$net)
  set columns = ( $columns v_$net )
end
setscale time
wrdata rf_nets.data $columns
setplot $run
.endc
.end
