bh_core dynamic: 128 held samples of bin 61 at 40 MS/s, phases from bench sources
.include $ROOT/benches/wells.inc

* loads above the drawn estimate, zero unless set with --at
.param extra_gate=0 extra_top=0 extra_well=0

.param start=100n period=25n

vdd vdd 0 {vdd}

.include $ROOT/benches/core_phases.inc

* 19.0625 MHz, 0.8 Vpp differential around 0.2 V, 100 ohm differential
vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)
rin_p source_p in_p 50
rin_n source_n in_n 50

* core, its wells and the extra loads
xdut vdd 0 in_p in_n hp hn ph1 ph1_b ph2 ph2_b ph1e bh_core
xph1e_route ph1e 0 cparasitic c=40f
xwells xdut.top_p xdut.top_n 0 bh_core_wells
xgate_p xdut.gate_p 0 cparasitic c={max(extra_gate,1e-18)}
xgate_n xdut.gate_n 0 cparasitic c={max(extra_gate,1e-18)}
xtop_p xdut.top_p 0 cparasitic c={max(extra_top+extra_well,1e-18)}
xtop_n xdut.top_n 0 cparasitic c={max(extra_top+extra_well,1e-18)}

* follower, its bias and the next stage
* the reference is on from the operating point, so the record from 0.2 us never
* waits for its start-up, which the reference's own bench covers
venable enable 0 {vdd}
xbias vdd 0 enable vbp bh_bias
xfollower_p vdd 0 hp out_p vbp bh_follower
xfollower_n vdd 0 hn out_n vbp bh_follower
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u
xroute_p out_p 0 cparasitic c=30f
xroute_n out_n 0 cparasitic c=30f
xfollower_wells out_p out_n 0 bh_follower_wells

* held copy for the input-to-hold-node capacitances, ph1 low and ph2 high
vheld_in_p held_in_p 0 dc 0.2 ac 1
vheld_in_n held_in_n 0 dc 0.2 ac 0
vheld_hold held_hold 0 0.2
vtie_p held_hp held_hold 0
vtie_n held_hn held_hold 0
xheld vdd 0 held_in_p held_in_n held_hp held_hn 0 vdd vdd 0 vdd bh_core

.tran 20p 3.4u
.save v(out_p) v(out_n) v(in_p) v(xdut.gate_p) v(vbp) i(vtie_p) i(vtie_n)

* switch gate-source voltage at an input peak (0.4 V) late in a track phase
.meas tran gate_track_v find v(xdut.gate_p) at=485.246n
.meas tran vin_track_v find v(in_p) at=485.246n
.meas tran vgs_track_v param='gate_track_v-vin_track_v'
.meas tran vgs_track_vdd param='vgs_track_v/vdd'
.meas tran vbp_settle find v(vbp) at=199n
.meas tran vbp_end find v(vbp) at=3.37u
.meas tran vbp_settle_mv param='vbp_settle*1e3'
.meas tran vbp_end_mv param='vbp_end*1e3'

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(out_p)-v(out_n)

* C(in, hold) from the imaginary part of the tie currents at 1 MHz
ac lin 1 1meg 1meg
let c_inp_hp = imag(i(vtie_p))/(2*pi*1e6)
let c_inp_hn = imag(i(vtie_n))/(2*pi*1e6)
alter vheld_in_p acmag=0
alter vheld_in_n acmag=1
ac lin 1 1meg 1meg
let c_inn_hp = imag(i(vtie_p))/(2*pi*1e6)
let c_inn_hn = imag(i(vtie_n))/(2*pi*1e6)
let cds_inp_hp_ff = ac1.c_inp_hp*1e15
let cds_inn_hn_ff = c_inn_hn*1e15
let delta_cds_ff = (ac1.c_inp_hp-c_inn_hp)*1e15
let delta_cds_hn_ff = (c_inn_hn-ac1.c_inp_hn)*1e15
print cds_inp_hp_ff cds_inn_hn_ff delta_cds_ff delta_cds_hn_ff
quit
.endc
.end
