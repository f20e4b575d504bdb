* BAFRA oscillator: ring, quadrature buffers, tap buffers and divider

.subckt oscillator vcp vcn b0 b1 b2 b3 b4 nd0 nd1 nd2 nd3 ck0 ck90 ck180 ck270 fb ckcnt vbn ibring vdd vss

* RING
Xring vcp vcn b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ibring vdd vss ring

* QUADRATURE BUFFERS
* Stages 2 and 4 carry the same buffers as dummies, so every stage sees one load.
Xq1 p1 n1 ck0 ck180 vbn vdd vss quadbuf
Xq3 p3 n3 ck90 ck270 vbn vdd vss quadbuf
Xq2 p2 n2 dummy2p dummy2n vbn vdd vss quadbuf
Xq4 p4 n4 dummy4p dummy4n vbn vdd vss quadbuf
Cd2p dummy2p vss {10f*cscale}
Cd2n dummy2n vss {10f*cscale}
Cd4p dummy4p vss {10f*cscale}
Cd4n dummy4n vss {10f*cscale}

* TAP BUFFERS
* Only stage 1 feeds the divider; the other taps end in a load like the divider's clock input.
Xt1 p1 n1 clock vbn vdd vss tapbuf
Xt2 p2 n2 tap2 vbn vdd vss tapbuf
Xt3 p3 n3 tap3 vbn vdd vss tapbuf
Xt4 p4 n4 tap4 vbn vdd vss tapbuf
Ct2 tap2 vss {2f*cscale}
Ct3 tap3 vss {2f*cscale}
Ct4 tap4 vss {2f*cscale}

* DIVIDER
Xdiv clock nd0 nd1 nd2 nd3 fb ckcnt vdd vss divider

* WIRE LOADS
Cw1 p1 vss {0.15f*cscale*wscale}
Cw2 n1 vss {0.15f*cscale*wscale}
Cw3 p2 vss {0.15f*cscale*wscale}
Cw4 n2 vss {0.15f*cscale*wscale}
Cw5 p3 vss {0.15f*cscale*wscale}
Cw6 n3 vss {0.15f*cscale*wscale}
Cw7 p4 vss {0.15f*cscale*wscale}
Cw8 n4 vss {0.15f*cscale*wscale}
Cw9 clock vss {0.15f*cscale*wscale}
Cw10 dummy2p vss {0.15f*cscale*wscale}
Cw11 dummy2n vss {0.15f*cscale*wscale}
Cw12 dummy4p vss {0.15f*cscale*wscale}
Cw13 dummy4n vss {0.15f*cscale*wscale}
Cw14 tap2 vss {0.15f*cscale*wscale}
Cw15 tap3 vss {0.15f*cscale*wscale}
Cw16 tap4 vss {0.15f*cscale*wscale}
.ends oscillator
