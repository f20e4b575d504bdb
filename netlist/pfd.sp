* BAFRA phase-frequency detector: two D-high flops, reset decode, window sampler, replica bias

.subckt pfd refp refn fbp fbn hold upp upn dnp dnn window vbn vdd vss

* TAIL BIAS
Xbias vtail vbn vdd vss pfd_bias

* FLOPS
Xup refp refn reset upp upn vtail vbn vdd vss pfd_flop
Xdown fbp fbn reset dnp dnn vtail vbn vdd vss pfd_flop

* RESET AND WINDOW
* reset_n falls as soon as both flops are set and clocks the window sampler, which reads busy at that
* instant. Busy rises about 28 ps after the first of the two edges at tt, so a late second edge reads busy high.
Xreset upp upn dnp dnn hold reset_n reset busy vtail vbn vdd vss pfd_reset
Xwindow busy reset_n hold window vdd vss pfd_window

* WIRE LOADS
Cw1 vtail vss {0.15f*cscale*wscale}
Cw2 reset vss {0.15f*cscale*wscale}
Cw3 reset_n vss {0.15f*cscale*wscale}
Cw4 busy vss {0.15f*cscale*wscale}
.ends pfd
