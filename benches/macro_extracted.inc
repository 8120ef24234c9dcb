* supply, ramped from zero so that the run starts from a defined state
vdd vdd 0 pwl(0 0 10n {vdd})

* clock, enable and mode through their source resistances
rclk clock_source clk 50
ren enable_source en 200
rbottom bottom_source bottom_plate 200

* input, 100 ohm differential
rin_p source_p in_p 50
rin_n source_n in_n 50

* extracted macro and next stage
xdut vdd 0 in_p in_n clk en bottom_plate out_p out_n ready bursthold
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u
xload_ready ready 0 cparasitic c=20f

* n-well junctions, which the extraction leaves out: the boost wells on the core's top plates
* and the follower wells on the outputs; the extraction carries every wire
.include wells.inc
xcore_wells xdut.xanalog_xcore_top_p xdut.xanalog_xcore_top_n 0 bh_core_wells
xfollower_wells out_p out_n 0 bh_follower_wells
