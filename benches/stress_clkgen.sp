bursthold stress_clkgen: clock generator and switch pair through run rising, and falling in mid-track and mid-hold, in both sampling modes
vdd vdd 0 pwl(0 0 10n {vdd})

* 40 MHz clock through its source resistance, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
rclk clock_source clk 50

* run from a flop's output stage, with the macro's wire: up at 62.5 ns and 362.5 ns, down 7 ns into a
* clock high (307 ns) and 7 ns into a clock low (619.7 ns), as the sequencer drops it when en falls
vrun_b run_b 0 pwl(0 {vdd} 62.5n {vdd} 62.6n 0 307.14n 0 307.24n {vdd} 362.5n {vdd} 362.6n 0
+ 619.7n 0 619.8n {vdd})
xdriver run run_b vdd 0 sg13g2_inv_1
xwire_run run 0 cparasitic c=10f

* mode from a flop's output stage as well; the first run keeps it low, the second raises it at 30 ns
* while run is low, as the sequencer does at its step from OFF to REF
.param second_mode=0
vmode_b mode_b 0 pwl(0 {vdd} 30n {vdd} 30.1n {vdd*(1-second_mode)})
xmode_driver mode mode_b vdd 0 sg13g2_inv_1
xwire_mode mode 0 cparasitic c=10f

xclk vdd 0 clk run mode ph1 ph1_b ph2 ph2_b ph1e bh_clkgen

* phase lines to the switch pair, as in the macro
xwire_ph1 ph1 0 cparasitic c=12f
xwire_ph1_b ph1_b 0 cparasitic c=12f
xwire_ph2 ph2 0 cparasitic c=12f
xwire_ph2_b ph2_b 0 cparasitic c=12f
xwire_ph1e ph1e 0 cparasitic c=12f

* switch pair as the load, full-scale input
vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)
rin_p source_p in_p 50
rin_n source_n in_n 50
xcore vdd 0 in_p in_n hp hn ph1 ph1_b ph2 ph2_b ph1e bh_core

.tran 20p 700n 0 100p

.control
set filetype=binary
run
write stress.raw
alterparam second_mode=1
reset
run
write stress_mode2.raw
quit
.endc
.end
