pg: power-good thresholds on a slow storage ramp
.param code=3 core=0.15 tstep=1u
.param low=0.85 high=1.10 tsettle=3m tramp=2m tstart=1m
.include benches/straps.spice
* a tight truncation-error bound, so ngspice follows the reference's start-up and READY edges
.option abstol=1e-14 trtol=0.1

* storage ramped up, then down, through both thresholds from a 100 ohm source
vramp ramp 0 pwl(0 {low} {tsettle} {low} {tsettle + tramp} {high} {tsettle + 2*tramp} {low})
rsource ramp vstore 100
creservoir vstore 0 1u

* housekeeping as the top level joins it, PGOOD into the microcontroller's input
xstraps vstore 0 trim2 trim1 trim0 straps code={code}
xref vstore 0 trim2 trim1 trim0 vref pbias ready reference
xdivider vstore 0 tfall trise tclamp divider
xdetector vstore 0 vref trise tfall pbias ready pgood detector
xclamp vstore vstore 0 vref tclamp pbias ready clamp
cmcu pgood 0 5p

* reference forced on at both ends of its loop, start-up latch released
.ic v(xref.core)={core} v(xref.kick)=0 v(pbias)={low - 0.35}

.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tsettle={tsettle}
.csparam rise_end={tsettle + tramp}
.csparam tstop={tsettle + 2*tramp}
.control
tran $&tstep $&tstop 0 $&tstep
rusage time

* the whole run, for the count of PGOOD's edges on the ramp
set wr_singlescale
set wr_vecnames
wrdata pg.data v(vstore) v(pgood)
echo "ramp_start_s = $&tsettle"
echo "ramp_end_s = $&tstop"

let pgood_share = v(pgood) / v(vstore)
meas tran vrise_v find v(vstore) when pgood_share=0.5 rise=1 from=$&tsettle
meas tran vfall_v find v(vstore) when pgood_share=0.5 fall=1 from=$&rise_end

* where the operating point at the .ic fails, source stepping can leave PGOOD high until the
* reference has settled (up to 52 us at slow_cold 0 C), so the settle level is read after it
meas tran pgood_settle_v max v(pgood) from=$&tstart to=$&tsettle
meas tran vref_v find v(vref) at=$&tsettle
let hysteresis_mv = 1000*(vrise_v - vfall_v)
echo "hysteresis_mv = $&hysteresis_mv"

* the detector's own offset, with VREF read at the threshold since it moves with VSTORE
meas tran vref_rise_v find v(vref) when pgood_share=0.5 rise=1 from=$&tsettle
let rise_offset_mv = 1000*(vrise_v - 2.5*vref_rise_v)
echo "rise_offset_mv = $&rise_offset_mv"
.endc
.end
