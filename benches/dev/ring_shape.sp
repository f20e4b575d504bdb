* ring: frequency against dV from -0.25 to +0.25 V at the lowest and highest band of the corner, on the bias block

.include {header}
.param supply={vdd}
.csparam rscale_v={rscale}
.csparam supply_v={supply}
.options method=trap rshunt=1e12
.include {build}/bias.spice
.include {build}/ring_cell.spice
.include {build}/ring_bias.spice
.include {build}/quadbuf.spice
.include {build}/tapbuf.spice
.include {netlist}/ring.sp

* SUPPLY
Vdd vdd 0 {supply}

* BIAS
* The pump's reference input is a resistor, as in the vco bench, because ibcp does not feed the ring.
Vpd pd 0 0
Xbias pd vcm vbn ibcp ibias vdd 0 bias
Vring_meter ibias ibring 0
Rpump ibcp 0 30k
Cw_vcm vcm 0 {0.15f*cscale*wscale}
Cw_vbn vbn 0 {0.15f*cscale*wscale}
Cw_ibcp ibcp 0 {0.15f*cscale*wscale}
Cw_ibring ibring 0 {0.15f*cscale*wscale}

* CONTROL
* The pump holds the lines' mean at vcm, so both lines sit on vcm and dV/2 either side.
Vhalf_p half_p 0 0
Vhalf_n half_n 0 0
Ecp vcp half_p vcm 0 1
Ecn vcn half_n vcm 0 1
Vb0 bsrc0 0 0
Vb1 bsrc1 0 0
Vb2 bsrc2 0 0
Vb3 bsrc3 0 0
Vb4 bsrc4 0 0
Rb0 bsrc0 b0 200
Rb1 bsrc1 b1 200
Rb2 bsrc2 b2 200
Rb3 bsrc3 b3 200
Rb4 bsrc4 b4 200

* RING
Xring vcp vcn b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ibring vdd 0 ring

* BUFFERS
* The oscillator's buffers less the divider, whose clock input is taken as 2 fF.
Xq1 p1 n1 ck0 ck180 vbn vdd 0 quadbuf
Xq3 p3 n3 ck90 ck270 vbn vdd 0 quadbuf
Xt1 p1 n1 clock vbn vdd 0 tapbuf

* BUFFER LOADS
* Series R and C for the buffer inputs of stages 2 to 4, as in the oscillator netlist
Rlq2p p2 lq2p {7.8k*rscale}
Clq2p lq2p 0 {3.68f*cscale}
Rlq2n n2 lq2n {7.8k*rscale}
Clq2n lq2n 0 {3.68f*cscale}
Rlq4p p4 lq4p {7.8k*rscale}
Clq4p lq4p 0 {3.68f*cscale}
Rlq4n n4 lq4n {7.8k*rscale}
Clq4n lq4n 0 {3.68f*cscale}
Rlt2p p2 lt2p {57.8k*rscale}
Clt2p lt2p 0 {0.31f*cscale}
Rlt2n n2 lt2n {57.8k*rscale}
Clt2n lt2n 0 {0.31f*cscale}
Rlt3p p3 lt3p {57.8k*rscale}
Clt3p lt3p 0 {0.31f*cscale}
Rlt3n n3 lt3n {57.8k*rscale}
Clt3n lt3n 0 {0.31f*cscale}
Rlt4p p4 lt4p {57.8k*rscale}
Clt4p lt4p 0 {0.31f*cscale}
Rlt4n n4 lt4n {57.8k*rscale}
Clt4n lt4n 0 {0.31f*cscale}

* LOAD
Cck0 ck0 0 {10f*cscale}
Cck90 ck90 0 {10f*cscale}
Cck180 ck180 0 {10f*cscale}
Cck270 ck270 0 {10f*cscale}
Cclock clock 0 {2f*cscale}
Cw1 p1 0 {0.15f*cscale*wscale}
Cw2 n1 0 {0.15f*cscale*wscale}
Cw3 p2 0 {0.15f*cscale*wscale}
Cw4 n2 0 {0.15f*cscale*wscale}
Cw5 p3 0 {0.15f*cscale*wscale}
Cw6 n3 0 {0.15f*cscale*wscale}
Cw7 p4 0 {0.15f*cscale*wscale}
Cw8 n4 0 {0.15f*cscale*wscale}
Cw9 clock 0 {0.15f*cscale*wscale}
Cw17 ck0 0 {0.15f*cscale*wscale}
Cw18 ck90 0 {0.15f*cscale*wscale}
Cw19 ck180 0 {0.15f*cscale*wscale}
Cw20 ck270 0 {0.15f*cscale*wscale}

* START
* The bias core is only hinted, so every run starts from its true operating point and not from a settling bias.
.nodeset v(xbias.vgn)={0.43*supply} v(xbias.vgp)={0.47*supply} v(xbias.degen)={0.22*supply}
.ic v(p1)={supply-0.25} v(n1)={supply} v(p2)={supply-0.25} v(n2)={supply}
+ v(p3)={supply} v(n3)={supply-0.25} v(p4)={supply} v(n4)={supply-0.25}

.control
set nobreak

* BANDS
* The corner is known here only by its passives: ss at 1.2, ff at 0.8
if rscale_v > 1.1
  compose bands values 12 27
else
  if rscale_v < 0.9
    compose bands values 0 7
  else
    compose bands values 6 16
  end
end
compose dvs values (-0.25) (-0.15) (-0.1) (-0.05) 0 0.05 0.1 0.15 0.25
let settle = 3n
let cycles = 6
let last_rise = cycles + 1

let band_index = 0
while band_index < length(bands)
  let band = bands[band_index]
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8) - 2*floor(band/16)
  let bit4 = floor(band/16)
  let dv_index = 0
  while dv_index < length(dvs)
    let dv = dvs[dv_index]
    let half = dv/2
    let minus_half = -dv/2
    let level0 = supply_v*bit0
    let level1 = supply_v*bit1
    let level2 = supply_v*bit2
    let level3 = supply_v*bit3
    let level4 = supply_v*bit4
    alter vhalf_p dc = $&half
    alter vhalf_n dc = $&minus_half
    alter vb0 dc = $&level0
    alter vb1 dc = $&level1
    alter vb2 dc = $&level2
    alter vb3 dc = $&level3
    alter vb4 dc = $&level4
    let stop = settle + (cycles + 2)/(0.8*1.2e9)
    tran 2p $&stop

    let first = -1
    let last = -1
    meas tran first when v(p1)=v(n1) rise=1 td=$&settle
    meas tran last when v(p1)=v(n1) rise=$&last_rise td=$&settle
    if first > 0 and last > first
      let f_ghz = cycles/(last - first)/1e9
      echo "shape band $&band dv $&dv f_ghz $&f_ghz"
    else
      echo "FAIL band $&band dv $&dv: no frequency"
    end
    destroy all
    setplot const
    let dv_index = dv_index + 1
  end
  let band_index = band_index + 1
end
.endc
.end
