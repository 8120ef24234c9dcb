* bursthold: differential track-and-hold macro over the leaf cells
.include bh_core_wells.inc

* analog chain
* run and bias_on come from bh_seq in the macro, and from bench sources in the chain benches.
.subckt bh_analog vdd vss in_p in_n clk run bias_on out_p out_n
xclk vdd vss clk run ph1 ph1_b ph2 ph2_b bh_clkgen
xcore vdd vss in_p in_n hp hn ph1 ph1_b ph2 ph2_b bh_core
xfollower vdd vss hp hn out_p out_n vbp bh_follower
xbias vdd vss bias_on vbp bh_bias

* phase lines, about 60 um each from the generator to the switch pair
xwire_ph1 ph1 vss cparasitic c=12f
xwire_ph1_b ph1_b vss cparasitic c=12f
xwire_ph2 ph2 vss cparasitic c=12f
xwire_ph2_b ph2_b vss cparasitic c=12f

* vbp runs beside the follower pair
xwire_vbp vbp vss cparasitic c=8f

* hold-node routes, about 60 um of Metal3 (0.069 fF/um over field) from the
* hold capacitors' inner corners to the follower gates
xwire_hp hp vss cparasitic c=4f
xwire_hn hn vss cparasitic c=4f

* boost n-well junctions on the core's top plates, which the extraction leaves out
xwells xcore.top_p xcore.top_n vss bh_core_wells
.ends bh_analog

* macro
.subckt bursthold vdd vss in_p in_n clk en out_p out_n ready
xseq vdd vss clk en bias_on run ready bh_seq
xanalog vdd vss in_p in_n clk run bias_on out_p out_n bh_analog

* control lines from the sequencer
xwire_run run vss cparasitic c=10f
xwire_bias_on bias_on vss cparasitic c=10f
.ends bursthold
