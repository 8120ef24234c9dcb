bursthold follower_step: follower pair settling into its 1 pF loads
.include $ROOT/benches/wells.inc
* differential: hp steps 0 to 0.4 V and hn 0.4 to 0 V at 400 ns; single: hp alone steps at 700 ns
* the reference and its start-up sit ahead, so vbp carries its real source impedance

vdd vdd 0 {vdd}
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
renable enable_source en 1k

* hold nodes through 50 ohm, 100 ps edges
vhold_p hold_source_p 0 pwl(0 0 400n 0 400.1n 0.4 700n 0.4 700.1n 0)
vhold_n hold_source_n 0 pwl(0 0.4 400n 0.4 400.1n 0)
rhold_p hold_source_p hp 50
rhold_n hold_source_n hn 50

xbias vdd 0 en vbp bh_bias
xfollower_p vdd 0 hp out_p vbp bh_follower
xfollower_n vdd 0 hn out_n vbp bh_follower
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u
xroute_p out_p 0 cparasitic c=30f
xroute_n out_n 0 cparasitic c=30f
xfollower_wells out_p out_n 0 bh_follower_wells

.save v(out_p) v(out_n) v(vbp)
.tran 10p 1u 0 50p

.control
run
let output = v(out_p) - v(out_n)
meas tran final_diff avg output from=650n to=699n
meas tran final_single avg output from=950n to=999n
let error_diff = abs(output - final_diff)
let error_single = abs(output - final_single)
meas tran settled_diff when error_diff=1e-4 cross=last from=400n to=699n
meas tran settled_single when error_single=1e-4 cross=last from=700n to=999n
meas tran single_at_hold find error_single at=712.6n
meas tran final_out_p avg v(out_p) from=950n to=999n
let error_out_p = abs(v(out_p) - final_out_p)
meas tran out_p_at_hold find error_out_p at=712.6n
meas tran vbp_before avg v(vbp) from=690n to=699n
meas tran vbp_low min v(vbp) from=700n to=720n
meas tran vbp_high max v(vbp) from=700n to=720n
let diff_settle_ns = (settled_diff - 400.05e-9) * 1e9
let single_settle_ns = (settled_single - 700.05e-9) * 1e9
let single_error_mv = single_at_hold * 1e3
let out_p_error_mv = out_p_at_hold * 1e3
let vbp_kick_mv = max(abs(vbp_high - vbp_before), abs(vbp_low - vbp_before)) * 1e3
print diff_settle_ns single_settle_ns single_error_mv out_p_error_mv vbp_kick_mv
quit
.endc
.end
