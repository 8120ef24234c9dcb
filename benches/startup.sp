bursthold startup: reference from enable into the follower pair
.include $ROOT/benches/wells.inc
* start_ns runs from the enable edge at the cell until the follower supply current stays within 2% of its value over 900 to 1000 ns

* supplies, the follower's through a sense source
vdd vdd 0 {vdd}
vsense_follower vdd vdd_follower 0
vsense_bias vdd vdd_bias 0

* enable from a cell with slow edges
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
renable enable_source en 1k

* hold levels at both ends of the range
vhold_p hold_source_p 0 0.4
vhold_n hold_source_n 0 0
rhold_p hold_source_p hp 50
rhold_n hold_source_n hn 50

* reference, follower and next stage
xbias vdd_bias 0 en vbp bh_bias
xfollower_p vdd_follower 0 hp out_p vbp bh_follower
xfollower_n vdd_follower 0 hn out_n vbp bh_follower
xload_p out_p 0 cap_cmim w=25.8u l=25.8u m=1
xload_n out_n 0 cap_cmim w=25.8u l=25.8u m=1
xroute_p out_p 0 cparasitic c=30f
xroute_n out_n 0 cparasitic c=30f
xfollower_wells out_p out_n 0 bh_follower_wells

.control
tran 100p 1u
let follower_current = i(vsense_follower)
let bias_current = i(vsense_bias)
let half_supply = v(vdd)[0] / 2
meas tran enable_time when v(en)=$&half_supply rise=1
meas tran final_current avg follower_current from=900n to=1000n
meas tran final_bias avg bias_current from=900n to=1000n
meas tran vout_top avg v(out_p) from=900n to=1000n
meas tran sense_level avg v(xbias.st) from=900n to=1000n
let deviation = abs(follower_current / final_current - 1)
meas tran settled_time when deviation=0.02 cross=last
let start_ns = (settled_time - enable_time) * 1e9
let ifollower_ua = final_current * 1e6 / 2
let ibias_ua = final_bias * 1e6
let vsg_mv = (vout_top - 0.4) * 1e3
let headroom_mv = (v(vdd)[0] - vout_top) * 1e3
let sense_mv = sense_level * 1e3
print start_ns ifollower_ua ibias_ua vsg_mv headroom_mv sense_mv
quit
.endc
.end
