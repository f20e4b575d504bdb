* BAFRA oscillator: ring, quadrature buffers, tap buffers and divider

.subckt oscillator vcp vcn b0 b1 b2 b3 b4 nd0 nd1 nd2 nd3 ck0 ck90 ck180 ck270 fb ckcnt vbn ibring vdd vss

* RING
Xring vcp vcn b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ibring vdd vss ring

* QUADRATURE BUFFERS
Xq1 p1 n1 ck0 ck180 vbn vdd vss quadbuf
Xq3 p3 n3 ck90 ck270 vbn vdd vss quadbuf

* TAP BUFFER
Xt1 p1 n1 clock vbn vdd vss tapbuf

* BUFFER LOADS
* Stages 2 and 4 carry the input load of a quadrature buffer and stages 2 to 4 that of a tap buffer, so
* every stage sees the same load without a dummy buffer. Each input is a series R and C with the
* capacitance and conductance of a buffer input at 3.2 GHz on the ring's own waveform at tt: 2.78 fF and
* 31.5 uS for a quadrature buffer, 0.27 fF and 1.96 uS for a tap buffer. At ss and ff the capacitance
* stays within 0.17 fF of the buffers' own.
Rlq2p p2 lq2p {7.8k*rscale}
Clq2p lq2p vss {3.68f*cscale}
Rlq2n n2 lq2n {7.8k*rscale}
Clq2n lq2n vss {3.68f*cscale}
Rlq4p p4 lq4p {7.8k*rscale}
Clq4p lq4p vss {3.68f*cscale}
Rlq4n n4 lq4n {7.8k*rscale}
Clq4n lq4n vss {3.68f*cscale}
Rlt2p p2 lt2p {57.8k*rscale}
Clt2p lt2p vss {0.31f*cscale}
Rlt2n n2 lt2n {57.8k*rscale}
Clt2n lt2n vss {0.31f*cscale}
Rlt3p p3 lt3p {57.8k*rscale}
Clt3p lt3p vss {0.31f*cscale}
Rlt3n n3 lt3n {57.8k*rscale}
Clt3n lt3n vss {0.31f*cscale}
Rlt4p p4 lt4p {57.8k*rscale}
Clt4p lt4p vss {0.31f*cscale}
Rlt4n n4 lt4n {57.8k*rscale}
Clt4n lt4n vss {0.31f*cscale}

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
.ends oscillator
