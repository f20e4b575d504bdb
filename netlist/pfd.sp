* BAFRA phase-frequency detector: two D-high flops, reset decode, window sampler, replica bias

.subckt pfd refp refn fbp fbn hold upp upn dnp dnn window vtail vbn vdd vss

* TAIL BIAS
* vtail is also a port: the receivers' tails take it, so every CML swing before the pump follows one replica.
Xbias vtail vbn vdd vss pfd_bias

* FLOPS
Xup refp refn reset reset_b upp upn vtail vbn vdd vss pfd_flop
Xdown fbp fbn reset reset_b dnp dnn vtail vbn vdd vss pfd_flop

* RESET AND WINDOW
* reset clears the masters and the slaves; reset_b, the delayed reset_n, lifts the other master half so a
* cleared master cannot be set again by a weak arm current.
* reset_n falls as soon as both flops are set and clocks the window sampler, which reads busy at that
* instant. Busy rises about 28 ps after the first of the two edges at tt, so a late second edge reads busy high.
Xreset upp upn dnp dnn hold reset_n reset reset_b busy vtail vbn vdd vss pfd_reset
Xwindow busy reset_n hold window vdd vss pfd_window

* WIRE LOADS
Cw1 vtail vss {0.15f*cscale*wscale}
Cw2 reset vss {0.15f*cscale*wscale}
Cw3 reset_n vss {0.15f*cscale*wscale}
Cw4 busy vss {0.15f*cscale*wscale}
.ends pfd
