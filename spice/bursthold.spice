* bursthold: differential track-and-hold macro over the leaf cells
* connectivity only, as the macro's LVS schematic; the bench fixtures add wire
* estimates and well junctions on the inner nets (benches/analog_loads.inc)

* analog chain
* run, bias_on and mode come from bh_seq in the macro, and from bench sources in the chain benches.
.subckt bh_analog vdd vss in_p in_n clk run bias_on mode out_p out_n
xclk vdd vss clk run mode ph1 ph1_b ph2 ph2_b ph1e bh_clkgen
xcore vdd vss in_p in_n hp hn ph1 ph1_b ph2 ph2_b ph1e bh_core
xfollower_p vdd vss hp out_p vbp bh_follower
xfollower_n vdd vss hn out_n vbp bh_follower
xbias vdd vss bias_on vbp bh_bias
.ends bh_analog

* macro
.subckt bursthold vdd vss in_p in_n clk en bottom_plate out_p out_n ready
xseq vdd vss clk en bottom_plate bias_on run ready mode bh_seq
xanalog vdd vss in_p in_n clk run bias_on mode out_p out_n bh_analog
.ends bursthold
