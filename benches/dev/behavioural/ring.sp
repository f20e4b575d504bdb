* Development stand-in for the ring: a phase integrator at 3.2 GHz and 0.36 f per volt
.subckt ring vcp vcn b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ibring vdd vss
Bfrequency frequency vss V={3.2*(1+0.36*(v(vcp)-v(vcn)))}
Aphase frequency phase ringphase
.model ringphase int(gain=1e9 y0=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6)
Bp1 p1 vss V={v(vdd)-0.125+0.125*sin(2*pi*v(phase))}
Bn1 n1 vss V={v(vdd)-0.125-0.125*sin(2*pi*v(phase))}
Bp2 p2 vss V={v(vdd)-0.125+0.125*sin(2*pi*(v(phase)-0.125))}
Bn2 n2 vss V={v(vdd)-0.125-0.125*sin(2*pi*(v(phase)-0.125))}
Bp3 p3 vss V={v(vdd)-0.125+0.125*sin(2*pi*(v(phase)-0.25))}
Bn3 n3 vss V={v(vdd)-0.125-0.125*sin(2*pi*(v(phase)-0.25))}
Bp4 p4 vss V={v(vdd)-0.125+0.125*sin(2*pi*(v(phase)-0.375))}
Bn4 n4 vss V={v(vdd)-0.125-0.125*sin(2*pi*(v(phase)-0.375))}
Rbias ibring vss 10k
.ends ring
