bh_core aperture in either mode: bottom-plate and top switches against the input at both ends of the range
.include $ROOT/benches/wells.inc
.param start=20n period=25n
vdd vdd 0 {vdd}
.include $ROOT/benches/core_phases.inc

* in_p at level, in_n mirrored about 0.2 V
.param level=0
vsource_p source_p 0 {level}
vsource_n source_n 0 {0.4-level}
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

.tran 2p 171n 140n 2p
.save v(vdd) v(ph1) v(ph1e) v(in_p) v(in_n) v(hp) v(hn) v(xdut.gate_p) v(xdut.gate_n)
+ v(xdut.bottom_hp) v(xdut.bottom_hn)

.control
run

* the sixth fall of ph1, ph1e ahead of it in the second mode
let vdd_half = v(vdd)[0] / 2
let low = v(xdut.gate_p) - v(in_p)
let high = v(xdut.gate_n) - v(in_n)
let low_plate = v(xdut.bottom_hp)
let high_plate = v(xdut.bottom_hn)
meas tran ph1_fall when v(ph1)=$&vdd_half fall=1 from=150n
meas tran ph1e_fall when v(ph1e)=$&vdd_half fall=1 from=150n
meas tran low_open when low=0.3 fall=1 from=150n
meas tran high_open when high=0.3 fall=1 from=150n

* the plate leaves vss when its switch stops conducting
meas tran low_plate_off when low_plate=-2m fall=1 from=150n
meas tran high_plate_off when high_plate=-2m fall=1 from=150n
let at_fall = ph1_fall - 5p
let at_return = ph1_fall + 900p
meas tran low_plate_fall find low_plate at=$&at_fall
meas tran high_plate_fall find high_plate at=$&at_fall
meas tran low_plate_return find low_plate at=$&at_return
meas tran high_plate_return find high_plate at=$&at_return

* held error at the end of the hold
meas tran low_open_node find v(hp) at=$&at_return
meas tran high_open_node find v(hn) at=$&at_return
meas tran low_held find v(hp) at=170.5n
meas tran high_held find v(hn) at=170.5n
meas tran low_in find v(in_p) at=170.5n
meas tran high_in find v(in_n) at=170.5n

let ph1e_lead_ps = (ph1_fall - ph1e_fall)*1e12
let low_open_ps = (low_open - ph1_fall)*1e12
let high_open_ps = (high_open - ph1_fall)*1e12
let low_plate_off_ps = (low_plate_off - ph1_fall)*1e12
let high_plate_off_ps = (high_plate_off - ph1_fall)*1e12
let plate_off_shift_ps = (low_plate_off - high_plate_off)*1e12
let low_plate_fall_mv = low_plate_fall*1e3
let high_plate_fall_mv = high_plate_fall*1e3
let low_plate_return_mv = low_plate_return*1e3
let high_plate_return_mv = high_plate_return*1e3
let differential_open_mv = (low_open_node - high_open_node - low_in + high_in)*1e3
let differential_held_mv = (low_held - high_held - low_in + high_in)*1e3
let low_held_error_mv = (low_held - low_in)*1e3
let high_held_error_mv = (high_held - high_in)*1e3
print ph1e_lead_ps low_open_ps high_open_ps low_plate_off_ps high_plate_off_ps plate_off_shift_ps
print low_plate_fall_mv high_plate_fall_mv low_plate_return_mv high_plate_return_mv
print low_held_error_mv high_held_error_mv differential_open_mv differential_held_mv
quit
.endc
.end
