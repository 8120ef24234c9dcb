bh_clkgen edges: phase rise, fall and delay from the clock, loaded by the switch pair
* the supply ramps from zero, because the latch has no operating point that every variant finds
vdd vdd 0 pwl(0 0 10n {vdd})

* 40 MHz clock through its source resistance, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
rclk clock_source clk 50
vrun run 0 pwl(0 0 20n 0 20.2n {vdd})

xclk vdd 0 clk run ph1 ph1_b ph2 ph2_b bh_clkgen

* phase lines to the switch pair, as in the macro
xwire_ph1 ph1 0 cparasitic c=12f
xwire_ph1_b ph1_b 0 cparasitic c=12f
xwire_ph2 ph2 0 cparasitic c=12f
xwire_ph2_b ph2_b 0 cparasitic c=12f

* switch pair as the load, inputs at the common mode
vcommon common 0 0.2
rin_p common in_p 50
rin_n common in_n 50
xcore vdd 0 in_p in_n hp hn ph1 ph1_b ph2 ph2_b bh_core

.tran 5p 110n
.save v(clk) v(ph1) v(ph1_b) v(ph2) v(ph2_b)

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

.control
run
quit
.endc
.end
