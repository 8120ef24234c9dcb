bh_core stages: input, tracked hold node, held hold node and held output, 128 samples at 40 MS/s
.include $ROOT/benches/wells.inc

.param start=100n period=25n

vdd vdd 0 {vdd}

.include $ROOT/benches/core_phases.inc

* bin 61 of 128 (19.0625 MHz) unless set, 0.8 Vpp differential around 0.2 V, 100 ohm differential
.param signal_bin=61
vsource_p source_p 0 sin(0.2 0.2 {signal_bin/(128*period)} 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 {signal_bin/(128*period)} 0 0 0)
rin_p source_p in_p 50
rin_n source_n in_n 50

* core and its wells
xdut vdd 0 in_p in_n hp hn ph1 ph1_b ph2 ph2_b ph1e bh_core
xph1e_route ph1e 0 cparasitic c=40f
xwells xdut.top_p xdut.top_n 0 bh_core_wells

* follower, its bias and the next stage
venable enable 0 {vdd}
xbias vdd 0 enable vbp bh_bias
xfollower_p vdd 0 hp out_p vbp bh_follower
xfollower_n vdd 0 hn out_n vbp bh_follower
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u
xroute_p out_p 0 cparasitic c=30f
xroute_n out_n 0 cparasitic c=30f
xfollower_wells out_p out_n 0 bh_follower_wells

.tran 20p 3.4u
.save v(in_p) v(in_n) v(hp) v(hn) v(out_p) v(out_n) v(source_p) v(source_n)

.control
set wr_singlescale
run
let source = v(source_p) - v(source_n)
let input = v(in_p) - v(in_n)
let node = v(hp) - v(hn)
let output = v(out_p) - v(out_n)
wrdata stages.txt source input node output
quit
.endc
.end
