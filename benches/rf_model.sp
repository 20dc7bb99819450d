rf_model bench: the rf deck's held phase and free run with the rectifier model in the rectifier's place
.param freq=915e6 pin_dbm=-10 vstore=0.9 rload=50e3
.param period={1/freq}
.include benches/precharge.spice
.param thold={holdcycles*period}
.param code=3
.csparam period={period}
.csparam holdcycles={holdcycles}
.csparam vstore={vstore}

.include spice/harvester.spice
.include benches/straps.spice

* chip with the model as its rectifier; the model stands for the application and the RF pads as
* well, so the RF pins only rest on their pads
xchip rfp rfn vstore 0 trim2 trim1 trim0 pgood harvester
rrestp rfp 0 1meg
rrestn rfn 0 1meg
xstraps vstore 0 trim2 trim1 trim0 straps code={code}
cmcu pgood 0 5p

.include benches/storage.spice
.ic v(out)={vstore} v(vstore)={vstore}

.control
save v(out) i(vstorepin)
let stop = (holdcycles + 300)*period
let tmax = period
tran $&period $&stop 0 $&tmax
rusage time

* last 20 cycles of the free run, as in the rf deck
let from = stop - 20*period
let p_store = v(out)*i(vstorepin)
meas tran p_out avg p_store from=$&from to=$&stop
meas tran v_end avg v(out) from=$&from to=$&stop
let p_in = @n.xchip.xrect.nrect[p_in]
let pce = 100*p_out/p_in
let drift = 1e3*(v_end - vstore)
let p_in_uw = 1e6*p_in
echo "p_in_ac_uw = $&p_in_uw"
echo "pce_model_pct = $&pce"
echo "drift_model_mv = $&drift"
.endc
.end
