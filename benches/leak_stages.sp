leak_stages: reverse current of each rectifier stage with no rf, storage held (schematic only)
.param temp=70 vstore=1.0 code=3 core=0.15
.include benches/straps.spice
.temp {temp}

* rf pins at rest, biased to ground as in the application
x1 rfp rfn vstore 0 rectifier
rbiasp rfp 0 1meg
rbiasn rfn 0 1meg

* storage held, the rectifier's share of the leakage flows through vrect
vhold hold 0 {vstore}
vrect hold vstore 0

* clamp shunt drain on the held node; its OTA, the reference and the divider on a source of
* their own, so only the shunt's drain current counts
vshunt hold shunt 0
vhousekeeping hk 0 {vstore}
xstraps hk 0 trim2 trim1 trim0 straps code={code}
xref hk 0 trim2 trim1 trim0 vref pbias ready reference
xdivider hk 0 tfall trise tclamp divider
xclamp hk shunt 0 vref tclamp pbias ready clamp
.ic v(xref.core)={core} v(xref.kick)=0 v(pbias)={vstore - 0.35}

.control
save i(vrect) i(vshunt)
+ @n.x1.xmna1.nsg13_lv_nmos[ids] @n.x1.xmnb1.nsg13_lv_nmos[ids] @n.x1.xmna2.nsg13_lv_nmos[ids] @n.x1.xmnb2.nsg13_lv_nmos[ids]
+ @n.x1.xmna3.nsg13_lv_nmos[ids] @n.x1.xmnb3.nsg13_lv_nmos[ids] @n.x1.xmna4.nsg13_lv_nmos[ids] @n.x1.xmnb4.nsg13_lv_nmos[ids]
+ @n.x1.xmpa1.nsg13_lv_pmos[ids] @n.x1.xmpb1.nsg13_lv_pmos[ids] @n.x1.xmpa2.nsg13_lv_pmos[ids] @n.x1.xmpb2.nsg13_lv_pmos[ids]
+ @n.x1.xmpa3.nsg13_lv_pmos[ids] @n.x1.xmpb3.nsg13_lv_pmos[ids] @n.x1.xmpa4.nsg13_lv_pmos[ids] @n.x1.xmpb4.nsg13_lv_pmos[ids]

* the rails settle through nanoamps into picofarads, far too slowly for a
* transient from zero, so start from the operating point and check it holds
tran 2n 2u
rusage time
meas tran irect avg i(vrect) from=1u to=2u
meas tran ishunt avg i(vshunt) from=1u to=2u
let shunt_na = ishunt*1e9
echo "shunt_leak_na = $&shunt_na"
meas tran shunt_gate_v avg v(xclamp.gate) from=1u to=2u
meas tran ready_v avg v(ready) from=1u to=2u
let leak = (irect + ishunt)*1e9
echo "leak_na = $&leak"

* reverse current of each stage, out of the upper rail and into the lower rail
let inn1 = @n.x1.xmna1.nsg13_lv_nmos[ids] + @n.x1.xmnb1.nsg13_lv_nmos[ids]
let ipp1 = @n.x1.xmpa1.nsg13_lv_pmos[ids] + @n.x1.xmpb1.nsg13_lv_pmos[ids]
meas tran in1 avg inn1 from=1u to=2u
meas tran ip1 avg ipp1 from=1u to=2u
let nsw = in1*1e9
let psw = ip1*1e9
echo "irev_pmos1_na = $&psw"
echo "irev_nmos1_na = $&nsw"
let inn2 = @n.x1.xmna2.nsg13_lv_nmos[ids] + @n.x1.xmnb2.nsg13_lv_nmos[ids]
let ipp2 = @n.x1.xmpa2.nsg13_lv_pmos[ids] + @n.x1.xmpb2.nsg13_lv_pmos[ids]
meas tran in2 avg inn2 from=1u to=2u
meas tran ip2 avg ipp2 from=1u to=2u
let nsw = in2*1e9
let psw = ip2*1e9
echo "irev_pmos2_na = $&psw"
echo "irev_nmos2_na = $&nsw"
let inn3 = @n.x1.xmna3.nsg13_lv_nmos[ids] + @n.x1.xmnb3.nsg13_lv_nmos[ids]
let ipp3 = @n.x1.xmpa3.nsg13_lv_pmos[ids] + @n.x1.xmpb3.nsg13_lv_pmos[ids]
meas tran in3 avg inn3 from=1u to=2u
meas tran ip3 avg ipp3 from=1u to=2u
let nsw = in3*1e9
let psw = ip3*1e9
echo "irev_pmos3_na = $&psw"
echo "irev_nmos3_na = $&nsw"
let inn4 = @n.x1.xmna4.nsg13_lv_nmos[ids] + @n.x1.xmnb4.nsg13_lv_nmos[ids]
let ipp4 = @n.x1.xmpa4.nsg13_lv_pmos[ids] + @n.x1.xmpb4.nsg13_lv_pmos[ids]
meas tran in4 avg inn4 from=1u to=2u
meas tran ip4 avg ipp4 from=1u to=2u
let nsw = in4*1e9
let psw = ip4*1e9
echo "irev_pmos4_na = $&psw"
echo "irev_nmos4_na = $&nsw"

.endc
.end
