pfd testbench: UP and DN widths, reset pulse and window against the feedback delay

.include {header}
.param vsup={vdd}
.options method=trap
.include {build}/receiver.spice
.include {build}/pfd_flop.spice
.include {build}/pfd_reset.spice
.include {build}/pfd_window.spice
.include {build}/pfd_bias.spice
.include {netlist}/pfd.sp

* Hold clears both flops for the first 0.1 ns, so every run starts from the idle state.
* It rises again at thold, which is 1 s except in the hold run at the end.
.param tper=2.5n tfb=2.5n td=0 thold=1

* SUPPLIES AND BIAS
vdd vdd 0 {vsup}
vdet vdddet 0 {vsup}
vss vss 0 0
iref vdd vbn 10u
Nref vbn vbn vss vss nmos_lvt l=20n nfin=2

* CLOCKS, 30 PS EDGES THROUGH 200 OHM
vref refsrc 0 pulse(0 {vsup} 0.8n 30p 30p {tper/2-30p} {tper})
vfb fbsrc 0 pulse(0 {vsup} {0.8n+td} 30p 30p {tfb/2-30p} {tfb})
Rref refsrc ref 200
Rfb fbsrc fb 200
vhold hold 0 pwl(0 {vsup} 0.1n {vsup} 0.13n 0 {thold} 0 {thold+30p} {vsup})

* DEVICE UNDER TEST, DETECTOR ON ITS OWN SUPPLY
Xrxref ref refp refn vtail vdd vss receiver
Xrxfb fb fbp fbn vtail vdd vss receiver
Xpfd refp refn fbp fbn hold upp upn dnp dnn window vtail vbn vdddet vss pfd

* PUMP SWITCH GATES AND LOGIC INPUT
Cup upp vss 1f
Cupn upn vss 1f
Cdn dnp vss 1f
Cdnn dnn vss 1f
Cwin window vss 1f

* WIRE LOADS
Cw1 refp vss {0.15f*cscale*wscale}
Cw2 refn vss {0.15f*cscale*wscale}
Cw3 fbp vss {0.15f*cscale*wscale}
Cw4 fbn vss {0.15f*cscale*wscale}
Cw5 upp vss {0.15f*cscale*wscale}
Cw6 upn vss {0.15f*cscale*wscale}
Cw7 dnp vss {0.15f*cscale*wscale}
Cw8 dnn vss {0.15f*cscale*wscale}
Cw9 window vss {0.15f*cscale*wscale}
Cw10 ref vss {0.15f*cscale*wscale}
Cw11 fb vss {0.15f*cscale*wscale}

.control
set num_threads=1
* The comparison at the third reference edge (5.8 ns) is measured, after two settling cycles.
* Window is read in the middle of the reference cycle after it.

* DELAY SWEEP
echo "td_ps  up_ps  dn_ps  diff_ps  reset_ps  window  power_uW"
foreach d -200p -50p -30p -25p -20p -10p 0 10p 20p 25p 30p 50p 200p
  alterparam td = $d
  reset
  tran 1p 9.6n
  let up = v(upp) - v(upn)
  let dn = v(dnp) - v(dnn)
  let hi = vdd[0]
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  let win = -1
  meas tran upr when up=0 rise=1 td=5.4n
  meas tran upf when up=0 fall=1 td=5.4n
  meas tran dnr when dn=0 rise=1 td=5.4n
  meas tran dnf when dn=0 fall=1 td=5.4n
  meas tran win find v(window) at=9.55n
  meas tran idet avg i(vdet) from=5.8n to=8.3n
  if upr < 0 or upf < 0 or dnr < 0 or dnf < 0 or win < 0
    echo "td=$d: a measurement failed"
  else
    let wup = (upf - upr) * 1e12
    let wdn = (dnf - dnr) * 1e12
    let wdiff = wup - wdn
    let lastrise = upr
    if dnr > upr
      let lastrise = dnr
    end
    let firstfall = upf
    if dnf < upf
      let firstfall = dnf
    end
    let wreset = (firstfall - lastrise) * 1e12
    let level = win / hi
    let power = -idet * hi * 1e6
    echo "$d  $&wup  $&wdn  $&wdiff  $&wreset  $&level  $&power"
  end
end

* WINDOW TRIP POINT
* Five halvings of 10 to 50 ps for each sign, so the trip point is known to 1.25 ps.
* The search state lives in the const plot because each tran starts a new plot.
foreach sign 1 -1
  setplot const
  let lower = 10
  let upper = 50
  repeat 5
    setplot const
    let middle = (lower + upper) / 2
    let tdm = $sign * middle * 1e-12
    alterparam td = $&tdm
    reset
    tran 1p 9.6n
    let win = -1
    meas tran win find v(window) at=9.55n
    set level = "$&win"
    setplot const
    if $level < 0
      echo "trip search: a measurement failed"
    end
    if $level > 0.33
      let upper = middle
    else
      let lower = middle
    end
  end
  setplot const
  let trip = $sign * (lower + upper) / 2
  echo "window trip: $&trip ps"
end

* FEEDBACK AT 380 MHZ
* For each reference edge: the UP pulse it starts, the next DN pulse, and window in mid-cycle.
* A reference edge that finds UP still set starts no pulse, which is the cycle slip.
echo "fb at 380 MHz"
alterparam td = 0
alterparam tfb = 2.6316n
reset
tran 1p 60.5n
let up = v(upp) - v(upn)
let dn = v(dnp) - v(dnn)
let hi = vdd[0]
echo "cycle  up_ps  dn_ps  window"
let k = 1
while k < 23
  let t0 = 0.8n + k * 2.5n - 50p
  let tmid = 0.8n + k * 2.5n + 1.25n
  meas tran uph find up at=$&t0
  meas tran upr when up=0 rise=1 td=$&t0
  meas tran upf when up=0 fall=1 td=$&upr
  meas tran dnr when dn=0 rise=1 td=$&t0
  meas tran dnf when dn=0 fall=1 td=$&dnr
  meas tran win find v(window) at=$&tmid
  let wup = (upf - upr) * 1e12
  let wdn = (dnf - dnr) * 1e12
  let level = win / hi
  if uph > 0
    echo "$&k  held  $&wdn  $&level"
  else
    echo "$&k  $&wup  $&wdn  $&level"
  end
  let k = k + 1
end

* HOLD
echo "hold high from 5.5 ns, fb 200 ps late"
alterparam tfb = 2.5n
alterparam td = 200p
alterparam thold = 5.5n
reset
tran 1p 15n
let up = v(upp) - v(upn)
let dn = v(dnp) - v(dnn)
meas tran upmax max up from=5.6n to=15n
meas tran dnmax max dn from=5.6n to=15n
meas tran winmax max v(window) from=5.8n to=15n
meas tran winbefore find v(window) at=5.4n
echo "before hold: window $&winbefore V"
echo "hold: max UP $&upmax V, max DN $&dnmax V, max window $&winmax V"
.endc
.end
