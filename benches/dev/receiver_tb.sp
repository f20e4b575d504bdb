receiver testbench: delay, edges, levels and current with a detector flop as load

.include {header}
.param vsup={vdd}
.options method=trap
.include {build}/receiver.spice
.include {build}/pfd_flop.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vsup}
vss vss 0 0
vrx vddrx 0 {vsup}
iref vdd vbn 10u
Nref vbn vbn vss vss nmos_lvt l=20n nfin=2

* CLOCK, 30 PS EDGES THROUGH 200 OHM
vref refsrc 0 pulse(0 {vsup} 0.3n 30p 30p 1.22n 2.5n)
Rref refsrc ref 200

* RECEIVER ON ITS OWN SUPPLY, LOADED BY ONE FLOP CLOCK PAIR
Xrx ref outp outn vbn vddrx vss receiver
Xload outp outn vss qp qn vtail vbn vdd vss pfd_flop
vtail vtail 0 0.34
Cw1 outp vss {0.15f*cscale*wscale}
Cw2 outn vss {0.15f*cscale*wscale}
Cw3 ref vss {0.15f*cscale*wscale}

.control
set num_threads=1
tran 1p 6n
let d = v(outp) - v(outn)
let half = vdd[0] / 2
meas tran tin when v(ref)=half rise=2
meas tran tout when d=0 rise=2
meas tran tinf when v(ref)=half fall=2
meas tran toutf when d=0 fall=2
* Levels are read late in each half cycle, clear of the edge overshoot.
meas tran hi find v(outp) at=3.7n
meas tran lo find v(outp) at=4.95n
let swing = hi - lo
let v10 = lo + 0.1 * swing
let v90 = lo + 0.9 * swing
meas tran r10 when v(outp)=v10 rise=2
meas tran r90 when v(outp)=v90 rise=2
meas tran f90 when v(outp)=v90 fall=2
meas tran f10 when v(outp)=v10 fall=2
meas tran irx avg i(vrx) from=2.8n to=5.3n
let delay_rise = (tout - tin) * 1e12
let delay_fall = (toutf - tinf) * 1e12
let edge_rise = (r90 - r10) * 1e12
let edge_fall = (f10 - f90) * 1e12
let power_uw = -irx * vdd[0] * 1e6
echo "receiver: delay rise $&delay_rise ps, fall $&delay_fall ps"
echo "receiver: outp 10-90 rise $&edge_rise ps, fall $&edge_fall ps"
echo "receiver: high $&hi V, low $&lo V, swing $&swing V, power $&power_uw uW"
.endc
.end
