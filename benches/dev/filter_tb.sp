* filter: ladder taps, preset and force settling, hold leakage

.include {header}
.options method=trap
.include {build}/filter.spice

* SUPPLY AND PLATE
* The pump's amplifier drives the capacitors' common plate in the loop. Here a source holds it at VDD/2,
* and the lines' differential settling does not depend on its level.
Vdd vdd 0 {vdd}
Vplate vcb 0 {vdd/2}

* CONTROLS
* preset 0-400 ns, forcep 401-800 ns, forcen 801-1200 ns, preset 1201-1600 ns, then hold
Vpreset presetsrc 0 pwl(0 {vdd} 400n {vdd} 400.03n 0 1201n 0 1201.03n {vdd} 1600n {vdd} 1600.03n 0)
Vforcep forcepsrc 0 pwl(0 0 401n 0 401.03n {vdd} 800n {vdd} 800.03n 0)
Vforcen forcensrc 0 pwl(0 0 801n 0 801.03n {vdd} 1200n {vdd} 1200.03n 0)
Rpreset presetsrc preset 200
Rforcep forcepsrc forcep 200
Rforcen forcensrc forcen 200
Cwp preset 0 {0.15f*cscale*wscale}
Cwfp forcep 0 {0.15f*cscale*wscale}
Cwfn forcen 0 {0.15f*cscale*wscale}
Cwvcp vcp 0 {0.15f*cscale*wscale}
Cwvcn vcn 0 {0.15f*cscale*wscale}

* FILTER UNDER TEST
* The lines start from the end of the range, dV = +0.25 V, as after a lock at the top of a band.
* The run starts with uic, so the plate needs an .ic of its own. Without it the plate steps from 0 V
* at the first time point and kicks both lines up, which the first preset does not remove in 400 ns.
Xfilter vcp vcn vcb preset forcep forcen vdd 0 filter
.ic v(vcp)={vdd/2+0.125} v(vcn)={vdd/2-0.125} v(xfilter.zerop)={vdd/2+0.125} v(xfilter.zeron)={vdd/2-0.125}
+ v(vcb)={vdd/2}

* HOLD LEAKAGE
* Lines held at dV = +0.25 V with every gate off, so the source currents are the leakage
Vleakp leakp 0 {vdd/2+0.125}
Vleakn leakn 0 {vdd/2-0.125}
Xleak leakp leakn vcb 0 0 0 vdd 0 filter

.control
op
let tapup = v(xfilter.tapup)
let tapmid = v(xfilter.tapmid)
let taplow = v(xfilter.taplow)
let ladder_ua = -i(vdd)*1e6/2
let leakp_na = -i(vleakp)*1e9
let leakn_na = -i(vleakn)*1e9
print tapup tapmid taplow ladder_ua leakp_na leakn_na
set tapup_v = $&tapup
set tapmid_v = $&tapmid
set taplow_v = $&taplow

tran 0.2n 2000n uic

* settled line voltages at the end of each phase
meas tran preset_vcp find v(vcp) at=399n
meas tran preset_vcn find v(vcn) at=399n
meas tran forcep_vcp find v(vcp) at=799n
meas tran forcep_vcn find v(vcn) at=799n
meas tran forcen_vcp find v(vcp) at=1199n
meas tran forcen_vcn find v(vcn) at=1199n
meas tran preset2_vcp find v(vcp) at=1599n
meas tran preset2_vcn find v(vcn) at=1599n
meas tran hold_vcp find v(vcp) at=2000n
meas tran hold_vcn find v(vcn) at=2000n

* time to within 2 mV of the tap, from each control edge
let target = $tapmid_v + 0.002
meas tran preset_t when v(vcp)=$&target fall=1
let target = $tapup_v - 0.002
meas tran forcep_tp when v(vcp)=$&target rise=1 td=401n
let target = $taplow_v + 0.002
meas tran forcep_tn when v(vcn)=$&target fall=1 td=401n
let target = $taplow_v + 0.002
meas tran forcen_tp when v(vcp)=$&target fall=1 td=801n
let target = $tapup_v - 0.002
meas tran forcen_tn when v(vcn)=$&target rise=1 td=801n
let target = $tapmid_v + 0.002
meas tran preset2_tn when v(vcn)=$&target fall=1 td=1201n

let settle_preset_ns = preset_t*1e9
let settle_forcep_ns = (forcep_tp - 401n)*1e9
let settle_forcep_vcn_ns = (forcep_tn - 401n)*1e9
let settle_forcen_ns = (forcen_tp - 801n)*1e9
let settle_forcen_vcn_ns = (forcen_tn - 801n)*1e9
let settle_preset2_ns = (preset2_tn - 1201n)*1e9
print settle_preset_ns settle_forcep_ns settle_forcep_vcn_ns settle_forcen_ns settle_forcen_vcn_ns settle_preset2_ns
let dv_preset = preset_vcp - preset_vcn
let dv_forcep = forcep_vcp - forcep_vcn
let dv_forcen = forcen_vcp - forcen_vcn
let dv_hold = hold_vcp - hold_vcn
print dv_preset dv_forcep dv_forcen dv_hold
let cm_preset = (preset_vcp + preset_vcn)/2
let cm_forcep = (forcep_vcp + forcep_vcn)/2
let cm_forcen = (forcen_vcp + forcen_vcn)/2
let cm_hold = (hold_vcp + hold_vcn)/2
print cm_preset cm_forcep cm_forcen cm_hold
echo filter_tb done
.endc
.end
