* supply, ramped from zero so that the run starts from a defined state
vdd vdd 0 pwl(0 0 10n {vdd})

* clock, enable and mode through their source resistances
rclk clock_source clk 50
ren enable_source en 200
rbottom bottom_source bottom_plate 200

* input, 100 ohm differential
rin_p source_p in_p 50
rin_n source_n in_n 50

* macro and next stage
xdut vdd 0 in_p in_n clk en bottom_plate out_p out_n ready bursthold
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u
xload_ready ready 0 cparasitic c=20f

* wires and wells inside the macro
.include analog_loads.inc
xloads xdut.xanalog.ph1 xdut.xanalog.ph1_b xdut.xanalog.ph2 xdut.xanalog.ph2_b xdut.xanalog.ph1e xdut.xanalog.vbp
+ xdut.xanalog.hp xdut.xanalog.hn out_p out_n xdut.xanalog.xcore.top_p xdut.xanalog.xcore.top_n 0 bh_analog_loads

* control lines from the sequencer; bias_on as drawn, 200 um across the macro to the
* reference's enable (doc/notes/layout-macro-route-loads.md)
xwire_run xdut.run 0 cparasitic c=10f
xwire_mode xdut.mode 0 cparasitic c=10f
xwire_bias_on xdut.bias_on 0 cparasitic c=17f
