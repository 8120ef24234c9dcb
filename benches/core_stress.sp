bh_core stress: recharge, then full-scale track and hold, phases from bench sources
.include $ROOT/benches/wells.inc

.param extra_gate=0 extra_top=0 extra_well=0

.param start=20n period=25n

vdd vdd 0 {vdd}

.include $ROOT/benches/core_phases.inc

* full scale, so every hold entry from 0 to 0.4 V is met within 16 cycles
vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)
rin_p source_p in_p 50
rin_n source_n in_n 50

xdut vdd 0 in_p in_n hp hn ph1 ph1_b ph2 ph2_b ph1e bh_core
xph1e_route ph1e 0 cparasitic c=40f
xwells xdut.top_p xdut.top_n 0 bh_core_wells
xgate_p xdut.gate_p 0 cparasitic c={max(extra_gate,1e-18)}
xgate_n xdut.gate_n 0 cparasitic c={max(extra_gate,1e-18)}
xtop_p xdut.top_p 0 cparasitic c={max(extra_top+extra_well,1e-18)}
xtop_n xdut.top_n 0 cparasitic c={max(extra_top+extra_well,1e-18)}

* follower input as the hold-node load
xload_p hp 0 cparasitic c=60f
xload_n hn 0 cparasitic c=60f

.tran 5p 430n

* track start: the bottom plate's dip in the first 5 ns of each cycle, the top
* plate over the gate, and the gate's rise to 0.75 vdd over the input in the
* first track phase. The b sources only form the windowed probes and drive
* nothing in the circuit.
btrack_start track_start 0 v='time-start-period*floor((time-start)/period) < 5n ? 1 : 0'
bstart_p start_p 0 v='min(v(xdut.bottom_p),0)*v(track_start)'
bstart_n start_n 0 v='min(v(xdut.bottom_n),0)*v(track_start)'
.meas tran bottom_p_min min v(start_p) from=20n to=430n
.meas tran bottom_n_min min v(start_n) from=20n to=430n
.meas tran bottom_dip_mv param='-min(bottom_p_min,bottom_n_min)*1e3'
.meas tran top_gate_p max par('v(xdut.top_p)-v(xdut.gate_p)') from=20n to=430n
.meas tran top_gate_n max par('v(xdut.top_n)-v(xdut.gate_n)') from=20n to=430n
.meas tran top_gate_v param='max(top_gate_p,top_gate_n)'
.meas tran ph1_up_t when v(ph1)='vdd/2' rise=1
.meas tran gate_on_p_t when par('v(xdut.gate_p)-v(in_p)')='0.75*vdd' rise=1
.meas tran gate_on_n_t when par('v(xdut.gate_n)-v(in_n)')='0.75*vdd' rise=1
.meas tran gate_rise_ps param='(max(gate_on_p_t,gate_on_n_t)-ph1_up_t)*1e12'

.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
