bursthold feedthrough: full-scale 19.0625 MHz tone at the outputs while held
.include $ROOT/spice/bursthold.spice

* supply, ramped from zero so that the run starts from a defined state
vdd vdd 0 pwl(0 0 10n {vdd})

* 40 MHz clock through 50 ohm, seven periods, so the sample taken at 162.5 ns stays held
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n 7)
rclk clock_source clk 50

* bias on once the supply is up, run released after 100 ns of recharge
vbias bias_on 0 pwl(0 0 12n 0 12.2n {vdd})
vrun run 0 pwl(0 0 100n 0 100.2n {vdd})

* 0.8 Vpp differential around 0.2 V through 50 ohm a side
vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)
rin_p source_p in_p 50
rin_n source_n in_n 50

* chain and next stage
xdut vdd 0 in_p in_n clk run bias_on out_p out_n bh_analog
xload_p out_p 0 cap_cmim w=25.8u l=25.8u m=1
xload_n out_n 0 cap_cmim w=25.8u l=25.8u m=1

* the record runs 16 tone periods past 0.2 us
.tran 20p 1.045u

.control
set wr_singlescale
set wr_vecnames
run
wrdata ft.txt v(out_p)-v(out_n)
quit
.endc
.end
