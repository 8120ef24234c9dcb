bh_core second mode: floating bottom plates and the hold-node step when ph1e returns
.include $ROOT/benches/wells.inc

.param start=20n period=25n

vdd vdd 0 {vdd}

.include $ROOT/benches/core_phases.inc
.param bottom_plate=1

* hp held at the top of the range, hn at the bottom, through 100 ohm differential
vsource_p source_p 0 0.4
vsource_n source_n 0 0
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

.tran 2p 147n 115n 2p
.save v(vdd) v(ph1) v(ph1e) v(hp) v(hn) v(out_p) v(out_n) v(xdut.bottom_hp) v(xdut.bottom_hn)

.control
run

* the fifth hold: ph1e falls, ph1 falls, ph1e returns
let vdd_half = v(vdd)[0] / 2
meas tran ph1_fall when v(ph1)=$&vdd_half fall=1 from=115n
let before_fall = ph1_fall - 300p
let before_ph1 = ph1_fall - 20p
let before_return = ph1_fall + 900p
let after_return = ph1_fall + 1.5n
let read = ph1_fall + 12.3n
meas tran bottom_p_start find v(xdut.bottom_hp) at=$&before_fall
meas tran bottom_p_ph1 find v(xdut.bottom_hp) at=$&before_ph1
meas tran bottom_p_float find v(xdut.bottom_hp) at=$&before_return
meas tran bottom_n_ph1 find v(xdut.bottom_hn) at=$&before_ph1
meas tran bottom_n_float find v(xdut.bottom_hn) at=$&before_return
meas tran hp_before find v(hp) at=$&before_return
meas tran hp_after find v(hp) at=$&after_return
meas tran hn_before find v(hn) at=$&before_return
meas tran hn_after find v(hn) at=$&after_return
meas tran hp_read find v(hp) at=$&read
meas tran hn_read find v(hn) at=$&read
meas tran out_p_read find v(out_p) at=$&read
meas tran out_n_read find v(out_n) at=$&read
let plate_charge_p_mv = (bottom_p_ph1 - bottom_p_start)*1e3
let bottom_p_float_mv = bottom_p_float*1e3
let bottom_n_float_mv = bottom_n_float*1e3
let bottom_n_ph1_mv = bottom_n_ph1*1e3
let bottom_p_ph1_mv = bottom_p_ph1*1e3
let step_p_mv = (hp_after - hp_before)*1e3
let step_n_mv = (hn_after - hn_before)*1e3
let step_diff_mv = step_p_mv - step_n_mv
let hold_p_v = hp_read
let hold_n_v = hn_read
let out_diff_v = out_p_read - out_n_read
let out_cm_v = (out_p_read + out_n_read)/2
print plate_charge_p_mv bottom_p_ph1_mv bottom_n_ph1_mv bottom_p_float_mv bottom_n_float_mv
print step_p_mv step_n_mv step_diff_mv hold_p_v hold_n_v out_diff_v out_cm_v
quit
.endc
.end
