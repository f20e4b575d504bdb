* ring: start from the .ic snapshot in band 12, length of each of the first 16 periods

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param supply=0.7 dv=0
.param rscale=1 cscale=1 wscale=1
.options method=trap
.include build/ring_cell.spice
.include build/ring_bias.spice
.include netlist/ring.sp

* SUPPLY AND BIAS
Vdd vdd 0 {supply}
Ibring vdd ibring {40u/rscale}
Cw_ibring ibring 0 {0.15f*cscale*wscale}

* CONTROL
* Band 12: b3 and b2 high
Vcp vcp 0 {supply/2+dv/2}
Vcn vcn 0 {supply/2-dv/2}
Vb0 bsrc0 0 0
Vb1 bsrc1 0 0
Vb2 bsrc2 0 {supply}
Vb3 bsrc3 0 {supply}
Vb4 bsrc4 0 0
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
tran 1p 6n
meas tran high max v(p1) from=4n to=6n
meas tran low min v(p1) from=4n to=6n
let k = 1
let last = 0
while k < 17
  let t = 0
  meas tran t when v(p1)=v(n1) rise=$&k
  if t > last
    let period_ps = (t - last)*1e12
    echo "rise $&k at_ns $&t period_ps $&period_ps"
    let last = t
  end
  let k = k + 1
end
echo "high $&high low $&low"
.endc
.end
