* bias: start-up from a supply ramp, output currents, power-down and restart

.include {header}
.csparam supply_v={vdd} rscale_v={rscale}
.options method=trap
.include {build}/bias.spice

* SUPPLY
* 1 us ramp from zero, then a 10 mV step from 2.5 to 2.9 us to show the settling of the loops
Vdd vdd 0 pwl(0 0 1u {vdd} 2.5u {vdd} 2.501u {vdd+0.01} 2.9u {vdd+0.01} 2.901u {vdd})

* POWER-DOWN
* pd low through the ramp, high from 3 to 4 us, low again to check the restart
Vpd pdsrc 0 pwl(0 0 3u 0 3.00003u {vdd} 4u {vdd} 4.00003u 0)
Rpd pdsrc pd 200

* BIAS UNDER TEST
Xbias pd vcm vbn ibcp ibring vdd 0 bias

* LOADS
* ibring and ibcp end in the diodes of the ring and the pump, about 30 tails hang on vbn
Vmring ibring ringdiode 0
Nring_load ringdiode ringdiode 0 0 nmos_lvt l=20n nfin=8
Vmcp ibcp cpdiode 0
Ncp_load cpdiode cpdiode 0 0 nmos_lvt l=20n nfin=2
Ntails1 tails vbn 0 0 nmos_lvt l=20n nfin=30
Ntails2 tails vbn 0 0 nmos_lvt l=20n nfin=30
Ntails3 tails vbn 0 0 nmos_lvt l=20n nfin=30
Ntails4 tails vbn 0 0 nmos_lvt l=20n nfin=30
Vtails tails 0 {vdd/2}
Ncm_load cmdrain vcm 0 0 nmos_lvt l=20n nfin=8
Vcmdrain cmdrain 0 {vdd}
Cwpd pd 0 {0.15f*cscale*wscale}
Cwvcm vcm 0 {0.15f*cscale*wscale}
Cwvbn vbn 0 {0.15f*cscale*wscale}
Cwcp ibcp 0 {0.15f*cscale*wscale}
Cwring ibring 0 {0.15f*cscale*wscale}

* OPERATING POINT
* A second copy on a steady supply, as a loop deck finds it, must sit in the running state.
Vdd_steady vdd_steady 0 {vdd}
Xbias_steady 0 vcm_steady vbn_steady ibcp_steady ibring_steady vdd_steady 0 bias
Vmring_steady ibring_steady ringdiode_steady 0
Nring_load_steady ringdiode_steady ringdiode_steady 0 0 nmos_lvt l=20n nfin=8
Vmcp_steady ibcp_steady cpdiode_steady 0
Ncp_load_steady cpdiode_steady cpdiode_steady 0 0 nmos_lvt l=20n nfin=2

.control
op
let op_ibring_ua = i(vmring_steady)*1e6
let op_ibcp_ua = i(vmcp_steady)*1e6
let op_startup_na = -@n.xbias_steady.nstart_inject[ids]*1e9
print op_ibring_ua op_ibcp_ua op_startup_na

tran 0.1n 5u 0 0.2n

* settled values, averaged because trapezoidal steps ripple the branch currents
meas tran vcm_v avg v(vcm) from=2.3u to=2.4u
meas tran vbn_v avg v(vbn) from=2.3u to=2.4u
meas tran ibring avg i(vmring) from=2.3u to=2.4u
meas tran ibcp avg i(vmcp) from=2.3u to=2.4u
meas tran supply_i avg i(vdd) from=2.3u to=2.4u
meas tran tails_i avg i(vtails) from=2.3u to=2.4u

* start-up on the ramp, power-down, restart
let ring_level = 0.9*ibring
let cp_level = 0.9*ibcp
meas tran ring_up when i(vmring)=$&ring_level rise=1
meas tran cp_up when i(vmcp)=$&cp_level rise=1
meas tran ring_peak max i(vmring) from=0 to=2.4u
meas tran cp_peak max i(vmcp) from=0 to=2.4u
meas tran pd_i avg i(vdd) from=3.5u to=3.95u
meas tran pd_ibring avg i(vmring) from=3.5u to=3.95u
meas tran pd_ibcp avg i(vmcp) from=3.5u to=3.95u
meas tran restart_ring_up when i(vmring)=$&ring_level rise=1 td=4u
meas tran restart_cp_up when i(vmcp)=$&cp_level rise=1 td=4u
meas tran restart_ring_peak max i(vmring) from=4u to=4.9u
meas tran restart_ibring avg i(vmring) from=4.8u to=4.9u
meas tran restart_ibcp avg i(vmcp) from=4.8u to=4.9u

let ibring_ua = ibring*1e6
let ibcp_ua = ibcp*1e6
let tails_ua = tails_i*1e6
let ibcp_times_r_v = ibcp*12k*rscale_v
let power_uw = -supply_i*supply_v*1e6
print vcm_v vbn_v ibring_ua ibcp_ua ibcp_times_r_v tails_ua power_uw
let ring_up_ns = ring_up*1e9
let ring_peak_ua = ring_peak*1e6
let cp_peak_ua = cp_peak*1e6
let restart_ring_peak_ua = restart_ring_peak*1e6
let cp_up_ns = cp_up*1e9
let pd_na = -pd_i*1e9
let pd_ibring_na = pd_ibring*1e9
let pd_ibcp_na = pd_ibcp*1e9
let restart_ring_ns = (restart_ring_up - 4u)*1e9
let restart_cp_ns = (restart_cp_up - 4u)*1e9
let restart_ibring_ua = restart_ibring*1e6
let restart_ibcp_ua = restart_ibcp*1e6
print ring_up_ns cp_up_ns ring_peak_ua cp_peak_ua restart_ring_peak_ua
print pd_na pd_ibring_na pd_ibcp_na restart_ring_ns restart_cp_ns restart_ibring_ua restart_ibcp_ua
echo bias_tb done
.endc
.end
