bh_core aperture: switch gate against its input after the fall of ph1, at both ends of the range
.include $ROOT/benches/wells.inc
.param start=20n period=25n
vdd vdd 0 {vdd}
.include $ROOT/benches/core_phases.inc

* in_p at the bottom of the range, in_n at the top
vsource_p source_p 0 0
vsource_n source_n 0 0.4
rin_p source_p in_p 50
rin_n source_n in_n 50

xdut vdd 0 in_p in_n hp hn ph1 ph1_b ph2 ph2_b ph1e bh_core
xph1e_route ph1e 0 cparasitic c=40f
xwells xdut.top_p xdut.top_n 0 bh_core_wells
venable enable 0 {vdd}
xbias vdd 0 enable vbp bh_bias
xfollower_p vdd 0 hp out_p vbp bh_follower
xfollower_n vdd 0 hn out_n vbp bh_follower
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u
xroute_p out_p 0 cparasitic c=30f
xroute_n out_n 0 cparasitic c=30f
xfollower_wells out_p out_n 0 bh_follower_wells

.tran 2p 160n 140n 2p
.save v(vdd) v(ph1) v(ph1_b) v(in_p) v(in_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.bottom_p) v(xdut.bottom_n)

.control
run

* the fall of ph1 after six cycles of tracking
let vdd_half = v(vdd)[0] / 2
let low = v(xdut.gate_p) - v(in_p)
let high = v(xdut.gate_n) - v(in_n)
let low_bottom_v = v(xdut.bottom_p) - v(in_p)
let high_bottom_v = v(xdut.bottom_n) - v(in_n)
meas tran ph1_fall when v(ph1)=$&vdd_half fall=1 from=140n
meas tran ph1_b_rise when v(ph1_b)=$&vdd_half rise=1 from=140n
meas tran low_open when low=0.3 fall=1 from=140n
meas tran high_open when high=0.3 fall=1 from=140n
meas tran low_pause find low at=$&ph1_b_rise
meas tran high_pause find high at=$&ph1_b_rise
meas tran low_bottom max low_bottom_v from=157n to=160n
meas tran high_bottom max high_bottom_v from=157n to=160n
let low_open_ps = (low_open - ph1_fall)*1e12
let high_open_ps = (high_open - ph1_fall)*1e12
let ph1_b_lag_ps = (ph1_b_rise - ph1_fall)*1e12
let aperture_shift_ps = (low_open - high_open)*1e12
let low_pause_mv = low_pause*1e3
let high_pause_mv = high_pause*1e3
let low_bottom_mv = low_bottom*1e3
let high_bottom_mv = high_bottom*1e3
print low_open_ps high_open_ps ph1_b_lag_ps aperture_shift_ps low_pause_mv high_pause_mv low_bottom_mv high_bottom_mv
quit
.endc
.end
