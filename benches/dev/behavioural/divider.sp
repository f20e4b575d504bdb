* Development stand-in for the divider: XSPICE dividers by 8 and by 4
.subckt divider clk nd0 nd1 nd2 nd3 fb ckcnt vdd vss
Aad [clk] [dclk] divadc
Afb dclk dfb divby8
Acnt dclk dcnt divby4
Ada [dfb dcnt] [fb ckcnt] divdac
.model divadc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model divdac dac_bridge(out_low=0 out_high=0.7 t_rise=20p t_fall=20p)
.model divby8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
.model divby4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)
.ends divider
