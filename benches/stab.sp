clamp loop gain by double injection at the shunt drain

.param cext=1e-6 ishunt=100e-6 rload=50k
* nanoampere branches need a current tolerance well below the default 1 pA
.option abstol=1e-14

* storage node, load and supply
* The bench gives vregulated, the storage level of the clamp deck at this corner and sample.
cstore vstore 0 {cext}
rload vstore 0 {rload}
isupply 0 vstore dc {vregulated/rload + ishunt}
.csparam ishunt={ishunt}
.csparam rload={rload}

* housekeeping as the top level joins it, PGOOD into the microcontroller's input; .ic does
* not reach an operating point, so the bench gives the clamp deck's regulated state as a node set
.param code=3
.include benches/straps.spice
xdivider vstore 0 tfall trise tclamp divider
xstraps vstore 0 trim2 trim1 trim0 straps code={code}
xref vstore 0 trim2 trim1 trim0 vref pbias ready reference
xdetector vstore 0 vref trise tfall pbias ready pgood detector
cmcu pgood 0 5p

* clamp with the loop opened between VSHUNT and VSTORE
* The shunt gate is internal to the cell, so the probe sits at the shunt drain.
* The gate node stays untouched and keeps its capacitance on the OTA output.
xclamp vstore drain 0 vref tclamp pbias ready clamp
vprobe vstore drain dc 0 ac 1
iprobe 0 vstore dc 0 ac 0

.control
save v(vstore) v(drain) i(vprobe)
op

* supply trimmed so that the shunt carries ishunt
* The reference, divider, detector and OTA draw a few hundred nanoamperes from the storage
* node, a third of the 1 uA point, and only the operating point can tell how much.
repeat 3
  let isupply_new = @isupply[dc] + ishunt - i(vprobe)
  alter @isupply[dc] = isupply_new
  op
end

let vstore_op = v(vstore)
let ishunt_op = i(vprobe) * 1e6
let ishunt_target = ishunt * 1e6
let ihousekeeping_ua = (@isupply[dc] - v(vstore) / rload - i(vprobe)) * 1e6
echo "vstore_op_v = $&vstore_op"
echo "ishunt_op_ua = $&ishunt_op"
echo "ishunt_target_ua = $&ishunt_target"
echo "ihousekeeping_ua = $&ihousekeeping_ua"

* voltage injection, then current injection
ac dec 20 1m 10meg
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1m 10meg
rusage time

* middlebrook: voltage and current return ratios combined
let tv = -{$voltage_run}.v(drain) / {$voltage_run}.v(vstore)
let ti = i(vprobe) / (1 - i(vprobe))
let tmid = (tv * ti - 1) / (tv + ti + 2)

* tian: both runs in closed form
let xt = i(vprobe) - {$voltage_run}.v(vstore)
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
