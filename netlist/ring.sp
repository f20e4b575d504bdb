* BAFRA ring oscillator: four delay cells and their band and steering bias
.subckt ring vcp vcn b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ibring vdd vss

* BIAS
Xbias vcp vcn b0 b1 b2 b3 b4 ibring bias_switch bias_cross band_n0 band_n1 band_n2 band_n3 band_n4 vdd vss ring_bias

* CELLS
* Stage 1 takes (n4, p4), so the ring inverts once.
Xcell1 n4 p4 p1 n1 bias_switch bias_cross band_n0 band_n1 band_n2 band_n3 band_n4 vdd vss ring_cell
Xcell2 p1 n1 p2 n2 bias_switch bias_cross band_n0 band_n1 band_n2 band_n3 band_n4 vdd vss ring_cell
Xcell3 p2 n2 p3 n3 bias_switch bias_cross band_n0 band_n1 band_n2 band_n3 band_n4 vdd vss ring_cell
Xcell4 p3 n3 p4 n4 bias_switch bias_cross band_n0 band_n1 band_n2 band_n3 band_n4 vdd vss ring_cell

* WIRE LOAD
Cw_bias_switch bias_switch vss {0.15f*cscale*wscale}
Cw_bias_cross bias_cross vss {0.15f*cscale*wscale}
Cw_band_n0 band_n0 vss {0.15f*cscale*wscale}
Cw_band_n1 band_n1 vss {0.15f*cscale*wscale}
Cw_band_n2 band_n2 vss {0.15f*cscale*wscale}
Cw_band_n3 band_n3 vss {0.15f*cscale*wscale}
Cw_band_n4 band_n4 vss {0.15f*cscale*wscale}
.ends ring
