current_design bh_seq

# clock
create_clock -name clk -period 25.0 -waveform {0 12.5} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk bottom_plate}]
set_load 0.01 [get_ports {bias_on run ready mode}]

# The registers launch on the falling edge of clk. run, mode and bias_on feed bh_clkgen and
# bh_bias, which act from the next rising edge, so every output must settle within the low half
# with 2 ns left for the clock generator's gate.
set_output_delay -max 2.0 -clock clk [get_ports {bias_on run ready mode}]
set_output_delay -min 0.0 -clock clk [get_ports {bias_on run ready mode}]

# en is asynchronous to clk. It clears every register at once, and only en_meta's input differs
# from its reset value on release, so that release goes through the two-flop synchroniser and
# no recovery or removal check on en is a real path. The bound keeps the reset net within a fifth
# of a period, and hold is false.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# bottom_plate is not timed to clk. It may change only while en is low, and the mode register
# loads it on the step from OFF to REF, at least a period after en rises, so it is steady at
# every edge that loads it. It gets en's 5 ns bound on the way in. With no input delay OpenSTA
# makes no hold check on it, and none is needed.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports bottom_plate]

# en drives its eleven RESET_B pins without a buffer: a buffer's 0.2 ns edge kicks the flops' reset
# stacks further below vss than the pin's own edge (doc/notes/stress-kit-cell-stacks.md). A
# driving cell brings the Liberty's default fanout of 8, and OpenSTA keeps the tighter of that and
# the port's limit, so en gets sg13g2_buf_1's slow-corner drive resistance and the 20-80% time of
# the benches' 1 ns edge instead, keeps buf_1's 0.3 pF limit, and only its fanout limit is eleven.
set_drive 4.4 [get_ports en]
set_input_transition 0.6 [get_ports en]
set_max_fanout 11 [get_ports en]
set_max_capacitance 0.3 [get_ports en]

# derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
