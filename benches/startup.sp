startup: reference start-up on a slow storage ramp, against a forced start
.param code=3 core=0.15 tramp=1.0
.param top=1.2 early=0.95 unit_na=20
.include benches/straps.spice
.option abstol=1e-14

* the reference, loaded by the clamp and divider, on a ramp from 0 V to the top; a 1u/4u
* unit on PBIAS reads its core current
vsource source 0 pwl(0 0 {tramp} {top} {2*tramp} {top})
rsource source ramp 1k
creservoir ramp 0 1u
xstraps ramp 0 trim2 trim1 trim0 straps code={code}
xref ramp 0 trim2 trim1 trim0 vref pbias ready reference
xdivider ramp 0 tfall trise tclamp divider
xclamp ramp ramp 0 vref tclamp pbias ready clamp
xunit unit pbias ramp ramp sg13_lv_pmos w=1u l=4u ng=1
vunit unit 0 0

* the whole housekeeping on a ramp that stops short of the power-good threshold: PGOOD
* and the shunt must stay off all the way up
vearly early_source 0 pwl(0 0 {tramp*early/top} {early} {2*tramp} {early})
rearly early_source early 1k
cearly early 0 1u
vshunt early shunt 0
xstraps_early early 0 trim2_early trim1_early trim0_early straps code={code}
xref_early early 0 trim2_early trim1_early trim0_early vref_early pbias_early ready_early reference
xdivider_early early 0 tfall_early trise_early tclamp_early divider
xdetector_early early 0 vref_early trise_early tfall_early pbias_early ready_early pgood_early detector
xclamp_early early shunt 0 vref_early tclamp_early pbias_early ready_early clamp
cmcu_early pgood_early 0 5p

* a copy forced on at the top, start-up latch released
vforced forced 0 {top}
xstraps_forced forced 0 trim2_forced trim1_forced trim0_forced straps code={code}
xforced forced 0 trim2_forced trim1_forced trim0_forced vref_forced pbias_forced ready_forced reference
xunit_forced unit_forced pbias_forced forced forced sg13_lv_pmos w=1u l=4u ng=1
vunit_forced unit_forced 0 0
.ic v(xforced.core)={core} v(xforced.kick)=0 v(pbias_forced)={top - 0.35}

.csparam step={tramp/3000}
.csparam stop={1.05*tramp}
.csparam top={top}
.csparam unit_na={unit_na}
.control
tran $&step $&stop 0 $&step
rusage time
set wr_singlescale
set wr_vecnames
wrdata startup.data v(ramp) v(vref) v(ready) v(pgood_early)
meas tran forced_vref_v find v(vref_forced) at=$&stop
meas tran forced_unit find i(vunit_forced) at=$&stop
let forced_unit_na = forced_unit*1e9
echo "forced_unit_na = $&forced_unit_na"

* the forced copy must really run, or a dead start-up would compare equal to itself
if forced_unit_na < unit_na/2
  echo "refused: the forced start left the core under half its current"
  quit 1
end
let vref_error = abs(forced_vref_v/0.4 - 1)
if vref_error > 0.1
  echo "refused: the forced start gave VREF outside 10 % of 0.4 V"
  quit 1
end

* vready: the ramp's level above which VREF stays within 2 % of the forced value; a
* reference that never comes within 2 % has no such level, so the top of the ramp is
* printed as its bound and fails the row
let band = abs(v(vref) - forced_vref_v) - 0.02*forced_vref_v
let tvalid = -1
meas tran tvalid when band=0 cross=last
if tvalid < 0
  echo "VREF never came within 2 % of the forced value below the top of the ramp"
  let vready_v = top
  echo "vready_v = $&vready_v"
else
  meas tran vready_v find v(ramp) at=tvalid
end

* diagnostics: where the core reaches half its current and READY rises
let unit_current = i(vunit)
let half_unit = unit_na/2*1e-9
meas tran tcore when unit_current=$&half_unit rise=1
meas tran vcore_start_v find v(ramp) at=tcore
let ready_share = v(ready)/(v(ramp) + 1e-3)
meas tran tready when ready_share=0.5 rise=last
meas tran vready_high_v find v(ramp) at=tready
meas tran pgood_early_v max v(pgood_early)
let shunt_ua = 1e6*i(vshunt)
meas tran shunt_early_ua max shunt_ua
.endc
.end
