* Development stand-in for the detector: XSPICE flip-flops, no window flag
.subckt pfd refp refn fbp fbn hold upp upn dnp dnn window vtail vbn vdd vss
Bref rd vss V={0.35+v(refp)-v(refn)}
Bfb fd vss V={0.35+v(fbp)-v(fbn)}
Aad [rd fd] [dref dfb] pfdadc
Ahi dhigh pfdhigh
Aup dhigh dref NULL drst dup dupb pfdff
Adn dhigh dfb NULL drst ddn ddnb pfdff
Arst [dup ddn] drst pfdand
Ada [dup dupb ddn ddnb] [upp upn dnp dnn] pfddac
Rwin window vss 1k
Rvtail vtail vss 1meg
.model pfdadc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
.model pfddac dac_bridge(out_low=0.45 out_high=0.7 t_rise=20p t_fall=20p)
.model pfdff d_dff(clk_delay=1p set_delay=1p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model pfdand d_and(rise_delay=30p fall_delay=1p)
.model pfdhigh d_pullup
.ends pfd
