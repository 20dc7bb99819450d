startup: housekeeping on a storage ramp from 0 V, against a forced start
.param code=3 core=0.15 tramp=1.0 steps=3000
.param top=1.2 unit_na=20
.include benches/straps.spice

* The reference's start-up and READY switch nanoampere nodes on a ramp as slow as 1 V/s, and
* ngspice only follows those edges with a tight truncation-error bound.
.option abstol=1e-14 trtol=0.1

* a stiff ramp from 0 V: 10 ohm into 1 uF is 10 us, a hundredth of the shortest ramp
vsource source 0 pwl(0 0 {tramp} {top} {2*tramp} {top})
rsource source ramp 10
creservoir ramp 0 1u

* the housekeeping as the top level joins it, the shunt's drain through an ammeter, PGOOD
* into the microcontroller's input; a 1u/4u unit on PBIAS reads the core current
xstraps ramp 0 trim2 trim1 trim0 straps code={code}
xref ramp 0 trim2 trim1 trim0 vref pbias ready reference
xdivider ramp 0 tfall trise tclamp divider
xdetector ramp 0 vref trise tfall pbias ready pgood detector
vshunt ramp shunt 0
xclamp ramp shunt 0 vref tclamp pbias ready clamp
cmcu pgood 0 5p
xunit unit pbias ramp ramp sg13_lv_pmos w=1u l=4u ng=1
vunit unit 0 0

* a copy forced on at the top, start-up released
vforced forced 0 {top}
xstraps_forced forced 0 trim2_forced trim1_forced trim0_forced straps code={code}
xforced forced 0 trim2_forced trim1_forced trim0_forced vref_forced pbias_forced ready_forced reference
xunit_forced unit_forced pbias_forced forced forced sg13_lv_pmos w=1u l=4u ng=1
vunit_forced unit_forced 0 0
.ic v(xforced.core)={core} v(xforced.kick)=0 v(pbias_forced)={top - 0.35}

.csparam step={tramp/steps}
.csparam stop={1.2*tramp}
.csparam top={top}
.csparam unit_na={unit_na}
.control
save v(ramp) v(vref) v(ready) v(pgood) i(vshunt) i(vunit) v(vref_forced) i(vunit_forced)
tran $&step $&stop 0 $&step
rusage time
set wr_singlescale
set wr_vecnames
wrdata startup.data v(ramp) v(vref) v(ready) v(pgood) i(vshunt)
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

* PGOOD's highest level below the storage floor, the shunt's largest current below 1.1 V
meas tran t_floor when v(ramp)=0.9 cross=1
meas tran t_shunt when v(ramp)=1.1 cross=1
meas tran pgood_early_v max v(pgood) from=0 to=t_floor
let shunt_ua = 1e6*i(vshunt)
meas tran shunt_early_ua max shunt_ua from=0 to=t_shunt

* diagnostics: where the core reaches half its current and READY rises
let unit_current = i(vunit)
let half_unit = unit_na/2*1e-9
meas tran tcore when unit_current=$&half_unit rise=1
meas tran vcore_start_v find v(ramp) at=tcore
let ready_share = v(ready)/(v(ramp) + 1e-3)
meas tran tready when ready_share=0.5 rise=last
meas tran vready_high_v find v(ramp) at=tready
meas tran vref_ready_v find v(vref) at=tready
.endc
.end
