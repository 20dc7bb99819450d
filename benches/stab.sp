clamp loop gain by double injection at the shunt drain

.param cext=1e-6 ishunt=100e-6
* nanoampere branches need a current tolerance well below the default 1 pA
.option abstol=1e-14

* storage node, load and supply
cstore vstore 0 {cext}
rload vstore 0 50k
isupply 0 vstore dc {1.2/50k + ishunt}

* divider and reference, trim pins strapped to the corner's code; .ic does not reach an
* operating point, so the bench gives the regulated state of this corner as a node set
.param code=3
.include benches/straps.spice
xdivider vstore 0 tfall trise tclamp divider
xstraps vstore 0 trim2 trim1 trim0 straps code={code}
xref vstore 0 trim2 trim1 trim0 vref pbias ready reference

* clamp with the loop opened between VSHUNT and VSTORE
* The shunt gate is internal to the cell, so the probe sits at the shunt drain.
* The gate node stays untouched and keeps its capacitance on the OTA output.
xclamp vstore drain 0 vref tclamp pbias ready clamp
vprobe vstore drain dc 0 ac 1
iprobe 0 vstore dc 0 ac 0

.control
save v(vstore) v(drain) i(vprobe)
op
let vstore_op = v(vstore)
let ishunt_op = i(vprobe) * 1e6
echo "vstore_op_v = $&vstore_op"
echo "ishunt_op_ua = $&ishunt_op"

* voltage injection, then current injection
ac dec 20 1m 10meg
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1m 10meg
rusage time

* middlebrook: voltage and current return ratios combined
let tv = -ac1.v(drain) / ac1.v(vstore)
let ti = i(vprobe) / (1 - i(vprobe))
let tmid = (tv * ti - 1) / (tv + ti + 2)

* tian: both runs in closed form
let xt = i(vprobe) - ac1.v(vstore)
let ttian = xt / (1 - xt)

* the current return ratio alone is a second, independent reading: the shunt drain
* is a current source feeding the reservoir, so current injection alone is exact here
let magmid = mag(tmid)
let magtian = mag(ttian)
let magi = mag(ti)
let phmid = 180 + 180 / pi * cph(tmid)
let phtian = 180 + 180 / pi * cph(ttian)
let phi = 180 + 180 / pi * cph(ti)
let loop_gain_dc = magtian[0]
meas ac fc_hz when magtian = 1 fall = 1
meas ac fc_middlebrook_hz when magmid = 1 fall = 1
meas ac fc_current_hz when magi = 1 fall = 1
meas ac pm_tian_deg find phtian at = fc_hz
meas ac pm_middlebrook_deg find phmid at = fc_middlebrook_hz
meas ac pm_current_deg find phi at = fc_current_hz
let pm_deg = pm_tian_deg
let pm_diff_deg = abs(pm_tian_deg - pm_current_deg)
echo "loop_gain_dc = $&loop_gain_dc"
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_deg = $&pm_deg"
.endc

.end
