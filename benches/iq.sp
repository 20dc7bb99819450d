iq: housekeeping current after start-up, at the corner's code and one code either side
.param vdd=1.2 code=3 core=0.15
.param code_down={max(code - 1, 0)} code_up={min(code + 1, 7)}
.include benches/straps.spice
* a tight truncation-error bound, so ngspice follows the reference's start-up and READY edges
.option abstol=1e-14 trtol=0.1

* each copy on its own storage source, the shunt drain fed apart so that only the
* reference, divider, detector and clamp amplifier count
vstore0 vstore0 0 {vdd}
vshunt0 vshunt0 0 {vdd}
xstraps0 vstore0 0 trim2_0 trim1_0 trim0_0 straps code={code}
xref0 vstore0 0 trim2_0 trim1_0 trim0_0 vref0 pbias0 ready0 reference
xdivider0 vstore0 0 tfall0 trise0 tclamp0 divider
xdetector0 vstore0 0 vref0 trise0 tfall0 pbias0 ready0 pgood0 detector
xclamp0 vstore0 vshunt0 0 vref0 tclamp0 pbias0 ready0 clamp
cmcu0 pgood0 0 5p

vstore1 vstore1 0 {vdd}
vshunt1 vshunt1 0 {vdd}
xstraps1 vstore1 0 trim2_1 trim1_1 trim0_1 straps code={code_down}
xref1 vstore1 0 trim2_1 trim1_1 trim0_1 vref1 pbias1 ready1 reference
xdivider1 vstore1 0 tfall1 trise1 tclamp1 divider
xdetector1 vstore1 0 vref1 trise1 tfall1 pbias1 ready1 pgood1 detector
xclamp1 vstore1 vshunt1 0 vref1 tclamp1 pbias1 ready1 clamp
cmcu1 pgood1 0 5p

vstore2 vstore2 0 {vdd}
vshunt2 vshunt2 0 {vdd}
xstraps2 vstore2 0 trim2_2 trim1_2 trim0_2 straps code={code_up}
xref2 vstore2 0 trim2_2 trim1_2 trim0_2 vref2 pbias2 ready2 reference
xdivider2 vstore2 0 tfall2 trise2 tclamp2 divider
xdetector2 vstore2 0 vref2 trise2 tfall2 pbias2 ready2 pgood2 detector
xclamp2 vstore2 vshunt2 0 vref2 tclamp2 pbias2 ready2 clamp
cmcu2 pgood2 0 5p

* references forced on, start-up latches released
.ic v(xref0.core)={core} v(xref0.kick)=0 v(pbias0)={vdd - 0.35}
.ic v(xref1.core)={core} v(xref1.kick)=0 v(pbias1)={vdd - 0.35}
.ic v(xref2.core)={core} v(xref2.kick)=0 v(pbias2)={vdd - 0.35}

* a failed operating point turns silently into a transient one, so the currents are
* taken from the second half of a transient after start-up
.control
tran 1u 1m 0.5m 2u
rusage time
let draw0 = -1e9*i(vstore0)
let draw1 = -1e9*i(vstore1)
let draw2 = -1e9*i(vstore2)
meas tran iq_na avg draw0
meas tran iq_code_down_na avg draw1
meas tran iq_code_up_na avg draw2
let step_na = abs(iq_code_up_na - iq_na)
let down_na = abs(iq_code_down_na - iq_na)
if down_na > step_na
  let step_na = down_na
end
let iq_trim_step_pct = 100*step_na/iq_na
echo "iq_trim_step_pct = $&iq_trim_step_pct"
.endc
.end
