BAFRA quadbuf and tapbuf CML-to-CMOS bench
.include {header}
.include {build}/quadbuf.spice
.include {build}/tapbuf.spice
.options method=trap
.param vsup={vdd} freq=3.2e9 swing=0.25 vcm={vsup-swing/2}

* SUPPLIES AND BIAS
vdd vdd 0 {vsup}
vddq vddq 0 {vsup}
vddt vddt 0 {vsup}
ibias vdd vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=2

* CML SOURCES
* Each cell gets its own source pair so that its input current can be read.
vspq spq 0 dc {vcm} ac 1 sin({vcm} {swing/2} {freq})
vsnq snq 0 dc {vcm} ac 0 sin({vcm} {-swing/2} {freq})
vspt spt 0 dc {vcm} ac 1 sin({vcm} {swing/2} {freq})
vsnt snt 0 dc {vcm} ac 0 sin({vcm} {-swing/2} {freq})
Rspq spq inpq {1k*rscale}
Rsnq snq innq {1k*rscale}
Rspt spt inpt {1k*rscale}
Rsnt snt innt {1k*rscale}

* CELLS AND LOADS
Xquad inpq innq outq outqb vbn vddq 0 quadbuf
Xtap inpt innt outt vbn vddt 0 tapbuf
Cloadq outq 0 {10f*cscale}
Cloadqb outqb 0 {10f*cscale}
Cloadt outt 0 {2f*cscale}

.control
let vsup = @vdd[dc]
let half = vsup/2
let lo20 = 0.2*vsup
let hi80 = 0.8*vsup
let bad = 0
let swing = 0.25
let frequencies = vector(3)
let frequencies[0] = 1.7e9
let frequencies[1] = 3.2e9
let frequencies[2] = 6e9
set cells = ( q t )
let fast = vector(7)
let fast[0] = 4e9
let fast[1] = 5e9
let fast[2] = 6e9
let fast[3] = 7e9
let fast[4] = 8e9
let fast[5] = 10e9
let fast[6] = 12e9
let fq = 0
let ft = 0
let qgood = 1
let tgood = 1

* DELAY, DUTY, EDGES AND CURRENT
let k = 0
while k < 3
  let f = frequencies[k]
  alterparam freq = $&f
  reset
  let t0 = 30/f
  let tend = 40/f
  tran 1p $&tend 0 2p
  foreach c $cells
    let tin = -1
    let tor = -1
    let tif = -1
    let tof = -1
    let tr20 = -1
    let tr80 = -1
    let tf80 = -1
    let tf20 = -1
    let tr2 = -1
    meas tran tin when v(inp{$c})=v(inn{$c}) rise=1 td=$&t0
    meas tran tor when v(out{$c})=$&half rise=1 td=$&tin
    meas tran tif when v(inp{$c})=v(inn{$c}) fall=1 td=$&tin
    meas tran tof when v(out{$c})=$&half fall=1 td=$&tif
    meas tran tr2 when v(out{$c})=$&half rise=1 td=$&tof
    meas tran tr20 when v(out{$c})=$&lo20 rise=1 td=$&t0
    meas tran tr80 when v(out{$c})=$&hi80 rise=1 td=$&tr20
    meas tran tf80 when v(out{$c})=$&hi80 fall=1 td=$&t0
    meas tran tf20 when v(out{$c})=$&lo20 fall=1 td=$&tf80
    meas tran idd avg i(vdd{$c}) from=$&t0 to=$&tend
    meas tran vhigh max v(out{$c}) from=$&t0 to=$&tend
    meas tran vlow min v(out{$c}) from=$&t0 to=$&tend
    * A sine of Vpp across a capacitor C draws 2*C*Vpp of charge each way per cycle.
    let ip = abs(i(vsp{$c}))
    let in = abs(i(vsn{$c}))
    meas tran qp integ ip from=$&t0 to=$&tend
    meas tran qn integ in from=$&t0 to=$&tend
    if (tin < 0) | (tor < 0) | (tif < 0) | (tof < 0) | (tr2 < 0) | (tr20 < 0) | (tr80 < 0) | (tf80 < 0) | (tf20 < 0)
      echo "FAIL $c at $&f Hz: an output crossing is missing"
      let bad = bad + 1
    else
      let delay_rise = (tor - tin)*1e12
      let delay_fall = (tof - tif)*1e12
      let duty = 100*(tof - tor)/(tr2 - tor)
      let edge_rise = (tr80 - tr20)*1e12
      let edge_fall = (tf20 - tf80)*1e12
      let supply = -idd*1e6
      let cin_p = qp/10/(2*swing)*1e15
      let cin_n = qn/10/(2*swing)*1e15
      echo "RESULT $c f=$&f delay_rise_ps=$&delay_rise delay_fall_ps=$&delay_fall duty_pct=$&duty"
      echo "RESULT $c f=$&f edge_rise_ps=$&edge_rise edge_fall_ps=$&edge_fall supply_ua=$&supply"
      echo "RESULT $c f=$&f out_low=$&vlow out_high=$&vhigh cin_inp_ff=$&cin_p cin_inn_ff=$&cin_n"
    end
  end

* EDGE SHIFT FROM 15 MV ON ONE UNIT OF EACH GROUP OF THE OUTP PATH
  * A positive delvtrand lowers the threshold magnitude by that amount, nmos and pmos alike.
  if k = 1
    set units = ( xquad.nfirst_p_n1 xquad.nfirst_p_p1 xquad.nfirst_n_n1 xquad.nfirst_n_p1 xquad.nlatch_p_n1 xquad.nlatch_p_p1 xquad.nlatch_n_n1 xquad.nlatch_n_p1 xquad.nsecond_p_n1 xquad.nsecond_p_p1 xtap.nstage1_n xtap.nstage1_p xtap.nstage2_n xtap.nstage2_p )
    foreach d $units
      alter n.$d delvtrand=0.015
      tran 1p $&tend 0 2p
      alter n.$d delvtrand=0
      foreach c $cells
        let tin = -1
        let tor = -1
        let tif = -1
        let tof = -1
        meas tran tin when v(inp{$c})=v(inn{$c}) rise=1 td=$&t0
        meas tran tor when v(out{$c})=$&half rise=1 td=$&tin
        meas tran tif when v(inp{$c})=v(inn{$c}) fall=1 td=$&tin
        meas tran tof when v(out{$c})=$&half fall=1 td=$&tif
        if (tin < 0) | (tor < 0) | (tif < 0) | (tof < 0)
          echo "FAIL $c offset on $d: an output crossing is missing"
          let bad = bad + 1
        else
          let shifted_rise = (tor - tin)*1e12
          let shifted_fall = (tof - tif)*1e12
          echo "RESULT $c f=$&f offset=$d delay_rise_ps=$&shifted_rise delay_fall_ps=$&shifted_fall"
        end
      end
    end
  end
  let k = k + 1
end

* HIGHEST RAIL-TO-RAIL FREQUENCY
* The count for a cell ends at its first frequency whose output misses 10% or 90% of the supply.
let k = 0
while k < 7
  let f = fast[k]
  alterparam freq = $&f
  reset
  let t0 = 30/f
  let tend = 40/f
  tran 1p $&tend 0 1p
  meas tran qlow min v(outq) from=$&t0 to=$&tend
  meas tran qhigh max v(outq) from=$&t0 to=$&tend
  meas tran tlow min v(outt) from=$&t0 to=$&tend
  meas tran thigh max v(outt) from=$&t0 to=$&tend
  if qgood & (qlow < 0.1*vsup) & (qhigh > 0.9*vsup)
    let fq = f
  else
    let qgood = 0
  end
  if tgood & (tlow < 0.1*vsup) & (thigh > 0.9*vsup)
    let ft = f
  else
    let tgood = 0
  end
  let k = k + 1
end
echo "RESULT q full_swing_max_hz=$&fq"
echo "RESULT t full_swing_max_hz=$&ft"

* SMALL-SIGNAL INPUT CAPACITANCE
* At the idle bias every stage sits at its trip point, so this reads high-gain Miller loading.
* The charge figures of the transient are the load that the running ring sees.
alterparam freq = 3.2e9
reset
ac lin 1 3.2e9 3.2e9
let cq = -imag(i(vspq))/(2*pi*3.2e9)*1e15
let ct = -imag(i(vspt))/(2*pi*3.2e9)*1e15
echo "RESULT q small_signal_cin_inp_ff=$&cq"
echo "RESULT t small_signal_cin_inp_ff=$&ct"
alter vspq acmag=0
alter vspt acmag=0
alter vsnq acmag=1
alter vsnt acmag=1
ac lin 1 3.2e9 3.2e9
let cq = -imag(i(vsnq))/(2*pi*3.2e9)*1e15
let ct = -imag(i(vsnt))/(2*pi*3.2e9)*1e15
echo "RESULT q small_signal_cin_inn_ff=$&cq"
echo "RESULT t small_signal_cin_inn_ff=$&ct"

echo "FAILURES $&bad"
.endc
.end
