bh_core dynamic: 128 held samples of bin 61 at 40 MS/s, phases from bench sources
.include $ROOT/spice/bh_core_wells.inc

* loads above the drawn estimate, zero unless set with --at
.param extra_gate=0 extra_top=0 extra_well=0

* phase edges of bh_clkgen at the slow corner, one set for every corner, from
* signoff sim signoff/blocks.toml clkgen_edges --corner slow with the extracted
* core as its load; take them again whenever the core's load on a phase changes.
* Delays are from the clock edge at 50 %, full ramps are 10-90 % / 0.8.
.param clock_rise=25p clock_fall=12.525n
.param ph1_up=0.809n ph1_down=0.423n ph1_tr=104.2p ph1_tf=109.9p
.param ph1_b_down=0.847n ph1_b_up=0.470n ph1_b_tf=61.0p ph1_b_tr=64.7p
.param ph2_down=0.357n ph2_up=0.837n ph2_tf=48.9p ph2_tr=53.5p
.param ph2_b_up=0.412n ph2_b_down=0.898n ph2_b_tr=52.0p ph2_b_tf=49.5p
.param start=100n period=25n

vdd vdd 0 {vdd}

* recharge until start, then track while the clock is high
vph1 ph1 0 pulse(0 {vdd} {start+clock_rise+ph1_up-ph1_tr/2} {ph1_tr} {ph1_tf}
+ {clock_fall+ph1_down-ph1_tf/2-clock_rise-ph1_up-ph1_tr/2} {period})
vph1_b ph1_b 0 pulse({vdd} 0 {start+clock_rise+ph1_b_down-ph1_b_tf/2} {ph1_b_tf} {ph1_b_tr}
+ {clock_fall+ph1_b_up-ph1_b_tr/2-clock_rise-ph1_b_down-ph1_b_tf/2} {period})
vph2 ph2 0 pulse({vdd} 0 {start+clock_rise+ph2_down-ph2_tf/2} {ph2_tf} {ph2_tr}
+ {clock_fall+ph2_up-ph2_tr/2-clock_rise-ph2_down-ph2_tf/2} {period})
vph2_b ph2_b 0 pulse(0 {vdd} {start+clock_rise+ph2_b_up-ph2_b_tr/2} {ph2_b_tr} {ph2_b_tf}
+ {clock_fall+ph2_b_down-ph2_b_tf/2-clock_rise-ph2_b_up-ph2_b_tr/2} {period})

* 19.0625 MHz, 0.8 Vpp differential around 0.2 V, 100 ohm differential
vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)
rin_p source_p in_p 50
rin_n source_n in_n 50

* core, its wells and the extra loads
xdut vdd 0 in_p in_n hp hn ph1 ph1_b ph2 ph2_b bh_core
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
xfollower vdd 0 hp hn out_p out_n vbp bh_follower
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u

* held copy for the input-to-hold-node capacitances, ph1 low and ph2 high
vheld_in_p held_in_p 0 dc 0.2 ac 1
vheld_in_n held_in_n 0 dc 0.2 ac 0
vheld_hold held_hold 0 0.2
vtie_p held_hp held_hold 0
vtie_n held_hn held_hold 0
xheld vdd 0 held_in_p held_in_n held_hp held_hn 0 vdd vdd 0 bh_core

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
