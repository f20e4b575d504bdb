pump testbench: line currents, charge per pulse, common mode and leakage

* ibcp follows 1/rscale, as the bias block makes it from a resistor of the filter's kind.
.include {header}
.param vsup={vdd}
.param hi={vsup} lo={vsup-0.25} mid={vsup/2} iref={10u/rscale}
.options method=trap
.include {build}/pump.spice

* SUPPLIES, REFERENCE AND CODE
vdd vdd 0 {vsup}
vddl vddl 0 {vsup}
vddi vddi 0 {vsup}
vss vss 0 0
vcm vcm 0 {mid}
vc0 icp0 0 0
vc1 icp1 0 {vsup}
vc2 icp2 0 {vsup}
vc3 icp3 0 {vsup}
vc4 icp4 0 {vsup}
vc5 icp5 0 0
vhi chi 0 {hi}
vlo clo 0 {lo}

* DC: IDLE, UP, DOWN AND BOTH AGAINST FORCED LINES
vp vcp 0 {mid}
vn vcn 0 {mid}
vp0 vcp p0 0
vn0 vcn n0 0
vp1 vcp p1 0
vn1 vcn n1 0
vp2 vcp p2 0
vn2 vcn n2 0
vp3 vcp p3 0
vn3 vcn n3 0
i0 vdd b0 {iref}
i1 vdd b1 {iref}
i2 vdd b2 {iref}
i3 vdd b3 {iref}
Xidle clo chi clo chi p0 n0 cbidle icp0 icp1 icp2 icp3 icp4 icp5 vcm b0 vdd vss pump
Xup chi clo clo chi p1 n1 cbup icp0 icp1 icp2 icp3 icp4 icp5 vcm b1 vdd vss pump
Xdn clo chi chi clo p2 n2 cbdn icp0 icp1 icp2 icp3 icp4 icp5 vcm b2 vdd vss pump
Xboth chi clo chi clo p3 n3 cbboth icp0 icp1 icp2 icp3 icp4 icp5 vcm b3 vdd vss pump

* DC: IDLE DIFFERENTIAL LEAKAGE, COMMON MODE LEFT TO THE CMFB
vdv lkp lkn 0
i4 vdd b4 {iref}
Xleak clo chi clo chi lkp lkn cbleak icp0 icp1 icp2 icp3 icp4 icp5 vcm b4 vdd vss pump
clkp lkp cbleak {0.26p*cscale}
clkn lkn cbleak {0.26p*cscale}

* TRANSIENT STIMULUS
* Widths are at half swing with 20 ps edges: up 50 ps at 2n, down 50 ps at 7n,
* both 50 ps at 12n, up and down 40 ps at 17n and 22n, 60 ps at 27n and 32n.
vupp upp 0 pwl(0 {lo} 2n {lo} 2.02n {hi} 2.05n {hi} 2.07n {lo} 12n {lo} 12.02n {hi} 12.05n {hi} 12.07n {lo}
+ 17n {lo} 17.02n {hi} 17.04n {hi} 17.06n {lo} 27n {lo} 27.02n {hi} 27.06n {hi} 27.08n {lo})
vupn upn 0 pwl(0 {hi} 2n {hi} 2.02n {lo} 2.05n {lo} 2.07n {hi} 12n {hi} 12.02n {lo} 12.05n {lo} 12.07n {hi}
+ 17n {hi} 17.02n {lo} 17.04n {lo} 17.06n {hi} 27n {hi} 27.02n {lo} 27.06n {lo} 27.08n {hi})
vdnp dnp 0 pwl(0 {lo} 7n {lo} 7.02n {hi} 7.05n {hi} 7.07n {lo} 12n {lo} 12.02n {hi} 12.05n {hi} 12.07n {lo}
+ 22n {lo} 22.02n {hi} 22.04n {hi} 22.06n {lo} 32n {lo} 32.02n {hi} 32.06n {hi} 32.08n {lo})
vdnn dnn 0 pwl(0 {hi} 7n {hi} 7.02n {lo} 7.05n {lo} 7.07n {hi} 12n {hi} 12.02n {lo} 12.05n {lo} 12.07n {hi}
+ 22n {hi} 22.02n {lo} 22.04n {lo} 22.06n {hi} 32n {hi} 32.02n {lo} 32.06n {lo} 32.08n {hi})
* reset-like overlap in 16 reference cycles
vlkp lkup 0 pwl(0 {lo} 1n {lo} 1.02n {hi} 1.05n {hi} 1.07n {lo}
+ 3.5n {lo} 3.52n {hi} 3.55n {hi} 3.57n {lo} 6n {lo} 6.02n {hi} 6.05n {hi} 6.07n {lo}
+ 8.5n {lo} 8.52n {hi} 8.55n {hi} 8.57n {lo} 11n {lo} 11.02n {hi} 11.05n {hi} 11.07n {lo}
+ 13.5n {lo} 13.52n {hi} 13.55n {hi} 13.57n {lo} 16n {lo} 16.02n {hi} 16.05n {hi} 16.07n {lo}
+ 18.5n {lo} 18.52n {hi} 18.55n {hi} 18.57n {lo} 21n {lo} 21.02n {hi} 21.05n {hi} 21.07n {lo}
+ 23.5n {lo} 23.52n {hi} 23.55n {hi} 23.57n {lo} 26n {lo} 26.02n {hi} 26.05n {hi} 26.07n {lo}
+ 28.5n {lo} 28.52n {hi} 28.55n {hi} 28.57n {lo} 31n {lo} 31.02n {hi} 31.05n {hi} 31.07n {lo}
+ 33.5n {lo} 33.52n {hi} 33.55n {hi} 33.57n {lo} 36n {lo} 36.02n {hi} 36.05n {hi} 36.07n {lo}
+ 38.5n {lo} 38.52n {hi} 38.55n {hi} 38.57n {lo})
vlkn lkun 0 pwl(0 {hi} 1n {hi} 1.02n {lo} 1.05n {lo} 1.07n {hi}
+ 3.5n {hi} 3.52n {lo} 3.55n {lo} 3.57n {hi} 6n {hi} 6.02n {lo} 6.05n {lo} 6.07n {hi}
+ 8.5n {hi} 8.52n {lo} 8.55n {lo} 8.57n {hi} 11n {hi} 11.02n {lo} 11.05n {lo} 11.07n {hi}
+ 13.5n {hi} 13.52n {lo} 13.55n {lo} 13.57n {hi} 16n {hi} 16.02n {lo} 16.05n {lo} 16.07n {hi}
+ 18.5n {hi} 18.52n {lo} 18.55n {lo} 18.57n {hi} 21n {hi} 21.02n {lo} 21.05n {lo} 21.07n {hi}
+ 23.5n {hi} 23.52n {lo} 23.55n {lo} 23.57n {hi} 26n {hi} 26.02n {lo} 26.05n {lo} 26.07n {hi}
+ 28.5n {hi} 28.52n {lo} 28.55n {lo} 28.57n {hi} 31n {hi} 31.02n {lo} 31.05n {lo} 31.07n {hi}
+ 33.5n {hi} 33.52n {lo} 33.55n {lo} 33.57n {hi} 36n {hi} 36.02n {lo} 36.05n {lo} 36.07n {hi}
+ 38.5n {hi} 38.52n {lo} 38.55n {lo} 38.57n {hi})

* TRANSIENT: FILTER-LOADED COPIES AT dV = 0, +0.2 V, -0.2 V
* Each filter half sits on its copy's common plate, which that copy's amplifier drives, and each
* plate has the filter's 0.5 pF to ground.
.subckt load_half line zero plate
r1 line zero {12k*rscale}
c1 zero plate {6.5p*cscale}
c2 line plate {0.26p*cscale}
.ends
i5 vdd b5 {iref}
i6 vdd b6 {iref}
i7 vdd b7 {iref}
X0 upp upn dnp dnn t0p t0n cb0 icp0 icp1 icp2 icp3 icp4 icp5 vcm b5 vdd vss pump
X1 upp upn dnp dnn t1p t1n cb1 icp0 icp1 icp2 icp3 icp4 icp5 vcm b6 vdd vss pump
X2 upp upn dnp dnn t2p t2n cb2 icp0 icp1 icp2 icp3 icp4 icp5 vcm b7 vdd vss pump
vs0p t0p f0p 0
vs0n t0n f0n 0
vs1p t1p f1p 0
vs1n t1n f1n 0
vs2p t2p f2p 0
vs2n t2n f2n 0
Xf0p f0p k0p cb0 load_half
Xf0n f0n k0n cb0 load_half
Xf1p f1p k1p cb1 load_half
Xf1n f1n k1n cb1 load_half
Xf2p f2p k2p cb2 load_half
Xf2n f2n k2n cb2 load_half
cplate0 cb0 0 {0.5p*cscale}
cplate1 cb1 0 {0.5p*cscale}
cplate2 cb2 0 {0.5p*cscale}
.ic v(f1p)={mid+0.1} v(k1p)={mid+0.1} v(f1n)={mid-0.1} v(k1n)={mid-0.1}
.ic v(f2p)={mid-0.1} v(k2p)={mid-0.1} v(f2n)={mid+0.1} v(k2n)={mid+0.1}

* TRANSIENT: COMMON-MODE STEP AND LOCK-LIKE POWER
i8 vddi b8 {iref}
i9 vddl b9 {iref}
* The amplifier moves the plate to hold the lines' mean at once, and the sinks bring the plate back
* to mdx only while they switch, so this copy gets a 50 ps overlap every 2.5 ns. The plate starts
* with the lines, so the capacitors start uncharged.
vcm3p cm3p 0 pulse({lo} {hi} 1n 20p 20p 30p 2.5n)
vcm3n cm3n 0 pulse({hi} {lo} 1n 20p 20p 30p 2.5n)
X3 cm3p cm3n cm3p cm3n f3p f3n cb3 icp0 icp1 icp2 icp3 icp4 icp5 vcm b8 vddi vss pump
Xf3p f3p k3p cb3 load_half
Xf3n f3n k3n cb3 load_half
cplate3 cb3 0 {0.5p*cscale}
.ic v(f3p)={mid-0.05} v(k3p)={mid-0.05} v(f3n)={mid-0.05} v(k3n)={mid-0.05} v(cb3)={mid-0.05}
X4 lkup lkun lkup lkun f4p f4n cb4 icp0 icp1 icp2 icp3 icp4 icp5 vcm b9 vddl vss pump
Xf4p f4p k4p cb4 load_half
Xf4n f4n k4n cb4 load_half
cplate4 cb4 0 {0.5p*cscale}

.control
set noaskquit

* DC currents at code 30 and 63, lines at mid-0.1, mid, mid+0.1 and dV = +/-0.25
op
let xv = v(vcm) - 0.125
let yv = v(vcm) + 0.1251
set lineslo = "$&xv"
set lineshi = "$&yv"
let xv = v(vdd)
set supply = "$&xv"
let xv = v(vcm)
set middle = "$&xv"
foreach code 30 63
  if $code = 63
    alter vc0 dc=$supply
    alter vc5 dc=$supply
  end
  dc vp $lineslo $lineshi 0.025 vn $lineslo $lineshi 0.025
  let upp_ = -1e6*(i(vp1) - i(vp0))
  let upn_ = 1e6*(i(vn1) - i(vn0))
  let dnp_ = 1e6*(i(vp2) - i(vp0))
  let dnn_ = -1e6*(i(vn2) - i(vn0))
  let bothp = -1e9*(i(vp3) - i(vp0))
  let bothn = -1e9*(i(vn3) - i(vn0))
  let mis = 100*(upp_ + upn_ - dnp_ - dnn_)/(upp_ + upn_ + dnp_ + dnn_)*2
  let vcpl = v(vcp)
  let vcnl = v(vcn)
  echo
  echo "code $code: vcp vcn | up into vcp, out of vcn (uA) | down out of vcp, into vcn (uA) | up-down mismatch (%) | both, into vcp and vcn (nA)"
  foreach idx 12 60 108 10 110
    let a1 = vcpl[$idx]
    let a2 = vcnl[$idx]
    let b1 = upp_[$idx]
    let b2 = upn_[$idx]
    let b3 = dnp_[$idx]
    let b4 = dnn_[$idx]
    let b5 = mis[$idx]
    let b6 = bothp[$idx]
    let b7 = bothn[$idx]
    echo "DC $code $&a1 $&a2 | $&b1 $&b2 | $&b3 $&b4 | $&b5 | $&b6 $&b7"
  end
end

* code sweep, lines at vcm
alter vp dc=$middle
alter vn dc=$middle
echo
echo "code: up into vcp, down out of vcp, code x ibcp/16 (uA)"
foreach code 0 1 2 4 8 16 30 32 63
  let k = $code
  let bit0 = k - 2*floor(k/2)
  let k = floor(k/2)
  let bit1 = k - 2*floor(k/2)
  let k = floor(k/2)
  let bit2 = k - 2*floor(k/2)
  let k = floor(k/2)
  let bit3 = k - 2*floor(k/2)
  let k = floor(k/2)
  let bit4 = k - 2*floor(k/2)
  let k = floor(k/2)
  let bit5 = k - 2*floor(k/2)
  let bit0 = bit0*$supply
  let bit1 = bit1*$supply
  let bit2 = bit2*$supply
  let bit3 = bit3*$supply
  let bit4 = bit4*$supply
  let bit5 = bit5*$supply
  alter vc0 dc=$&bit0
  alter vc1 dc=$&bit1
  alter vc2 dc=$&bit2
  alter vc3 dc=$&bit3
  alter vc4 dc=$&bit4
  alter vc5 dc=$&bit5
  op
  let c1 = -1e6*(i(vp1) - i(vp0))
  let c2 = 1e6*(i(vp2) - i(vp0))
  let c3 = $code*1e6*@i0[dc]/16
  echo "CODE $code $&c1 $&c2 $&c3"
end
alter vc0 dc=0
alter vc1 dc=$supply
alter vc2 dc=$supply
alter vc3 dc=$supply
alter vc4 dc=$supply
alter vc5 dc=0

* idle differential leakage, code 30
dc vdv -0.25 0.2501 0.05
let lk = 1e9*i(vdv)
let lcm = 1e3*(v(lkp) + v(lkn))/2
let dvl = v(lkp) - v(lkn)
echo
echo "idle: dV (V), pump current into vcp = out of vcn (nA), line common mode (mV)"
foreach idx 0 1 3 5 7 9 10
  let a1 = dvl[$idx]
  let a2 = lk[$idx]
  let a3 = lcm[$idx]
  echo "LEAK $&a1 $&a2 $&a3"
end

* pulses into the filter, code 30
tran 1p 40n 0 2p
let q0p = 1e15*integ(i(vs0p))
let q0n = 1e15*integ(i(vs0n))
let q1p = 1e15*integ(i(vs1p))
let q1n = 1e15*integ(i(vs1n))
let q2p = 1e15*integ(i(vs2p))
let q2n = 1e15*integ(i(vs2n))
echo
echo "charge per pulse (fC): into vcp, into vcn, differential (p-n)/2, each at dV = 0, +0.2, -0.2"
foreach event 2 7 12 17 22 27 32
  let t1 = ($event - 0.5)*1e-9
  let t2 = ($event + 4.5)*1e-9
  let t0 = ($event - 0.45)*1e-9
  let t3 = ($event - 0.05)*1e-9
  meas tran ib0 avg i(vs0p) from=$&t0 to=$&t3
  meas tran jb0 avg i(vs0n) from=$&t0 to=$&t3
  meas tran ib1 avg i(vs1p) from=$&t0 to=$&t3
  meas tran jb1 avg i(vs1n) from=$&t0 to=$&t3
  meas tran ib2 avg i(vs2p) from=$&t0 to=$&t3
  meas tran jb2 avg i(vs2n) from=$&t0 to=$&t3
  meas tran qa0 find q0p at=$&t1
  meas tran qb0 find q0p at=$&t2
  meas tran qc0 find q0n at=$&t1
  meas tran qd0 find q0n at=$&t2
  meas tran qa1 find q1p at=$&t1
  meas tran qb1 find q1p at=$&t2
  meas tran qc1 find q1n at=$&t1
  meas tran qd1 find q1n at=$&t2
  meas tran qa2 find q2p at=$&t1
  meas tran qb2 find q2p at=$&t2
  meas tran qc2 find q2n at=$&t1
  meas tran qd2 find q2n at=$&t2
  let e0p = qb0 - qa0 - 5e6*ib0
  let e0n = qd0 - qc0 - 5e6*jb0
  let e1p = qb1 - qa1 - 5e6*ib1
  let e1n = qd1 - qc1 - 5e6*jb1
  let e2p = qb2 - qa2 - 5e6*ib2
  let e2n = qd2 - qc2 - 5e6*jb2
  let d0 = (e0p - e0n)/2
  let d1 = (e1p - e1n)/2
  let d2 = (e2p - e2n)/2
  echo "Q $event ns | $&e0p $&e0n $&d0 | $&e1p $&e1n $&d1 | $&e2p $&e2n $&d2"
end

* lock-like power: both pulses 50 ps every 2.5 ns
meas tran ilock avg i(vddl) from=20n to=40n
let plock = -1e6*ilock*$supply
echo "POWER lock-like, code 30 (uW): $&plock"

* common-mode settling from 50 mV low
tran 0.1n 300n 0 0.5n
let cm3 = (v(f3p) + v(f3n))/2 - v(vcm)
meas tran t5mv when cm3=-5m cross=1
meas tran cm100 find cm3 at=100n
meas tran cmend find cm3 at=300n
meas tran iidle avg i(vddi) from=200n to=300n
let pidle = -1e6*iidle*$supply
let cmendmv = 1e3*cmend
let cm100mv = 1e3*cm100
echo "CM step of -50 mV: crosses -5 mV at $&t5mv s, error at 100 ns $&cm100mv mV and at 300 ns $&cmendmv mV"
let plate3 = 1e3*(v(cb3) - v(x3.mdx))
meas tran platestart find plate3 at=1n
meas tran plate100 find plate3 at=100n
meas tran plateend find plate3 at=300n
echo "CM plate vcb less mdx (mV): $&platestart at 1 ns, $&plate100 at 100 ns, $&plateend at 300 ns"
echo "POWER idle, code 30 (uW): $&pidle"
.endc
.end
