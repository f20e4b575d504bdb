* ring: every band at dV = -0.25 and +0.25 V, loaded by the oscillator's buffers
.include {header}
.csparam vcm_v={vdd/2}
.csparam supply_v={vdd}
.options method=trap
.include {build}/ring_cell.spice
.include {build}/ring_bias.spice
.include {build}/quadbuf.spice
.include {build}/tapbuf.spice
.include {netlist}/ring.sp

* SUPPLY AND BIAS
* ibring and vbn take the bias block's operating point at each corner, since its core does not start here.
.param iring={rscale > 1.1 ? 25.0u : rscale < 0.9 ? 74.9u : 40.8u}
.param vbn={rscale > 1.1 ? 0.339 : rscale < 0.9 ? 0.347 : 0.337}
.csparam fstart={rscale > 1.1 ? 0.6e9 : rscale < 0.9 ? 1.8e9 : 1.1e9}
Vdd vdd 0 {vdd}
Ibring vdd ibring {iring}
Vbn vbn 0 {vbn}
Cw_ibring ibring 0 {0.15f*cscale*wscale}

* CONTROL
Vcp vcp 0 {vdd/2}
Vcn vcn 0 {vdd/2}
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
Xq1p p1 n1 ck0 vbn vdd 0 quadbuf
Xq1n n1 p1 ck180 vbn vdd 0 quadbuf
Xq3p p3 n3 ck90 vbn vdd 0 quadbuf
Xq3n n3 p3 ck270 vbn vdd 0 quadbuf
Xt1 p1 n1 tap1 vbn vdd 0 tapbuf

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
Cck0 ck0 0 {10.15f*cscale*wscale}
Cck90 ck90 0 {10.15f*cscale*wscale}
Cck180 ck180 0 {10.15f*cscale*wscale}
Cck270 ck270 0 {10.15f*cscale*wscale}
Ct1 tap1 0 {2.15f*cscale}
Cp1 p1 0 {0.15f*cscale*wscale}
Cn1 n1 0 {0.15f*cscale*wscale}
Cp2 p2 0 {0.15f*cscale*wscale}
Cn2 n2 0 {0.15f*cscale*wscale}
Cp3 p3 0 {0.15f*cscale*wscale}
Cn3 n3 0 {0.15f*cscale*wscale}
Cp4 p4 0 {0.15f*cscale*wscale}
Cn4 n4 0 {0.15f*cscale*wscale}

* START
.ic v(p1)={vdd} v(n1)={vdd-0.25} v(p2)={vdd} v(n2)={vdd-0.25}
+ v(p3)={vdd-0.25} v(n3)={vdd} v(p4)={vdd-0.25} v(n4)={vdd}

.control
set nobreak

* SWEEP
* Each run lasts 13 periods of the last frequency found at that end, at 50 steps a period.
let guess = vector(2)
let guess[0] = fstart
let guess[1] = fstart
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
  while step < 2
    let dv = -0.25 + 0.5*step
    let vp = vcm_v + dv/2
    let vn = vcm_v - dv/2
    alter vcp dc = $&vp
    alter vcn dc = $&vn
    let period = 1/guess[step]
    let tmax = period/50
    if tmax > 8e-12
      let tmax = 8e-12
    end
    let tstop = 13*period
    * A step much coarser than the edges can stop on timestep too small, so such a run is repeated finer.
    let ta = 0
    let tb = 0
    let attempt = 0
    while attempt < 3
      tran $&tmax $&tstop 0 $&tmax
      meas tran ta when v(p1)=v(n1) rise=4
      meas tran tb when v(p1)=v(n1) rise=12
      if tb > ta
        break
      end
      destroy all
      setplot const
      let tmax = tmax*0.37
      let attempt = attempt + 1
    end
    let fghz = 0
    let swing = 0
    * Repeat at 50 steps a period when the guess was too low
    if tb > ta
      if (tb - ta)/8/50 < tmax*0.8
        let tmax = (tb - ta)/8/50
        let tstop = 13*(tb - ta)/8
        destroy all
        setplot const
        tran $&tmax $&tstop 0 $&tmax
        let ta = 0
        let tb = 0
        meas tran ta when v(p1)=v(n1) rise=4
        meas tran tb when v(p1)=v(n1) rise=12
      end
    end
    if tb > ta
      let fghz = 8/(tb - ta)/1e9
      let guess[step] = fghz*1e9
      let tfrom = ta
      meas tran high max v(p1) from=$&tfrom
      meas tran low min v(p1) from=$&tfrom
      let swing = high - low
    end
    set f{$&step} = "$&fghz"
    set s{$&step} = "$&swing"
    destroy all
    setplot const
    let step = step + 1
  end
  echo "band $&band f_ghz $f0 $f1 swing $s0 $s1"
  let band = band + 1
end
.endc
.end
