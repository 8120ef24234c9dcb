bh_clkgen edges: phase rise, fall and delay from the clock, loaded by the switch pair, in both sampling modes
* the supply ramps from zero, because the latch has no operating point that every variant finds
vdd vdd 0 pwl(0 0 10n {vdd})

* 40 MHz clock through its source resistance, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
rclk clock_source clk 50

* run rises at 20 ns in the first mode, drops in a clock low at 113 ns and returns at 163 ns, after mode
* has risen at 130 ns
vrun run 0 pwl(0 0 20n 0 20.2n {vdd} 113n {vdd} 113.2n 0 163n 0 163.2n {vdd})
vmode mode_source 0 pwl(0 0 130n 0 130.2n {vdd})
rmode mode_source mode 50
xwire_mode mode 0 cparasitic c=10f

xclk vdd 0 clk run mode ph1 ph1_b ph2 ph2_b ph1e bh_clkgen

* phase lines to the switch pair, as in the macro
xwire_ph1 ph1 0 cparasitic c=12f
xwire_ph1_b ph1_b 0 cparasitic c=12f
xwire_ph2 ph2 0 cparasitic c=12f
xwire_ph2_b ph2_b 0 cparasitic c=12f
xwire_ph1e ph1e 0 cparasitic c=12f

* switch pair as the load, inputs at the common mode
vcommon common 0 0.2
rin_p common in_p 50
rin_n common in_n 50
xcore vdd 0 in_p in_n hp hn ph1 ph1_b ph2 ph2_b ph1e bh_core

.tran 5p 260n
.save v(clk) v(ph1) v(ph1_b) v(ph2) v(ph2_b) v(ph1e)

* one cycle from 75 ns, after the generator has settled
.meas tran clk_rise when v(clk)={vdd/2} rise=1 from=74n
.meas tran clk_fall when v(clk)={vdd/2} fall=1 from=74n
.meas tran ph1_rise_ns when v(ph1)={vdd/2} rise=1 from=74n
.meas tran ph1_fall_ns when v(ph1)={vdd/2} fall=1 from=74n
.meas tran ph1_b_rise_ns when v(ph1_b)={vdd/2} rise=1 from=74n
.meas tran ph1_b_fall_ns when v(ph1_b)={vdd/2} fall=1 from=74n
.meas tran ph2_rise_ns when v(ph2)={vdd/2} rise=1 from=74n
.meas tran ph2_fall_ns when v(ph2)={vdd/2} fall=1 from=74n
.meas tran ph2_b_rise_ns when v(ph2_b)={vdd/2} rise=1 from=74n
.meas tran ph2_b_fall_ns when v(ph2_b)={vdd/2} fall=1 from=74n

.meas tran ph1_tr trig v(ph1) val={0.1*vdd} rise=1 from=74n targ v(ph1) val={0.9*vdd} rise=1 from=74n
.meas tran ph1_tf trig v(ph1) val={0.9*vdd} fall=1 from=74n targ v(ph1) val={0.1*vdd} fall=1 from=74n
.meas tran ph1_b_tr trig v(ph1_b) val={0.1*vdd} rise=1 from=74n targ v(ph1_b) val={0.9*vdd} rise=1 from=74n
.meas tran ph1_b_tf trig v(ph1_b) val={0.9*vdd} fall=1 from=74n targ v(ph1_b) val={0.1*vdd} fall=1 from=74n
.meas tran ph2_tr trig v(ph2) val={0.1*vdd} rise=1 from=74n targ v(ph2) val={0.9*vdd} rise=1 from=74n
.meas tran ph2_tf trig v(ph2) val={0.9*vdd} fall=1 from=74n targ v(ph2) val={0.1*vdd} fall=1 from=74n
.meas tran ph2_b_tr trig v(ph2_b) val={0.1*vdd} rise=1 from=74n targ v(ph2_b) val={0.9*vdd} rise=1 from=74n
.meas tran ph2_b_tf trig v(ph2_b) val={0.9*vdd} fall=1 from=74n targ v(ph2_b) val={0.1*vdd} fall=1 from=74n

* edge times in ps, delays from the clock edge that causes them in ns
.meas tran ph1_rise_ps param='ph1_tr*1e12'
.meas tran ph1_fall_ps param='ph1_tf*1e12'
.meas tran ph1_b_rise_ps param='ph1_b_tr*1e12'
.meas tran ph1_b_fall_ps param='ph1_b_tf*1e12'
.meas tran ph2_rise_ps param='ph2_tr*1e12'
.meas tran ph2_fall_ps param='ph2_tf*1e12'
.meas tran ph2_b_rise_ps param='ph2_b_tr*1e12'
.meas tran ph2_b_fall_ps param='ph2_b_tf*1e12'
.meas tran ph1_rise_delay_ns param='(ph1_rise_ns-clk_rise)*1e9'
.meas tran ph1_b_fall_delay_ns param='(ph1_b_fall_ns-clk_rise)*1e9'
.meas tran ph2_fall_delay_ns param='(ph2_fall_ns-clk_rise)*1e9'
.meas tran ph2_b_rise_delay_ns param='(ph2_b_rise_ns-clk_rise)*1e9'
.meas tran ph1_fall_delay_ns param='(ph1_fall_ns-clk_fall)*1e9'
.meas tran ph1_b_rise_delay_ns param='(ph1_b_rise_ns-clk_fall)*1e9'
.meas tran ph2_rise_delay_ns param='(ph2_rise_ns-clk_fall)*1e9'
.meas tran ph2_b_fall_delay_ns param='(ph2_b_fall_ns-clk_fall)*1e9'
.meas tran nonoverlap_ps param='(ph2_rise_ns-ph1_fall_ns)*1e12'
.meas tran nonoverlap_track_ps param='(ph1_rise_ns-ph2_fall_ns)*1e12'

* ph1e in the first mode, over the running cycles, and while run is low across the change of mode
.meas tran ph1e_min_v min v(ph1e) from=20n to=113n
.meas tran ph1e_idle_min_v min v(ph1e) from=113n to=175n

* second mode: the cycle from 225 ns, and the track half before it for a glitch at track entry
.meas tran mode2_clk_fall when v(clk)={vdd/2} fall=1 from=224n
.meas tran mode2_ph1_fall when v(ph1)={vdd/2} fall=1 from=224n
.meas tran mode2_ph2_rise when v(ph2)={vdd/2} rise=1 from=224n
.meas tran mode2_ph1e_fall when v(ph1e)={vdd/2} fall=1 from=224n
.meas tran mode2_ph1e_rise when v(ph1e)={vdd/2} rise=1 from=224n
.meas tran ph1e_tf trig v(ph1e) val={0.9*vdd} fall=1 from=224n targ v(ph1e) val={0.1*vdd} fall=1 from=224n
.meas tran ph1e_tr trig v(ph1e) val={0.1*vdd} rise=1 from=224n targ v(ph1e) val={0.9*vdd} rise=1 from=224n
.meas tran ph1e_track_min_v min v(ph1e) from=225n to=237.5n
.meas tran ph1e_lead_ps param='(mode2_ph1_fall-mode2_ph1e_fall)*1e12'
.meas tran ph1e_return_ps param='(mode2_ph1e_rise-mode2_ph1_fall)*1e12'
.meas tran ph1e_fall_ps param='ph1e_tf*1e12'
.meas tran ph1e_rise_ps param='ph1e_tr*1e12'
.meas tran ph1e_fall_delay_ns param='(mode2_ph1e_fall-mode2_clk_fall)*1e9'
.meas tran nonoverlap_mode2_ps param='(mode2_ph2_rise-mode2_ph1_fall)*1e12'

.control
run
quit
.endc
.end
