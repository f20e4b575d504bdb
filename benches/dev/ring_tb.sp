* ring: frequency of every band at dV = -0.25, 0 and +0.25 V

.include {header}
.param supply={vdd}
.csparam vcm={supply/2}
.csparam supply_v={supply}
.options method=trap
.include {build}/ring_cell.spice
.include {build}/ring_bias.spice
.include {netlist}/ring.sp

* SUPPLY AND BIAS
* The constant-gm reference uses the load resistor's kind, so ibring goes as 1/R.
Vdd vdd 0 {supply}
Ibring vdd ibring {40u/rscale}
Cw_ibring ibring 0 {0.15f*cscale*wscale}

* CONTROL
Vcp vcp 0 {supply/2}
Vcn vcn 0 {supply/2}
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

* LOAD
* Two quadrature-buffer inputs and a tap-buffer input on every output, with the wire load
Cp1 p1 0 {3.15f*cscale*wscale}
Cn1 n1 0 {3.15f*cscale*wscale}
Cp2 p2 0 {3.15f*cscale*wscale}
Cn2 n2 0 {3.15f*cscale*wscale}
Cp3 p3 0 {3.15f*cscale*wscale}
Cn3 n3 0 {3.15f*cscale*wscale}
Cp4 p4 0 {3.15f*cscale*wscale}
Cn4 n4 0 {3.15f*cscale*wscale}

* START
* One snapshot of the running ring: stages 1 and 2 high, 3 and 4 low
.ic v(p1)={supply} v(n1)={supply-0.25} v(p2)={supply} v(n2)={supply-0.25}
+ v(p3)={supply-0.25} v(n3)={supply} v(p4)={supply-0.25} v(n4)={supply}

.control
set nobreak
let bands = 32
let band = 0
while band < bands
  let q = band
  let k = 0
  while k < 5
    let bit = q - 2*floor(q/2)
    let q = floor(q/2)
    let level = bit*supply_v
    alter vb{$&k} dc = $&level
    let k = k + 1
  end
  let step = 0
  while step < 3
    let dv = -0.25 + 0.25*step
    let vp = vcm + dv/2
    let vn = vcm - dv/2
    alter vcp dc = $&vp
    alter vcn dc = $&vn
    tran 2p 10n
    * A failed measure keeps its last value, so each result is cleared first.
    let ta = 0
    let tb = 0
    meas tran ta when v(p1)=v(n1) rise=3
    meas tran tb when v(p1)=v(n1) rise=7
    let fghz = 0
    if tb > ta
      let fghz = 4/(tb - ta)/1e9
    end
    set f{$&step} = "$&fghz"
    if step = 1
      meas tran high max v(p1) from=5n to=10n
      meas tran low min v(p1) from=5n to=10n
      meas tran supply_current avg i(vdd) from=5n to=10n
      let power_mw = -supply_current*supply_v*1e3
      set high = "$&high"
      set low = "$&low"
      set power = "$&power_mw"
    end
    destroy all
    setplot const
    let step = step + 1
  end
  echo "band $&band f_ghz $f0 $f1 $f2 high $high low $low power_mw $power"
  let band = band + 1
end
.endc
.end
