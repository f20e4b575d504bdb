* BAFRA top: receivers, detector, pump, filter, oscillator and bias

.subckt bafra ref b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 icp4 icp5 nd0 nd1 nd2 nd3 preset forcep forcen hold pd
+ ck0 ck90 ck180 ck270 ckcnt window vdd vss

* RECEIVERS
* One cell for both inputs, so the detector sees the same edge on each. Their tails take the detector's
* replica-set bias vtail, so their swing follows the flops' and not the offset of the vbn diode.
Xrxref ref refp refn vtail vdd vss receiver
Xrxfb fb fbp fbn vtail vdd vss receiver

* DETECTOR AND PUMP
Xpfd refp refn fbp fbn hold upp upn dnp dnn window vtail vbn vdd vss pfd
Xpump upp upn dnp dnn vcp vcn vcb icp0 icp1 icp2 icp3 icp4 icp5 vcm ibcp vdd vss pump

* FILTER
* The pump's common-mode amplifier drives the capacitors' common plate vcb.
Xfilter vcp vcn vcb preset forcep forcen vdd vss filter

* OSCILLATOR
Xosc vcp vcn b0 b1 b2 b3 b4 nd0 nd1 nd2 nd3 ck0 ck90 ck180 ck270 fb ckcnt vbn ibring vdd vss oscillator

* BIAS
Xbias pd vcm vbn ibcp ibring vdd vss bias

* WIRE LOADS
Cw1 refp vss {0.15f*cscale*wscale}
Cw2 refn vss {0.15f*cscale*wscale}
Cw3 fbp vss {0.15f*cscale*wscale}
Cw4 fbn vss {0.15f*cscale*wscale}
Cw5 upp vss {0.15f*cscale*wscale}
Cw6 upn vss {0.15f*cscale*wscale}
Cw7 dnp vss {0.15f*cscale*wscale}
Cw8 dnn vss {0.15f*cscale*wscale}
Cw9 vcp vss {0.15f*cscale*wscale}
Cw10 vcn vss {0.15f*cscale*wscale}
Cw11 fb vss {0.15f*cscale*wscale}
Cw12 vbn vss {0.15f*cscale*wscale}
Cw13 vcm vss {0.15f*cscale*wscale}
Cw14 ibcp vss {0.15f*cscale*wscale}
Cw15 ibring vss {0.15f*cscale*wscale}
Cw16 vtail vss {0.15f*cscale*wscale}
Cw17 vcb vss {0.15f*cscale*wscale}
.ends bafra
