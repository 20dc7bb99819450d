charge bench: a 1 uF reservoir from 0 V to the PGOOD rising threshold, from the rectifier model
.param freq=915e6 pin_dbm=-10 vtarget=1.0 tstop=0.3 steps=3000
.csparam tstop={tstop}
.csparam steps={steps}
.csparam vtarget={vtarget}

* the model alone: with the housekeeping on the node, ngspice stopped on its time step
* wherever the reference or detector switched; their 0.3 uA is left out
x1 rfp rfn vstore 0 rectifier
rrestp rfp 0 1meg
rrestn rfn 0 1meg
creservoir vstore 0 1u
.ic v(vstore)=0

.control
save v(vstore)
let tmax = tstop/steps
tran $&tmax $&tstop 0 $&tmax uic
rusage time
meas tran t_charge when v(vstore)=$&vtarget rise=1
let t_charge_ms = 1e3*t_charge
echo "t_charge_ms = $&t_charge_ms"
.endc
.end
