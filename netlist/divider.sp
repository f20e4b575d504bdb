.subckt divider clk nd0 nd1 nd2 nd3 fb ckcnt vdd vss

* SHARED FOOT
* Every divider stage evaluates through one foot device.
Xfoot clk foot vdd vss div_foot

* FEEDBACK DIVIDER
* Five-stage shift register q0 to q3, last. The feedback stage picks taps from nd,
* and the clean stage drops an isolated one, which makes every N self-starting.
Xfeedback far near odd nd0 nd1 nd2 nd3 clk foot q0 vdd vss div_tspc_feedback
Xstage1 q0 clk foot x1 q1 vdd vss div_tspc
Xstage2 q1 x1 near clk foot q2 vdd vss div_tspc_clean
Xstage3 q2 clk foot near q3 vdd vss div_tspc
Xstage4 q3 clk foot x4 last vdd vss div_tspc
Xfar last clk far vdd vss div_latch

* Static inverter on a held node: odd can rise while q0 evaluates, but only in a
* cycle where near is already high, so the branch it enables is then redundant.
Xodd x4 odd vdd vss div_inv

* OUTPUT RETIMING
* The dynamic output of stage 4 dips at each rising clock edge while it stays high, so fb
* is taken from a static flip-flop that samples it on the falling edge, when it has settled.
Xretime last clk fb vdd vss div_retime

* COUNTER CLOCK
* The first counter stage has its own foot: sharing the divider's foot made the fb delay alternate at odd N.
Xhalf_foot clk half_foot vdd vss div_foot
Xhalf half clk half_foot half_x half vdd vss div_tspc
Xquarter_foot half quarter_foot vdd vss div_foot
Xquarter ckcnt half quarter_foot quarter_x ckcnt vdd vss div_tspc

* WIRE LOADS
Cw1 foot vss {0.15f*cscale*wscale}
Cw2 far vss {0.15f*cscale*wscale}
Cw3 near vss {0.15f*cscale*wscale}
Cw4 odd vss {0.15f*cscale*wscale}
Cw5 q0 vss {0.15f*cscale*wscale}
Cw6 q1 vss {0.15f*cscale*wscale}
Cw7 x1 vss {0.15f*cscale*wscale}
Cw8 q2 vss {0.15f*cscale*wscale}
Cw9 q3 vss {0.15f*cscale*wscale}
Cw10 x4 vss {0.15f*cscale*wscale}
Cw11 half vss {0.15f*cscale*wscale}
Cw12 half_x vss {0.15f*cscale*wscale}
Cw13 quarter_foot vss {0.15f*cscale*wscale}
Cw14 quarter_x vss {0.15f*cscale*wscale}
Cw15 half_foot vss {0.15f*cscale*wscale}
Cw16 last vss {0.15f*cscale*wscale}
.ends divider
