* ring: steering headroom in band 16, dV from -0.25 to +0.25 V

.include {header}
.param supply={vdd}
.csparam vcm={supply/2}
.options method=trap
.include {build}/ring_cell.spice
.include {build}/ring_bias.spice
.include {netlist}/ring.sp

* SUPPLY AND BIAS
* ibring takes the bias block's value at the corner of the same passives, since its core is not in this deck
Vdd vdd 0 {supply}
Ibring vdd ibring {rscale > 1.1 ? 25.0u : rscale < 0.9 ? 74.9u : 40.8u}
Cw_ibring ibring 0 {0.15f*cscale*wscale}

* CONTROL
* Band 16: b4 high, the rest low
Vcp vcp 0 {supply/2}
Vcn vcn 0 {supply/2}
Vb0 bsrc0 0 0
Vb1 bsrc1 0 0
Vb2 bsrc2 0 0
Vb3 bsrc3 0 0
Vb4 bsrc4 0 {supply}
Rb0 bsrc0 b0 200
Rb1 bsrc1 b1 200
Rb2 bsrc2 b2 200
Rb3 bsrc3 b3 200
Rb4 bsrc4 b4 200

* RING
Xring vcp vcn b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ibring vdd 0 ring

* LOAD
Cp1 p1 0 {3.15f*cscale*wscale}
Cn1 n1 0 {3.15f*cscale*wscale}
Cp2 p2 0 {3.15f*cscale*wscale}
Cn2 n2 0 {3.15f*cscale*wscale}
Cp3 p3 0 {3.15f*cscale*wscale}
Cn3 n3 0 {3.15f*cscale*wscale}
Cp4 p4 0 {3.15f*cscale*wscale}
Cn4 n4 0 {3.15f*cscale*wscale}

.ic v(p1)={supply} v(n1)={supply-0.25} v(p2)={supply} v(n2)={supply-0.25}
+ v(p3)={supply-0.25} v(n3)={supply} v(p4)={supply-0.25} v(n4)={supply}

.control
set nobreak

* DC SWEEP
* Margins are VDS - VDSsat in mV at the balanced point (PMOS as VSD - |VDSsat|).
echo "dv_v vsg_a vsg_b margin_steer_a margin_steer_b margin_source_a margin_source_b margin_fixed margin_tail_switch margin_tail_cross i_switch_ua i_cross_ua"
let step = 0
while step < 11
  let dv = -0.25 + 0.05*step
  let vp = vcm + dv/2
  let vn = vcm - dv/2
  alter vcp dc = $&vp
  alter vcn dc = $&vn
  op
  let vsg_a = v(xring.xbias.source_a) - v(vcn)
  let vsg_b = v(xring.xbias.source_b) - v(vcp)
  let steer_a = (v(xring.xbias.source_a) - v(xring.bias_switch) - abs(@n.xring.xbias.nsteer_a[vdssat]))*1e3
  let steer_b = (v(xring.xbias.source_b) - v(xring.bias_cross) - abs(@n.xring.xbias.nsteer_b[vdssat]))*1e3
  let source_a = (v(vdd) - v(xring.xbias.source_a) - abs(@n.xring.xbias.nsource_a[vdssat]))*1e3
  let source_b = (v(vdd) - v(xring.xbias.source_b) - abs(@n.xring.xbias.nsource_b[vdssat]))*1e3
  let fixed = (v(vdd) - v(xring.bias_switch) - abs(@n.xring.xbias.nfixed0[vdssat]))*1e3
  let tail_switch = (v(xring.xcell1.tail_switch) - v(xring.xcell1.tail_source0) - @n.xring.xcell1.ntail_switch0[vdssat])*1e3
  let tail_cross = (v(xring.xcell1.tail_cross) - @n.xring.xcell1.ntail_cross0[vdssat])*1e3
  let i_switch = 12*@n.xring.xcell1.ntail_switch0[ids]*1e6
  let i_cross = 9*@n.xring.xcell1.ntail_cross0[ids]*1e6
  echo "$&dv $&vsg_a $&vsg_b $&steer_a $&steer_b $&source_a $&source_b $&fixed $&tail_switch $&tail_cross $&i_switch $&i_cross"
  destroy all
  setplot const
  let step = step + 1
end

* BAND SPAN
let step = 0
while step < 3
  let dv = -0.25 + 0.25*step
  let vp = vcm + dv/2
  let vn = vcm - dv/2
  alter vcp dc = $&vp
  alter vcn dc = $&vn
  tran 2p 10n
  let ta = 0
  let tb = 0
  meas tran ta when v(p1)=v(n1) rise=4
  meas tran tb when v(p1)=v(n1) rise=10
  let fghz = 0
  if tb > ta
    let fghz = 6/(tb - ta)/1e9
  end
  set f{$&step} = "$&fghz"
  destroy all
  setplot const
  let step = step + 1
end
echo "band 16 f_ghz $f0 $f1 $f2"
.endc
.end
