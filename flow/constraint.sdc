current_design bafra_logic

# CLOCKS
# Times in ps, loads in fF, as the ASAP7 libraries.

# 400 MHz reference
create_clock -name clk -period 2500 [get_ports clk]

# ckcnt is fvco/4. The ring's fastest is 9.635 GHz (vco bench at ff, sign-off run of commit b1e4fd9,
# band 31 at dV = +0.25 V), so ckcnt's shortest period is 415 ps, and 400 ps keeps 4% in hand.
create_clock -name ckcnt -period 400 [get_ports ckcnt]

# fb is fvco/N, fastest at N = 6 on the same band: 1.61 GHz or 623 ps, stated as 600 ps
create_clock -name fb -period 600 [get_ports fb]

# Setup uncertainty for the clocks' jitter, a few ps rms (the jitter row allows 4 ps). Hold is
# checked edge against edge of one clock, which jitter does not move.
set_clock_uncertainty -setup 20 [all_clocks]

# CROSSINGS
# The three clocks come from different sources with no fixed phase. clk against ckcnt and fb is
# stated by bounded paths below, because OpenSTA drops a set_max_delay between clock groups.
# ckcnt and fb share no path and are kept apart, so that a path added between them is not timed
# as synchronous.
set_clock_groups -asynchronous -group ckcnt -group fb

# The counters cross into clk as gray codes. Each bus must settle within one source period, or
# a sample could catch two codes in flight and read a count off by more than one. OpenSTA's form
# of -datapath_only is -ignore_clock_latency.
set_max_delay -ignore_clock_latency -from [get_clocks ckcnt] -to [get_clocks clk] 400
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk] 600

# The synchronised reset releases both counters at any phase of their clocks. A flop released
# one edge late costs one count, which the differences cancel, so the release only needs to
# reach every counter flop within one period of its clock.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks ckcnt] 400
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb] 600

# No hold check between unrelated clocks
set_false_path -hold -from [get_clocks {ckcnt fb}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {ckcnt fb}]

# INPUTS
# window changes 82 to 166 ps after the reference rising edge and holds until the same time after
# the next one (model bench's detector sweeps at tt, ss and ff, note "Model bench: lock-time inputs
# from the corner's own runs"). The RTL samples it on the falling edge.
set_input_delay -clock clk -max 166 [get_ports window]
set_input_delay -clock clk -min 82 [get_ports window]

# Register port, launched by the bus's own flops on the reference clock. The read path runs from
# address to read_data in one cycle, so the period is split 30/40/30: 750 ps to the bus on each
# side and 1000 ps to the decode and read mux. The minimum of 0 lets the bus change at the edge.
set register_inputs [get_ports {address[*] write_data[*] write_enable}]
set_input_delay -clock clk -max 750 $register_inputs
set_input_delay -clock clk -min 0 $register_inputs

# rst_n is asserted asynchronously and its release is synchronised in the RTL
set_false_path -from [get_ports rst_n]

# OUTPUTS
# read_data is captured by the bus at the next rising edge, with 750 ps kept for its wiring and
# setup. The analog controls drive switches that settle over several cycles, and the same 750 ps
# bounds their skew so that a band or pump code changes as one word.
set_output_delay -clock clk -max 750 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]     ;# the receivers add no hold time of their own

# PORTS
# Every input comes from standard-cell logic of the PHY, and each output sees about 4 fF of switch
# gates and wire
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# DERATE
# 5% on every cell and net, early and late, for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
