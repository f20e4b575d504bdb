divider testbench: division ratio, counter clock and clk-to-fb delay for N = 6 to 10

.include {header}
.options method=trap
.include {build}/div_foot.spice
.include {build}/div_tspc.spice
.include {build}/div_tspc_clean.spice
.include {build}/div_tspc_feedback.spice
.include {build}/div_latch.spice
.include {build}/div_inv.spice
.include {build}/div_retime.spice
.include {netlist}/divider.sp

.param fclk=3.2e9 ndiv=8

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK, 20 PS EDGES THROUGH 200 OHM
vclk clksrc 0 pulse(0 {vdd} 50p 20p 20p {0.5/fclk-20p} {1/fclk})
Rclk clksrc clk 200

* MODULUS, STATIC
vn0 nd0 0 {vdd*(ndiv-2*floor(ndiv/2))}
vn1 nd1 0 {vdd*(floor(ndiv/2)-2*floor(ndiv/4))}
vn2 nd2 0 {vdd*(floor(ndiv/4)-2*floor(ndiv/8))}
vn3 nd3 0 {vdd*floor(ndiv/8)}

* DEVICE UNDER TEST
Xdiv clk nd0 nd1 nd2 nd3 fb ckcnt vdd vss divider

* LOADS
* fb drives one receiver input, ckcnt the counter of the logic
Cfb fb vss {1f*cscale}
Cck ckcnt vss {2f*cscale}
Cw1 clk vss {0.15f*cscale*wscale}
Cw2 fb vss {0.15f*cscale*wscale}
Cw3 ckcnt vss {0.15f*cscale*wscale}
Cw4 nd0 vss {0.15f*cscale*wscale}
Cw5 nd1 vss {0.15f*cscale*wscale}
Cw6 nd2 vss {0.15f*cscale*wscale}
Cw7 nd3 vss {0.15f*cscale*wscale}

* START
* A state of the N = 8 cycle with clk low, so fb rises on the first clock edge.
* Any other state enters the N cycle within 10 clock edges.
.ic v(xdiv.q0)=0 v(xdiv.q1)=0 v(xdiv.q2)={vdd} v(xdiv.q3)=0 v(fb)=0
+ v(xdiv.x1)={vdd} v(xdiv.xstage2.x)={vdd} v(xdiv.near)=0 v(xdiv.x4)={vdd}
+ v(xdiv.far)={vdd} v(xdiv.odd)=0
+ v(xdiv.xfeedback.y)={vdd} v(xdiv.xstage1.y)={vdd} v(xdiv.xstage2.y)={vdd}
+ v(xdiv.xstage3.y)={vdd} v(xdiv.xstage4.y)={vdd}
+ v(xdiv.half)=0 v(xdiv.half_x)={vdd} v(xdiv.xhalf.y)={vdd}
+ v(ckcnt)=0 v(xdiv.quarter_x)={vdd} v(xdiv.xquarter.y)={vdd}

.control
set num_threads=1
* fb edges 1 to 3 are skipped; edges 3 to 5 give two full periods, so the
* supply current of N = 8 averages over four ckcnt periods.

echo "f_GHz  N  ratio  ratio_next  ckcnt_ratio  delay_ps  idd_uA"
foreach f 3.2e9 6.5e9
  foreach n 6 7 8 9 10
    alterparam fclk = $f
    alterparam ndiv = $n
    reset
    let per = 1/$f
    let tstep = per/100
    let tstop = 5*$n*per+12*per
    tran $&tstep $&tstop uic
    let half = vdd[0]/2
    let fb3 = -1
    let fb4 = -1
    let fb5 = -1
    let ck5 = -1
    let ck6 = -1
    let clk1 = -1
    meas tran fb3 when v(fb)=$&half rise=3
    meas tran fb4 when v(fb)=$&half rise=4
    meas tran fb5 when v(fb)=$&half rise=5
    meas tran ck5 when v(ckcnt)=$&half rise=5
    meas tran ck6 when v(ckcnt)=$&half rise=6
    meas tran clk1 when v(clk)=$&half rise=1
    if fb3 < 0 or fb4 < 0 or fb5 < 0 or ck5 < 0 or ck6 < 0 or clk1 < 0
      echo "$f $n measurement failed"
    else
      let ratio = (fb4-fb3)/per
      let ratio2 = (fb5-fb4)/per
      let ckratio = (ck6-ck5)/per
      let kk = floor((fb4-clk1)/per)+1
      let tck = -1
      meas tran tck when v(clk)=$&half rise=$&kk
      let idd = -1
      meas tran idd avg i(vdd) from=$&fb3 to=$&fb5
      if tck < 0
        echo "$f $n clock edge before fb not found"
      else
        let delay = (fb4-tck)*1e12
        let iddua = -idd*1e6
        echo "$f $n $&ratio $&ratio2 $&ckratio $&delay $&iddua"
      end
    end
  end
end
.endc
.end
